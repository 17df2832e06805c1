# Floorplan and wire loads

The macro is laid out around one vertical axis, with every P block at the mirror image of its N
block. The input pins and the six bootstrap drivers sit at the top, above the sampler, because the
drivers bring GATE and REF out on Metal2 at their lower edge and the sampler takes its gates on
Metal2 at its upper edge. The signal then runs downwards through the summing-node and flip
switches, the OTA, the trim DAC and the CMFB to the output pins at the bottom edge, with the
latch beside the CMFB. The phase generator sits at the left of the sampler, close to the drivers
that carry the largest phase load, and the ten level shifters form a column along the left edge.
The bias and VCM generators are placed at the right of the OTA. The outline is 190 um by 197 um,
0.0375 mm2, inside the 0.04 mm2 area budget of the analog part.

![Floorplan](floorplan.png)

The sampler and the drivers have the size of their layouts. Every other block is given twice the
area of its devices, which leaves room for guard rings and local wiring. Coordinates are in um,
from the axis at the lower edge of the sampler's outline.

<!-- outlines -->
| Block | x (um) | y (um) | Width (um) | Height (um) |
|---|---|---|---|---|
| sampler | -36.4 | 0.0 | 72.80 | 29.40 |
| xbootsp | -88.6 | 31.9 | 29.64 | 17.53 |
| xbootdp | -58.0 | 31.9 | 29.64 | 17.53 |
| xbootmp | -27.3 | 31.9 | 25.84 | 13.73 |
| xbootmn | 1.5 | 31.9 | 25.84 | 13.73 |
| xbootdn | 28.4 | 31.9 | 29.64 | 17.53 |
| xbootsn | 59.0 | 31.9 | 29.64 | 17.53 |
| sc_switches | -30.0 | -14.0 | 60.00 | 10.00 |
| ota_fc | -60.0 | -90.0 | 120.00 | 72.00 |
| trim_dac | -20.0 | -124.0 | 40.00 | 30.00 |
| cmfb_sc | -20.0 | -146.0 | 40.00 | 18.00 |
| sa_latch | 25.0 | -146.0 | 16.00 | 12.00 |
| ls_down | 45.0 | -146.0 | 8.00 | 5.00 |
| clkgen | -80.0 | -14.0 | 42.00 | 33.00 |
| bias_gen | 62.0 | -64.0 | 33.00 | 46.00 |
| vcm_gen | 62.0 | -148.0 | 33.00 | 82.00 |
| xlsclk | -95.0 | -14.0 | 12.00 | 11.00 |
| xlscal | -95.0 | -3.0 | 12.00 | 11.00 |
| xlspre | -95.0 | 8.0 | 12.00 | 11.00 |
| xlslatch | -95.0 | 19.0 | 12.00 | 11.00 |
| xlstrim0 | -95.0 | -25.0 | 12.00 | 11.00 |
| xlstrim1 | -95.0 | -36.0 | 12.00 | 11.00 |
| xlstrim2 | -95.0 | -47.0 | 12.00 | 11.00 |
| xlstrim3 | -95.0 | -58.0 | 12.00 | 11.00 |
| xlstrim4 | -95.0 | -69.0 | 12.00 | 11.00 |
| xlstrim5 | -95.0 | -80.0 | 12.00 | 11.00 |
<!-- end outlines -->

## Wire loads

Each net that joins two or more blocks gets one cparasitic to VSS in cells/sh_top.sp. Its length
is the half-perimeter of the box around the places that it joins (block centres, the P or N half
of a differential block, or a pin). The capacitance per length is that of a 0.4 um line on Metal2
from the kit's tech LEF (sg13g2_tech.lef), 0.4 x 0.0181 + 2 x 0.0447 = 0.097 fF/um. Coupling to
neighbouring wires is not included. Nets inside a drawn block get no estimate, because their
capacitance comes from the extracted layout.

The tables and the picture are written by tools/floorplan.py. `make unit` runs
`tools/floorplan.py --check`, which fails when a load in cells/sh_top.sp differs from the table.

