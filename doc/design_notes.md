# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run
that made them, and all of them come from schematic simulations unless they say otherwise.

## Top level and benches

- **Clock pin shorted to the shifted clock.** The first hold run showed CLK at 2 V and no hold.
  The internal net of the level-shifted clock was named `clk`, and ngspice node names ignore
  case, so it was the CLK port. The net is now `clock`.
- **A measure evaluated twice.** The hold deck printed `power_mw` once with a value and once as
  failed, because ngspice ran the `.meas` cards again after the control section. Every measure
  of a deck with a control section now sits inside it.
- **`>` inside a control `let`.** ngspice read it as an output redirection, so the trim code of
  the start-up bench was never computed. The comparison is written with `gt`.
- **Loop variables lost between analyses.** Each `op` opens a plot of its own, so a bisection
  whose variables lived in the current plot ran on stale values and drifted by 0.4 V. Loop and
  end-of-transient variables are created in the const plot before the first analysis and written
  as `const.NAME`.
- **Solver stalls at IBIAS.** Transients stopped with "timestep too small" at node IBIAS, in
  start-up runs of several seeds and corners, in the on-resistance deck at slow_cold, and in the
  coherent transient at fast_hot. The first fix replaced the kit's poly resistor (rppd) that
  filtered the tail bias between IBIAS and VBN, which carries no DC current, with the same
  resistance as an always-on NMOS (1/2 um, gate on AVDD). The benches also ramp the bias
  current with the supply, because with no current IBIAS and VBN touch only gates and a diode in
  deep subthreshold. The KLU solver stalled the on-resistance deck too, which keeps the default
  solver.
- **Timestep too small after the bias fix.** The first CI run of that fix still stopped three
  transients: the coherent transient at fast_hot (reported at IBIAS, the first node of the deck
  that no source fixes), the start-up run of seed 2 at typical and, in the drain-bootstrap
  fault, the model's hold run. Local runs stopped seeds 3 (slow_cold), 5 and 7 (typical) and 2
  (fast_hot) of the start-up bench the same way. With `set ngdebug`, ngspice showed that the
  solution had turned to NaN, after which every smaller step failed down to 2.5e-21 s.
  The device whose evaluation first gives the NaN was not found, so the three measures below
  avoid the conditions in which it was seen and do not remove its cause.
  - Five failures came in the supply ramp or between clock edges of the start-up bench. All of
    them ran through when the rppd resistors of vcm_gen were replaced by ideal resistors as a
    test, while solver settings (rshunt, vntol, abstol, KLU, trapezoidal integration) only moved
    the failure to another run. Isolating the 2 pF decoupling from the resistors with an NMOS
    and merging each half into one bent resistor each passed some of the failing runs and lost
    others. vcm_gen is now a divider of two equal diode-connected PMOS, each in its own n-well
    on its source, so no resistor model is left in the circuit. It draws 4 to 9 uA over the
    corners (the resistors drew 15 uA), has 36 to 55 kohm at VCM (55 kohm before) and about
    1 mV of VCM offset sigma (8 seeds at typical). All five failing runs complete with it.
  - Every failure of the coherent transient came 0.3 ns into a falling edge of the bench clock,
    on the step after the edge's breakpoint. With the 1 ns edges written as four linear
    segments, the same waveform with three more breakpoints, four full 64-sample runs at
    fast_hot (mismatch seeds 1 to 4) completed where the single-segment edge stopped two of
    them, and the held samples agree within 25 uV. Every whole-circuit transient deck writes its
    clock edges this way.
  - The next sign-off run, with both fixes, stopped the nominal fast_hot start-up and seed 5
    there, both in the ramp at 0.47 us with no resistor left in the circuit, so the divider was
    not the whole story. Rerunning only the ramp (to 1.3 us) of all 36 start-up runs: the bench
    as it was stopped those two, a clock held low through the ramp stopped four others,
    trapezoidal integration stopped one, and steps held to 0.5 ns stopped none. The start-up
    bench then ran with steps of at most 0.5 ns, and all 36 whole start-up runs completed with
    it. A tighter tolerance in the ramp alone later took the place of that limit (below).
- **Start-up runs at reltol 5e-3 stopped in the ramp.** The 36 start-up runs took half of CI's CPU
  time. At reltol 5e-3 with steps up to 2 ns, a start-up run at typical took 48,800 Newton
  iterations instead of 94,700, and KLU cut its factor time from 15 s to 9 s (copies of the
  sign-off deck run by hand with `rusage all`). The first set of 36 runs with all three changes
  moved the calibrated offsets by at most 3.6 uV, but stopped seed 2 at typical and seed 3 at
  fast_hot with "timestep too small" at 127 ns and 191 ns, inside the supply ramp. Undoing any one
  of the three let both runs through, so the failure again depends on the step sequence in the
  ramp. The bench now runs the ramp, to 320 ns, at reltol 1e-4, at which the hold bench and the
  coherent transient ramp with the same 2 ns steps, and resumes at 5e-3 (56,300 iterations at
  typical). All 36 runs completed so with a stop at 540 ns and again with one at 320 ns, and every
  offset lies within 2.1 uV of the runs at reltol 1e-3.
- **A start-up run at reltol 1e-2 stopped in the calibration.** Calibrating at reltol 1e-2 took
  46,900 iterations at typical instead of 56,300. Two sets of 36 runs completed, found the trim
  codes of reltol 1e-3 and put every offset within 4.6 uV of them. A third set, with the supplies
  ramped in 100 ns instead of 300 ns and the ramp at reltol 1e-4 to 120 ns, stopped seed 8 at
  typical with "timestep too small" at node IBIAS at 3.91 us, deep in the calibration, while the
  calibration at 5e-3 has completed in all 108 runs so far. The bench went back to 5e-3 and to
  the 300 ns ramp.
