s2i_sh step: what a 50 uA input step leaves in the held samples that follow it
.include ../ip/s2i_sh.spice
.include cal_fixture.spice
.include next_cell.spice
.include clocks.spice

* SUPPLIES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 0.5

* CLOCKS; RESET HELD
* Code 16 with the comparator off, as in sine: the residue does not depend on the trim.
xclk p1 p1a p1b p2 lp1 lp1n lp1a lp1b bench_clocks
rrst rst_n 0 100

* NORTON SOURCES AT THE PINS
* Cycle k samples the input in phase 1 and holds it from 40k+20.5 to 40k+39.5 ns. The input
* leaves the operating point's midscale for 25 uA in cycle 0, steps up to 75 uA in cycle 6 and
* back down to 25 uA in cycle 14, each time 24-25 ns into the cycle (its phase 2, as in model_dc),
* so that cycle n+1 is the first to sample the new level.
iin 0 nin pwl(0 50u 24n 50u 25n 25u 264n 25u 265n 75u 584n 75u 585n 25u)
rin nin 0 20meg
cin nin 0 100f
vmin nin iin 0
.include pins.spice

* DEVICE UNDER TEST
xdut vdd vss iin iout iref ibias p1 p1a p1b p2 cal_en trim4 trim3 trim2 trim1 trim0 cmp s2i_sh
xsar vdd vss p1b rst_n cmp trim4 trim3 trim2 trim1 trim0 cal_en cal_done cal_fixture vsup={vdd}

* LOAD: THE NEXT CELL
vmout iout lin 0
xload vddl vss lin lp1 lp1n lp1a lp1b next_cell

.option reltol=1e-3 klu
.tran 0.2n 880n 0 0.5n

.include bias_hint.spice

* RESIDUE AFTER EACH STEP
* Each held sample is the mean over 34.5-38.5 ns of its cycle, as in whole and sine. The steady
* sample at the new level is the median of samples n+5 to n+7: scratch copies of this deck held
* each level for 20 cycles, and samples n+5 to n+19 stayed within 0.006 % of the step of each
* other at tt, slow_cold and fast_hot, apart from single samples up to 0.03 % off, the solver's
* noise at this reltol, which the median sets aside. tail_pct is sample n+5 against that median.
* Residues are signed per direction (up: the input from 25 to 75 uA) and as magnitudes for the
* worse direction. Every sample must read 10-90 uA: a measure that did not run leaves 1 A.
.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
save i(vmout)
run
let bad = 0
let dir = 0
while dir < 2
  let nstep = 6 + 8*dir
  let held = vector(7)*0
  let k = 0
  while k < 7
    let t0 = (nstep+k+1)*40e-9 + 34.5e-9
    let t1 = t0 + 4e-9
    let sample = 1
    meas tran sample avg i(vmout) from=$&t0 to=$&t1
    if sample < 10e-6
      let bad = 1
    end
    if sample > 90e-6
      let bad = 1
    end
    let held = held + sample*(vector(7) eq k)
    let k = k + 1
  end
  let a = held[4]
  let b = held[5]
  let c = held[6]
  let steady = a + b + c - max(max(a,b),c) - min(min(a,b),c)
  let res = (held - steady)/50e-6*100
  if dir eq 0
    let up = res
  else
    let down = res
  end
  let dir = dir + 1
end
if bad
  echo "step: a held sample was not measured"
  quit 1
end
let r1u = up[0]
let r2u = up[1]
let r3u = up[2]
let r4u = up[3]
let r5u = up[4]
let r1d = down[0]
let r2d = down[1]
let r3d = down[2]
let r4d = down[3]
let r5d = down[4]
let worst = max(abs(up),abs(down))
let residue_pct = worst[0]
let residue2_pct = worst[1]
let residue3_pct = worst[2]
let residue4_pct = worst[3]
let tail_pct = worst[4]
echo "residue_up_pct = $&r1u"
echo "residue_down_pct = $&r1d"
echo "residue2_up_pct = $&r2u"
echo "residue2_down_pct = $&r2d"
echo "residue3_up_pct = $&r3u"
echo "residue3_down_pct = $&r3d"
echo "residue4_up_pct = $&r4u"
echo "residue4_down_pct = $&r4d"
echo "tail_up_pct = $&r5u"
echo "tail_down_pct = $&r5d"
echo "residue2_pct = $&residue2_pct"
echo "residue3_pct = $&residue3_pct"
echo "residue4_pct = $&residue4_pct"
echo "tail_pct = $&tail_pct"
echo "residue_pct = $&residue_pct"
quit
.endc
.end
