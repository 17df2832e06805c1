# jewelholdfront datasheet

jewelholdfront samples a 2 Vpp differential input at 10 MS/s and holds it for the SAR converter
of an IHP SG13G2 microcontroller. It is built from sg13_hv devices, works from 3.0 to 3.6 V and
-40 to 85 C, and calibrates its own offset after reset. Its input switches are bootstrapped on
both source and drain (after Zhu, Ni and Shi, A 10-bit 50-MS/s sample-and-hold circuit with low
distortion sampling switches, section 4), with a half-size dummy that the complementary
bootstrapped phase drives, and the hold flips the 1 pF sampling capacitors around a
folded-cascode OTA (same paper, section 2).

Every figure below names the run that made it. "Schematic" means transistor netlists of every
block, with the sampler and the six bootstrap drivers extracted from their drawn layouts and the
nets between blocks loaded with the wire capacitance of the floorplan (doc/floorplan.md); "model"
means the error model fed by block simulations at the same corner.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply of the level shifters |
| VSS | supply | | ground and substrate |
| IBIAS | input | AVDD | bias current, 20 uA into the pin |
| CLK | input | DVDD | 10 MHz sampling clock, samples while high, holds while low |
| INP, INN | input | AVDD | differential input, 1.65 V common mode, 2 Vpp |
| OUTP, OUTN | output | AVDD | held output, drives 1 pF a side, common mode AVDD/2 |
| CAL_EN | input | DVDD | calibration mode from the calibration logic |
| PRE_RST | input | DVDD | shorts the OTA outputs during calibration |
| LATCH_CLK | input | DVDD | fires the comparator |
| TRIM0 to TRIM5 | input | DVDD | trim code, TRIM5 is the MSB |
| CMP | output | DVDD | comparator decision, 1 when OUTP is above OUTN |

The calibration logic (rtl/cal_sar.sv) runs on DVDD and drives CAL_EN, PRE_RST, LATCH_CLK and
TRIM from CMP. It raises VALID at the end of the first hold after calibration.

## Operation

While CLK is high, each sampling capacitor sits between its input and its summing node, which is
held at the common mode, and the OTA outputs are shorted. When CLK falls, the summing nodes open
first (P1E), then the input switches (P1), while the dummies close. The flip switches (P2) then
connect the capacitors to the OTA outputs, and the output settles to the sample. The hold edge
is the falling edge of CLK at the pin.

After RST_N rises, the calibration logic shorts the inputs of the OTA through the summing-node
switches and runs the OTA open loop. For each trim bit, MSB first, it sets the trial code and
shorts the outputs for one period, lets the OTA integrate its own offset for four periods, fires
the comparator, and keeps the bit when the output is still positive. A half-step cell in the trim
DAC is switched while calibrating and removed afterwards, which centres the residual. VALID rises
39 periods after the reset release, at the latest.

## Characteristics