- **Start-up runs at trtol 1.** ngspice lowers trtol from 7 to 1 for the whole circuit when it
  holds an XSPICE device, so the start-up runs, with their bridges and d_cosim, took about twice
  the steps of the other transients. With `set xtrtol=7` a run at typical took 57 s instead of
  109 s, but one of 36 (fast_hot, seed 1) stopped with "timestep too small" at 4.26 us, and seed 4
  at fast_hot settled on code 41 instead of 42 (0.517 mV instead of -0.193 mV). With xtrtol=5
  through the ramp and the calibration, and trtol back at 1 from 4.0 us for the change to normal
  mode and the first valid sample, all 36 runs completed, found the codes of trtol 1 and put every
  offset within 2.9 uV and the first valid sample within 0.03 ns of them, in 63% of the CPU time
  (copies of the sign-off decks of both settings run side by side on 2026-12-25). Steps of up to
  5 ns instead of 2 ns saved another 7% and stopped one run, so they were not kept.
- **Six times the fill-in at slow_cold.** Every run at slow_cold took up to twice as long as at
  the other corners, with the same number of iterations. The rusage of a start-up run there (its
  sign-off deck run by hand) showed 9,374 fill-in non-zeroes against 1,606 at typical, and 92 s of
  its 261 s in factoring against 15 s. At -40 C a pivot of the zero-bias operating point falls
  below the default pivtol of 1e-13, and the order that the sparse solver then chooses fills in
  badly. With pivtol=1e-18 in the configuration's spice options the fill-in is 1,650 at slow_cold,
  and in the validation run of 2026-12-25 the hold run there took 155 s instead of 289 s and the
  coherent transient 536 s instead of 1,025 s (each ngspice call timed, eight cores busy). The
  held levels moved by at most 1 uV and the coherent transient's HD3 by 0.1 dB, but the model's
  pedestal share at typical, which lies near 1 uV, moved by 1 dB (-120.7 to -121.7 dBc).
- **KLU raised the coherent transient's floor.** In hand runs of the sign-off decks, KLU gave the
  same held levels as the sparse solver and halved the runs at slow_cold as well, but in the
  coherent transient it raised the even-bin floor from -141.5 to -126.0 dBc at typical (-139.3 to
  -124.4 dBc at slow_cold), which at typical lies less than 20 dB under the third harmonic. Only
  the start-up bench, whose figures are a trim code and a held offset, uses KLU.
- **An operating point with the OTA off.** With the sampling copy moved out of the stability
  bench into a deck of its own, the operating point at -1 V at slow_hot failed gmin and source
  stepping, and the transient operating point left both outputs near 0 V and CMC at -0.48 V,
  1.88 V from the end of the transient, which the bench's own check caught. The two-copy deck
  had reached it through gmin stepping. Nodesets at the held output levels bring it within
  0.19 mV of the transient, with the phase margins of the two-copy deck to 0.001 degree.
- **`make plots` found no matplotlib.** The system Python has none, and .ci/setup did not install
  it. .ci/setup now installs python3-matplotlib.
- **The tolerance record stopped with its run.** `make hd3-tolerance` stopped at the failed run at
  reltol 1e-6 (slow_hot) before the record was written. The recipe now writes the record whatever
  the run returned and then returns that status. The record of 2026-12-24 was written by that
  second step alone, from the folder that the first target left.
- **No operating point for the whole top level.** An operating point of the level shifters and
  the phase generator does not converge, so ngspice fell back to a transient operating point and
  left the OTA dead. The small-signal benches use benches/hold_loop.sp, the analog part of the
  top level written from cells/sh_top.sp by tools/make_hold_loop.py, with the phases held as DC
  levels by bench sources.
- **Operating-point check on a driven node.** The sampling-noise deck first compared the summing
  nodes with the transient and failed by 22 mV. In sampling those nodes follow VCM, which
  recovers from the switching kicks with the 82 ns time constant of its divider and 2 pF. The
  check now covers the held nodes (bootstrapped gates, CMC) and the flip plates.
- **beta from two fixed instants.** Taking beta between 10 ns and 49 ns after the hold edge
  failed with less than 1 mV of plate movement, because the flip plate starts and ends near the
  input. beta is now taken between the end of the hold and the instant where the plate lies
  farthest from its final value, just after the flip switch shares its charge with the reset
  output.
- **Finite-gain error counted with the slope.** The model first divided by 1 + 1/(A beta) with A
  the slope of the OTA's DC transfer, which put its third harmonic at -102 dBc at typical. The
  closed loop settles on the chord gain Vout/(Vin - Vos), whose variation over the swing is about
  a third of the slope's, and with it the model gives -111 dBc.
- **Unsettled first samples.** The first 64-sample transient with the later bias ramp read HD3
  at -76 dBc, because its first sample still carried 4.7 mV of start-up settling. The record now
  starts at 750 ns.

- **No wire load between blocks.** The top level joined its blocks with bare wires, so beta,
  the hold noise and the phase gaps saw no routing capacitance. Every net between blocks now has
  a cparasitic sized from the floorplan, 2.3 to 27.7 fF (doc/floorplan.md gives the load of each
  net). The summing nodes carry 8.1 fF each beside the 1 pF of Cs. In the clean CI runs before
  and after, the worst SNR stayed at 69.9 dB (fast_hot).
