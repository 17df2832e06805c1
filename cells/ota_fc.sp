* Folded-cascode OTA

.subckt ota_fc AVDD VSS VIP VIN VOP VON FOLDP FOLDN CMC VBN VBCN VBCP VBP

* tail and input pair
xmtail TAIL VBN VSS VSS sg13_hv_nmos w=240u l=2u ng=10  $ 400 uA at 20x the reference, L of 2 um so its current tracks the replica, still saturated at 0.35 V
xminp FOLDN VIP TAIL VSS sg13_hv_nmos w=70u l=0.7u ng=7  $ moderate inversion for gm1 near 1.8 mS, 49 um2 of gate keeps beta near 0.8
xminn FOLDP VIN TAIL VSS sg13_hv_nmos w=70u l=0.7u ng=7  $ same as xminp

* folding current sources
xmtopp FOLDP VBP AVDD AVDD sg13_hv_pmos w=300u l=1.5u ng=20  $ 450 uA with 0.5 V of headroom, long L for ro at the folding node
xmtopn FOLDN VBP AVDD AVDD sg13_hv_pmos w=300u l=1.5u ng=20  $ same as xmtopp

* PMOS cascodes
xmpcasp VOP VBCP FOLDP AVDD sg13_hv_pmos w=150u l=0.8u ng=10  $ low overdrive, so gain holds with 0.45 V left at the top of the swing
xmpcasn VON VBCP FOLDN AVDD sg13_hv_pmos w=150u l=0.8u ng=10  $ same as xmpcasp

* NMOS cascodes
xmncasp VOP VBCN SINKP VSS sg13_hv_nmos w=150u l=1u ng=10  $ low overdrive, so gain holds with 0.5 V left at the bottom of the swing
xmncasn VON VBCN SINKN VSS sg13_hv_nmos w=150u l=1u ng=10  $ same as xmncasp

* sinks, gates on the common-mode control
xmsinkp SINKP CMC VSS VSS sg13_hv_nmos w=130u l=2u ng=10  $ 250 uA, L of 2 um for ro with 0.45 V of headroom
xmsinkn SINKN CMC VSS VSS sg13_hv_nmos w=130u l=2u ng=10  $ same as xmsinkp

* wire loads
xwtail TAIL VSS cparasitic c=10f
xwfoldp FOLDP VSS cparasitic c=10f
xwfoldn FOLDN VSS cparasitic c=10f
xwsinkp SINKP VSS cparasitic c=5f
xwsinkn SINKN VSS cparasitic c=5f

.ends ota_fc
