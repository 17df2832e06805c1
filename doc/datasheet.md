# jewelholdfront datasheet

jewelholdfront samples a 2 Vpp differential input at 10 MS/s and holds it for the SAR converter
of an IHP SG13G2 microcontroller. It is built from sg13_hv devices, works from 3.0 to 3.6 V and
-40 to 85 C, and calibrates its own offset after reset. Its input switches are bootstrapped on
both source and drain (after Zhu, Ni and Shi, A 10-bit 50-MS/s sample-and-hold circuit with low
distortion sampling switches, section 4), with a half-size dummy that the complementary
bootstrapped phase drives, and the hold flips the 1 pF sampling capacitors around a
folded-cascode OTA (same paper, section 2).

Every figure below names the run that made it. "Schematic" means transistor netlists of every
block with estimated wire loads, with the sampler extracted from its drawn layout; "model" means
the error model fed by block simulations at the same corner.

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
85 C; ff, 3.6 V, 85 C), from the clean-clone CI run of 2026-12-24 (CI below), with every block
simulated from its schematic and the sampler extracted from its layout. SFDR and SNR come from
the model, fed by block simulations at each corner, for a 2 Vpp input at 2047/4096 of the clock
(4.998 MHz). The noise in the SNR is an estimate from .noise, because ngspice has no periodic
noise analysis, and the SNR includes 2 ps rms of jitter on the sampling edge.

| Parameter | Limit | Typical | Worst | Worst at | Run |
|---|---|---|---|---|---|
| Held error of a full-range staircase | 1.95 mV | 0.63 mV | 0.71 mV | fast_hot | CI |
| Settling error 40 ns after the hold edge, 2 V steps | 1 mV | 0.0013 mV | 0.0019 mV | slow_cold | CI |
| Input-dependent pedestal | 0.5 mV | 0.040 mV | 0.095 mV | fast_hot | CI |
| Offset after calibration, 8 mismatch seeds a corner | +-1.5 mV | 0.149 mV | -0.827 mV | fast_hot, seed 3 | CI |
| First valid sample after reset release | 5 us | 3.876 us | 3.876 us | slow_hot | CI |
| SFDR, 2 Vpp at 4.998 MHz, model | 66 dB | 107.3 dB | 102.8 dB | slow_hot | CI |
| SNR, same input, model with .noise estimate and 2 ps of jitter | 68 dB | 71.1 dB | 69.9 dB | fast_hot | CI |
| Power at 3.3 V, 10 MS/s | 8 mW | 3.84 mW | | typical only | CI |
| OTA phase margin in hold, 1 pF load | 55 deg | 73.7 deg | 72.7 deg | fast_hot | CI |
| CMFB phase margin in hold | 45 deg | 88.8 deg | 87.0 deg | slow_hot | CI |
| CMFB phase margin while sampling, next stage disconnected | 45 deg | 86.8 deg | 85.1 deg | slow_hot | CI |
| Hold-loop unity-gain frequency | | 144 MHz | 113 MHz | slow_hot | CI |
| OTA gain at the ends of the swing, from the held levels | | 76.2 dB | 74.0 dB | slow_hot | CI |
| P2 delay after the hold edge | | 2.25 ns | 3.37 ns | slow_hot | CI |
| Slewing time of a 2 V step | | 5.1 ns | 6.1 ns | slow_cold | CI |
| Input switch on-resistance, 1.05 to 2.35 V | | 91 ohm | 132 ohm | slow_hot | CI, model bench |
| Model HD3 against the 64-sample transient at 31/64 of the clock | 3 dB | 0.04 dB | 5.03 dB | slow_hot, unmet | CI |

The transient benches load each output with a SAR converter's 1 pF sampling capacitor, which is
connected through kit switches only in hold and keeps the previous sample while CLK is high, so
every hold charges it from the last held value. The slewing time counts from P2 until the OTA's
differential input falls below 0.3 V, the input at which its tail current is no longer steered
to one side. It exceeds the 5.5 ns that the plan set aside, but the settling error at 40 ns stays
under 2 uV at every corner. The on-resistance row of the specification is judged in
signoff/sampler.toml, which is open until the bootstrap drivers are drawn.

## Linearity and noise

The model splits the third harmonic at 4.998 MHz into its mechanisms, each taken alone. No single
one dominates. The switch's tracking is the largest at typical and fast_hot, the input's loading
through the source at slow_cold, and the OTA's gain at slow_hot, which sets the worst SFDR. The
mechanisms add nearly in phase, so the total lies 2.5 to 6.4 dB above the largest of them.

