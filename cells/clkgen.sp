* Clock phase generator

.subckt clkgen AVDD VSS CLK CAL PRE P1 P1B P1E P2 P2B PR PRB CM1 CM1B CM2 CM2B

* invert the clock with a slow fall
* The long pull-down sets the CM2 to CM1 and P2 to P1E gaps at the rising clock edge.
xmn_clkb clkb CLK VSS VSS sg13_hv_nmos w=1u l=2.6u ng=1 $ long channel holds back the rising clock edge
xmp_clkb clkb CLK AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ fast rise, so CM1 and P1E fall first

* square up the delayed clock
xmn_clkd clkd clkb VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 $ fanout of about three into clkdb and CM1B
xmp_clkd clkd clkb AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3 $ fanout of about three into clkdb and CM1B
xmn_clkdb clkdb clkd VSS VSS sg13_hv_nmos w=12u l=0.45u ng=3 $ drives the P1E gate, the CM1 driver and the P1 delay
xmp_clkdb clkdb clkd AVDD AVDD sg13_hv_pmos w=24u l=0.4u ng=6 $ drives the P1E gate, the CM1 driver and the P1 delay

* drive CM1 and CM1B
xmn_cm1 CM1 clkdb VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 50 fF of CMFB switches
xmp_cm1 CM1 clkdb AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 50 fF of CMFB switches
xmn_cm1b CM1B clkd VSS VSS sg13_hv_nmos w=2.2u l=0.45u ng=1 $ one stage shorter than CM1, so weaker to match it
xmp_cm1b CM1B clkd AVDD AVDD sg13_hv_pmos w=5u l=0.4u ng=2 $ one stage shorter than CM1, so weaker to match it

* delay the rise of CM2
xmn_cm2d cm2b_in CLK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ fast fall, so CM2 opens first
xmp_cm2d cm2b_in CLK AVDD AVDD sg13_hv_pmos w=1.5u l=1.2u ng=1 $ long channel sets the CM1 to CM2 gap
xmn_cm2i cm2_in cm2b_in VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ fanout of one into the CM2 driver
xmp_cm2i cm2_in cm2b_in AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ fanout of one into the CM2 driver

* drive CM2 and CM2B
xmn_cm2 CM2 cm2_in VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 50 fF of CMFB switches
xmp_cm2 CM2 cm2_in AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 50 fF of CMFB switches
xmn_cm2b CM2B cm2b_in VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 50 fF of CMFB switches
xmp_cm2b CM2B cm2b_in AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 50 fF of CMFB switches

* delay the rise of the CAL complement
* calb must stay under the nmos threshold until clkdb has fallen, or P1E dips when CAL falls
* together with a rising clock edge at the end of calibration. The delay is taken on cal_slow,
* which drives only a small inverter, and a full inverter drives calb, because the wide P1E driver
* gates on calb pump any weakly held node beyond the rails.
xmn_cals cal_slow CAL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast fall forces P1E on at once
xmp_cals cal_slow CAL AVDD AVDD sg13_hv_pmos w=0.5u l=10u ng=1 $ weak and long, so calb rises about 3 ns after clkdb falls
xmn_calm cal_mid cal_slow VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load on the slow node
xmp_calm cal_mid cal_slow AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 $ light load on the slow node
xmn_calb calb cal_mid VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ holds 50 fF of P1E driver gates at the rails
xmp_calb calb cal_mid AVDD AVDD sg13_hv_pmos w=8u l=0.4u ng=2 $ holds 50 fF of P1E driver gates at the rails

* drive P1E, held on through calibration
* The calb device sits next to VSS, so its channel stays at ground in normal operation.
xmp_p1ea P1E clkdb AVDD AVDD sg13_hv_pmos w=16u l=0.4u ng=4 $ 150 fF of summing node switch gates
xmp_p1ec P1E calb AVDD AVDD sg13_hv_pmos w=8u l=0.4u ng=2 $ holds P1E against clock coupling in calibration
xmn_p1ea P1E clkdb p1e_stack VSS sg13_hv_nmos w=16u l=0.45u ng=4 $ series pair, twice the width of a single driver
xmn_p1ec p1e_stack calb VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 $ series pair, twice the width of a single driver

* delay the fall of P1, off in calibration
* The weak pull-down is narrow and short, and the clocked pmos sits at AVDD, so that little
* channel charge reaches p1_slow when clkdb rises and the node stays near the rails.
xmn_p1sa p1_slow clkdb VSS VSS sg13_hv_nmos w=0.5u l=0.55u ng=1 $ weak, sets the P1E to P1 gap
xmn_p1sc p1_slow CAL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ static, minimum drive
xmp_p1sc p1_slow CAL p1_stack AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pair, twice the unit width
xmp_p1sa p1_stack clkdb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pair, twice the unit width

