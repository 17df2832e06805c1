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
  start-up runs of several seeds and corners, in the on-resistance deck at slow_cold, and once in
  the coherent transient at fast_hot 3.4 us after the supply was up. The cause was the kit's
  poly resistor (rppd) that filtered the tail bias between IBIAS and VBN: it carries no DC
  current, and its model stalls Newton near 0 V across it. Replacing it with the same resistor
  as an always-on NMOS (1/2 um, gate on AVDD) let the failing start-up run (typical, seed 1)
  complete. The benches also ramp the bias current with the supply, because with no current IBIAS
  and VBN touch only gates and a diode in deep subthreshold. The KLU solver stalled the
  on-resistance deck too, so no deck selects it.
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

## Calibration logic

- **Residual limit of the logic bench set at a quarter step.** A step is 0.508 mV, so the bound
  is half of it, 0.254 mV, plus a stated tolerance of 0.001 mV.
- **vlnggen named the library after a .sv file as `.so`.** The build writes a one-line .v file
  that includes the sources.
- **Older Icarus refused `break` and array assignment patterns.** Both were removed, and the
  benches run on Icarus 12 and 13.

## Layout

- **Empty via stacks.** Parameters passed as strings made the kit's via_stack PCell raise inside
  KLayout, which only logged it and wrote empty cells. Via counts are passed as integers, and the
  script stops when a PCell comes back empty.

## Planted faults

- **A phase overlap that the circuit shrugged off.** Tying the P1 input of the P2 gate to VSS
  let P2 rise straight from the clock, but P2 still lagged P1E, and the hold bench read 0.70 mV
  of held error against 0.67 mV. The circuit fault is a copy slip on the flip gate's PMOS
  (P2 in place of P2B) instead, which reads 21 mV.

## CPU time

The budget is 3 minutes for a whole-circuit transient of 5 us on one thread. Measured on this
machine at typical, with about 480 transistors of which 260 sit in the level shifters and the
phase generator:

| Run | Tolerance | CPU time |
|---|---|---|
| startup, 5.93 us | reltol 1e-4 | 8 min 43 s |
| startup, 5.93 us | reltol 1e-3 | 4 min 17 s |
| hold, 2.52 us | reltol 1e-4 | 4 min 47 s |
| model tran64, 7.0 us | reltol 1e-4 | 10 min 11 s |

At reltol 1e-3 the start-up bench's calibrated offset moved by 0.02 uV against 1e-4 (0.17111
and 0.17113 mV), so it runs at 1e-3. The hold and HD3 benches stay at 1e-4, because the settling
and harmonic figures sit far below 1e-3 of the node voltages.
