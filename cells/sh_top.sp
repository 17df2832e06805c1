* Sample-and-hold top level
.subckt sh_top AVDD DVDD VSS IBIAS CLK INP INN OUTP OUTN CAL_EN PRE_RST LATCH_CLK
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP

* level shifters from the logic
xlsclk AVDD DVDD VSS CLK clock clockb ls_up
xlscal AVDD DVDD VSS CAL_EN cal calb ls_up
xlspre AVDD DVDD VSS PRE_RST pre preb ls_up
xlslatch AVDD DVDD VSS LATCH_CLK latch latchb ls_up
xlstrim0 AVDD DVDD VSS TRIM0 t0 t0b ls_up
xlstrim1 AVDD DVDD VSS TRIM1 t1 t1b ls_up
xlstrim2 AVDD DVDD VSS TRIM2 t2 t2b ls_up
xlstrim3 AVDD DVDD VSS TRIM3 t3 t3b ls_up
xlstrim4 AVDD DVDD VSS TRIM4 t4 t4b ls_up
xlstrim5 AVDD DVDD VSS TRIM5 t5 t5b ls_up

* phases
xclkgen AVDD VSS clock cal pre p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b clkgen

* bootstrap drivers, source and drain side of each main switch, and the dummies
xbootsp AVDD VSS p1 p1b gp INP boot_drv
xbootdp AVDD VSS p1 p1b gp ap boot_drv
xbootmp AVDD VSS p1b p1 gdp ap boot_drv_dummy
xbootsn AVDD VSS p1 p1b gn INN boot_drv
xbootdn AVDD VSS p1 p1b gn an boot_drv
xbootmn AVDD VSS p1b p1 gdn an boot_drv_dummy

* sampler, drawn, so its wire loads come from its extracted layout
xsampler INP INN ap an xp xn gp gn gdp gdn VSS sampler

* hold path
xswitches ap an xp xn OUTP OUTN vcm p1e p2 p2b pr prb AVDD VSS sc_switches
xota AVDD VSS xn xp OUTP OUTN foldp foldn cmc vbn vbcn vbcp vbp ota_fc
xcmfb AVDD VSS OUTP OUTN vcm vcmb cmc cm1 cm1b cm2 cm2b cmfb_sc
xtrim AVDD VSS vbt t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b cal calb foldp foldn trim_dac

* comparator back to the logic
xlatch AVDD VSS OUTP OUTN latch qp qn sa_latch
xlsdown AVDD DVDD VSS qp CMP ls_down

* references
xbias AVDD VSS IBIAS vbn vbcn vbcp vbp vbt vcmb bias_gen
xvcm AVDD VSS vcm vcm_gen
* wire loads between blocks, from the floorplan in doc/floorplan.md
* switch gates and inputs
xwgp gp VSS cparasitic c=7.9f
xwgn gn VSS cparasitic c=7.9f
xwgdp gdp VSS cparasitic c=2.7f
xwgdn gdn VSS cparasitic c=2.7f
xwinp INP VSS cparasitic c=8.8f
xwinn INN VSS cparasitic c=8.8f

* hold path
xwap ap VSS cparasitic c=7.6f
xwan an VSS cparasitic c=7.6f
xwxp xp VSS cparasitic c=8.1f
xwxn xn VSS cparasitic c=8.1f
xwoutp OUTP VSS cparasitic c=19.3f
xwoutn OUTN VSS cparasitic c=16.2f
xwfoldp foldp VSS cparasitic c=8.2f
xwfoldn foldn VSS cparasitic c=8.2f
xwcmc cmc VSS cparasitic c=8.0f

* references and bias
xwvcm vcm VSS cparasitic c=20.0f
xwvcmb vcmb VSS cparasitic c=16.9f
xwvbn vbn VSS cparasitic c=8.8f
xwvbcn vbcn VSS cparasitic c=8.8f
xwvbcp vbcp VSS cparasitic c=8.8f
xwvbp vbp VSS cparasitic c=8.8f
xwvbt vbt VSS cparasitic c=14.2f

* phases
xwp1 p1 VSS cparasitic c=18.0f
xwp1b p1b VSS cparasitic c=18.0f
xwp1e p1e VSS cparasitic c=6.8f
xwp2 p2 VSS cparasitic c=6.8f
xwp2b p2b VSS cparasitic c=6.8f
xwpr pr VSS cparasitic c=6.8f
xwprb prb VSS cparasitic c=6.8f
xwcm1 cm1 VSS cparasitic c=19.2f
xwcm1b cm1b VSS cparasitic c=19.2f
xwcm2 cm2 VSS cparasitic c=19.2f
xwcm2b cm2b VSS cparasitic c=19.2f

* logic controls and trim
xwclock clock VSS cparasitic c=4.0f
xwcal cal VSS cparasitic c=19.4f
xwcalb calb VSS cparasitic c=19.4f
xwpre pre VSS cparasitic c=4.0f
xwlatch latch VSS cparasitic c=27.7f
xwqp qp VSS cparasitic c=2.3f
xwt0 t0 VSS cparasitic c=17.3f
xwt1 t1 VSS cparasitic c=16.2f
xwt2 t2 VSS cparasitic c=15.1f
xwt3 t3 VSS cparasitic c=14.1f
xwt4 t4 VSS cparasitic c=13.0f
xwt5 t5 VSS cparasitic c=11.9f
xwt0b t0b VSS cparasitic c=17.3f
xwt1b t1b VSS cparasitic c=16.2f
xwt2b t2b VSS cparasitic c=15.1f
xwt3b t3b VSS cparasitic c=14.1f
xwt4b t4b VSS cparasitic c=13.0f
xwt5b t5b VSS cparasitic c=11.9f
.ends sh_top
