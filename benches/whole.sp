s2i_sh whole: reset, calibration, then held samples at 50, 25 and 75 uA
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

* CLOCKS AND RESET
xclk p1 p1a p1b p2 lp1 lp1n lp1a lp1b bench_clocks
vrst rst_s 0 pwl(0 0 282n 0 283n {vdd})
rrst rst_s rst_n 100

* NORTON SOURCES AT THE PINS
* Input: 50 uA through reset and calibration, then 25 uA and 75 uA, each changed in phase 2.
* Cycle k holds its sample in phase 2, from 40k+20.5 ns to 40k+39.5 ns. Each reading is the mean
* over 34.5-38.5 ns of the phase, before the next cell's fine switch opens at 39 ns. Reset is
* released at 283 ns, after the untrimmed reading in cycle 6; the search (rtl/s2i_cal.sv) takes 40
* cycles and raises cal_done at 1850 ns, and the held samples are read in cycles 49, 50 and 51, as
* many cycles after cal_done as the 8-cycle search had (the transient grew from 680 ns to 2080 ns).
iin 0 nin pwl(0 50u 1984n 50u 1985n 25u 2024n 25u 2025n 75u)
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

* The Monte Carlo row runs this deck 40 times, so it runs at ngspice's default reltol (1e-3)
* rather than the project's 1e-4: at tt that moved dc_err_na by 3.9 nA, dc_err_untrimmed_na by
* 4.1 nA and track_err_na by 4.5 nA, for 43 % less time (runs w1 and w2 of this bench at tt).
* KLU, a 0.5 ns step ceiling and only the measured vectors saved took a run at tt from 165 s to
* 65 s and moved dc_err_na by 0.6 nA, dc_err_untrimmed_na by 1.2 nA and track_err_na by 0.7 nA
* (runs of commits 70652d2 and 3bb49ff at tt, five runs sharing the machine). Against a converged
* run (reltol 1e-4, 0.1 ns ceiling, where gear and trapezoidal agree within 1 nA) these settings
* read dc_err_na within 5 nA and track_err_na within 31 nA at tt, slow_cold and fast_hot; gear at
* these settings was 20-45 nA off, so the method stays trapezoidal (runs of commit 2b83c0a).
.option reltol=1e-3 klu
.tran 0.2n 2080n 0 0.5n

.include bias_hint.spice

