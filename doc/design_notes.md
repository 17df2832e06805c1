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
- **Solver stalls at IBIAS.** With the supply and the bias current ramped together, transients
  with a 2 ns step limit stopped with "timestep too small" at node IBIAS during the ramp, and the
  KLU solver did the same with a 5 ns limit. The bias current now ramps once the supply is up,
  and no deck selects KLU.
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
