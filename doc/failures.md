# Design failures

Each failure met on the way, with its cause and fix and the run that showed it. Runs named
`signoff sim ... --corner tt` are one bench at one corner; scratch runs name their deck.

## Trim search and fixture

- **No reset state at the start.** trim read 0 at the operating point and for the first 10 ns of
  a scratch fixture run. A reset held from time zero gives the Verilated model no edge, and d_cosim
  starts its outputs at 0. The cosim wrapper now forces the reset state while rst_n is low, and
  trim4 leaves the wrapper inverted (inverted back at the fixture's d_cosim port), so the reset state
  is all zeros and the operating point has code 16. The RTL also reloads 16 before the first trial.
- **Lint error from a comment.** Verilator reported BADVLTPRAGMA because a `//` comment began with
  the tool's name. The comment was reworded.

## Logic benches

- **Reference checked before the reset.** The first full run of tests/logic/tb_logic.sv failed
  reset_in_bit_trials at "edge 0 after release": the bench's reference of the rule was switched
  on while the search still held cal_done from the case before, and compared the finished search
  with a reset reference at the next edge. The reference is now armed by the reset that starts
  each case. The search itself was not at fault.

## Phase drivers

- **Near-gap between Sin and Sdmp.** With feedback taken straight from the lines, the higher gate
  of the pair fell to 1.34-1.50 V at tt with only 7-28 ps of overlap at 1.3 V (scratch driver
  bench). The feedback had no delay beyond one gate threshold. Feedback now goes through clkbuf_1
  (input pair) and or2 (output pair): at least 1.67 V at tt and about 100 ps of overlap.

## THD reader

- **FFT-only THD misread a rounded tone.** With the tone at 585.9 kHz instead of 585.9375 kHz the
  THD read 0.23 dB low at -50 dBc, because leakage adds in phase to the harmonic bins. The reader
  fits DC, tone and harmonics at the tone's own frequency (tests/test_spectrum.py).

## Comparator and DAC (block benches at tt)

- **MOS feedback resistor.** An L=10 NMOS+PMOS feedback left o-c at +-5 mV after auto-zero, so
  -20 nA read as 1: the channel's own RC was about 20 ns. Replaced by a 250 kOhm res_high_po with
  an 8 fF lead capacitor.
- **Weak iref dump.** At W=1.6 the dump sat at 0.69 V, the iref common-gate went into triode in
  phase 1 and the iref pin moved 52 mV between phases (R4). Widened to W=3.6 (0.87 V at tt); still
  short at slow_cold (see signoff/pending).
- **Heavy first coupling capacitor.** 100 fF on the TIA output left a slow undershoot (0.5 mV per
  0.26 fC after 20 ns). Now 32 fF, with twice the TIA current.
- **Half LSB from four stacked units.** It came out 3 % low from body effect. Now one unit into a
  2:1 NMOS mirror.
- **Kick at the start of phase 2.** It saturated 5 uA gain stages, whose slow recovery left -18 nA
  of offset. Stages at 10 uA and a 12 fF second coupling capacitor gave -8 nA; a trimmed dummy
  length gave -1 nA at tt.

- **Trimmed error +214 nA at tt** (whole at tt, before the change). The trim landed one code high:
  when phase 2 began, the output stage's drain joined c at a level away from the TIA's trip point,
  and the 250 kOhm feedback took longer than phase 2 to bring c back, so the latch at p2's fall read
  the tail of that kick. A 2 kOhm switch (rs) now shorts the TIA from p2's fall + 3.4 ns to p2's
  rise + 3.4 ns (a twelve-cell dlygate chain), so c waits at the trip point; the half LSB stays on
  in power-down (into the iref dump) so no node floats; the ibcmp sink stays on in power-down
  into a twin bias diode. The TIA is twice as wide. Whole at tt now reads +40 nA trimmed, 8 cycles
  (`signoff sim signoff/s2i_sh.toml whole --corner tt`, run w1); cmp_stab 87.6 deg at tt.

## Core, output stage and bias (scratch benches at tt and slow_cold)

- **vbp branch left open.** Supply current was 4.7 uA: the sink drains and the cascode replica's
  drain were on different nodes. One node name fixed it.
- **Mirrors ratioed by width.** At ss, W=2.5 and W=1 sinks from a W=4 diode gave 5.76 and 1.86 uA
  instead of 6.25 and 2.5 uA: the models' corner threshold shift depends on width. Every mirror, J,
  Io and the replicas now use repeated identical units.
- **vref_f from the vbnc stack.** vref_f jumped by up to 100 mV in phase 2, X(phase 1b) moved
  35 mV with the input and tracking was -1.2/+0.9 uA: the cascode gates kick vbnc. vref_f now has
  its own decoupled branch, and vbnc 2 pF.
- **Minimum-width Sr and Sf.** Mf's gate did not reach vref_f within phase 1a and the fine loop
  rang in phase 1b: switch resistance and Mf's gate capacitance made a second pole. Sr is 1 um and
  Sf 1.5 um wide.
- **Headroom at slow_cold.** The error was -37 uA at 25 uA with Y at 1.5 V: 2 um input switches
  and 4 um steering switches dropped 0.17 V at the load pin and pushed the PMOS cascode into triode.
  Sin and Sdmp are 8 um, the steering switches and So 16 um, the PMOS cascode 80 um.
- **A false improvement.** A 200 um NMOS cascode brought tracking to -0.15/+0.07 uA at tt, but
  only because phase 1b no longer settled and vbnc drifted with the input. Rejected.

## Whole circuit

- **Readings taken in the wrong phase.** The first whole run at tt read 28 nA after calibration:
  the windows were placed 20 ns early, in phase 1, when the output is at its dump. Cycle k holds its
  sample from 40k+20.5 to 40k+39.5 ns; the windows now end at 38.5 ns into the cycle, before the
  next cell's fine switch opens at 39 ns and kicks the pin.
- **Settling 1.9 % at tt, the same with no step** (settle at tt). The bias nodes were still
  recovering from the power-up kick when the bench read them: as x falls in the first phase the J
  cascodes leave triode and pull vbpc down 93 mV and vbp 10 mV, and the nodes (vbpc a 2.5 uA diode
  with about 1.5 pF, vbp a 5 uA replica with about 4 pF) took over 100 ns to recover. Io is not
  sampled, so 1 mV on vbp moves iout by about 1.5 uA. The vbp replica now runs at 20 uA and the vbpc
  diode at 10 uA; settle reads 0.041 % at tt.
- **-31 nA left after that.** vbnc was kicked +5 mV each time So closes, with 17 ns of recovery on a
  2 pF decap sized at the worst value (C about t.gm). The vbnc replica now runs at 40 uA with 0.5 pF.
- **-19 nA then.** vbpo was kicked -10 mV at each phase-2 start through the PMOS cascode's 230 fF
  Cgs as y drops, and its strong-inversion diode took about 10 ns to recover. vbpo is now driven by
  an NMOS source follower with a replica level shift.
- **vbpo 0.14 V at slow_cold, its sink in triode.** A strongly overdriven 0.42/5 diode made vbpo fall
  0.22 V from tt to slow_cold. Now 0.62/3 at 5 uA with W=2 sinks: 0.23 V at slow_cold.
- **Settling 27.6 % at slow_cold for a step to 75 uA.** In the next cell the coarse loop recharged
  Mc's 0.41 pF gate through a 0.42 um Sc (about 7 kOhm at slow_cold), underdamped; its input rose to
  0.83 V, Sout lost overdrive, and o and y discharged into iout late. Sc is 1 um wide.
- **Operating point of settle at tt by the transient fallback.** On the netlists with the units
  merged (CI run of commit 61956e2) signoff noted that settle's operating point at tt converged
  only by ngspice's transient fallback: gmin and source stepping fail because at time zero every
  phase is low and the memory gates float (the operating point puts x at vdd and the gates near
  0.1 V). The first phase 1 recharges the gates through the switches, and the figure is read in
  cycle 3, within one output phase against the same phase held on: 0.032 % at tt, as in the
  scratch run before the CI run, against 0.030 % before the units were merged. Left as it is;
  signoff prints the note.
- **Untrimmed error read too early** (design review R17). whole read the untrimmed error in
  cycle 3, in reset, before the memories had converged from the operating point: scratch copies of
  the deck with reset held for 20 cycles read the code-16 output in cycle 3 34 / 54 / 33 nA below
  its level of cycles 10-19 at tt / slow_cold / fast_hot, and in cycle 6 within 0.2 nA of it.
  Reset is now released at 283 ns and the untrimmed error read in cycle 6; the search and the held
  samples move three cycles later (2080 ns). At tt the printed untrimmed error went from 223.8 to
  257.5 nA (`signoff sim ... whole --corner tt`).
- **R1 margin listing failed at slow_cold.** A control-language loop put the model name into the
  device path through a variable that ngspice did not expand there; the pfet and nfet lists now
  have a loop each, with `{$dev}` in the path.

## Bench time

- **CI over its 30-minute aim.** The CI runs of commits 77b051b and 6b8e24e took 39 min on eight
  cores. The whole bench's 45 runs of 1960 ns were two thirds of the thread time, and in each the
  kit devices were evaluated one by one at every step: each unit of a matched array was its own
  instance (361 transistors in s2i_bias, s2i_out, s2i_cmp and s2i_dac, and the next cell's bias
  and output stage again). Fewer steps did not come cheaply: scratch copies of the whole deck at
  tt took the same 22 672 steps with itl4 30 and with trtol set to 1 or 10 (ngspice sets trtol to
  1 whenever XSPICE devices are in the circuit, as its log says); a 1 ns step ceiling saved 6 % of
  the steps but moved the trim code (dc_err_na 227 nA); device bypass moved dc_err_na by 19 nA;
  clock sources without breakpoints rejected more steps and ran longer. Fix:
  equal units in parallel are one instance with m=N, and mult=N gives it the kit's mismatch of N
  units (the kit divides Vth mismatch by sqrt(l*w*mult)); 109 transistors in those four blocks.
  The three whole runs at tt (`signoff sim ... whole --corner tt`, run side by side) took 1 min
  31 s instead of 3 min 25 s (CPU 4.3 instead of 9.5 minutes), and every figure moved by at most
  1 nA (function 349.3 against 350.3 nA, trimmed 22.59 against 22.58 nA, untrimmed 223.84
  against 223.83 nA); settle, noise, startup and cmp_stab at tt read as before (0.032 %, 114.4 nA,
  8.52 us, 86.6 deg), whole at slow_cold and fast_hot within 2 nA. The CI run of commit 61956e2
  then took 16 min 14 s (README, Run times).

- **CI at 47 minutes.** The CI run of commit 33c76e6 took 47 min on eight cores, over the aim of
  30: the regulated cascode made each run of the two-cell benches about 15 % slower (whole's tt
  deck alone 128 s against 111 s on 61956e2's circuit), and the supply bench (three 7.6 us runs)
  started last. Each deck ran ngspice's default two OpenMP threads, so eight runs at once took
  sixteen threads; every deck now sets num_threads=1 (the simulation notes' rule), and the supply
  rows come first among the project's rows. The CI run of commit 46b5e02 took 42 min 9 s with
  every figure equal. A copy of whole's tt deck that saved two vectors instead of 44 took 144 s
  against 131 s. Eight copies of that deck run at once took 155-193 s each: the work, about 218
  one-thread minutes, does not fit 30 minutes on this machine (signoff/pending, ci_time).

- **Sine past its 40 minutes.** In the first CI run (commit b3c498a, two runs at once) the sine
  deck at tt was stopped at its 40-minute limit: 5.2 us of transient at reltol 1e-4. The deck now
  runs at ngspice's default reltol, as whole does, and may take 60 minutes.

- **Supply current lost with the saved vectors cut down.** With only i(vmout) and i(vsup) saved,
  sine's `.meas ... par('-i(vsup)*1e6')` failed (`no such vector as 'v(pa_00)'`): ngspice builds a
  par() expression as a vector of its own, which the save list left out (`signoff sim
  signoff/s2i_sh.toml sine --corner tt`, commit 3bb49ff). The average is now taken in the control
  block from i(vsup) itself.
- **Untrimmed split did not add up.** The first split took the core part's input from the pin's
  current in phase 1b, and core plus source read 110 nA below the untrimmed error at tt: the pin
  current carries its Norton shunt (33 nA) and the charging of the pin's 100 fF while X settles.
  The core part is now the bench's 50 uA less the NMOS cascode's current, so the parts add up
  exactly and the shunt counts in the core part (whole at tt, commit 3bb49ff).

## Output source Io (precision chain)

- **Node-name clash in s2i_bias.** The first scratch run of the new chain read Io units at 17 uA
  and 340 uA of excess supply current: the new pin diode's node `nr` already named the Mf replica's
  node in the vbnc stack, so the two were shorted. Renamed to `nrf` (scratch chain bench at tt).
- **vbpo 40-75 mV low.** The moderate-inversion line was first fed from an uncascoded J unit on
  vbp, which sat at 1.1 V of Vsd against the cascoded diode's 0.3 V and carried about 8 % more
  current, so vbpo read 0.188 V at slow_cold instead of 0.228 V. It is now fed from an Io unit
  (L=10) on vbpi, and vbpo reads 0.227 V (scratch chain bench at tt, slow_cold and fast_hot).
- **Io's cascode in triode when hot.** The first vbpci diode (W=4, L=10) held Io's Vsd at
  Vdsat + 0.20 to 0.25 V, which left the cascode 0.04-0.09 V at Y of 1.22-1.3 V at fast_hot and at
  ss 85 C. With W=6, L=10 the cascode keeps at least 92 mV of margin at every corner in whole
  (scratch chain bench; whole at the three corners, commit 1366015 of the Io work).
- **Settling at slow_cold rose from 0.027 % to 0.095 %.** The bias nodes move less than 0.1 mV
  after the step. The old Io held the slow_cold output 2.9 uA low, so the next cell sampled about
  72 uA; it now samples 74.3 uA, and at that level its fine loop is still settling at the end of
  the phase. The old circuit with ibias raised 3 % (output 74.5 uA) reads 0.115 %. Not changed:
  the row is met (`settle --corner slow_cold`, scratch copies of the deck with both netlists).
- **Larger vbpo decoupling failed settling.** vbpo and follower-gate decoupling of 1.7 pF and 0.8 pF
  cut the hold noise from 59.5 to 52.6 nA at tt (on the noise bench as it then was), but settle at
  slow_cold went to 0.114 %: vbpo recovers from the output cascode's coupling with a time constant
  of about 6 ns, and the follower gate takes tens of ns. Reverted to 0.2 pF each.

- **No current after a supply ramp** (design review R14). The precision chain biases itself: vbnci
  comes from vbpi, and vbpi's sinks and the ibias diode are cascoded by vbnci, so the chain also
  rests with no current. Every bench started from an operating point and never left it; a ramp
  from zero in a scratch deck of the review left Io's unit at 4-6 pA 20 ms after the ramp at
  slow_cold, and the whole IP trimmed to code 0 with its output 50 uA low. A start-up device (XSUS,
  driven while vbnci is low) now pulls vbpi down, and the startup bench ramps the supply and the
  pin currents from zero at every corner.
- **Trim DAC 4 uA low for over 5 us after a supply ramp.** With the chain started, a whole-IP ramp
  deck still read the output 4-6 uA low 1 us after the ramp at tt and slow_cold. The DAC's gate line
  (about 40 pF of L=20 units) rises with vdd during the ramp, which leaves the units off, and the
  2.5 uA reference sink brings it down at about 0.2 V/us: at tt vbdac was still 1.05 V at 5.8 us
  against 0.85 V in operation (scratch copy of the ramp deck at tt). A second start-up device
  (XSUD) pulls the line's diode down while the chain starts, and the diode lifts it back. On the
  startup bench the DAC's unit comes within 1 % at 12.0-14.1 us without XSUD and 7.8-8.5 us with
  it, Io's unit at 1.9-2.2 us (`signoff sim signoff/s2i_sh.toml startup`, all three corners).
  A ramp deck with the clocks running was first tried as the bench; at 2 us of simulation it took
  4 minutes a corner and still saw the DAC settling, so the bench holds the clocks low and runs
  30 us in 20 ns steps (6 s a corner).

- **Operating point lost with the start-up devices in.** With XSUS and XSUD added, the planted
  settling fault (vbpc diode on one unit) failed its operating point at fast_hot (gmin and source
  stepping and the transient start all failed), so the fault check saw a crash instead of a
  missed row (CI run of commit 3b84539). The clean circuit converged at every corner. The same
  deck converged without KLU, and with KLU once the start-up nodes were given their operating
  level as a nodeset (0 V; scratch copies of the fault's run). The transient decks now carry that
  nodeset.

## Comparator threshold (cmp_threshold on the whole IP)

The threshold bench was rebuilt on the whole IP with both Norton sources before any fix, and on
the old comparator (commit 1e59783 of the comparator work) it read thr_na 0.5 / 80.4 / 157.5 /
0.9 nA and path_na -15.6 / 8.9 / -178.3 / -28.4 nA at tt / slow_cold / ss 1.62 V 85 C / fast_hot,
with C 229 / 58 / 143 / 392 mV above the next cell's input pin
(`signoff sim signoff/s2i_sh.toml cmp_threshold --corner C --samples 0`, and `--corner slow_cold
--at temp=85`).

- **Comparator starved at slow_cold.** Every stage ran at 2.5 uA: the PMOS pass switch XBS, with
  its source at vbg (0.79 V), passed 2.45 of ibcmp's 10 uA and the ibcmp node sat at 20 mV. XBS
  and XKS are now NMOS (scratch transient of cmp_threshold at slow_cold, device currents at 195 ns).
- **C tripped far from the load's level.** The CMOS inverter tripped 58 to 392 mV above the load
  pin, and at ss 85 C that left the output's PMOS cascode about 70 mV of Vsd in calibration, so
  the calibration path and the held path differed by -178 nA. The TIA is now four NMOS input units
  of 3.2/2 at 10 uA with current-source loads, which sit within 3.4 mV of the next cell's input
  pin at every corner.
- **iref common gate in triode once C moved down.** With its gate on vbnc its source sat only about
  0.1 V below C, and the iref pin followed its drain by 0.54 to 0.58 V across phase 2 at slow_cold.
  Its gate now comes from its own replica stack, 0.2 V below C.
- **Gain chain saturated by the phase-2 kick.** Zeroed in phase 1, stage 1 took the kick when
  phase 2 began and was still 120 mV off at 26 ns, recovering at the decision (tt). az now follows
  rs, so the chain is held at zero through the kick.
- **az dummies did not cancel.** g1 moved +2.4 to +3.3 mV when az opened: an L=0.3 switch with an
  L=0.15 dummy cancels the channel charge but leaves twice the overlap charge. The switch is now
  0.84/0.15 with a half-width 0.42/0.15 dummy.
- **Threshold set by the solver.** At fast_hot thr_na read 44 nA with trapezoidal steps at
  reltol 1e-3 and a 0.5 ns ceiling, against -2 nA in a converged run at a 0.05 ns ceiling: those
  settings cross the az and rs edges in one step and the trapezoidal method rings after them. The
  bench runs gear at reltol 1e-4, within 4 nA of the converged run (scratch copies at fast_hot).
- **Delay chain released too early at slow_cold.** With the chain of twelve delay cells the az and
  rs release came about 4 ns after p2 rose at slow_cold, while the output was still settling, and
  thr_na read -171 nA. One RC delay (100 kOhm res_high_po, 72 fF, buf_1), 3.8 ns at fast_hot to
  7.1 ns at slow_cold, reads 0.2 nA there.

- **Path difference over the plan's 20 nA at 1.62 V and 85 C.** After the rework the calibration
  path and the held path still differ by -33.2 nA at ss, 1.62 V, 85 C (commit 3df7c29), -39.6 nA on
  the schematic of commit 61956e2: Y sits low there and the PMOS output cascode has about 0.2 V of
  Vsd, so the held output is still following the load at the end of the phase while the current
  into C is flat. A third attempt gave that cascode more output resistance, L 1 um and W 160 um
  instead of 0.5 and 80 um: -53.9 nA (scratch copy, `cmp_threshold --corner slow_cold --at temp=85
  --schematic`), worse, as its larger capacitance at Y slows the output further. Not built; the
  trimmed rows hold at those crossings (signoff/pending: path_difference).

## Noise bench

- **Memory gates at 0 V in the static phases.** The noise bench's operating points left each memory
  gate whose switch was open with no DC path, so ngspice put it near 0 V: in phase 1b Mc was off
  and Mf carried J and the input (100 uA instead of 50), and in phase 2 both memories were off and
  X sat at vdd. The frozen part was read with Mf at twice its current, and the hold part left out
  J and both memories' channel noise, its largest terms (noise at tt, commit 3c7cb37: X at 1.80 V
  in phase 2). A 1 TOhm tie to the held level was tried first; with ngspice's default gmin of
  1e-12 S on the switch junctions it divided the level by two, and with gmin cut to 1e-14 S the
  operating point failed its gmin and source stepping and the noise analysis read 1.7 nA against
  an AC gain of 1 from Y to the output. Each held gate is now tied to the level of its last
  sampling phase through a 1 GH inductor: a short for the operating point, an open with no noise
  above 1 kHz. At tt the frozen part went from 87 to 79 nA and the hold part from 60 to 83 nA,
  of which the memories' channel noise is 58 nA (`signoff sim signoff/s2i_sh.toml noise --corner
  tt`, commit 9fea75d with the new deck).

- **Held noise over its stretch row: three attempts.** The noise bench's parts at tt on the
  schematic (`signoff sim ... noise --corner tt --schematic`, commit 61956e2, with ngspice's
  per-device noise summary read from a copy of its deck): of the frozen 80.4 nA, Mf 39.1, Mc 38.4,
  J 36.6, Sf 22.3 and J's cascode 19.0 nA; of the hold part's 82.5 nA, Mf 34.7, Mc 34.1, J 32.8 and
  Io 20.1 nA, and s2i_bias's lines 42.2 nA in all. Three changes were tried on scratch copies
  (schematic, tt / slow_cold; the as-built schematic reads 115.2 / 118.3 nA):
  1. 2 pF more on vbp, J's gate line: 112.9 / 115.7 nA.
  2. J and its replicas at W/L 1 instead of 3 (more Vdsat, less gm): 111.3 / 116.1 nA.
  3. Mc, Mf and their replicas at W 3.2 instead of 4.8 um (less gm at the same current): 107.2 /
     104.4 nA; x rises by 56 mV, the fine loop's bandwidth falls by 7 %, and settle at fast_hot
     reads 0.170 % against 0.057 % as built (schematic), over the 0.1 % row.
  All three together read 101.0 / 96.6 nA. As built, with every source but the two memories
  silent, 73 nA would remain at tt (frozen 54.8, hold 48.6 nA), above the 60 nA row: the memories' gm is
  set by the fine loop's settling and x's headroom at slow_cold (design review R11). None was
  built: the third fails the settling row and costs x's headroom, and together they do not reach
  the row. The row stays missed (signoff/pending: held_noise, model_sndr, decision_noise).

## Monte Carlo at slow_cold

- **Trim window too narrow for corner and mismatch together** (dc_error_mismatch, CI runs of
  commits b3c498a and 4630800, the same figures). The untrimmed error is -65 nA at tt but -2854 nA at
  slow_cold and +2365 nA at fast_hot; mismatch adds a spread of about 1.6 uA, and nine of the
  twenty samples at -40 C start below the window's -4 uA end. The search then stops at its end code
  and leaves up to 2402 nA. At 85 C the samples inside the window still trim to 230-700 nA, so the
  calibration path (output into C, comparator) and the held path to iout part by about 400 nA when
  hot at 1.62 V. Not fixed yet: the corner part of the untrimmed error and the hot offset between
  the two paths are the next work; the row stays on signoff/pending.

## Drawn core (layout/s2i_core.py)

Runs here are `signoff sim signoff/s2i_sh.toml whole --corner C --samples 0` (and settle through
signoff/s2i_core.toml) with the extracted core, on the states of the layout script named; the
schematic figures are the same runs with `--schematic` (the schematic without its estimated wire
loads). The first two states were not committed; the third is the script of commit 405ea59.

- **x coupled into the held gates.** The first cut ran x's drain columns in li and met1 over the
  whole width of the memory row, beside every gate finger, and brought x down from the source row
  in three met2 lines across gc's strap. Extraction gave 3.9 fF from x to gc and 3.1 fF to gf, and
  the function error rose from 510 nA (schematic) to 834 nA at slow_cold, 532 nA at tt and 348 nA
  at fast_hot; with those two capacitors deleted from a copy of the extracted netlist it read
  512 nA at slow_cold (scratch copy of the slow_cold run). Each held gate moves by the coupling's
  share of its 0.6 pF when x swings between the phases. x's drain columns are now contacted only
  under the x bus, met1 of every column only under its own bus, and x comes down past the end of
  gc's strap: 1.65 fF to gc, 1.42 fF to gf, x's wiring 17.6 fF instead of 36 fF. slow_cold then
  read 802 nA.
- **The dump node coupled into gf.** At fast_hot the trimmed error read 199 nA (limit 200). A
  cycle-by-cycle reading of the held output (scratch copy of the fast_hot deck) showed a 50 nA step
  in the cycle where the input changes during the hold: the in-dump node swings 78 mV there, and
  MD's gate strap ran 1.8 um from gf's over 20 um (0.76 fF). MD's strap now lies below its row and
  a vss met1 shield fed by MD's sources runs between the dump row and gf (0.18 fF). The function
  error went to 332 / 611 / 241 nA and the trimmed error to 122 / 145 / 62 nA at tt / slow_cold /
  fast_hot (the same in CI 89ab2e8).
- **Probes of the core's devices.** whole read saturation margins through device names
  (@m.xdut.xcore.xj0...), which extraction renumbers: every measure failed. The core's devices
  left the lists; their margins stand from the schematic runs, and x's level is printed.
- **The core's configuration ran at another accuracy.** signoff/s2i_core.toml had no [spice]
  options, so its settle runs used ngspice's default reltol while signoff/s2i_sh.toml runs at
  1e-4: core_settling read 0.078 % at slow_cold and the main settling row 0.099 % on the same
  extracted core (CI 89ab2e8). The core's configuration now sets reltol=1e-4 too. Its margin at
  slow_cold is 1 % (design review R16): scratch copies of that run read 0.073 % with gc's and gf's
  24 fF of strap capacitance to vss deleted from the extracted netlist.

## Model bench (model/model_bench.py)

- **Step tail folded into the curve.** The first model_dc deck held each of seven levels for three
  and then four cycles and fitted curve and step residues in one least-squares fit. A step leaves
  about 0.45e-3 of itself in the sample after the first and 1e-4 after the second, and the first
  sample's residue varies from 1.6e-3 to 3.1e-3 with the step, so the fitted curvature e2 moved
  from -6 to -36 /A with the first cycle fitted, at 4.6 nA rms (scratch runs of model_dc at tt).
  The deck now holds nine levels for six cycles; the curve comes from the fourth and fifth cycle
  of each level alone, and k_prev and k_next from the samples around each step against it.
- **d_cosim library not found, run went on.** The sine deck's fixture (cal_fixture.spice) names
  the search as $ROOT/build/s2i_cal_cosim.so; the command bench first .included the fixture as
  it was, so $ROOT stayed unreplaced. ngspice logged that d_cosim failed to load and ran the whole
  7-minute transient without the search; the log check caught it (scratch run at tt). Bench
  fixtures are now inlined with $ROOT replaced, and a missing library fails before the run.

## Real-number model and trim search (model/)

- **Tracking mean pulled down at the top of the window.** A first numpy sketch of the tracking
  search clipped its walk at code 31, so for untrimmed errors near -3.75 uA the mean of the
  positions fell below 31 and rounded to 30: 6000 ppm of power-ups beyond 200 nA even at 80 nA,
  almost all at the top code. The walk's position now runs to 32, tried at code 31 but counted as
  32 (rtl/s2i_cal.sv): 120 ppm at 80 nA.
- **R9's redundant search leans low.** Its one redundant trial looks one code up, single-shot,
  and its final vote can only step down, so a wrong low bit trial is seldom undone: at 80 nA all
  of its failures are below -200 nA (scratch numpy run), and 31 final votes do no better than 19 (2795 against
  2685 ppm). It lost to the tracking search (model/README.md).
- **Parameter reader under Icarus.** Icarus 13 reads "\r" in a string literal as "r", so a
  whitespace test split `i_ref` at its r; it has no string getc(), no associative arrays and no
  unpacked array parameters. The reader tests characters by code (8'd13) and string indexing,
  and keeps the names in a function.
- **$sscanf differs between simulators.** "%f%s" on "1.0e-6" gives 1 item in Icarus and -1 in
  Verilator, so it cannot tell a number from a garbled one in both; the reader checks the number's
  form itself (is_number in model/s2i_sh.sv).
- **core_settling missed at slow_cold (0.105 %).** With the core configuration at reltol 1e-4,
  where the phase drivers' kit cells are extracted from the kit's layout, the current into the
  next cell was 52 nA under its final value at the end of the phase, on the undershoot of the
  next cell's fine loop (signoff run of signoff/s2i_core.toml, commit ba8f61c). Scratch copies of
  that run with the switch widths edited in the extracted netlist read 0.055 % with Sc at 2 um,
  0.020 % with Sf at 2 um and 0.032 % with both. Sf is now 2 um wide (schematic and layout):
  0.030 / 0.020 / 0.054 % at tt / slow_cold / fast_hot. Its larger charge moves the untrimmed
  error up by about 340 nA at slow_cold and 460 nA at fast_hot (+170 and +479 nA), inside the trim
  window; the function error went to 644 nA at slow_cold and 288 nA at fast_hot (`signoff sim
  ... whole --corner C --samples 0`, with the 40-cycle search).

## Digital flow of the trim search

- **Per-corner slack command missing.** The first flow run stopped in the final report:
  `invalid command name "sta::worst_slack_corner"` (flow/final_slack.tcl, ORFS with OpenROAD
  26Q2). This OpenSTA names corners scenes; its `sta::worst_slack -corner NAME -max|-min` gives
  each corner's worst slack, and flow/final_slack.tcl uses it.
- **First floorplan too small.** A 60 um die (50 um core, 2500 um2) was set before synthesis
  gave 2040 um2 of cells, 82 % before buffers. The die is 80 um (70 um core) before the first
  placement: 51 % utilisation routed.
- **Operating point of the settle deck at slow_cold.** With Sf at 2 um, the second run of the
  settle deck (input at 75 uA from time zero) found no operating point at slow_cold in the main
  configuration: gmin and source stepping failed (CI run of commit a6b7c15; the core's
  configuration, with the kit cells extracted, solved it). More iterations, more stepping and a
  smaller gmin did not help (scratch copies of that run). The input now starts at 50 uA and
  reaches its first level 5 ns later, so both operating points are solved at midscale. With a
  1 ns ramp the CI run of commit 77b051b passed slow_cold but stopped at tt on "timestep too
  small" 50 ns into the second run; copies of that run's decks with a 5 ns ramp read 0.0296 /
  0.0202 / 0.0514 % at tt / slow_cold / fast_hot, and with gear integration 0.0255 / 0.0209 /
  0.0474 %; the deck keeps trapezoidal integration, as the other decks do.

## Step residue

Runs here are `signoff sim signoff/s2i_sh.toml step --corner C --samples 0` with the extracted
core, and scratch copies of their decks run with ngspice in the run's folder (schematic netlist
where named). Figures are the first held sample after a 50 uA input step against the steady
sample, worse direction, as a share of the step.

- **A step lingered for cycles** (design review R21). The first sample read 0.311 / 2.24 /
  0.394 % at tt / slow_cold / fast_hot and the second 0.049 / 0.426 / 0.063 %, falling about
  five times a cycle (circuit of commit df0b5b8). The bias lines that x's swing reaches were not
  the carrier: probed on the schematic at slow_cold, vbp, vbpi and vbdac moved by at most
  0.02 mV in the cycles after the step, and vbpc, vbpci, vbpo and gbo by at most 0.25 mV. The
  carrier was vref_f. In every phase 1a Sr joins gf, which still holds the last fine sample, to
  vref_f, and the 10 uA diode with its 0.8 pF had not recovered when Sr opened: gf kept 20-22 %
  of its kick at tt and 22-30 % at slow_cold. That is a coarse error in the next sample, which
  the fine memory corrects and hands back to vref_f a cycle later. With vref_f held by an ideal
  capacitor in scratch copies (schematic), the second sample fell to 0.005 / 0.027 % at tt /
  slow_cold and the first from 0.277 to 0.126 % at tt. Fix: the branch on four Mf units at
  40 uA with no capacitor, so gf keeps 2-3 % of its kick at tt: 0.185 / 2.20 / 0.196 %, second
  sample 0.011 / 0.190 / 0.010 %. Scratch copies at tt (schematic) read 0.208 % with two units
  and no capacitor and 0.162 % with four units and the capacitor kept, against 0.148 %.
- **vbnc kicked by x.** After a step x moves 45-70 mV at the start of phase 1, while the coarse
  gate still holds the old level. So is open then, and the NMOS cascode's channel ties x to vbnc,
  which moved by up to 6 mV at tt and 9 mV at slow_cold in that phase 1 and flowed back into x
  while Sc and Sf opened. Held ideal
  beside vref_f (scratch, schematic), the first sample went from 0.126 to 0.043 % at tt and from
  0.174 to 0.070 % at fast_hot. The replica now runs at 80 uA on eight units: 0.131 / 2.02 /
  0.178 % (commit 99043d6). Taking its 0.5 pF away instead left tt at 0.147 % (scratch,
  schematic, with vref_f fixed).
- **Coarse loop short of time at slow_cold.** For the step up to 75 uA, gc must rise about
  100 mV through Sc, whose overdrive is least there. x rises, the input pin rises 0.4 V above its
  steady level as Sin runs short of overdrive, the pin's charge returns late in phase 1a, and gc
  is still 20 mV high when Sc opens. The fine memory corrects most of it, but about 40 nA of the
  held output is left per mV of gc's error there, so 1.9 % of the step remains (schematic). Sc is
  the lever: at 2 um the same step leaves 0.014 % (scratch, schematic, vref_f held), and Sin at
  16 um leaves 1.08 %. In the extracted core with both bias fixes, Sc and Sr at 2 um read 0.079 /
  0.076 / 0.116 % (Sc alone 0.099 / 0.103 / 0.121 %). Not built, since Sc and Sr are in the drawn
  core. The row stays open (signoff/pending: step_residue).
- **Cost.** Supply current 468.3 uA at tt (sine, from 395 uA), start-up 8.52 us and settling
  0.039 % at tt (startup, settle), after both fixes; whole at tt reads function 366 nA, trimmed
  33.0 nA and untrimmed 270 nA (340, 21.4 and 257 nA in the CI run of commit 61956e2). The step
  bench takes 43 s at tt on one thread.

## Held output over the supply range

Scratch copies of the drift deck with the schematic core, code 16 in reset, the held midscale
output read in cycle 7 with both rails at 1.62, 1.8 and 1.98 V (one deck a supply), at the three
corners. Moves are from 1.62 to 1.98 V at tt / slow_cold / fast_hot.

- **Symptom.** The held output moved +436 / +436 / +379 nA over the range at a fixed code (design
  review R19). Split by block: Sf's charge on gf (Mf's current just before and after Sf opens)
  +491 / +510 / +434 nA; x in phase 2 against x in phase 1b, through the cascode, about
  -110 nA (x in phase 2 rose 12.6 mV at tt, 9 mV of it from vbnc, whose replica current comes
  from an uncascoded PMOS with 0.25-0.6 V across it); Io +49 / +87 / +37 nA (its sinks sit 50 mV
  above their Vdsat and its cascodes have a gain near 15); the DAC +4 nA; the pins nothing, with
  ibias's shunt to ground.
- **Sf's charge.** The channel and overlap charge of Sf follow the driver's high level, vdd.
  A half-size dummy on gf in antiphase (XSFD, its line one inverter after Sf's) took Sf's step on
  Mf from about 1.6 uA to 0.13 uA and the move to -115 / -214 / -110 nA, now led by x in phase 2.
  A half-size dummy on Sc as well made it worse once x was regulated (below): the fine step takes
  the coarse error whatever its size, and Sc's charge only moves Mf's level in phase 1b. Sc has
  none.
- **x in phase 2.** The NMOS cascode's gate is regulated in phase 2 (s2i_out, XNB), with Sf's
  dummy in place. Attempts in order, moves at tt: (1) one boost transistor fed by two J units
  from vbp, uncascoded: -63 nA, x in phase 2 still moving 5.9 mV with the J units near triode at
  0.35 V; (2) a five-transistor amplifier against vref_f with a PMOS mirror load: -120 nA, x
  6.6 mV low at 1.62 V with the output-side load near triode, and the slow mirror pole made x
  ring into the phase; (3) one boost transistor, a fine-memory unit at 10 uA, fed from a PMOS
  line of its own: -419 nA with that source at W 8, L 8 (strong inversion, near triode at
  1.62 V), -208 nA at W 40, L 2, where the clamp that holds the gate at vbnc in phase 1 (W 0.42)
  still let the gate move when Sf opened, so the cascode's gate-source capacitance fed a
  vdd-dependent current into x; with the clamp at W 4, -36 / -31 / -52 nA with a dummy on Sc too
  and -11 / -9 / -27 nA without; (4) that, with the vbr sink and the vbp sink (J, vref_f and
  vbnc) cascoded from vbnci, which had moved 2.8 % and 1.5 % over the range: +12 / +22 / -3 nA.
  This is built.
- **After the cascode work.** With the later changes (the short cascode unit, the gate floating in
  phase 1) the core's part no longer cancels Io's: +99 / +30 nA at tt / slow_cold at code 16 (Io
  +57 / +96 nA, the core +40 / -62 nA; scratch copies at commit ae3543f). Two more attempts on Io:
  vbnci raised (its diode at W 0.42) put the sinks' cascodes near triode, +155 / +95 nA; every
  cascode on vbnci and Io's cascodes at twice the length (same density), +89 / +1 nA. Neither is
  built: the move stays above the 25 nA goal at tt (signoff/pending: supply_move).

## Regulated cascode

Benches at tt unless named, `signoff sim signoff/s2i_sh.toml BENCH --corner C --samples 0` on
scratch copies of the project, in the order tried.

- **Boost current through the clamp in phase 1.** With the boost transistor on the gate in both
  phases, its current followed x in phase 1 (x swings about 55 mV with the signal in phase 1a)
  and flowed through the clamp into vbnc, so the gate moved with x and came back into x through
  the cascode's channel: a Miller load on x that slowed the coarse and fine loops. The first
  sample after a step kept 0.40 % of it (step), settle read 0.116 % (limit 0.1 %), and the
  held output's gain rose 1.8 % (steady samples at 25 and 75 uA, code 16; it was -1.3 % before).
  Fix: in phase 1 the boost current goes to vdd through XND at the same drain level, and XNS
  passes it to the gate in phase 2 (a cascode there). Step 0.17 %, settle 0.074 %.
- **The cascode's own channel on x.** In phase 1 So is open and the cascode is on, so all of its
  channel (W 80, L 0.5: 0.34 pF) hangs on x. The fine loop settled with a time constant near
  2 ns and was still moving when Sf opened. A unit of L 0.25 at the same W/L (the replica's
  unit too): step 0.009 / 0.039 / 0.004 %, settle 0.009 / 0.067 % at tt / slow_cold. The
  regulation makes up the output resistance that the short channel loses.
- **Phase margin.** The short cascode left little capacitance on the regulated gate, and the
  loop crossed over at 290 MHz with 48 degrees (casc_stab, scratch copy of the deck). 0.15 pF of
  MOS capacitance on the gate (XNCC): 82 / 84 / 83 degrees, crossover 68 / 77 / 59 MHz.
- **Supply current.** With vref_f at 40 uA and vbnc at 80 uA (the step residue's fixes before the
  regulation) the sine bench read 489.5 uA at tt against 500 uA. With the regulation in place
  both halve: 427.8 uA, first sample after a step 0.037 / 0.032 / 0.063 %, settle 0.015 / 0.061 /
  0.015 %.
- **A smaller boost transistor.** W 1.2, L 0.75 (the same W/L, a sixteenth of the gate on x):
  the step's first sample 0.147 % against 0.172 %, but the gain error +1.46 % against +1.02 %
  (steady samples, schematic core), since x in phase 2 then sits 7 mV above x in phase 1b and
  the memories' conductance scales with their current. The fine-memory unit stays.
- **The comparator's threshold.** With the gate held at vbnc in phase 1, each phase 2 began up to
  40 mV from the loop's level, and the output's settling current into C (about 2 uA decaying over
  6 ns) passed through the TIA's reset switch while az and rs opened. The comparator's effective
  threshold moved to -111 / -9 / -199 nA at tt / slow_cold / fast_hot (cmp_threshold; +5 nA at tt
  before the regulation), and the trim landed one code low: trimmed error 161 nA at tt and 207 nA
  at ss, 1.62 V, 85 C in the CI run of commit b2f1481 (row dc_error_trimmed_slow_hot failed).
  Attempts at tt / fast_hot: no capacitor on the gate, -23 / +78 nA (48 degrees); half of it,
  -36 / -134 nA; the clamp at W 2 too, -32 / -133 nA. Fix: in phase 1 the gate floats at its
  phase-2 level (XNP's current goes to vbnc through XNK, XNB's to vdd through XND), so with the
  input parked at midscale each phase 2 starts where the last one ended: -22 / -60 nA, +7 nA at
  slow_cold. Twice the boost current made fast_hot worse (-75 nA), and so did twice the gate
  capacitance with it (-92 nA); a cascode unit of half the width left it at -61 nA. What is left
  at fast_hot is the kick of So's closing on the gate. The comparator's az and rs now open one
  longer RC into phase 2 (XCD2 128 fF instead of 72 fF): -11 / -50 nA, +7 nA at slow_cold and
  -13 nA at ss, 1.62 V, 85 C (cmp_threshold on scratch copies).
- **Operating point.** casc_stab's phase-2 operating point with the boost current steered took
  minutes of gmin stepping at each held level; a start near the loop's level (a nodeset on the
  gate and the boost drain) brought it to seconds.

## Supply bench

- **Bias chains slow after a supply move.** A 0.18 V ramp in 200 ns kicked the held output by
  -380 nA, and it came back within 2 nA only 31 cycles after the ramp, with a time constant near
  200 ns (scratch copy of the supply deck at tt, 2.8 us at 1.62 V, one reading a cycle): the
  bias chains' gate lines are tens of pF. The deck reads each end after 1.2 us, as the mean of
  four cycles against the next four (single readings scatter by about 1.5 nA at reltol 1e-3).
- **Clocks that follow the rail.** Bench clocks built as behavioural sources (the rail's voltage
  times a unit pulse) slowed every transient about fifteen times: 25 ns of the step deck took
  97 s against 6.7 s with plain pulse sources (scratch copies at tt). Only the supply deck needs
  the clocks to follow the rail, and there the plain bench clocks pass through kit buffers on the
  moving rail, as a chip's clock buffers would.

## Gain error

The held output's slope, from steady samples at 25 and 75 uA with code 16 in reset (scratch
copies of the whole deck with the schematic core, tt), and from whole's 25 and 75 uA samples after
the trim (row gain_error_pct, CI runs).

- **Before.** -1.3 % on steady samples; the model's fit read 1.5 / 2.2 / 1.4 % at tt / slow_cold /
  fast_hot (design review R22). Its largest part was x in phase 2 following the held current
  through the cascode's Vgs (45 mV between 25 and 75 uA) against the memories' conductance.
- **x held in phase 2 (the regulated cascode).** x in phase 2 then moves less than 1 mV over the
  range, and the gain error changed sign: +1.8 % with the boost current in the clamp in phase 1,
  +1.0 % with it steered to vdd. Two parts were left: the fine loop still settling when Sf opens
  (Mc + Mf less J and the input, read just before Sf opens, went from -0.42 uA at 25 uA to +0.25 uA
  at 75 uA), and x in phase 2 sitting a few mV from x at Sf's opening while the memories'
  conductance grows with their current.
- **A boost transistor a sixteenth of the size** put x in phase 2 7 mV higher: +1.46 %. The fine
  unit stays, since its level tracks Mf's over the corners.
- **The short cascode unit** (L 0.25), which cut the fine loop's load in phase 1, brought whole's
  figure to -0.33 / -0.94 / -0.16 % at tt / slow_cold / fast_hot (the CI run of commit 66b2265,
  stopped after whole; the first version with the gate floating in phase 1).

## Path difference

The calibration path and the held path had differed by 33 to 40 nA at ss, 1.62 V, 85 C (three
comparator attempts under Comparator threshold). With the NMOS cascode regulated, Y no longer
carries the load's voltage into x, and the difference there reads +1.8 nA, and -0.6 to +3.0 nA over
10 mismatch samples (`signoff sim signoff/s2i_sh.toml cmp_threshold --corner slow_cold --at
temp=85 --samples 10` on commit 33c76e6), within the plan's 20 and 40 nA.

## Drift bench over the temperature range

- **Every temperature read as the corner's.** The first version of the range loop set the
  temperature (`option temp`) and then called `reset` before each transient: the held output at
  -40 and 85 C equalled that at 27 C to 0.01 nA at tt (`signoff sim ... drift --corner tt`,
  a working copy before commit f5f5e3f). `reset` restores the deck's .temp, as a one-transistor deck showed
  (the drain current at 85 C fell back to its 27 C value after `reset`). Fix: `reset` first, then
  the temperature, as the deck's 10 K step already did; at tt the moves then read -2.65 nA at
  -40 C and +5.94 nA at 85 C (the same bench, fixed deck).