<!-- nets -->
| Net | Joins | Length (um) | Load (fF) |
|---|---|---|---|
| gp | xbootsp, xbootdp, sampler.p | 82 | 7.9 |
| gn | xbootsn, xbootdn, sampler.n | 82 | 7.9 |
| gdp | xbootmp, sampler.p | 28 | 2.7 |
| gdn | xbootmn, sampler.n | 28 | 2.7 |
| INP | INP, sampler.p, xbootsp | 91 | 8.8 |
| INN | INN, sampler.n, xbootsn | 91 | 8.8 |
| ap | sampler.p, xbootdp, xbootmp, sc_switches.p | 78 | 7.6 |
| an | sampler.n, xbootdn, xbootmn, sc_switches.n | 78 | 7.6 |
| xp | sampler.p, sc_switches.p, ota_fc.p | 84 | 8.1 |
| xn | sampler.n, sc_switches.n, ota_fc.n | 84 | 8.1 |
| OUTP | sc_switches.p, ota_fc.p, cmfb_sc.p, sa_latch.p, OUTP | 200 | 19.3 |
| OUTN | sc_switches.n, ota_fc.n, cmfb_sc.n, sa_latch.n, OUTN | 168 | 16.2 |
| foldp | ota_fc.p, trim_dac | 85 | 8.2 |
| foldn | ota_fc.n, trim_dac | 85 | 8.2 |
| cmc | ota_fc, cmfb_sc | 83 | 8.0 |
| vcm | vcm_gen, sc_switches, cmfb_sc | 206 | 20.0 |
| vcmb | bias_gen, cmfb_sc | 174 | 16.9 |
| vbn | bias_gen, ota_fc | 92 | 8.8 |
| vbcn | bias_gen, ota_fc | 92 | 8.8 |
| vbcp | bias_gen, ota_fc | 92 | 8.8 |
| vbp | bias_gen, ota_fc | 92 | 8.8 |
| vbt | bias_gen, trim_dac | 146 | 14.2 |
| p1 | clkgen, xbootsp, xbootdp, xbootmp, xbootmn, xbootdn, xbootsn | 186 | 18.0 |
| p1b | clkgen, xbootsp, xbootdp, xbootmp, xbootmn, xbootdn, xbootsn | 186 | 18.0 |
| p1e | clkgen, sc_switches | 70 | 6.8 |
| p2 | clkgen, sc_switches | 70 | 6.8 |
| p2b | clkgen, sc_switches | 70 | 6.8 |
| pr | clkgen, sc_switches | 70 | 6.8 |
| prb | clkgen, sc_switches | 70 | 6.8 |
| cm1 | clkgen, cmfb_sc | 198 | 19.2 |
| cm1b | clkgen, cmfb_sc | 198 | 19.2 |
| cm2 | clkgen, cmfb_sc | 198 | 19.2 |
| cm2b | clkgen, cmfb_sc | 198 | 19.2 |
| clock | xlsclk, clkgen | 41 | 4.0 |
| cal | xlscal, clkgen, trim_dac | 200 | 19.4 |
| calb | xlscal, trim_dac | 200 | 19.4 |
| pre | xlspre, clkgen | 41 | 4.0 |
| latch | xlslatch, sa_latch | 286 | 27.7 |
| qp | sa_latch.p, ls_down | 24 | 2.3 |
| t0 | xlstrim0, trim_dac | 178 | 17.3 |
| t1 | xlstrim1, trim_dac | 168 | 16.2 |
| t2 | xlstrim2, trim_dac | 156 | 15.1 |
| t3 | xlstrim3, trim_dac | 146 | 14.1 |
| t4 | xlstrim4, trim_dac | 134 | 13.0 |
| t5 | xlstrim5, trim_dac | 124 | 11.9 |
| t0b | xlstrim0, trim_dac | 178 | 17.3 |
| t1b | xlstrim1, trim_dac | 168 | 16.2 |
| t2b | xlstrim2, trim_dac | 156 | 15.1 |
| t3b | xlstrim3, trim_dac | 146 | 14.1 |
| t4b | xlstrim4, trim_dac | 134 | 13.0 |
| t5b | xlstrim5, trim_dac | 124 | 11.9 |
<!-- end nets -->