- **The dummy's driver short of gate drive at the slow corners.** With an 11.5 um capacitor,
  boot_drv_dummy gave 2.37 V of drive at slow_hot on extraction (2.39 V on its schematic)
  against the 2.4 V of its row, because the driver's own gates load the capacitor as much as in
  the main driver while the capacitor is half as large. A 12.5 um capacitor gives 2.44 V
  (signoff run of signoff/boot_drv_dummy.toml) and brings the dummy's drive closer to the main
  switch's.
- **Voltage across the driver devices over 3.6 V at fast_hot.** The first stress run of the hold
  bench (fast_hot, schematic) read 3.955 V. In hold, xmcharge, xmrelease and xmtop of every
  driver see TOP at AVDD and GATE at ground, exactly the 3.6 V of the row, and the phase edges
  push both beyond the rails for 50 to 100 ps: TOP rises and GATE dips when P1 rises, P1B
  overshoots AVDD and BOTTOM undershoots ground. The P1 and P1B drivers of clkgen gave 50 to
  100 ps edges into 200 fF.
  - Attempt 1: P1 and P1B drivers cut to about a third, for 300 ps edges. 3.701 V on the
    schematic, 3.688 V with the extracted drivers (fast_hot, `signoff sim ... hold`), with the
    pedestal and P2 delay unchanged (0.093 mV, 2.15 ns). Kept. The clean CI run reads 3.691 V.
  - Attempt 2: the drivers halved once more. 3.675 V, but the pedestal doubled to 0.194 mV.
    Not kept.
  - Attempt 3: only the edges that start tracking slowed (P1 pull-up 1.5 um, P1B pull-down
    0.8 um), so that the hold edges and the pedestal stay as in attempt 1. 3.709 V with the
    extracted drivers (fast_hot, `signoff sim ... hold` on a copy), because the weaker P1B
    pull-down lets the drivers' gates kick P1B above AVDD, and xmground's VGS became the worst.
    Not kept.
  - Attempt 4: the dummies' drivers took their discharge phase from P1 through a 0.5 x 8 um
    rhigh resistor in clkgen, so that each dummy turns on (P1B rising) before its xmoff and
    xmground let go. Their worst fell below the main drivers' (gdp dipped 37 mV instead of
    60 mV), but the row read 3.689 V (fast_hot, `signoff sim ... hold` on a worktree with the
    extracted drivers): P1B still rose to 3.687 V, and TOP of the main drivers rose 30 mV while
    GATE dipped 52 mV at the start of tracking. Not kept.
  - Attempt 5: attempt 4 with the P1B pre-driver's pull-up cut from 18 um to 4 um, to slow the
    edge of p1b_in that kicks P1B through its driver's gate-drain overlap (a saved run showed
    p1b_in rising 2 V in 55 ps while P1B rose 87 mV). P1B rose to 3.700 V instead (3.705 V
    without the resistor), and with P1B falling later the main drivers still read 3.680 V:
    xmstart dumps SWITCH's charge, about 36 fC, into BOTTOM while xmground holds it through
    some kilohms, BOTTOM rises 68 mV and the capacitor lifts TOP to 3.645 V over a GATE at
    ground. Not kept.

  What is left is 50 to 90 mV of edge overshoot on a steady voltage that equals the limit. The
  charge that SWITCH dumps into BOTTOM lifts TOP whichever phase leads, so a mend has to change
  the driver itself (a smaller xmtop for less SWITCH charge, or a stronger xmground), which
  means redrawing both driver cells. The row stays open in signoff/pending.

- **--help ran the scripts.** tools/make_hold_loop.py took any argument but --check as a request
  to write benches/hold_loop.sp, and the other scripts ignored their arguments: with --help,
  tools/crossings.py started its runs, and tools/layout_png.py and tools/plots.py wrote their
  plots. Every script now parses its arguments first and prints its usage for --help, and
  tests/test_scripts.py runs each one with --help and fails on any file that it writes.

- **An operating point that only the transient fallback found.** At slow_cold, with the supplies
  at zero and -40 C, every switch conducts under 1e-15 S, so the nodes reached only through
  switches and capacitors have almost no DC path. The hold bench held its inputs at 1.65 V over
  that network, and dynamic gmin, true gmin and source stepping all failed. Its inputs now ramp
  with the supplies, and its operating point converges in 3 Newton iterations at slow_cold, with
  the hold figures at slow_cold and typical within 0.1 uV of held error of the runs before. The
  start-up bench, whose inputs already ramp, fails in KLU on the CMFB's refresh plates (singular
  at xcmfb.topn). Starting the four plates and CMC at 0 V with an .ic made its operating point
  converge in 3 iterations, but in the clean CI run of fd7f3e0 the calibration of slow_cold seed
  2 then stopped with 'timestep too small' at 1.013 us, so the .ic was taken out again. The
  start-up bench at slow_cold still reaches its operating point through the fallback.

## Amplifier core

- **58 dB of gain in the first cut.** The sinks sat in triode because VBCN came out at 1.2 V.
  The triode device of the VBCN stack was narrowed.
- **69 dB at typical and 65 dB at slow_hot.** The NMOS cascodes (L 0.6 um) and the input pair had
  too little output resistance. The cascodes went to L 1 um, the sinks to L 2 um and the input
  pair to L 0.7 um.
- **PMOS cascode gm/gds of 34 at the top of the swing** at slow_hot. It was widened to 150 um to
  lower its overdrive, and the folding node was moved up.
- **Bias currents up to 25% high.** L 1 um mirrors saw 1.4 V of drain mismatch. The mirrors are
  cascoded on VBCN, which an uncascoded branch feeds, so no bias depends on itself.
- **VCMB 10 mV off at slow_cold, and one mismatch seed 13 mV off.** The replica of the OTA half
  that sets VCMB mismatched the tail. The tail, reference and mirrors went to L 2 um, and the
  replica grew from 1/25 to 1/10.
