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

Worst value over the corners of the sign-off (typical; ss, 3.0 V, -40 C; ss, 3.0 V, 85 C;
ff, 3.6 V, 85 C), from the run `signoff run signoff/jewelholdfront.toml`. RESULTS_PENDING

## Offset, pedestal and area

RESULTS_PENDING

## Plots

![Held error and pedestal across the staircase](hold_staircase.png)

![Model output spectrum](model_spectrum.png)

![On-resistance of the bootstrapped switch](on_resistance.png)

![Sampler layout](sampler_layout.png)