* drive P1 and P1B
xmn_p1i p1_in p1_slow VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 $ fanout of three into two drivers and the P2 delay
xmp_p1i p1_in p1_slow AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3 $ fanout of three into two drivers and the P2 delay
xmn_p1bi p1b_in p1_in VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ drives the P1B stage, so P1B trails P1 by little
xmp_p1bi p1b_in p1_in AVDD AVDD sg13_hv_pmos w=18u l=0.4u ng=4 $ drives the P1B stage, so P1B trails P1 by little
xmn_p1 P1 p1_in VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ 300 ps edges into 200 fF, so the driver nodes overshoot the rails less
xmp_p1 P1 p1_in AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ 300 ps edges into 200 fF, so the driver nodes overshoot the rails less
xmn_p1b P1B p1b_in VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 $ as P1, a little stronger
xmp_p1b P1B p1b_in AVDD AVDD sg13_hv_pmos w=5u l=0.4u ng=1 $ as P1, a little stronger

* select PR from P1 or PRE
xmn_pra pr_in p1_slow VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit drive, like the P1 path
xmn_prc pr_in CAL pr_stack_n VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmn_prp pr_stack_n PRE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice the unit width
xmp_pra pr_in p1_slow pr_stack_p AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pull-up, twice the unit width
xmp_prc pr_stack_p CAL AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pull-up, twice the unit width
xmp_prp pr_stack_p PRE AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ series pull-up, twice the unit width

* drive PR and PRB
xmn_prbi prb_in pr_in VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ fanout of one, so PRB trails PR by little
xmp_prbi prb_in pr_in AVDD AVDD sg13_hv_pmos w=8u l=0.4u ng=2 $ fanout of one, so PRB trails PR by little
xmn_pr PR pr_in VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 60 fF of reset gate
xmp_pr PR pr_in AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 60 fF of reset gate
xmn_prb PRB prb_in VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ 60 fF of reset gate
xmp_prb PRB prb_in AVDD AVDD sg13_hv_pmos w=6u l=0.4u ng=2 $ 60 fF of reset gate

* delay the rise of P2 behind P1, off in calibration
* The delay is taken on p1_late, and a full inverter drives p1_wait, because the pmos stack that
* p1_wait switches pulls a weakly held gate below ground.
xmn_p1l p1_late p1_slow VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ fall has no timing role
xmp_p1l p1_late p1_slow AVDD AVDD sg13_hv_pmos w=0.5u l=0.7u ng=1 $ weak, sets the P1 to P2 gap
xmn_p1w p1_wait p1_late VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ holds the P2 stack gates at the rails
xmp_p1w p1_wait p1_late AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 $ holds the P2 stack gates at the rails
xmn_p2c p2b_in CLK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ fast fall, so P2 opens first
xmn_p2w p2b_in p1_wait VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ unit drive
xmn_p2k p2b_in CAL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ static, minimum drive
xmp_p2k p2_stack1 CAL AVDD AVDD sg13_hv_pmos w=8u l=0.4u ng=2 $ three in series into two drivers
xmp_p2c p2_stack2 CLK p2_stack1 AVDD sg13_hv_pmos w=8u l=0.4u ng=2 $ three in series into two drivers
xmp_p2w p2b_in p1_wait p2_stack2 AVDD sg13_hv_pmos w=8u l=0.4u ng=2 $ three in series into two drivers

* drive P2 and P2B
xmn_p2i p2_in p2b_in VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ fanout of one, so P2 trails P2B by little
xmp_p2i p2_in p2b_in AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3 $ fanout of one, so P2 trails P2B by little
xmn_p2 P2 p2_in VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ 100 fF of flip gate
xmp_p2 P2 p2_in AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3 $ 100 fF of flip gate
xmn_p2b P2B p2b_in VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ 100 fF of flip gate
xmp_p2b P2B p2b_in AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=3 $ 100 fF of flip gate

* add wire loads on the longer nets
xc1 clkb VSS cparasitic c=2f $ estimated route
xc2 clkd VSS cparasitic c=3f $ estimated route
xc3 clkdb VSS cparasitic c=5f $ estimated route
xc4 cm2b_in VSS cparasitic c=3f $ estimated route
xc5 cal_slow VSS cparasitic c=1f $ estimated route
xc6 calb VSS cparasitic c=3f $ estimated route
xc7 p1_slow VSS cparasitic c=3f $ estimated route
xc8 p1_in VSS cparasitic c=3f $ estimated route
xc9 pr_in VSS cparasitic c=2f $ estimated route
xc10 p1_late VSS cparasitic c=1f $ estimated route
xc11 p1_wait VSS cparasitic c=2f $ estimated route
xc12 p2b_in VSS cparasitic c=3f $ estimated route

.ends clkgen
