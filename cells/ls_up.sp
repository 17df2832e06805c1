* Up level shifter

.subckt ls_up AVDD DVDD VSS IN OUT OUTB

* invert the input on the core supply
xmni inb IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the 20 um gate of xmn2 within 0.1 ns
xmpi inb IN DVDD DVDD sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the 20 um gate of xmn2 within 0.1 ns

* latch the input at AVDD, outputs straight from the drains
* Each output falls through its wide nmos and rises through the narrow pmos of the pair,
* so the falling OUT edge that holds the sample is the fast one.
xmn1 OUTB IN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 $ wins against xmp1 with 1.08 V of gate drive at the slow corners
xmn2 OUT inb VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 $ matches xmn1
xmp1 OUTB OUT AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ narrow so the pull-down wins, still lifts 60 fF within 2 ns
xmp2 OUT OUTB AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ matches xmp1

* cancel the falling input's kick on OUTB
* When IN falls, xmn1 lets go of OUTB and its overlap pulls the node below ground until xmp1 takes
* it up. The capacitor returns that charge from inb, which rises a gate delay later. OUT gets none,
* because the only node that moves against inb is IN, which moves a gate delay before inb lets go.
xcn1 OUTB inb cap_cmim w=2.3u l=2.3u $ 8 fF, 4 fF leaves more than twice the undershoot and 12 fF gains little

.ends ls_up
