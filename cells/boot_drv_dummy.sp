* Bootstrap gate driver of a dummy switch
.subckt boot_drv_dummy AVDD VSS PH PHB GATE REF

* bootstrap capacitor, TOP above BOTTOM
xcb TOP BOTTOM cap_cmim w=12.5u l=12.5u  ; 0.23 pF, enough for the half-size dummy gate beside the driver's own gates

* recharge while PH is low
xmcharge TOP GATE AVDD TOP sg13_hv_pmos w=4u l=0.4u  ; gate on GATE, so it stays off when GATE is bootstrapped; refills 0.2 pF in under 1 ns
xmground BOTTOM PHB VSS VSS sg13_hv_nmos w=2u l=0.45u  ; bottom plate to ground

* connect the capacitor while PH is high
xmtop GATE SWITCH TOP TOP sg13_hv_pmos w=4u l=0.4u  ; top plate to GATE, 100 fF charged in well under 100 ps
xmbottom BOTTOM GATE REF VSS sg13_hv_nmos w=4u l=0.45u  ; bottom plate to REF, held at a full AVDD of drive
xmstart SWITCH PH BOTTOM VSS sg13_hv_nmos w=2u l=0.45u  ; pulls SWITCH down at the start of PH, sized to win against xmrelease
xmfollow SWITCH GATE BOTTOM VSS sg13_hv_nmos w=1u l=0.45u  ; keeps SWITCH on BOTTOM once REF rises above AVDD minus VT
xmrelease SWITCH GATE TOP TOP sg13_hv_pmos w=0.5u l=0.4u  ; ties SWITCH to TOP while GATE is low, so xmtop stays off

* discharge GATE while PHB is high
xmcascode GATE AVDD MIDDLE VSS sg13_hv_nmos w=2u l=0.45u  ; shares the 5.8 V of a bootstrapped GATE with xmoff
xmoff MIDDLE PHB VSS VSS sg13_hv_nmos w=2u l=0.45u  ; GATE to ground in about 0.3 ns

.ends boot_drv_dummy
