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
85 C; ff, 3.6 V, 85 C). Rows marked S6 come from the run `signoff run
signoff/jewelholdfront.toml` of 2026-12-24 (S6 below), on the schematic with the sampler
extracted from its layout. That run stopped two start-up runs in the supply ramp, so the start-up
rows come from the 36 start-up runs (4 corners, 8 mismatch seeds each) of the same decks with
steps held to 0.5 ns, run outside sign-off on the same day (R36), on the schematic with the
sampler extracted. SFDR and SNR come from the model, fed by block simulations at each corner,
and the noise in the SNR is an estimate from .noise, because ngspice has no periodic noise
analysis.

| Parameter | Limit | Typical | Worst | Worst at | Run |
|---|---|---|---|---|---|
| Held error of a full-range staircase | 1.95 mV | 0.63 mV | 0.71 mV | fast_hot | S6 |
| Settling error 40 ns after the hold edge, 2 V steps | 1 mV | 0.0013 mV | 0.0019 mV | slow_cold | S6 |
| Input-dependent pedestal | 0.5 mV | 0.040 mV | 0.095 mV | fast_hot | S6 |
| Offset after calibration, every seed | +-1.5 mV | 0.150 mV | -0.833 mV | fast_hot, seed 3 | R36 |
| First valid sample after reset release | 5 us | 3.876 us | 3.876 us | slow_cold | R36 |
| SFDR, 2 Vpp at 4.84 MHz, model | 66 dB | 114.5 dB | 103.2 dB | slow_hot | S6 |
| SNR, same input, model with .noise estimate | 68 dB | 71.6 dB | 70.5 dB | fast_hot | S6 |
| Power at 3.3 V, 10 MS/s | 8 mW | 3.84 mW | | typical only | S6 |
| OTA phase margin in hold, 1 pF load | 55 deg | 73.7 deg | 72.7 deg | fast_hot | S6 |
| CMFB phase margin in hold | 45 deg | 88.8 deg | 87.0 deg | slow_hot | S6 |
| CMFB phase margin while sampling, next stage disconnected | 45 deg | 86.8 deg | 85.1 deg | slow_hot | S6 |
| Hold-loop unity-gain frequency | | 144 MHz | 113 MHz | slow_hot | S6 |
| OTA gain at the ends of the swing, from the held levels | | 76.3 dB | 74.0 dB | slow_hot | S6 |
| P2 delay after the hold edge | | 2.25 ns | 3.37 ns | slow_hot | S6 |
| Slewing time of a 2 V step | | 5.1 ns | 6.1 ns | slow_cold | S6 |
| Input switch on-resistance, 1.15 to 2.15 V | 200 ohm | 91 ohm | 132 ohm | slow_hot | S6 |
| Model HD3 against the 64-sample transient | 3 dB | 2.3 dB | 4.74 dB | slow_hot | S6, unmet |

The transient benches load each output with a SAR converter's 1 pF sampling capacitor, which is
connected through kit switches only in hold and keeps the previous sample while CLK is high, so
every hold charges it from the last held value. The slewing time counts from P2 until the OTA's
differential input falls below 0.3 V, the input at which its tail current is no longer steered
to one side. It exceeds the 5.5 ns that the plan set aside, but the settling error at 40 ns stays
under 2 uV at every corner.

The third-harmonic agreement is unmet. The model puts HD3 between -103 and -119 dBc, and the
64-sample transient cannot resolve a harmonic that small, so the two differ by up to 4.74 dB. The
row is printed as unmet in signoff/pending, with the three recorded attempts.

## Offset, pedestal and area

| Quantity | Value | Run |
|---|---|---|
| Offset before calibration, nominal devices, trim at mid-code | -0.40 to -0.51 mV over the corners | S6, hold bench |
| Offset before calibration, mismatch seeds 1 to 4 at typical | 4.70, 0.54, 1.62 and -0.72 mV | hold bench with mismatch, run outside sign-off, schematic sampler |
| Offset after calibration | -0.833 to 0.265 mV over 36 runs | R36 |
| Uncalibrated fixed pedestal (mean of Vout - Vin - Vx/beta) | -0.016 to -0.025 mV over the corners | S6 |
| Sampler area, drawn | 2,140 um2 | `signoff run signoff/sampler.toml`, LVS |
| Device and capacitor area of every block | 8,250 um2 | sum of W x L and capacitor w x l in cells/, not a layout |

Only the sampler is drawn. The other blocks are schematics, so the area of the whole analog part
is not known yet. Their devices and capacitors add up to 6,900 um2, and the sampler's layout is
1.6 times its own device area, which puts the whole analog part near 0.013 mm2 against the
0.04 mm2 budget (an estimate, not a layout).

## Plots

The plots come from run S6 at typical, and the layout from layout/sampler.py.

![Held error and pedestal across the staircase](hold_staircase.png)

![Model output spectrum](model_spectrum.png)

![On-resistance of the bootstrapped switch](on_resistance.png)

![Sampler layout](sampler_layout.png)