- **beta of 0.72 with a 100/1 um input pair.** Its 0.26 pF of gate loaded the summing node.
  70/0.7 um raised the loop bandwidth by about 20% and cut the hold noise by about 10%.
- **Half-unit trim cell at W/2 gave 0.53 of a step,** from the narrow-width effect. 0.8 um gives
  0.50.
- **Slew below its budget.** Each output slews at 79 to 85 V/us at the slow corners, against the
  100 V/us of the plan, because the 180 uA side current drives about 2.2 pF. The hold bench
  shows settling errors near 1 uV at 40 ns at every corner, so the tail was left at 400 uA.

## Clocking and interface

- **Complement polarity and pass-gate wiring.** PRB first had the polarity of PR, and the pass
  gates that match stage counts were wired with the signal on the gate. The calibration-mode
  check of the clock bench caught both.
- **Gaps too small in the first cut** (0.39 ns between CM1 and CM2 at typical). A long-channel
  inverter in each delay path brought every gap to 0.6 ns or more at every corner and crossing.
- **The latch repeated its last decision.** With the NAND pair straight on the StrongARM nodes,
  the stored state loaded the two sides unequally, and -1 mV after +1 mV still decided high.
  Matched inverters now sit on both nodes.
- **P1E glitched to 0 V for 0.8 ns when calibration ended** in the slimmed phase generator,
  because its rise came from the clock and not from P2. A slow-rising CAL complement now gates
  P1E, at the cost of two devices.
- **Flip gate at 299 ohm at slow_hot** with 20/40 um devices. 24/48 um gives 251 ohm.
- **calb pumped 2.3 V over AVDD every period.** The slow-rising CAL complement of the note above was
  held by its 0.5/5 um pull-up alone, and the gates of the P1E driver (xmn_p1ec, 16/0.45 um, and
  xmp_p1ec) hang on it. Their channels and overlaps coupled calb to P1E and to the stack node, which
  swing rail to rail, so calb swung between 1.78 and 5.86 V at fast_hot and between 1.67 and 5.35 V
  at typical, xmn_calb saw 5.86 V and the p+ drain of the pull-up stood 2.26 V over its n-well. At
  each hold edge calb sat near 1.8 V, which turned xmp_p1ec on against the pull-down and left P1E at
  72 mV 3.4 ns after the edge at fast_hot. The hold bench's new device_stress row showed it (5.861 V
  at fast_hot and 5.351 V at typical, signoff sim of the hold bench on 8a2cab0); no bench had looked
  inside clkgen before. The delay is now taken on cal_slow, which drives only a small inverter, and
  calb comes from a 4/8 um inverter. The calb device of the P1E pull-down moved next to VSS, so its
  channel stays at ground in normal operation. calb now stays within 3.526 to 3.656 V at fast_hot,
  P1E is at 0.3 mV 3.4 ns after the hold edge, and calb rises 2.9 to 4.3 ns after clkdb falls when
  calibration ends on a rising clock edge (cal_end_margin of benches/blocks/clkgen.sp run by hand at
  the four corners, 1.0 to 1.7 ns before), with no dip of P1E. P1E now falls in 0.12 ns instead of
  0.21 ns at typical.
- **p1_wait 1.1 V below ground.** The long-channel inverter that delayed P2 (0.5/2.4 um pull-down)
  also held the gates of the P2 stack, whose 8 um pmos pulled p1_wait to -1.10 V at fast_hot when it
  turned on, so xmp_p1w saw 4.70 V. The delay is now taken on p1_late, a slow-rising inverter of
  p1_slow that drives a 2/4 um inverter onto p1_wait. p1_wait stays above -0.083 V.
- **clockb 0.37 V below ground.** The complementary output of the CLK shifter has no load, and when
  CLK falls the overlap of xmn1 pulls it below ground before xmp1 takes it up: -0.369 V at fast_hot
  and -0.449 V at typical, so xlsclk.xmp2 saw 3.97 V. An 8 fF cap_cmim from inb to OUTB in ls_up
  returns that charge a gate delay later and leaves -0.079 V at fast_hot. OUT gets no such
  capacitor, because IN, the only node that moves against inb, moves before inb lets go of OUT. In
  the whole circuit a second capacitor from IN to OUT deepened the clock's own undershoot (-0.125 V
  against -0.112 V at fast_hot).
