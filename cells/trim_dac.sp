* Six-bit trim DAC into the folding nodes

.subckt trim_dac AVDD VSS VBT T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B CAL CALB FOLDP FOLDN

* bit 0
xmsrc0 S0 VBT AVDD AVDD sg13_hv_pmos w=1.7u l=4u ng=1  $ one unit, 1.7 um by 4 um keeps its current mismatch near 1.5 %
xmton0 FOLDN T0B S0 AVDD sg13_hv_pmos w=1u l=0.4u  $ under 35 mV of drop up to 8 units, so the source stays saturated
xmtoff0 FOLDP T0 S0 AVDD sg13_hv_pmos w=1u l=0.4u  $ same as xmton0

* bit 1
xmsrc1 S1 VBT AVDD AVDD sg13_hv_pmos w=3.4u l=4u ng=2  $ 2 units drawn as 2 fingers
xmton1 FOLDN T1B S1 AVDD sg13_hv_pmos w=1u l=0.4u  $ under 35 mV of drop up to 8 units, so the source stays saturated
xmtoff1 FOLDP T1 S1 AVDD sg13_hv_pmos w=1u l=0.4u  $ same as xmton1

* bit 2
xmsrc2 S2 VBT AVDD AVDD sg13_hv_pmos w=6.8u l=4u ng=4  $ 4 units drawn as 4 fingers
xmton2 FOLDN T2B S2 AVDD sg13_hv_pmos w=1u l=0.4u  $ under 35 mV of drop up to 8 units, so the source stays saturated
xmtoff2 FOLDP T2 S2 AVDD sg13_hv_pmos w=1u l=0.4u  $ same as xmton2

* bit 3
xmsrc3 S3 VBT AVDD AVDD sg13_hv_pmos w=13.6u l=4u ng=8  $ 8 units drawn as 8 fingers
xmton3 FOLDN T3B S3 AVDD sg13_hv_pmos w=1u l=0.4u  $ under 35 mV of drop up to 8 units, so the source stays saturated
xmtoff3 FOLDP T3 S3 AVDD sg13_hv_pmos w=1u l=0.4u  $ same as xmton3

* bit 4
xmsrc4 S4 VBT AVDD AVDD sg13_hv_pmos w=27.2u l=4u ng=16  $ 16 units drawn as 16 fingers
xmton4 FOLDN T4B S4 AVDD sg13_hv_pmos w=2u l=0.4u  $ widened with the bit current, about 35 mV of drop
xmtoff4 FOLDP T4 S4 AVDD sg13_hv_pmos w=2u l=0.4u  $ same as xmton4

* bit 5
xmsrc5 S5 VBT AVDD AVDD sg13_hv_pmos w=54.4u l=4u ng=32  $ 32 units drawn as 32 fingers
xmton5 FOLDN T5B S5 AVDD sg13_hv_pmos w=4u l=0.4u  $ widened with the bit current, about 35 mV of drop
xmtoff5 FOLDP T5 S5 AVDD sg13_hv_pmos w=4u l=0.4u  $ same as xmton5

* half unit steered by CAL
xmsrch SH VBT AVDD AVDD sg13_hv_pmos w=0.8u l=4u  $ half a unit, narrowed for the narrow-width gain of the kit model
xmcalp FOLDP CALB SH AVDD sg13_hv_pmos w=1u l=0.4u  $ to FOLDP while CAL is high
xmcaln FOLDN CAL SH AVDD sg13_hv_pmos w=1u l=0.4u  $ to FOLDN while CAL is low

* wire loads
xws0 S0 VSS cparasitic c=2f
xws1 S1 VSS cparasitic c=2f
xws2 S2 VSS cparasitic c=2f
xws3 S3 VSS cparasitic c=2f
xws4 S4 VSS cparasitic c=2f
xws5 S5 VSS cparasitic c=2f
xwsh SH VSS cparasitic c=2f

.ends trim_dac