* UNTRIMMED: CODE 16, CYCLE 6
* Reset is held until the memories have converged from the operating point (design review R17):
* the code-16 output read in cycle 3 sat 34 / 54 / 33 nA below its level of cycles 10-19 at tt /
* slow_cold / fast_hot, and in cycle 6 within 0.2 nA of it (scratch copies of this deck with reset
* held for 20 cycles; doc/failures.md, "Untrimmed error read too early").
* Split at Y: the core part is the 50 uA input less the current the cell sinks through the NMOS
* cascode in phase 2 (the pin's Norton shunt counts here); the source part is Io + Idac(16), the
* cascode's current plus the output, less 100 uA. The two add up to the untrimmed error.
.meas tran iout_untrim avg i(vmout) from=274.5n to=278.5n
.meas tran dc_err_untrimmed_na param='(iout_untrim-50u)*1e9'

* CALIBRATION
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_cycles param='floor((t_done-282n)/40n+0.999)'

* HELD SAMPLES AFTER TRIM
.meas tran iout50 avg i(vmout) from=1994.5n to=1998.5n
.meas tran iout25 avg i(vmout) from=2034.5n to=2038.5n
.meas tran iout75 avg i(vmout) from=2074.5n to=2078.5n
.meas tran dc_err_na param='abs(iout50-50u)*1e9'
.meas tran track_err_na param='max(max(abs(iout25-75u),abs(iout50-50u)),abs(iout75-25u))*1e9'
.meas tran err25_na param='(iout25-75u)*1e9'
.meas tran err75_na param='(iout75-25u)*1e9'
* gain: the held output should fall by exactly the 50 uA between the 25 and 75 uA samples
.meas tran gain_error_pct param='((iout25-iout75)/50u-1)*100'
.meas tran gain_error_abs_pct param='abs((iout25-iout75)/50u-1)*100'

* PIN LEVELS (R4, R5)
* iin and iref in reset, in each phase of a calibration cycle (cycle 11), and after calibration
.meas tran v_iin_reset avg v(iin) from=220n to=279n
.meas tran v_iref_reset avg v(iref) from=220n to=279n
.meas tran v_iref_cal_p1 avg v(iref) from=441n to=459n
.meas tran v_iref_cal_p2 avg v(iref) from=461n to=479n
.meas tran v_iref_after avg v(iref) from=1960n to=2000n
.meas tran v_iref_min min v(iref) from=5n to=2080n

* NODE RANGES THROUGH THE GAPS (R3)
.meas tran v_x_min min v(xdut.x) from=5n to=2080n
.meas tran v_x_max max v(xdut.x) from=5n to=2080n
.meas tran v_y_min min v(xdut.y) from=5n to=2080n
.meas tran v_y_max max v(xdut.y) from=5n to=2080n
.meas tran v_c_cal_end avg v(xdut.c) from=1837n to=1839n

* X IN PHASE 2 AGAINST PHASE 1B (R6)
.meas tran x50_p1b find v(xdut.x) at=1978.8n
.meas tran x50_p2 avg v(xdut.x) from=1994.5n to=1998.5n
.meas tran x25_p1b find v(xdut.x) at=2018.8n
.meas tran x25_p2 avg v(xdut.x) from=2034.5n to=2038.5n
.meas tran x75_p1b find v(xdut.x) at=2058.8n
.meas tran x75_p2 avg v(xdut.x) from=2074.5n to=2078.5n
.meas tran dx50_mv param='(x50_p2-x50_p1b)*1e3'
.meas tran dx25_mv param='(x25_p2-x25_p1b)*1e3'
.meas tran dx75_mv param='(x75_p2-x75_p1b)*1e3'
* SATURATION MARGINS (R1, R12)
* Vds - Vdsat of the sources, cascodes and memories, of Io's chain (diode, cascodes and sinks) and
* of the vbpo sinks while the 25 and 75 uA samples are held; ngspice gives both as magnitudes for
* either type. The list goes to the log; the figure is the least.
* Y's window: y_low_mv is Y less X, the NMOS cascode's Vdsat and 0.1 V; y_high_mv is vdd less the
* Vdsat of Io and of its cascode, 0.1 V and Y. Both must stay positive, and vbpo at least 0.2 V.
* The core (J, its cascode and the memories) is simulated as extracted from its layout, whose
* devices are renumbered, so it is not in the lists: its margins were read on the schematic
* (design review R1, R12), and X's level is printed at each held sample (x25_p2, x75_p2).
.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
set pdevs = ( xout.xio xout.xioc xout.xpc xbias.xpi xbias.xpic )
set ndevs = ( xout.xnc xbias.xmr xbias.xmrc xbias.xmi xbias.xmic xbias.xmd xbias.xmdc0 xbias.xmsof xbias.xmsor )
save i(vmout) i(vmin) v(cal_done) v(iin) v(iref) v(xdut.x) v(xdut.y) v(xdut.c) v(vdd) v(xdut.vbpo)
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save @m.xdut.xout.xnc.msky130_fd_pr__nfet_01v8_lvt[id]
foreach dev $pdevs
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
foreach dev $ndevs
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
run
let inc = @m.xdut.xout.xnc.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran inc_untrim avg inc from=274.5n to=278.5n
meas tran iout_held avg i(vmout) from=274.5n to=278.5n
let core_part_na = (50e-6-inc_untrim)*1e9
let source_part_na = (iout_held+inc_untrim-100e-6)*1e9
echo "core_part_na = $&core_part_na"
echo "source_part_na = $&source_part_na"
set least = 1e6
foreach dev $pdevs
  let margin = (@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
  meas tran margin25 min margin from=2034.5n to=2038.5n
  meas tran margin75 min margin from=2074.5n to=2078.5n
  echo "saturation margin of $dev: $&margin25 mV at 25 uA, $&margin75 mV at 75 uA"
  if margin25 < $least
    set least = $&margin25
  end
  if margin75 < $least
    set least = $&margin75
  end
end
foreach dev $ndevs
  let margin = (@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
  meas tran margin25 min margin from=2034.5n to=2038.5n
  meas tran margin75 min margin from=2074.5n to=2078.5n
  echo "saturation margin of $dev: $&margin25 mV at 25 uA, $&margin75 mV at 75 uA"
  if margin25 < $least
    set least = $&margin25
  end
  if margin75 < $least
    set least = $&margin75
  end
end
echo "sat_margin_min_mv = $least"
let ylow = (v(xdut.y) - v(xdut.x) - @m.xdut.xout.xnc.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.1)*1e3
let yhigh = (v(vdd) - @m.xdut.xout.xio.msky130_fd_pr__pfet_01v8_lvt[vdsat] - @m.xdut.xout.xioc.msky130_fd_pr__pfet_01v8_lvt[vdsat] - 0.1 - v(xdut.y))*1e3
meas tran ylow25 min ylow from=2034.5n to=2038.5n
meas tran ylow75 min ylow from=2074.5n to=2078.5n
meas tran yhigh25 min yhigh from=2034.5n to=2038.5n
meas tran yhigh75 min yhigh from=2074.5n to=2078.5n
meas tran y25 avg v(xdut.y) from=2034.5n to=2038.5n
meas tran y75 avg v(xdut.y) from=2074.5n to=2078.5n
meas tran vbpo_min min v(xdut.vbpo) from=5n to=2080n
let y_low_mv = ylow25
if ylow75 < ylow25
  let y_low_mv = ylow75
end
let y_high_mv = yhigh25
if yhigh75 < yhigh25
  let y_high_mv = yhigh75
end
echo "y_low_mv = $&y_low_mv"
echo "y_high_mv = $&y_high_mv"
echo "v_vbpo_min = $&vbpo_min"
* TRIM CODE CYCLE BY CYCLE (for the datasheet's plot; lines without "=", so not figures)
* read 30 ns into each cycle, after the search's p1b edge, on the 0.2 ns print grid
linearize v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let kc = 0
while kc < 52
  let ic = kc*200 + 150
  let code = 16*(v(trim4)[ic] gt 0.7) + 8*(v(trim3)[ic] gt 0.7) + 4*(v(trim2)[ic] gt 0.7) + 2*(v(trim1)[ic] gt 0.7) + (v(trim0)[ic] gt 0.7)
  echo "code_trace $&kc $&code"
  let kc = kc + 1
end
quit
.endc
.end
