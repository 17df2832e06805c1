* StrongARM comparator with output latch

.subckt sa_latch AVDD VSS INP INN CLK QP QN

* tail and input pair
xmtail tail CLK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ fast evaluation without starving the pair
xmin1 dp INP tail VSS sg13_hv_nmos w=4u l=0.5u ng=2 $ 2 um2 gives about 7 mV of pair offset sigma, little kickback
xmin2 dn INN tail VSS sg13_hv_nmos w=4u l=0.5u ng=2 $ matches xmin1

* regenerative pair
xmn1 outn outp dp VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ half the pair width keeps the regeneration fast
xmn2 outp outn dn VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ matches xmn1
xmp1 outn outp AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ restores the losing side to AVDD
xmp2 outp outn AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ matches xmp1

* reset while CLK is low
xmr1 outn CLK AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ resets a few fF well within the low phase
xmr2 outp CLK AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ matches xmr1
xmr3 dp CLK AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ also precharges the pair drains to cut memory
xmr4 dn CLK AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ also precharges the pair drains to cut memory

* buffer both sides so that the stored decision does not load outp and outn unequally
xmba1 onb outn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ small and equal load on the latch nodes
xmba2 onb outn AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ small and equal load on the latch nodes
xmba3 onbb onb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmba4 onbb onb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter
xmbb1 opb outp VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ matches xmba1
xmbb2 opb outp AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 $ matches xmba2
xmbb3 opbb opb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmbb4 opbb opb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter

* hold the decision through reset
xmsa1 QP onbb qps VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmsa2 qps QN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmsa3 QP onbb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ drives the down shifter
xmsa4 QP QN AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ drives the down shifter
xmsb1 QN opbb qns VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ matches xmsa1
xmsb2 qns QP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ matches xmsa2
xmsb3 QN opbb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ matches xmsa3
xmsb4 QN QP AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ matches xmsa4

* wire loads, equal on both sides
xc1 outp VSS cparasitic c=2f $ estimated route
xc2 outn VSS cparasitic c=2f $ estimated route
xc3 QP VSS cparasitic c=2f $ estimated route
xc4 QN VSS cparasitic c=2f $ estimated route

.ends sa_latch
