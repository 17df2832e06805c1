* Input sampler
.subckt sampler INP INN AP AN XP XN GP GN GDP GDN VSS

* P side
xmsp AP GP INP VSS sg13_hv_nmos w=20u l=0.45u ng=4  ; about 100 ohm at 3 V of bootstrapped drive, 4 fingers of 5 um
xmdp AP GDP AP VSS sg13_hv_nmos w=10u l=0.45u ng=2  ; half of xmsp, so it takes back the half of the channel charge that lands on AP
xcsp XP AP cap_cmim w=25.8u l=25.8u  ; 1.0 pF, PLUS on the summing node

* N side
xmsn AN GN INN VSS sg13_hv_nmos w=20u l=0.45u ng=4  ; mirror of xmsp
xmdn AN GDN AN VSS sg13_hv_nmos w=10u l=0.45u ng=2  ; mirror of xmdp
xcsn XN AN cap_cmim w=25.8u l=25.8u  ; mirror of xcsp
.ends sampler