Worst value over the four corners of the sign-off (typical; ss, 3.0 V, -40 C; ss, 3.0 V,
85 C; ff, 3.6 V, 85 C), from the clean-clone CI runs of 00e1af5 and fd7f3e0 (CI in the last column, the hold bench's rows from the later), with the sampler
and its drivers extracted from their layouts and every other block simulated from its schematic. SFDR and SNR come from
the model, fed by block simulations at each corner, for a 2 Vpp input at 2047/4096 of the clock
(4.998 MHz). The noise in the SNR is an estimate from .noise, because ngspice has no periodic
noise analysis, and the SNR includes 2 ps rms of jitter on the sampling edge.

| Parameter | Limit | Typical | Worst | Worst at | Run |
|---|---|---|---|---|---|
| Held error of a full-range staircase | 1.95 mV | 0.63 mV | 0.71 mV | fast_hot | CI |
| Settling error 40 ns after the hold edge, 2 V steps | 1 mV | 0.0010 mV | 0.0021 mV | slow_cold | CI |
| Input-dependent pedestal | 0.5 mV | 0.037 mV | 0.091 mV | fast_hot | CI |
| Offset after calibration, 8 mismatch seeds a corner | +-1.5 mV | 0.150 mV | 0.389 mV | slow_hot, seed 6 | CI |
| First valid sample after reset release | 5 us | 3.876 us | 3.876 us | slow_cold | CI |
| SFDR, 2 Vpp at 4.998 MHz, model | 66 dB | 109.6 dB | 98.2 dB | slow_hot | CI |
| SNR, same input, model with .noise estimate and 2 ps of jitter | 68 dB | 71.1 dB | 69.9 dB | fast_hot | CI |
| Power at 3.3 V, 10 MS/s | 8 mW | 3.85 mW | | typical only | CI |
| Input switch on-resistance, 1.15 to 2.15 V, extracted sampler and drivers | 200 ohm | 89.5 ohm | 129.4 ohm | slow_hot | CI, signoff/sampler.toml |
| OTA phase margin in hold, 1 pF load, held at 0 and +-1 V | 55 deg | 73.4 deg | 72.7 deg | fast_hot, +1 V | CI |
| CMFB phase margin in hold, held at 0 and +-1 V | 45 deg | 88.7 deg | 87.1 deg | slow_hot, 0 V | CI |
| CMFB phase margin while sampling, next stage disconnected | 45 deg | 87.3 deg | 85.7 deg | slow_hot | CI |
| P2 delay after the hold edge | 4.5 ns | 2.22 ns | 3.33 ns | slow_hot | CI |
| OTA gain at the ends of the swing, from the held levels | 70 dB | 76.3 dB | 74.0 dB | slow_hot | CI |
| Largest VGS, VGD or VDS of the input switches and drivers | 3.6 V | 3.39 V | 3.69 V | fast_hot, unmet | CI |
| Gate drive over the input at the end of tracking, main switch driver | 2.4 V | 2.73 V | 2.54 V | slow_hot | CI, signoff/boot_drv.toml |
| Gate drive of the dummy switch driver | 2.4 V | 2.62 V | 2.44 V | slow_hot | CI, signoff/boot_drv_dummy.toml |
| Hold-loop unity-gain frequency | | 140 MHz | 110 MHz | slow_hot | CI |
| Slewing time of a 2 V step | | 5.1 ns | 6.2 ns | slow_cold | CI |
| Model HD3 against the 64-sample transient at 31/64 of the clock | 3 dB | 0.94 dB | 1.88 dB | slow_cold | CI |

The transient benches load each output with a SAR converter's 1 pF sampling capacitor, which is
connected through kit switches only in hold and keeps the previous sample while CLK is high, so
every hold charges it from the last held value. The slewing time counts from P2 until the OTA's
differential input falls below 0.3 V, the input at which its tail current is no longer steered
to one side. It exceeds the 5.5 ns that the plan set aside, but the settling error at 40 ns stays
under 2.1 uV at every corner. The on-resistance row of the specification is judged in
signoff/sampler.toml on the extracted sampler and drivers, from the instant where the input ramp
reaches 1.15 V to the one where it reaches 2.15 V. The phase margins in hold are the worst of
three runs with the output held at 0, +1 V and -1 V differential, each with its own
operating-point check. The margin while sampling comes from one run with the inputs at the
common mode.

## Device stress

The hold bench records every terminal of the main switches, the dummies and the devices of the
six bootstrap drivers over the staircase. In hold, the drivers' xmcharge, xmrelease and xmtop
have AVDD between their terminals, which at fast_hot is the 3.6 V of the row, and the phase
edges add 50 to 90 mV for less than 100 ps. The row is unmet at fast_hot and listed in
signoff/pending. VGB and the junction voltages exceed the supply, because GATE and TOP are
bootstrapped above AVDD over a grounded substrate. The kit's model card gives a junction
breakdown of 10 V for sg13_hv_nmos and sg13_hv_pmos (vbrbot, vbrsti, vbrgat) and states no limit
for the gate oxide.

| Largest over the staircase (V) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| VGS, VGD or VDS (row, 3.6 V) | 3.39 | 3.27 | 3.30 | 3.69 |
| VGB | 5.04 | 4.77 | 4.77 | 5.37 |
| Junction (VDB or VSB) | 5.04 | 4.77 | 4.77 | 5.37 |

## Linearity and noise

The model splits the third harmonic at 4.998 MHz into its mechanisms, each taken alone. No single
one dominates at every corner. The OTA's gain over the swing is the largest at typical and
fast_hot, the summing nodes' voltage at the sampling instant at slow_cold, and that voltage and
the OTA's gain together at slow_hot, which sets the worst SFDR.

| Mechanism, HD3 alone (dBc) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Input loading through the 50 ohm source, Rs Cin(vin) | -137.9 | -116.4 | -118.7 | -138.0 |
| Switch tracking, Ron(vin) Cs(vin) | -128.9 | -129.0 | -137.7 | -142.8 |
| OTA gain over the swing | -114.2 | -114.3 | -105.2 | -113.9 |
| Charge error (pedestal) | -140.7 | -129.3 | -112.3 | -118.9 |
| Settling left at the end of the hold | -124.8 | -120.6 | -127.3 | -120.8 |
| Summing nodes' voltage at the sampling instant, k S dVcm | -123.9 | -109.0 | -105.8 | -126.8 |
| All together, SFDR | 109.6 dB | 103.4 dB | 98.2 dB | 106.9 dB |

The last mechanism comes from the sampling phase. The sampling current flows through the
summing-node switches into VCM, so the summing nodes stand k S dVcm apart when P1E opens, with S
the input slope and dVcm the VCM ripple at that instant, which follows the input when each phase
starts and the previous held output. The model bench fits k (0.26 to 0.81 ns/V over the corners)
and a recursion of VCM from one sampling instant to the next on a sampling sequence at the end of
its hold run (doc/attempts/hd3_agree_7.md). The term grows toward Nyquist, where the ripple sums
the charge of many periods.

The 64-sample coherent transient (31/64 of the clock) checks the model on transistors. Its record
starts at 2.8 us, once the bias and the output common mode have settled, and its even bins, which
the mirror-image circuit leaves empty, give its numerical floor.

| Corner | Model HD3 (dBc) | Transient HD3 (dBc) | Transient floor (dBc) | Difference (dB) |
|---|---|---|---|---|
| typical | -109.3 | -108.4 | -137.4 | 0.94 |
| slow_cold | -104.2 | -102.3 | -136.4 | 1.88 |
| slow_hot | -98.9 | -97.9 | -136.4 | 1.02 |
| fast_hot | -106.8 | -107.3 | -134.4 | 0.50 |

The agreement is met at every corner. `make hd3-frequencies` compared the model with the same
transient at 7, 15, 23, 27 and 31 of 64 of the clock at every corner on 2026-12-25
(doc/attempts/hd3_frequencies.md). It agreed within 3 dB at all 17 bins that stand clear of their
floor, the worst 2.18 dB at 15/64 at typical, once the model's hold run took the input's
feedthrough out of its staircase and its tracking deck drove both inputs
(doc/attempts/hd3_agree_8.md).

`make hd3-tolerance` ran the record at reltol 1e-5 and 1e-6 on 2026-12-24, on the revision before
the drivers were drawn and the wire loads were added (doc/attempts/hd3_tolerance.md), and has not
been run on this one. There, at typical, the record at the CI tolerance lay 0.6 dB from the 1e-6
reference, with an error of -128.6 dBc at the third-harmonic bin. At slow_hot the 1e-6 run
stopped, and the CI tolerance lay 0.1 dB from 1e-5.

SNR against clock jitter at 4.998 MHz, from the model in the CI run:

| Jitter, rms | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 0 ps | 71.3 dB | 72.8 dB | 70.9 dB | 70.1 dB |
| 2 ps (model.snr_db) | 71.1 dB | 72.5 dB | 70.7 dB | 69.9 dB |
| 5 ps | 70.1 dB | 71.1 dB | 69.7 dB | 69.1 dB |
| 10 ps | 67.6 dB | 68.2 dB | 67.4 dB | 67.1 dB |
| Largest jitter for 68 dB | 9.3 ps | 10.4 ps | 8.8 ps | 7.8 ps |

The clock that you supply must keep its jitter at the sampling edge under 7.8 ps rms to hold the
SNR row at every corner, and the 2 ps that model.snr_db assumes leaves 1.9 dB of margin.

## Offset, pedestal and area

| Quantity | Value | Run |
|---|---|---|
| Offset before calibration, nominal devices, trim at mid-code | -0.40 to -0.51 mV over the corners | CI, hold bench |
| Offset before calibration, 8 mismatch seeds at typical | -2.025 to 6.318 mV | `make offsets` of 2026-12-24, doc/offset_before_calibration.md |
| Offset after calibration, 32 mismatch runs and 4 nominal runs | -0.321 to 0.389 mV | CI |
| Uncalibrated fixed pedestal (mean of Vout - Vin - Vx/beta) | -0.016 to -0.025 mV over the corners | CI, hold bench |
| Sampler area, drawn | 2,140 um2 | CI, `signoff run signoff/sampler.toml` |
| Bootstrap driver area, drawn (four main, two dummy) | 520 um2 and 355 um2 | CI, signoff/boot_drv.toml and signoff/boot_drv_dummy.toml |
| OTA area, drawn | 6,507 um2 | CI, signoff/ota_fc.toml |
| Trim DAC area, drawn | 2,450 um2 | CI, signoff/trim_dac.toml |
| Outline of the whole analog part, floorplan | 190 x 197 um, 0.0375 mm2 | `make plots`, doc/floorplan.md |

The sampler and its six drivers are drawn and simulated from their extraction. The OTA and the
trim DAC are drawn and signed off in their own configurations, but every row of the models
configuration still simulates their schematics with estimated wire loads. The other blocks are
schematics, which the floorplan gives twice the area of their devices, so the 0.0375 mm2 outline
is an estimate and not a layout. The wire loads between blocks in the simulations come from the
same floorplan.

The OTA's input pair is a common-centroid row of 7 fingers a side with dummies at both ends and
in the middle, inside its own guard ring, and its two gate buses are each other's half-turn
image. The current sources and the sinks are interdigitated by pairs of fingers, and the two
cascode pairs are mirror images. On its extraction the capacitance of VIP and VIN at the hold
operating point differs by at most 0.008 fF over the corners, against 1 fF. The trim DAC's 63
units and half unit sit in an 8 x 8 core inside a ring of dummy units, each bit on sites that
are point-symmetric about the centre, so a linear gradient cancels in every bit. Under a
gradient of 1 % of unit current across the core, the worst step between adjacent codes is off
by 0.0006 LSB (linear) and 0.0055 LSB (quadratic). The drawn DAC adds 112 fF to a folding node,
against 700 fF, and over 8 mismatch seeds at typical its worst step lies 0.036 to 0.169 LSB from
the mean step, a record that gates nothing.

## Plots

The plots come from `make plots` on the CI run at typical. The layout picture places the drawn
sampler and its drivers (layout/sampler.py, layout/boot_drv.py) as the floorplan does, with the
N-side drivers mirrored.

![Held error and pedestal across the staircase](hold_staircase.png)

![Model output spectrum](model_spectrum.png)

![On-resistance of the bootstrapped switch](on_resistance.png)

![Floorplan](floorplan.png)

![Sampler and bootstrap drivers, drawn](front_end_layout.png)
