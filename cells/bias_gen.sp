* OTA and trim bias generator

.subckt bias_gen AVDD VSS IBIAS VBN VBCN VBCP VBP VBT VCMB

* reference
xmref IBIAS IBIAS VSS VSS sg13_hv_nmos w=12u l=2u  $ 20 uA reference, 1/20 of the tail
xmvbn VBN AVDD IBIAS VSS sg13_hv_nmos w=1u l=2u  $ about 6 kohm with the gate on AVDD, filters the tail bias. A poly resistor here carried no DC current, and its model stalled the solver near 0 V

* auxiliary PMOS reference
xmauxn VBPA IBIAS VSS VSS sg13_hv_nmos w=6u l=2u  $ 10 uA, left uncascoded so that VBCN never depends on itself
xmauxp VBPA VBPA AVDD AVDD sg13_hv_pmos w=6.67u l=1.5u  $ diode for the VBCN branch

* NMOS cascode bias
xmvbcnp VBCN VBPA AVDD AVDD sg13_hv_pmos w=6.67u l=1.5u  $ 10 uA into the stack
xmvbcnt VBCN VBCN MIDN VSS sg13_hv_nmos w=6u l=1u  $ current density of the OTA NMOS cascode
xmvbcnb MIDN VBCN VSS VSS sg13_hv_nmos w=0.55u l=1.5u  $ triode device, sets about 0.45 V across the sinks

* PMOS source bias
xmvbpb NVBP IBIAS VSS VSS sg13_hv_nmos w=12u l=2u  $ 20 uA
xmvbpc VBP VBCN NVBP VSS sg13_hv_nmos w=2u l=1u  $ cascode, removes most of the 1.4 V drain mismatch
xmvbpd VBP VBP AVDD AVDD sg13_hv_pmos w=12.66u l=1.5u  $ 1/22.5 of the folding sources, trimmed for their lower VSD

* PMOS cascode bias
xmvbcpm NVBCP IBIAS VSS VSS sg13_hv_nmos w=6u l=2u  $ 10 uA
xmvbcpc VBCP VBCN NVBCP VSS sg13_hv_nmos w=2u l=1u  $ cascode
xmvbcpt VBCP VBCP MIDP AVDD sg13_hv_pmos w=6u l=0.8u  $ current density of the OTA PMOS cascode
xmvbcpb MIDP VBCP AVDD AVDD sg13_hv_pmos w=1.2u l=1.5u  $ triode device, sets about 0.46 V across the folding sources

* trim DAC source bias
xmvbtb NVBT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u  $ 10 uA
xmvbtc VBT VBCN NVBT VSS sg13_hv_nmos w=2u l=1u  $ cascode
xmvbtd VBT VBT AVDD AVDD sg13_hv_pmos w=35.5u l=4u  $ 21 trim units at low overdrive, so the units stay saturated at 0.4 V

* replica of one OTA half at 1/10, its sink gate is the nominal CMC level
xmrtop RFOLD VBP AVDD AVDD sg13_hv_pmos w=30u l=1.5u ng=2  $ 1/10 of xmtopp, large enough that its mismatch moves CMC by about 1 mV
xmrtrim RFOLD VBT AVDD AVDD sg13_hv_pmos w=5.4u l=4u  $ 1/10 of the trim current that a folding node gets at mid code
xmrinb NRIN VBN VSS VSS sg13_hv_nmos w=12.25u l=2u  $ one input device at 1/10, widened 2 % for its lower VDS
xmrinc RFOLD VBCN NRIN VSS sg13_hv_nmos w=5u l=1u  $ cascode, keeps its drain near the tail voltage
xmrpcas VCMB VBCP RFOLD AVDD sg13_hv_pmos w=15u l=0.8u  $ 1/10 of xmpcasp
xmrncas VCMB VBCN RSINK VSS sg13_hv_nmos w=15u l=1u  $ 1/10 of xmncasp
xmrsink RSINK VCMB VSS VSS sg13_hv_nmos w=13u l=2u  $ 1/10 of xmsinkp, 26 um2 keeps the CMC offset sigma near 1.4 mV

* wire loads
xwvbpa VBPA VSS cparasitic c=2f
xwmidn MIDN VSS cparasitic c=2f
xwmidp MIDP VSS cparasitic c=2f
xwnvbp NVBP VSS cparasitic c=2f
xwnvbcp NVBCP VSS cparasitic c=2f
xwnvbt NVBT VSS cparasitic c=2f
xwrfold RFOLD VSS cparasitic c=2f
xwnrin NRIN VSS cparasitic c=2f
xwrsink RSINK VSS cparasitic c=2f

.ends bias_gen
