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
xbootmp AVDD VSS p1b p1 gdp ap boot_drv cw=11.5u cl=11.5u
xbootsn AVDD VSS p1 p1b gn INN boot_drv
xbootdn AVDD VSS p1 p1b gn an boot_drv
xbootmn AVDD VSS p1b p1 gdn an boot_drv cw=11.5u cl=11.5u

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
.ends sh_top