- **device_stress still unmet at fast_hot.** After the mends above, the row reads 3.465, 3.186 and
  3.148 V at typical, slow_cold and slow_hot, and 3.781 V at fast_hot (signoff sim of the hold bench
  at every corner on the committed phase generator). What is left at fast_hot is the edge overshoot
  of every switching node: an input edge of 100 to 200 ps pushes each inverter output 50 to 180 mV
  beyond its rail through the gate capacitance of its own devices before the output moves, and at
  AVDD = 3.6 V any such node puts its driver over the 3.6 V of the row. Each attempt was run with
  the hold bench at fast_hot.
  - Attempt 1: calb and p1_wait from full inverters (2/4 um and 1/2 um), the calb device of the P1E
    stack next to VSS, the capacitor in ls_up. 3.849 V, set by p1_slow, which the channel charge of
    its 1/1.5 um pull-down and of the clocked pmos of its pull-up lifted 0.25 V over AVDD when clkdb
    rose. switch_stress 3.691 V.
  - Attempt 2: the p1_slow pull-down narrowed and shortened to 0.5/0.55 um with the P1 to P2 delay
    retimed (xmp_p1l 0.5/0.7 um), the clocked pmos of the p1_slow pull-up moved to AVDD, and the
    calb and p1_wait inverters doubled. 3.781 V, set by clkb, which the 1/2.6 um pull-down of the
    clock inverter pulls 0.18 V below ground when CLK falls. switch_stress 3.691 V. Kept.
  - Attempt 3: attempt 2 with the clkb pull-down at 0.5/1.3 um, which carries a quarter of the gate
    charge for the same delay. 3.756 V, set by the CLK shifter's own output, which undershot by
    0.156 V on the lighter load, and switch_stress read 3.692 V, over its listed 3.691 V, because
    the dummy drivers' xmcharge follows the P1 and P1B edges to within a millivolt. Not kept.

  The row stays open in signoff/pending. In benches/blocks/clkgen.sp, run by hand at the four
  corners, the P1E to P1 and P1E to P2 gaps grew by up to 0.17 ns, the gaps from P1 and PR to P2 and
  P2B shrank by up to 0.095 ns, and the CMFB and rising-edge gaps moved by 0.03 ns or less. The P1
  to P2 gap at half swing is at least 0.581 ns (0.585 ns before, both at slow_cold). In the hold
  bench the P2 delay at slow_hot went from 3.33 to 3.22 ns and the pedestal spread at fast_hot from
  0.091 to 0.076 mV.

## Calibration logic

- **Residual limit of the logic bench set at a quarter step.** A step is 0.508 mV, so the bound
  is half of it, 0.254 mV, plus a stated tolerance of 0.001 mV.
- **vlnggen named the library after a .sv file as `.so`.** The build writes a one-line .v file
  that includes the sources.
- **Older Icarus refused `break` and array assignment patterns.** Both were removed, and the
  benches run on Icarus 12 and 13.

- **The timer crashed on the fanout count.** `sta::max_fanout_violation_count` ended openroad
  with signal 11 when no fanout check had run before it in the session. sta.tcl counts the
  violations after `report_check_types`, which runs that check first.
- **A renamed port that check_setup did not count.** With `cmp` renamed in the constraints,
  check_setup listed no unconstrained endpoint and only reported an input port without an input
  delay. flow/read_timing.py counts those ports, unclocked register pins and unconstrained
  endpoints together, once per name, so the planted fault is caught.

## Layout

- **Two drawings that removed each other's PCell code.** The kit's PCell library writes a
  preprocessed copy of its via-stack code to a file of fixed name in the temporary folder and
  removes it after loading. When two configurations rebuilt their layouts at once, as `make
  signoff` runs them, one removed the file before the other had read it, and a planted fault's
  build failed. layout/kit.py gives each drawing a temporary folder of its own.
- **Empty via stacks.** Parameters passed as strings made the kit's via_stack PCell raise inside
  KLayout, which only logged it and wrote empty cells. Via counts are passed as integers, and the
  script stops when a PCell comes back empty.

- **Every finger a device.** Magic writes each finger of a multi-finger PCell as a device of its
  own, so the drawn OTA came out as 127 transistors against its schematic's 14, and the drawn
  trim DAC as 114 against 21 (63 units, the half unit, 14 switches and 36 dummies). With both in
  the whole circuit the hold bench at typical took 235 s of CPU against 141 s, which the CI
  budget can't carry over 36 start-up runs and four coherent transients. tools/merge_fingers.py
  writes a copy of Magic's netlist in which the fingers of each device with the same nets and
  size are one device with ng fingers and their junctions summed, and dummies whose four
  terminals are one net are dropped, as LVS compares them. Every capacitor stays. On that copy
  the hold bench's figures moved by at most 12 uV from Magic's netlist as it is (held error
  0.6283 against 0.6228 mV, pedestal spread 0.0236 against 0.0114 mV, offset -0.4533 against
  -0.4541 mV), and run side by side on two idle cores it took 144.1 s of CPU against 142.0 s
  with the schematic OTA and DAC of 00e1af5. In the kit's statistical model a merged device
  draws one mismatch for its whole area, which has the same spread as its fingers' independent
  draws.
- **A DAC row that a wire can hardly spoil.** The folding nodes can take 700 fF more before the
  hold loop's phase margin falls to 60 degrees, and the drawn DAC adds 112 fF. A wire adds about
  0.1 fF per um, and 0.05 fF per um in a dense serpentine, so the planted fault that fails
  fold_cap leads FOLDN through 12 mm of Metal1 (745 fF at fast_hot). A misrouting of ordinary
  length can't fail the row, which guards against gross errors only.

## Planted faults

- **A phase overlap that the circuit shrugged off.** Tying the P1 input of the P2 gate to VSS
  let P2 rise straight from the clock, but P2 still lagged P1E, and the hold bench read 0.70 mV
  of held error against 0.67 mV. The circuit fault is a copy slip on the flip gate's PMOS
  (P2 in place of P2B) instead, which reads 21 mV.

## HD3 agreement

- **A coherent record that began before the circuit had settled.** The 64-sample transient
  started its record at 1.2 us, and its even bins, which a mirror-image circuit at bin 31 of 64
  leaves empty, lay 1.5 dB under its third harmonic at slow_hot and 8 dB under it at typical.
  Steps of 0.5 ns, breakpoints every 20 ps after the hold edges and reltol 1e-5 moved neither
  (doc/attempts/hd3_agree_4.md and _5.md). The mean of each sample and the one 32 periods later
  showed a residue that alternated in sign and decayed over 16 samples, from 47 uV at slow_hot,
  while the bias nodes and the output common mode were still moving by millivolts. The record
  now starts at 2.8 us. Windows of the same 14 us runs at reltol 1e-4 read a harmonic that no
  longer moves with the start from 2.5 us on, with the floor 28 to 39 dB under it.