| Mechanism, HD3 alone (dBc) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Input loading through the 50 ohm source, Rs Cin(vin) | -118.6 | -111.7 | -116.6 | -117.2 |
| Switch tracking, Ron(vin) Cs(vin) | -113.4 | -112.2 | -116.1 | -110.8 |
| OTA gain over the swing | -114.3 | -114.3 | -105.3 | -113.9 |
| Charge error (pedestal) | -140.1 | -123.8 | -115.8 | -127.4 |
| Settling left 49 ns after the hold edge | -122.7 | -122.7 | -126.0 | -120.8 |
| All together, SFDR | 107.3 dB | 105.3 dB | 102.8 dB | 105.3 dB |

The 64-sample coherent transient (31/64 of the clock) checks the model on transistors. Its record
starts at 2.8 us, once the bias and the output common mode have settled, and its even bins, which
the mirror-image circuit leaves empty, give its numerical floor.

| Corner | Model HD3 (dBc) | Transient HD3 (dBc) | Transient floor (dBc) | Difference (dB) |
|---|---|---|---|---|
| typical | -107.4 | -107.5 | -131.8 | 0.04 |
| slow_cold | -105.5 | -103.2 | -142.1 | 2.27 |
| slow_hot | -102.8 | -97.8 | -131.0 | 5.03 |
| fast_hot | -105.4 | -107.6 | -133.8 | 2.12 |

The agreement is missed at slow_hot. There the transient carries a share that the model lacks,
the summing nodes' own voltage when P1E opens, which grows steeply toward Nyquist (design notes,
HD3 agreement). The row is printed as unmet in signoff/pending, with six recorded attempts in
doc/attempts/. `make hd3-tolerance` ran the same record at reltol 1e-5 and 1e-6 on 2026-12-24
(doc/attempts/hd3_tolerance.md). At typical the CI record's HD3 lies 0.6 dB from the 1e-6
reference and its error at the third-harmonic bin is -128.6 dBc. At slow_hot the 1e-6 run
stopped, and the CI record lies 0.1 dB from the 1e-5 one.

SNR against clock jitter at 4.998 MHz, from the model in the CI run:

| Jitter, rms | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 0 ps | 71.3 dB | 72.8 dB | 70.8 dB | 70.1 dB |
| 2 ps (model.snr_db) | 71.1 dB | 72.4 dB | 70.6 dB | 69.9 dB |
| 5 ps | 70.1 dB | 71.1 dB | 69.7 dB | 69.1 dB |
| 10 ps | 67.6 dB | 68.2 dB | 67.4 dB | 67.1 dB |
| Largest jitter for 68 dB | 9.3 ps | 10.3 ps | 8.8 ps | 7.8 ps |

The clock that you supply must keep its jitter at the sampling edge under 7.8 ps rms to hold the
SNR row at every corner, and the 2 ps that model.snr_db assumes leaves 1.9 dB of margin.

## Offset, pedestal and area

| Quantity | Value | Run |
|---|---|---|
| Offset before calibration, nominal devices, trim at mid-code | -0.40 to -0.51 mV over the corners | CI, hold bench |
| Offset before calibration, 8 mismatch seeds at typical | -2.265 to 2.727 mV | `make offsets` of 2026-12-24, doc/offset_before_calibration.md |
| Offset after calibration, 32 mismatch runs and 4 nominal runs | -0.827 to 0.302 mV | CI |
| Uncalibrated fixed pedestal (mean of Vout - Vin - Vx/beta) | -0.016 to -0.025 mV over the corners | CI, hold bench |
| Sampler area, drawn | 2,140 um2 | CI, `signoff run signoff/sampler.toml` |
| Device and capacitor area of every block | 8,250 um2 | sum of W x L and capacitor w x l in cells/, not a layout |

Only the sampler is drawn. The other blocks are schematics, so the area of the whole analog part
is not known yet. Their devices and capacitors add up to 6,900 um2, and the sampler's layout is
1.6 times its own device area, which puts the whole analog part near 0.013 mm2 against the
0.04 mm2 budget (an estimate, not a layout).

## Plots

The plots come from `make plots` on the CI run at typical, and the layout from layout/sampler.py.

![Held error and pedestal across the staircase](hold_staircase.png)

![Model output spectrum](model_spectrum.png)

![On-resistance of the bootstrapped switch](on_resistance.png)

![Sampler layout](sampler_layout.png)
