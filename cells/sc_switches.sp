* Summing node, flip and reset switches

.subckt sc_switches AP AN XP XN OUTP OUTN VCM P1E P2 P2B PR PRB AVDD VSS

* summing nodes to VCM
xmep XP P1E VCM VSS sg13_hv_nmos w=20u l=0.5u ng=4 $ 10 um2 of gate so the injection mismatch stays small
xmen XN P1E VCM VSS sg13_hv_nmos w=20u l=0.5u ng=4 $ same device as xmep, drawn side by side

* flip gates
xmfpn AP P2 OUTP VSS sg13_hv_nmos w=24u l=0.45u ng=4 $ carries the low half of the output swing
xmfpp AP P2B OUTP AVDD sg13_hv_pmos w=48u l=0.4u ng=8 $ carries the high half, under 300 ohm across the swing when slow and hot
xmfnn AN P2 OUTN VSS sg13_hv_nmos w=24u l=0.45u ng=4 $ matches xmfpn
xmfnp AN P2B OUTN AVDD sg13_hv_pmos w=48u l=0.4u ng=8 $ matches xmfpp

* output reset
xmrn OUTP PR OUTN VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ about 1 kohm shorts 0.5 pF in a few ns
xmrp OUTP PRB OUTN AVDD sg13_hv_pmos w=8u l=0.4u ng=2 $ keeps the reset gate on near the top of the swing

.ends sc_switches
