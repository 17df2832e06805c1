* Down level shifter

.subckt ls_down AVDD DVDD VSS IN OUT

* invert on analog supply
xmn1 inb IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ light load on the latch output
xmp1 inb IN AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load on the latch output

* invert on core supply
xmn2 OUT inb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ thick oxide because the gate sees AVDD
xmp2 OUT inb DVDD DVDD sg13_hv_pmos w=3u l=0.4u ng=1 $ only 1.08 V of gate drive when slow, so wide

* wire load
xc1 inb VSS cparasitic c=2f $ estimated route

.ends ls_down
