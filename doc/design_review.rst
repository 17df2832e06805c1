Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan, and who reported only faults that they could show with a failing case. The table keeps each
finding with the fix that went into the plan and the run that covers it. The last row comes from a
second reading of the plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A sign-only search truncates, so an offset 0.01 mV above a trim level ends a whole step
       (0.51 mV, 0.55 mV at 85 C) away, and the OTA residual reaches the output times 1/beta.
       The worst sum was 1.9 mV against the 1.5 mV limit.
     - high
     - A half-step cell in trim_dac is switched by CAL while calibrating and removed afterwards.
       The budget is counted at the output with 1/beta, and the P1E switches have 10 um2 of gate
       or more. The worst sum is 1.20 mV.
     - The logic bench sweeps the offset over +-16 mV in 10 uV steps and at 0.01 mV above each
       level. startup.offset_cal_mv on 8 seeds at every corner.
   * - .ac and .noise had no operating point, because the summing nodes, CMC and the bootstrapped
       gates touch only capacitors and gates. A summing node near 0 V cuts the input pair off.
     - high
     - In the small-signal benches only, 1 Tohm resistors set those nodes to their values at the
       end of a hold in a transient run first. Nothing of the kind is in the IP or in a transient
       bench.
     - The stability bench and the model's noise runs print their operating point and fail
       unless it lies within 10 mV of the transient.
   * - The SC CMFB was clocked by P1 and P2, which calibration holds off, so after the supply ramp
       the output common mode stayed about 0.7 V off through every decision.
     - high
     - cmfb_sc runs on CM1 and CM2, taken from CLK alone in every mode. The refresh ratio settles
       0.7 V to 10 mV in 10 periods, during reset.
     - startup at slow_cold from a supply ramp with no initial condition, printing the output
       common mode at each latch decision and at the first hold.
   * - Calibration took 48 periods, and a reset released on a clock edge could cost one more.
     - medium
     - The latch fires four periods after PRE_RST and the capture starts the next trial, so a
       decision takes 5 periods. Bias and CMFB settle in reset. 39 periods, 3.9 us. The benches
       release RST_N away from a clock edge.
     - The logic bench asserts the exact count of periods from reset to VALID.
       startup.first_valid_us at every corner.
   * - Hold settling missed 1 mV at the slow corners. P2 closes 4.5 ns after the pin edge, each
       output slews with half the tail, and 77 V/us left 1.4 to 1.6 mV at 40 ns.
     - medium
     - The budget counts from P2. The tail is 400 uA for 100 V/us or more at the slow corners,
       and beta times the unity-gain frequency is 48 MHz or more at slow_hot.
     - hold.settle_err_mv at slow_cold and slow_hot, and stability.ugf_mhz at every corner.
   * - The pedestal still held a finite-gain term: with 66 dB of gain and beta of 0.8, ideal
       switches read 0.25 mV, and the model counted the gain error twice (1.6 dB of HD3).
     - high
     - The pedestal is Vout - Vin - Vx/beta with beta measured in the same run, and the model
       divides by 1 + 1/(A beta) once. The OTA has 70 dB or more at both ends of the swing.
     - A unit test of the measurement on a synthetic record with A = 2000, Cp/Cs = 0.25 and no
       charge error. The hold bench prints A at both ends of the staircase.
   * - CI could pass 30 minutes: 36 start-up runs, the HD3 transient at four corners and the model
       fault fit in 30 minutes on 8 cores only if a 5 us whole-circuit transient takes 3 minutes
       or less.
     - medium
     - Every whole-circuit transient is kept to 3 minutes or less on one thread, startup stops
       after the first valid hold, and the model fault aims at a row at typical only.
     - The CPU time of every bench, recorded in the design notes, and the time of a whole CI run.
   * - The hold bench's 1 pF loads were always attached and reset with the outputs. A SAR
       disconnects its capacitor while the outputs are shorted and reconnects it still holding
       the previous sample, so a step from -1 V to +1 V needs 1.375 pC a side, 7.6 ns at
       180 uA against 4.9 ns from an empty load. With the planned 4.3 ns time constant that
       turns 0.7 mV at 40 ns into about 1.3 mV. The common-mode loop also runs without that
       1 pF while CLK is high, which no bench covered.
     - medium
     - The transient benches load the outputs through kit switches that close only in hold,
       after the reset opens, and keep their charge while CLK is high. The hold bench prints the
       P2 delay and the slewing time of each hold. A second stability deck holds the circuit
       at rest in sampling, outputs reset and the next stage disconnected.
     - hold.settle_err_mv, hold.slew_ns and hold.p2_delay_ns at every corner, and the project's
       row cmfb_pm_sampling (stability_sampling.cm_pm_sample_deg, 45 degrees or more) at every
       corner.