- **Options changed while a transient was paused did nothing.** `option reltol=...` after a
  `stop` and before `resume` is ignored by a run of the `tran` command, but taken by a run of the
  deck's own `.tran` line. The coherent transient is written that way, so that its record can run
  at another tolerance than the start-up. The stop also prints "run simulation interrupted",
  which is no error.
- **Settling at reltol 1e-3 cost floor.** Running the first 2.75 us at reltol 1e-3 saved a fifth
  of the coherent transient's CPU time at slow_hot and none at typical, and raised the floor at
  slow_hot from -134.7 to -127.7 dBc, so the whole run stays at reltol 1e-4.
- **The reference at reltol 1e-6 stopped at slow_hot** with "timestep too small" at 5.21 us, on
  the current of the bench's logic supply. doc/attempts/hd3_tolerance.md records the failure
  beside the runs that completed.
- **Tracking counted through Cs alone.** The model charged the sampling capacitor through the
  50 ohm source and the switch, and missed the rest of the load on each node. A deck of fast
  ramps (15 V/us, the steepest slope of the input) now gives, against the input, the capacitance
  that the source charges (0.85 to 1.00 pF over the corners) and the one that the switch charges,
  and the model tracks with Rs Cin(vin) + Ron(vin) Cs(vin). Its tracking harmonic at 31/64 of the
  clock came to within 2.5 dB of what the switch's drain shows in the transient at slow_hot.
- **A summing-node harmonic that no block simulation shows.** At slow_hot the model read -102.8
  dBc against -97.8 dBc in the transient. The transient's own nodes split the difference. The held
  output minus the charge frozen when P1E opens (the hold's share) holds 7.1 to 7.5 uV of third
  harmonic at 1, 15, 23 and 31 of 64, as the model's gain and pedestal give. The tracked drain of
  the switch holds 2.2 uV at 31/64, as the model's tracking gives. The rest is the summing nodes'
  own voltage at the sampling instant, -Vx/beta, 0.6 uV at 15/64 and 6.4 uV at 31/64. The DC
  staircase cannot see it, because no current flows into Cs at a constant input. The clean CI run
  of 2026-12-24 met the row at typical, slow_cold and fast_hot (0.04 to 2.27 dB) and missed it at
  slow_hot (5.03 dB), see doc/attempts/hd3_agree_6.md. With the drawn drivers and the wire loads
  between blocks, the clean CI runs of 2026-12-25 read 0.64, 3.00 to 3.15, 4.75 to 4.87 and 0.75 dB
  at typical, slow_cold, slow_hot and fast_hot. The entries below find the cause and mend the
  model (doc/attempts/hd3_agree_7.md).
- **The summing nodes' voltage follows VCM.** Hand runs of the coherent transient at slow_hot on
  2026-12-25, the CI deck with the summing nodes, VCM and P1E saved, at 7, 15, 23, 27 and 31 of 64,
  showed why no block simulation saw the term. While tracking, the sampling current Cs dVin/dt
  flows through the summing-node switches into VCM, so the summing nodes stand x = a S apart
  (a = 0.44 ns at slow_hot). The switches' resistance rises with VCM, and VCM carries a ripple at
  twice the input frequency, because each sampling phase returns a charge to it that depends on
  the square of the input when the phase starts and of the previous held output. Over 40 periods
  of random levels and slopes, x = a S (1 + 2.35 dVcm/V) left 0.7 uV rms. With the transient's own
  VCM, the term -x/beta brought the model within 0.6 to 1.5 dB of the transient at all five bins,
  from 4.9 dB at 31/64. The ripple is 386 uV at 31/64 and 66 to 177 uV at the other bins, and its
  phase turns with the bin, so the term changes sign between 23 and 31 of 64 and no function of
  the slope alone can stand for it.
- **A stiffer VCM divider leaves the ripple near Nyquist.** Four times the divider current (8 um
  PMOS) cut the ripple at 15/64 from 66 to 8 uV but at 31/64 only from 386 to 342 uV (hand runs at
  slow_hot), because near Nyquist it is set within each period by the charge that the summing
  nodes bring back when they reconnect. The divider stays as it was and the model carries the term.
- **VCM fitted on held levels alone missed half of the ripple near Nyquist.** A recursion of VCM
  from one sampling instant to the next, driven by L^2, p^2 and L p (L the input when the phase
  starts, p the previous held output) and fitted on isolated samples and random levels, gave 190
  to 230 uV at 31/64 against 386 uV, while it matched 7 to 23 of 64. With 12 to 16 periods of a
  sine near Nyquist in the fit, it gave 340 to 350 uV and kept 7, 15 and 23 of 64 within 20% at
  slow_hot and slow_cold. The model's hold run therefore follows its staircase with an isolated
  sample at +1 V and one at -1 V and with 16 periods of a sine at 61/128 of the clock, a frequency
  that no comparison uses. The run takes 300 to 350 s instead of 130 to 150 s.
- **The summing-node fit without the input's curvature read k twenty times high.** On that sine the
  summing nodes lag the current by about 0.3 ns, which a fit of slope and slope times dVcm alone
  took for VCM gain (17 ns/V with 186 uV rms left at slow_hot). With the second derivative of the
  input as a third term, k is 0.81 ns/V with 0.6 uV rms left.
- **The model's differential slope was the last side's.** The first cut of the term reused the
  tracking loop's per-side slope, half of the differential one and of the opposite sign. The
  known-answer test of the term (k D w / 4 over beta at 3f) failed by 6 dB and caught it.
- **The sampling sequence's N side stayed at 2.15 V.** A slip in the negative input's PWL left
  0.5 V of common-mode offset through the sequence, and the VCM fit's printed residual read 40 mV.
  Both inputs now return to 1.65 V.
- **Static terms that depend on the order of the held levels.** With the term, `make
  hd3-frequencies` of 2026-12-25 found the model 3.69 dB under the transient at 7/64 at typical
  and 2.59 dB under it at 15/64, and 0.6 to 2.5 dB under it at 7/64 at the other corners, while
  near Nyquist it agrees within 2.2 dB. The same hold run at typical with the levels in ascending
  order (a hand run) gave -2.85 uV of static third harmonic instead of -1.89 uV, and held errors up
  to 28 uV apart at full scale, nearly in proportion to the level. The next two entries find the
  cause in the benches, not in the hold.
- **The staircase's own steps read as a static error.** Each level of the model's hold run is set
  20 ns before the end of the hold before its sample, and the held output, read at the end of that
  hold, moves with the input through the open switches: -13.6 uV per volt at typical and -12.4 to
  -15.1 uV/V at the other corners, from the zero-level holds within which the input steps to the
  isolated samples (the run of `make hd3-frequencies` below). The alternating staircase steps by
  about -2L, and by less on its positive levels, whose next level is smaller, so its pedestal held
  about +27 uV per volt of level and an uneven part, which the cubic fit took for a static third
  harmonic of -1.88 uV instead of -2.64 uV at typical. The ascending order steps by 0.18 V. With
  the feedthrough taken out, the two orders' pedestals at typical (the ascending one in a hand run
  that started its staircase 1 us later, with VCM settled) differ by at most 1 uV at any level
  and with no pattern, and no fit of the previous held output (L^2 p, L p^2, p^3) reduced the
  residual below 0.5 uV. The model bench now fits the feedthrough on those holds, takes it out of
  each staircase hold's pedestal, and adds it back for a sine as f (Vin at the end of the hold -
  Vin at the sampling instant), which is linear.
