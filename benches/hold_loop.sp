* Analog part of the top level, phases and trim as pins
* Written by tools/make_hold_loop.py from cells/sh_top.sp. Do not edit.
.subckt hold_loop AVDD VSS IBIAS INP INN OUTP OUTN OAP OAN p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b cal calb latch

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
xota AVDD VSS xn xp OAP OAN foldp foldn cmc vbn vbcn vbcp vbp ota_fc
xcmfb AVDD VSS OUTP OUTN vcm vcmb cmc cm1 cm1b cm2 cm2b cmfb_sc
xtrim AVDD VSS vbt t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b cal calb foldp foldn trim_dac

* comparator back to the logic
xlatch AVDD VSS OUTP OUTN latch qp qn sa_latch

* references
xbias AVDD VSS IBIAS vbn vbcn vbcp vbp vbt vcmb bias_gen
xvcm AVDD VSS vcm vcm_gen
.ends hold_loop
