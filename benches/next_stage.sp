* Next stage of the transient benches
* A SAR converter's 1 pF sampling capacitor on each output. It is connected only while CLK is
* low and keeps its charge while CLK is high, so each hold starts from the previous sample.
* The switch closes 3.6 ns after the hold edge, once the output reset has opened, and opens at
* the next rising edge of the bench clock, before the reset closes again.

.subckt next_stage OUTP OUTN AVDD VSS
vconnect connect VSS pulse(0 {vdd} 64n 0.5n 0.5n 45.5n 100n)
vconnectb connectb VSS pulse({vdd} 0 64n 0.5n 0.5n 45.5n 100n)

* sampling switches
xswpn OUTP connect SAMPLEP VSS sg13_hv_nmos w=10u l=0.45u
xswpp OUTP connectb SAMPLEP AVDD sg13_hv_pmos w=20u l=0.4u
xswnn OUTN connect SAMPLEN VSS sg13_hv_nmos w=10u l=0.45u
xswnp OUTN connectb SAMPLEN AVDD sg13_hv_pmos w=20u l=0.4u

* sampling capacitors
xcapp SAMPLEP VSS cap_cmim w=25.8u l=25.8u
xcapn SAMPLEN VSS cap_cmim w=25.8u l=25.8u
.ends next_stage
