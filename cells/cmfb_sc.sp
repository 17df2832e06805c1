* Switched-capacitor common-mode feedback

.subckt cmfb_sc AVDD VSS OUTP OUTN VCM VCMB CMC CM1 CM1B CM2 CM2B

* sense capacitors
xcsp CMC OUTP cap_cmim w=8.1u l=8.1u  $ 100 fF, small against the 1 pF output load
xcsn CMC OUTN cap_cmim w=8.1u l=8.1u  $ same as xcsp

* refresh capacitors
xcrp TOPP BOTP cap_cmim w=8.1u l=8.1u  $ equal to the sense capacitor, the error halves every period
xcrn TOPN BOTN cap_cmim w=8.1u l=8.1u  $ same as xcrp

* charge to VCM and VCMB during CM1
xm1bpn BOTP CM1 VCM VSS sg13_hv_nmos w=1u l=0.45u  $ minimum-size gate, 100 fF settles in well under 1 ns
xm1bpp BOTP CM1B VCM AVDD sg13_hv_pmos w=2u l=0.4u  $ pairs with xm1bpn
xm1tpn TOPP CM1 VCMB VSS sg13_hv_nmos w=1u l=0.45u  $ same as xm1bpn
xm1tpp TOPP CM1B VCMB AVDD sg13_hv_pmos w=2u l=0.4u  $ same as xm1bpp
xm1bnn BOTN CM1 VCM VSS sg13_hv_nmos w=1u l=0.45u  $ same as xm1bpn
xm1bnp BOTN CM1B VCM AVDD sg13_hv_pmos w=2u l=0.4u  $ same as xm1bpp
xm1tnn TOPN CM1 VCMB VSS sg13_hv_nmos w=1u l=0.45u  $ same as xm1bpn
xm1tnp TOPN CM1B VCMB AVDD sg13_hv_pmos w=2u l=0.4u  $ same as xm1bpp

* parallel to the sense capacitors during CM2
xm2bpn BOTP CM2 OUTP VSS sg13_hv_nmos w=1u l=0.45u  $ same as xm1bpn
xm2bpp BOTP CM2B OUTP AVDD sg13_hv_pmos w=2u l=0.4u  $ same as xm1bpp
xm2tpn TOPP CM2 CMC VSS sg13_hv_nmos w=1u l=0.45u  $ same as xm1bpn
xm2tpp TOPP CM2B CMC AVDD sg13_hv_pmos w=2u l=0.4u  $ same as xm1bpp
xm2bnn BOTN CM2 OUTN VSS sg13_hv_nmos w=1u l=0.45u  $ same as xm1bpn
xm2bnp BOTN CM2B OUTN AVDD sg13_hv_pmos w=2u l=0.4u  $ same as xm1bpp
xm2tnn TOPN CM2 CMC VSS sg13_hv_nmos w=1u l=0.45u  $ same as xm1bpn
xm2tnp TOPN CM2B CMC AVDD sg13_hv_pmos w=2u l=0.4u  $ same as xm1bpp

* wire loads
xwcmc CMC VSS cparasitic c=5f
xwtopp TOPP VSS cparasitic c=2f
xwtopn TOPN VSS cparasitic c=2f
xwbotp BOTP VSS cparasitic c=2f
xwbotn BOTN VSS cparasitic c=2f

.ends cmfb_sc
