* Up level shifter

.subckt ls_up AVDD DVDD VSS IN OUT OUTB

* invert input on core supply
xmni inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small load on the kit buffer
xmpi inb IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ balanced edges at 1.08 V

* cross-coupled pair
xmn1 na IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ must overpower the pmos with 1.08 V of gate drive when slow and cold
xmn2 nb inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ matches xmn1
xmp1 na nb AVDD AVDD sg13_hv_pmos w=0.5u l=0.8u ng=1 $ long and narrow so the pull-down wins
xmp2 nb na AVDD AVDD sg13_hv_pmos w=0.5u l=0.8u ng=1 $ matches xmp1

* buffer both sides
xmn3 nbb nb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ light load on the internal node
xmp3 nbb nb AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load on the internal node
xmn4 OUT nbb VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ drives about 20 fF
xmp4 OUT nbb AVDD AVDD sg13_hv_pmos w=3u l=0.4u ng=1 $ drives about 20 fF
xmn5 nab na VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ matches xmn3
xmp5 nab na AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ matches xmp3
xmn6 OUTB nab VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ matches xmn4
xmp6 OUTB nab AVDD AVDD sg13_hv_pmos w=3u l=0.4u ng=1 $ matches xmp4

* wire loads
xc1 na VSS cparasitic c=2f $ estimated route
xc2 nb VSS cparasitic c=2f $ estimated route

.ends ls_up