The wide-metal spacing rules and LU.b are judged by the kit's own DRC decks in the sign-off run,
so the project writes no script that measures them again.

Changes to the plan
-------------------

The plan's rppd divider in vcm_gen was replaced by two equal diode-connected PMOS, because the
kit's resistor model stopped whole-circuit transients (see the design notes). The change was
checked against the same cases as the plan: VCM at AVDD/2 at every corner (the two devices carry
the same current at the same VSG), 4 to 9 uA against the 20 uA budget, 36 to 55 kohm at VCM
against the 55 kohm of the divider, so the 2 pF decoupling recovers from the summing-node kicks
at least as fast as before, and about 1 mV of VCM offset sigma, which the CMFB and the OTA see only
as common mode. The start-up bench's common-mode figures and the stability bench cover it at
every corner.

Review of the first landing
---------------------------

The landed design was read again against the specification, with its clean-clone CI run. These
rows keep the findings that concern the model, its transient, the benches, the layout, the flow
and the documents.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The third-harmonic agreement was set aside as out of reach on attempts made with an older
       deck. The transient's own numerical floor was never measured, only one attempt changed the
       accuracy, and a 5 uV scatter could move the row by 3 dB either way.
     - high
     - The model bench prints the mean power of the even bins of its record, which a mirror-image
       circuit at bin 31 of 64 leaves empty, and gives no agreement unless HD3 stands 20 dB or
       more above it. The record starts at 2.8 us, after the start-up residue that set the floor,
       and a make target runs the record at three tolerances against a reference at reltol 1e-6.
     - model.hd3_tran_floor_dbc at every corner in CI, and doc/attempts/ (attempts 4 to 6 and the
       tolerance record).
   * - The model's own HD3 was not known to 3 dB. It dropped the summing-node settling left at
       49 ns, took the +1 V level from one hold, and measured the OTA gain with its inputs at VCM
       while the hold runs them about 0.12 V away.
     - medium
     - The model adds Vx/beta + Vout/(A beta) from the hold run, averages repeated levels, runs
       the gain deck at the summing nodes' common mode from the hold run and stops when its gain
       at either end of the swing differs from the held levels' by more than 1 dB. It prints the
       HD3 of each mechanism and the residual of the pedestal fit.
     - model.hd3_*_dbc, a_low_deck_db and a_high_deck_db at every corner; the known-answer tests
       of tests/test_model.py (-253, -72.1 and -76.2 dBc).
   * - The sampled noise was taken as Vap - Vx, while the charge frozen when P1E opens returns in
       hold as Vap - Vx/beta, so the SNR was about 0.25 dB high. No clock jitter was stated, and
       10 ps rms alone would take the SNR under 68 dB.
     - medium
     - The sampling-noise deck takes Vap - Vx/beta with beta from the hold run of the same
       bench. The SNR includes 2 ps rms of jitter, and the model prints it at 0 to 10 ps and the
       jitter that would use up the margin.
     - model.snr_db and jitter_max_ps at every corner; the jitter tests of tests/test_model.py
       (70.97 dB, and 76.1 dB for 5 ps alone).
   * - The documents quoted runs that cannot be repeated (start-up rows and offsets before
       calibration from runs outside sign-off, SFDR at 4.84 MHz where the model runs 5.0 MHz, two
       HD3 ranges). CI took 49 minutes against its 30-minute aim, and .ci/run called make before
       .ci/setup had installed it.
     - low
     - Every figure comes from the clean CI run or from a make target whose output is recorded
       in doc/. The start-up bench ramps its supplies in 300 ns and releases reset 236 ns later.
       .ci/run runs .ci/setup first.
     - README and datasheet against build/signoff/*/report.json of the clean run; the CI time in
       the design notes.
   * - The nets between blocks carried no wire load, so beta, the hold noise and the phase gaps
       were computed with no routing capacitance.
     - high
     - A floorplan places every block, with the drawn sampler and drivers at their layout's size,
       and cells/sh_top.sp gives each net between blocks a cparasitic of its half-perimeter length
       at 0.097 fF/um (the kit's Metal2). benches/hold_loop.sp is written again from it.
     - Every row of the CI run, which simulates the loads; doc/floorplan.md with the load of each
       net, held to cells/sh_top.sp by ``tools/floorplan.py --check`` in ``make unit``.
   * - ron_max could never pass, because boot_drv had no layout and the row was judged on its
       schematic. Its window started at 1.03 V instead of 1.15 V.
     - medium
     - boot_drv and boot_drv_dummy (the dummy's driver, with the smaller capacitor) are drawn from
       the kit's PCells with their ties and have an analog configuration each, with one row on the
       gate drive. The ron window runs from the instant where the ramp reaches 1.15 V to the one
       where it reaches 2.15 V.
     - signoff runs of the sampler, boot_drv and boot_drv_dummy configurations (DRC, LVS and the
       rows on extraction); every row of signoff/jewelholdfront.toml on the extracted cells.
   * - Phase margin was judged only with the output at rest, while the cascodes have the least
       headroom at a full-scale hold.
     - medium
     - The stability bench holds the output at 0, +1 V and -1 V differential in turn, checks the
       operating point at each and reports the worst of the three.
     - stability.pm_deg and cm_pm_deg at every corner, with the three levels printed beside
       them.
   * - P2 delay and the OTA gain at the ends of the swing were printed but judged nowhere, and no
       bench showed the voltage across the bootstrapped devices.
     - medium
     - Project rows hold p2_delay_ns to 4.5 ns and a_low_db and a_high_db to 70 dB. The hold bench
       records the terminals of the main switches, the dummies and every driver device and prints
       the largest VGS, VGD, VDS, VGB and junction voltage of each, and a project row holds VGS,
       VGD and VDS to 3.6 V. The hold measurement ends each hold 1 ns before the next rising clock
       edge of its own record.
     - p2_delay, ota_gain_low, ota_gain_high and switch_stress in signoff/jewelholdfront.toml; the
       stress and hold-window tests of tests/test_measure.py (a 45 ns hold among them).
       switch_stress is unmet at fast_hot (3.691 V in the clean CI run) and listed in
       signoff/pending, with the five attempts in the design notes.
   * - The flow passed timing that it never checked. The slew, capacitance and fanout violators and
       check_setup went to a report that nothing read, and an unconstrained design printed an
       infinite slack that passed.
     - medium
     - The flow prints the three violation counts and the unconstrained endpoints as figures held
       at zero, fails a slack that is not finite or exceeds the clock period, and times with the
       kit's own Liberty.
     - The flow rows; tests/test_flow.py on the timing logs in tests/cases/; the planted fault that
       renames a port in a copy of the constraints.

Review of the drawn drivers and the model's split
-------------------------------------------------

The landing that drew the bootstrap drivers and added the wire loads was read once more, with a
front-end deck at slow_hot and a repeated clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The HD3 split read the summing nodes 0.6 ns before P1E opens, not the charge that the hold
       keeps, and no block simulation measured the summing nodes' voltage at the sampling
       instant, so the model missed it (4.9 dB at slow_hot, 3.2 dB at slow_cold).
     - high
     - The summing nodes stand k S dVcm apart when P1E opens, because the sampling current flows
       through their switches into VCM, whose ripple follows the previous held output. The
       model's hold run adds two isolated samples and a sine at 61/128 of the clock after its
       staircase, the model bench fits k and a second-order VCM recursion driven by the input when
       each phase starts and the previous held output, and the model adds -k S dVcm / beta as
       its own mechanism.
     - model.hd3_agree_db and hd3_sampling_dbc at every corner; the known-answer tests of the
       term, the recursion and the fits in tests/test_model.py; doc/attempts/hd3_frequencies.md
       from ``make hd3-frequencies`` at five input frequencies and every corner.
   * - The stress row is missed by edge overshoot on a level that equals the limit by
       construction.
     - medium
     - Open. The mend is in the drivers themselves (the charge that xmstart dumps into BOTTOM) and
       needs both driver cells redrawn.
     - hold.stress_max_v at every corner; switch_stress stays in signoff/pending.
   * - calb, held by a weak pull-up, was pumped to 5.86 V at fast_hot, and no bench looked inside
       clkgen.
     - high
     - Full inverters drive calb and p1_wait.
     - device_stress at every corner, open at fast_hot (3.781 V).
   * - CI barely landed on a 2-core machine: a clean-clone run pinned to 2 cores took 203
       CPU-minutes and later 168, against a budget of 150.
     - high
     - Cheaper steps, never fewer rows, seeds or corners. The start-up runs take a trtol of 5
       through the ramp and the calibration instead of the 1 that XSPICE devices impose, with
       the trim codes of trtol 1 on all 36 runs, the runs at slow_cold keep the sparse solver's
       pivot order, and the gain deck stops its bisections at 0.1 mV of common mode and 10 nV of
       offset.
     - The CPU time of a clean-clone ``.ci/run`` pinned to two cores, recorded in the design
       notes with the wall time at each landing.

Review of the drawn OTA and trim DAC, before they were built
------------------------------------------------------------

The plan for the drawn OTA and trim DAC was read against their benches before they were drawn.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A row on the OTA's DC gain can't fail, because the extraction adds capacitance only and any
       drawing that passes LVS gives the schematic's gain. What the drawing can spoil is the
       capacitance of XP against XN. In hold the summing nodes sit about 0.12 V from VCM at 3.0 and
       3.6 V, so an imbalance of dC holds about 0.12 mV per fF, which the calibration (made with
       the summing nodes at VCM) never sees.
     - high
     - The OTA's own row, on its extraction at every corner, is the capacitance imbalance between
       its VIP and VIN gate nets at the hold operating point, from an .ac, at most 1 fF. The input
       pair is a common-centroid row with dummies and its own guard ring, and the two gate buses
       are each other's half-turn image.
     - input_cap_imbalance in signoff/ota_fc.toml (0.008 fF on the drawn OTA); the planted jog of
       8 um on the VIP bus (ota_gate_jog, DRC- and LVS-clean) fails it with 1.22 fF.
       ``make offsets`` prints the held offset at 3.0 V minus that at 3.6 V with the trim fixed,
       but it is not recorded on the drawn OTA yet, because the whole circuit still simulates the
       OTA's schematic.
   * - A row on the DAC's seeded step error can't see the drawing, because the kit's mismatch is
       per device and blind to position. An array with bit 5's units on one side gives the same
       step error as the common-centroid one.
     - high
     - layout/trim_dac.py prints each bit's centroid offset and the worst step error between
       adjacent codes under linear and quadratic gradients, from its own placement, and a unit
       test holds them (0.024 LSB for a gradient of 1 % across the core). The DAC's own row, on
       its extraction at every corner, is the capacitance that it adds to a folding node, at most
       700 fF, where the hold loop keeps 60 degrees of phase margin.
     - tests/test_trim_dac_layout.py, which the planted swap of two units each of bits 4 and 5
       (dac_bits_swapped, LVS-clean) fails at 0.036 LSB; fold_cap in signoff/trim_dac.toml
       (112 fF on the drawn DAC). The planted output wire that fails fold_cap (dac_output_wire)
       is 12 mm long, because a wire of ordinary length adds about 0.1 fF per um against the
       600 fF of room.