- **The tracking deck drove one side.** With the P side ramped and the N side held at 1.65 V, the
  sampling current returned through VCM, which followed the ramp with the summing nodes. The
  capacitance that the switch charges read 906 fF at typical, with 21 fF of spread over the
  input, against 1097 fF and 9 fF with both sides driven as mirror images, as the converter drives
  them (hand runs of the deck at every corner, 2026-12-25; 832 to 977 fF against 996 to 1200 fF
  over the corners). The bent capacitance gave the model 0.7 to 2.6 uV of tracking harmonic in
  quadrature at typical and 0.9 to 3.7 uV at fast_hot, where the transient shows less than 0.8 uV.
  The deck now drives both sides. The on-resistance deck stays on one side, because its test
  current returns through its own plate and not through VCM.
- **A disturbance in the record at typical on the drawn blocks.** With the OTA and the trim DAC
  simulated from the merged extraction, the model agreed within 1.90, 1.15 and 0.47 dB at
  slow_cold, slow_hot and fast_hot, but the coherent transient at typical read its third
  harmonic at -111.2 dBc and its even-bin floor at -121.7 dBc, 10.5 dB apart, so the model bench
  did not measure the agreement. After a fit of the signal and its odd harmonics, the residue of
  the 64 held samples was up to 7 uV over samples 14 to 17 and under 2 uV elsewhere, and a second
  run of the same deck gave the same record. The output is flat and finely stepped where each
  sample is read, so the error is in the held charge. Steps of at most 1.9 ns instead of 2 ns
  cleared typical (floor -137.7 dBc, harmonic -108.9 dBc against -108.6 dBc from the model) but
  put a 17 uV sample into the record at fast_hot (floor -123.3 dBc). With 1.5 ns the floor read
  -121.5 dBc at typical and -133.7 dBc at fast_hot, and with 1 ns -128.7 and -130.8 dBc, against
  harmonics of -109.1 to -109.7 dBc at typical, so a smaller step alone does not clear it. These
  were hand runs of the model's own deck on the merged extraction, one thread each. With the
  drawn OTA and the schematic DAC the floor at typical read -129.9 dBc, with the schematic OTA
  and the drawn DAC -118.8 dBc, and with both drawn as Magic extracts them, every finger a
  device, -130.3 dBc against a harmonic of -109.5 dBc, at 871 s of CPU against about 480 s. The
  floor thus moves by 10 dB with small changes of the netlist or the step, as sporadic errors of
  a few microvolts in the held charge come and go, and a record that clears its 20 dB margin on
  one netlist is no proof on the next. The models configuration still simulates the OTA and the
  DAC from their schematics, and the drawn pair is signed off in its own configurations only.
  The whole circuit on the drawn pair stays open until the coherent transient's floor holds
  with margin on the drawn netlists.
- **Single held samples 20 uV off after the phase generator changed.** In the clean CI run of
  511b394 the coherent transient's even-bin floor read -123.4 dBc at slow_cold and -120.1 dBc at
  fast_hot, 19.7 and 14.7 dB under its third harmonic, so the model bench did not measure the
  agreement there. After a fit of the signal and its third harmonic, one or two held samples lay
  about 20 uV off (sample 31 at slow_cold, 32 and 63 at fast_hot) and the rest within 3 uV. Hand
  runs of the sign-off deck at fast_hot with one change of the phase generator undone at a time left
  floors of -122.5 to -131.9 dBc, three of them with a single other sample 9 to 22 uV off, so no one
  device was the cause. Near each clock edge the steps differed from period to period (17, 16, 33,
  39 ps after the first breakpoint of the edge of sample 0, 43, 25, 50, 59 ps at sample 32), because
  the last 2 ns step before the edge ended at a different point each time. The clock now has a
  breakpoint 2 ns ahead of each edge. At fast_hot the floor then read -135.0 dBc with the new phase
  generator and -134.4 dBc with the old one, which read -134.4 dBc without the breakpoint too, in
  511 s and 503 s of CPU against 522 s and 498 s (hand runs, four at a time). The model bench at
  every corner (signoff sim) reads floors of -135.0 to -144.0 dBc and agreement within 0.07 to 1.17
  dB.

