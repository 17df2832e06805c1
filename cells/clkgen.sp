* Clock phase generator

.subckt clkgen AVDD VSS CLK CAL PRE P1 P1B P1E P2 P2B PR PRB CM1 CM1B CM2 CM2B

* invert clock and mode
xmn_clkb clkb CLK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drives both inverted-clock gates
xmp_clkb clkb CLK AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ drives both inverted-clock gates
xmn_calb calb CAL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ static after reset, minimum drive
xmp_calb calb CAL AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ static after reset, minimum drive

* gate P1E with clock and P2 low, force it on in calibration
xmn_n1a n1 CLK n1s VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmn_n1b n1s p2off VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmp_n1a n1 CLK AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up
xmp_n1b n1 p2off AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up
xmn_e1a e1 n1 e1s VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ fanout of three into the P1E predriver
xmn_e1b e1s calb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ fanout of three into the P1E predriver
xmp_e1a e1 n1 AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ fanout of three into the P1E predriver
xmp_e1b e1 calb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ fanout of three into the P1E predriver

* drive P1E
xmn_e2 e2 e1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ fanout of four into the P1E driver
xmp_e2 e2 e1 AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ fanout of four into the P1E driver
xmn_p1e P1E e2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 150 fF of summing node switch gates
xmp_p1e P1E e2 AVDD AVDD sg13_hv_pmos w=16u l=0.4u ng=4 $ 150 fF of summing node switch gates

* delay P1 behind P1E
xmn_d0 d0 P1E VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter, sets most of the 0.5 ns P1E to P1 delay
xmp_d0 d0 P1E AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter, sets most of the 0.5 ns P1E to P1 delay
xmn_d1 d1 d0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter, sets most of the 0.5 ns P1E to P1 delay
xmp_d1 d1 d0 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter, sets most of the 0.5 ns P1E to P1 delay

* gate P1 off in calibration
xmn_pa p d1 ps VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ drives both P1 predriver branches
xmn_pb ps calb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ drives both P1 predriver branches
xmp_pa p d1 AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ drives both P1 predriver branches
xmp_pb p calb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ drives both P1 predriver branches

* drive P1B, the pass gate stands in for the extra inverter of P1
xmn_t1 pt AVDD p VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ sized to match one inverter delay
xmp_t1 pt VSS p AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ sized to match one inverter delay
xmn_b1 b1 pt VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ fanout of three into the P1B driver
xmp_b1 b1 pt AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ fanout of three into the P1B driver
xmn_p1b P1B b1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 200 fF of bootstrap driver inputs
xmp_p1b P1B b1 AVDD AVDD sg13_hv_pmos w=16u l=0.4u ng=4 $ 200 fF of bootstrap driver inputs

* drive P1
xmn_a1 a1 p VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit stage, matched by the pass gate on P1B
xmp_a1 a1 p AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit stage, matched by the pass gate on P1B
xmn_a2 a2 a1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ fanout of three into the P1 driver
xmp_a2 a2 a1 AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ fanout of three into the P1 driver
xmn_p1 P1 a2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 200 fF of bootstrap driver inputs
xmp_p1 P1 a2 AVDD AVDD sg13_hv_pmos w=16u l=0.4u ng=4 $ 200 fF of bootstrap driver inputs

* select PR from P1 or PRE
xmn_qa q PRE qs VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ PRE changes once a period, unit drive
xmn_qb qs CAL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ PRE changes once a period, unit drive
xmp_qa q PRE AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ PRE changes once a period, unit drive
xmp_qb q CAL AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ PRE changes once a period, unit drive
xmn_ra r0 p rs VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drives the PR predriver and pass gate
xmn_rb rs q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ drives the PR predriver and pass gate
xmp_ra r0 p AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ drives the PR predriver and pass gate
xmp_rb r0 q AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ drives the PR predriver and pass gate

* drive PR and PRB
xmn_r1 r1 r0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit predriver for the 60 fF PR driver
xmp_r1 r1 r0 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit predriver for the 60 fF PR driver
xmn_pr PR r1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 60 fF of reset gate
xmp_pr PR r1 AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 60 fF of reset gate
xmn_t2 r2 AVDD r0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ sized to match one inverter delay
xmp_t2 r2 VSS r0 AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ sized to match one inverter delay
xmn_prb PRB r2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 60 fF of reset gate
xmp_prb PRB r2 AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 60 fF of reset gate

* enable P2 once P1 and PR are both low
xmn_f1a f1 P1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit NOR, only senses P1 and PR
xmn_f1b f1 PR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit NOR, only senses P1 and PR
xmp_f1a f1 P1 f1s AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pull-up, twice the unit width
xmp_f1b f1s PR AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pull-up, twice the unit width
xmn_g1 g1 f1 VSS VSS sg13_hv_nmos w=1u l=2.5u ng=1 $ long channel sets the P1 to P2 gap
xmp_g1 g1 f1 AVDD AVDD sg13_hv_pmos w=2u l=2.5u ng=1 $ long channel sets the P1 to P2 gap
xmn_g2 p1off g1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmp_g2 p1off g1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter

* gate P2 with inverted clock, P1 low and normal mode
xmn_n2a n2 clkb n2s VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ three in series, so 1.5 times the unit width
xmn_n2b n2s p1off n2t VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ three in series, so 1.5 times the unit width
xmn_n2c n2t calb VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ three in series, so 1.5 times the unit width
xmp_n2a n2 clkb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up
xmp_n2b n2 p1off AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up
xmp_n2c n2 calb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up

* drive P2
xmn_c1 c1 n2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit stage, matched by the pass gate on P2B
xmp_c1 c1 n2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit stage, matched by the pass gate on P2B
xmn_c2 c2 c1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ fanout of three into the P2 driver
xmp_c2 c2 c1 AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ fanout of three into the P2 driver
xmn_p2 P2 c2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ 100 fF of flip gate
xmp_p2 P2 c2 AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3 $ 100 fF of flip gate

* drive P2B through a matching pass gate
xmn_t3 n2t3 AVDD n2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ sized to match one inverter delay
xmp_t3 n2t3 VSS n2 AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ sized to match one inverter delay
xmn_c3 c3 n2t3 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ fanout of three into the P2B driver
xmp_c3 c3 n2t3 AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ fanout of three into the P2B driver
xmn_p2b P2B c3 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ 100 fF of flip gate
xmp_p2b P2B c3 AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3 $ 100 fF of flip gate

* delay the P2-low feedback
xmn_h1 h1 P2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmp_h1 h1 P2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter
xmn_h2 h2 h1 VSS VSS sg13_hv_nmos w=1u l=2.5u ng=1 $ long channel sets the P2 to P1E gap
xmp_h2 h2 h1 AVDD AVDD sg13_hv_pmos w=2u l=2.5u ng=1 $ long channel sets the P2 to P1E gap
xmn_h3 p2off h2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmp_h3 p2off h2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter

* gate CM1 with clock and CM2 low
xmn_m1a m1 CLK m1s VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmn_m1b m1s cm2off VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmp_m1a m1 CLK AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up
xmp_m1b m1 cm2off AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up
xmn_t1c m1t AVDD m1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ sized to match one inverter delay
xmp_t1c m1t VSS m1 AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ sized to match one inverter delay
xmn_cm1 CM1 m1t VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 50 fF of CMFB switches
xmp_cm1 CM1 m1t AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 50 fF of CMFB switches
xmn_k1 k1 m1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit predriver for CM1B
xmp_k1 k1 m1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit predriver for CM1B
xmn_cm1b CM1B k1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 50 fF of CMFB switches
xmp_cm1b CM1B k1 AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 50 fF of CMFB switches

* gate CM2 with inverted clock and CM1 low
xmn_m2a m2 clkb m2s VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmn_m2b m2s cm1off VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmp_m2a m2 clkb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up
xmp_m2b m2 cm1off AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit pull-up
xmn_t2c m2t AVDD m2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ sized to match one inverter delay
xmp_t2c m2t VSS m2 AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ sized to match one inverter delay
xmn_cm2 CM2 m2t VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 50 fF of CMFB switches
xmp_cm2 CM2 m2t AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 50 fF of CMFB switches
xmn_k2 k2 m2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit predriver for CM2B
xmp_k2 k2 m2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit predriver for CM2B
xmn_cm2b CM2B k2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 50 fF of CMFB switches
xmp_cm2b CM2B k2 AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 50 fF of CMFB switches

* delay the CM feedback
xmn_j1 j1 CM1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmp_j1 j1 CM1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter
xmn_j2 j2 j1 VSS VSS sg13_hv_nmos w=1u l=2.5u ng=1 $ long channel sets the CM1 to CM2 gap
xmp_j2 j2 j1 AVDD AVDD sg13_hv_pmos w=2u l=2.5u ng=1 $ long channel sets the CM1 to CM2 gap
xmn_j3 cm1off j2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmp_j3 cm1off j2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter
xmn_i1 i1 CM2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmp_i1 i1 CM2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter
xmn_i2 i2 i1 VSS VSS sg13_hv_nmos w=1u l=2.5u ng=1 $ long channel sets the CM2 to CM1 gap
xmp_i2 i2 i1 AVDD AVDD sg13_hv_pmos w=2u l=2.5u ng=1 $ long channel sets the CM2 to CM1 gap
xmn_i3 cm2off i2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit inverter
xmp_i3 cm2off i2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ unit inverter

* wire loads on the longer internal nets
xc1 clkb VSS cparasitic c=5f $ estimated route
xc2 calb VSS cparasitic c=5f $ estimated route
xc3 p VSS cparasitic c=3f $ estimated route
xc4 n2 VSS cparasitic c=3f $ estimated route
xc5 p1off VSS cparasitic c=3f $ estimated route
xc6 p2off VSS cparasitic c=3f $ estimated route
xc7 cm1off VSS cparasitic c=3f $ estimated route
xc8 cm2off VSS cparasitic c=3f $ estimated route
xc9 m1 VSS cparasitic c=2f $ estimated route
xc10 m2 VSS cparasitic c=2f $ estimated route

.ends clkgen