## CPU time

A CI run gets 120 minutes, and a project machine may have only two cores, so `.ci/run` on a clean
clone, pinned with `taskset -c 0,1`, must stay within 150 CPU-minutes (user plus system, from
`/usr/bin/time -v`). Each landing records its figure here.

| Revision | CPU time, user + system | Wall time on two cores | Verdict of the models configuration |
|---|---|---|---|
| drawn drivers, wire loads between blocks | 203 min | 102 min | SIGNOFF OPEN |
| start-up at reltol 5e-3 with KLU, pivtol 1e-18, stability in two decks | 147.6 min | 74 min | SIGNOFF OPEN |
| control pins held through resistors (44c88f1) | 168 min | not recorded | SIGNOFF OPEN |
| summing-node term in the model, start-up at trtol 5, coarser gain bisection | 134.5 min | 70 min | SIGNOFF FAIL, because the pending row of hd3_agree no longer covered a failure |
| feedthrough out of the model's staircase, tracking deck on both inputs (00e1af5) | 148.3 min | 77 min | SIGNOFF OPEN, switch_stress pending |
| OTA and trim DAC drawn in their own configurations, hold and start-up operating points (fd7f3e0) | 141.2 min | 72 min | SIGNOFF FAIL, slow_cold seed 2 of the start-up stopped in its calibration |
| start-up initial conditions taken out again (ea6067a) | 145.9 min | 75 min | SIGNOFF OPEN, switch_stress pending; ota_fc and trim_dac SIGNOFF PASS |

The CPU time of this machine is not steady. The same start-up deck, with the same 56,288 Newton
iterations, took 85.8 s on one idle core at 07:10 on 2026-12-25, 103.6 s at 09:27 and 124.0 s at
10:59, and a fixed Python loop took between 0.54 s and 0.98 s within a minute. A pinned run can
therefore read nearly half as much again as another of the same revision, and a figure close to
the budget is no margin. The run of 00e1af5 came within 1.7 minutes of the budget, so each block drawn
after it must pay for the runs that it adds.

The table below splits the CPU time of ngspice by bench. Both columns come from `.ci/setup` and
`make test` on a clean clone, with each ngspice call timed by `/usr/bin/time` (the revision before
on five cores, the validation run of 2026-12-25 on eight, whose slow_hot stability run stopped at
its operating-point check before the nodesets went in). Busy cores inflate CPU time, so both
columns add up to more than a pinned run.

| Runs | Before | After |
|---|---|---|
| startup, 36 runs | 6758 s | 3042 s |
| model, coherent transient, 4 corners | 2622 s | 2118 s |
| model, hold run, 4 corners | 776 s | 622 s |
| model, on-resistance, tracking, gain and noise decks, 4 corners | 733 s | 683 s |
| hold, 4 corners | 729 s | 604 s |
| stability and, after, stability_sampling, 4 corners each | 750 s | 384 s |
| model_blocks at typical, for the SFDR margin row | 315 s | 338 s |
| planted faults, drain bootstrap and flip gate | 476 s | 505 s |
| sampler and driver configurations | 65 s | 52 s |
| every ngspice call | 13234 s | 8353 s |

Four changes make the difference. The start-up runs calibrate at reltol 5e-3 with steps up to
2 ns and the KLU solver, after a supply ramp at reltol 1e-4, and take 56,300 Newton iterations at
typical instead of 94,700. The runs at slow_cold keep the sparse solver's first pivot order, which
roughly halves the hold runs and the coherent transient there. The stability bench holds one copy
of the circuit instead of two, and the common-mode loop while sampling, whose input does not follow
the held level, runs once in stability_sampling instead of three times. After the validation run,
the hold, coherent-transient, on-resistance and tracking decks came to hold their static control
pins through resistors instead of nine kit buffers, 36 of some 420 transistors. Run side by side
on two idle cores, the hold run at typical took 165.5 s against 188.0 s with the buffers, with the
same figures to 0.1 uV. In the model at typical it moved the transient's HD3 by 0.09 dB and the
pedestal share, which lies near 1 uV, by 1.7 dB. Top level and benches, above, gives the failures
met on the way.

The summing-node term adds a sampling sequence to the model's hold run, which now runs to 5.32 us
instead of 2.52 us. In the first CI run of the term it took 305 to 333 s of CPU against 130 to
150 s before, in each of the four model runs, in the model_blocks run at typical and in the
planted fault that reruns it. The start-up runs at trtol 5 pay for it with 63% of their former CPU
time (top level and benches, above), and the gain deck's bisections, cut from 32 to 26 and 20
halvings, took 21 to 35 s instead of 33 to 47 s.

The plan's budget is 3 minutes of CPU for a whole-circuit transient of 5 us on one thread. In the
validation run a start-up run (4.43 us) took 1.4 minutes and a hold run (2.52 us) 2.5 minutes,
while a coherent transient (9.25 us, recorded at tight tolerances) took 8.5 to 9.1 minutes and
stays over it. The 36 start-up runs and the four coherent transients are still three fifths of
the total. Their rows, seeds and record length are set by the specification and by the
transient's floor, so further savings must come from cheaper steps rather than fewer runs. The
validation run took 23 minutes on eight cores, within the specification's 30-minute aim.
