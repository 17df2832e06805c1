hold-loop stability of the sample-and-hold by Tian's method
.include benches/hold_loop.sp
.include benches/phases.sp

* supplies: ramped in the transient, at their values in .op and .ac
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
ibias avdd ibias dc {ibias} pwl(0 0 100n {ibias})

* twelve periods, then the sample is held
xphases p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b phases_to_hold count=12

* normal mode, trim code 100000, latch in reset
vhigh high 0 dc {vdd} pwl(0 0 100n {vdd})

* input through 50 ohm, at the common mode or at a held level of vdiff
.param vdiff=0
vinp inp_source 0 dc {1.65+vdiff/2} pwl(0 0 100n {1.65+vdiff/2})
vinn inn_source 0 dc {1.65-vdiff/2} pwl(0 0 100n {1.65-vdiff/2})
rinp inp_source inp 50
rinn inn_source inn 50

* next stage
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

* Tian probes between the OTA outputs and everything they drive
vtianp outp oap dc 0 ac 0
vtiann outn oan dc 0 ac 0
itianp 0 oap dc 0 ac 0
itiann 0 oan dc 0 ac 0

xdut avdd 0 ibias inp inn outp outn oap oan p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b
+ 0 0 0 0 0 high high high high high high 0 0 high 0 hold_loop

* Hold the nodes that have no DC path (summing nodes, CMC, dummy gates) for .op and .ac
* only. Each resistor is open in the transient, 1 Mohm in .op and 1 Tohm in .ac, and its far
* end follows the plate or node that the floating node is tied to by capacitance, plus the
* voltage between them at the end of the transient.
rholdxp xdut.xp holdxp 1e30 ac=1e12 noisy=0
rholdxn xdut.xn holdxn 1e30 ac=1e12 noisy=0
rholdcmc xdut.cmc holdcmc 1e30 ac=1e12 noisy=0
rholdgdp xdut.gdp holdgdp 1e30 ac=1e12 noisy=0
rholdgdn xdut.gdn holdgdn 1e30 ac=1e12 noisy=0
eholdxp holdxp offxp xdut.ap 0 1
eholdxn holdxn offxn xdut.an 0 1
eholdcmc holdcmc offcmc outp outn 0.5
eholdgdp holdgdp offgdp xdut.ap 0 1
eholdgdn holdgdn offgdn xdut.an 0 1
voffxp offxp 0 0
voffxn offxn 0 0
voffcmc offcmc outn 0
voffgdp offgdp 0 0
voffgdn offgdn 0 0

* Start each operating point at the held outputs. Without them, the one at -1 V at slow_hot
* failed gmin and source stepping and landed with the OTA off (see the design notes).
.nodeset v(outp)={vdd/2+vdiff/2} v(outn)={vdd/2-vdiff/2}

.options method=gear reltol=1e-4
.control
* end-of-hold values live in the const plot, because every analysis opens a plot of its own
let xp_end = 0
let xn_end = 0
let ap_end = 0
let an_end = 0
let cmc_end = 0
let gdp_end = 0
let gdn_end = 0
let outp_end = 0
let outn_end = 0
let op_errors = vector(3)
let pm_levels = vector(3)
let cm_pm_levels = vector(3)
let a0_levels = vector(3)
let dm_tv = 0
let dm_ti = 0
let cm_tv = 0

* hold at zero, then at +1 V and -1 V differential, where the cascodes have the least headroom
let level = 0
foreach difference 0 1 -1
  delete all
  alterparam vdiff = $difference
  reset
  echo "held level $difference V"
  save xdut.xp xdut.xn xdut.ap xdut.an xdut.cmc xdut.gdp xdut.gdn outp outn
  tran 0.2n 1460n 0 1n
  let last = length(time) - 1
  let const.xp_end = v(xdut.xp)[last]
  let const.xn_end = v(xdut.xn)[last]
  let const.ap_end = v(xdut.ap)[last]
  let const.an_end = v(xdut.an)[last]
  let const.cmc_end = v(xdut.cmc)[last]
  let const.gdp_end = v(xdut.gdp)[last]
  let const.gdn_end = v(xdut.gdn)[last]
  let const.outp_end = v(outp)[last]
  let const.outn_end = v(outn)[last]

  * hold the floating nodes at the charge that the transient left
  alter rholdxp = 1e6
  alter rholdxn = 1e6
  alter rholdcmc = 1e6
  alter rholdgdp = 1e6
  alter rholdgdn = 1e6
  alter voffxp dc = const.xp_end - const.ap_end
  alter voffxn dc = const.xn_end - const.an_end
  alter voffcmc dc = const.cmc_end - (const.outp_end + const.outn_end)/2
  alter voffgdp dc = const.gdp_end - const.ap_end
  alter voffgdn dc = const.gdn_end - const.an_end
  op
  let errors = vector(5)
  let errors[0] = abs(v(xdut.xp) - const.xp_end)
  let errors[1] = abs(v(xdut.xn) - const.xn_end)
  let errors[2] = abs(v(xdut.cmc) - const.cmc_end)
  let errors[3] = abs(v(outp) - const.outp_end)
  let errors[4] = abs(v(outn) - const.outn_end)
  let op_level_error_mv = 1000*vecmax(errors)
  print v(xdut.xp) v(xdut.xn) v(xdut.cmc) v(outp) v(outn)
  print const.xp_end const.xn_end const.cmc_end const.outp_end const.outn_end
  print op_level_error_mv
  if op_level_error_mv gt 10
    echo "error: the operating point lies more than 10 mV from the end of the transient"
    quit 1
  end
  let const.op_errors[level] = op_level_error_mv
  delete all
  save oap oan outp outn vtianp#branch vtiann#branch

  * differential loop, voltage then current injection
  alter vtianp acmag = 1
  alter vtiann acmag = 1
  alter vtiann acphase = 180
  ac dec 20 10 10g
  let const.dm_tv = -(v(oap) - v(oan))/(v(outp) - v(outn))
  alter vtianp acmag = 0
  alter vtiann acmag = 0
  alter itianp acmag = 1
  alter itiann acmag = 1
  alter itiann acphase = 180
  ac dec 20 10 10g
  let iy = (i(vtiann) - i(vtianp))/2
  let const.dm_ti = (1 - iy)/iy

  * common-mode loop, voltage then current injection
  alter itianp acmag = 0
  alter itiann acmag = 0
  alter vtianp acmag = 1
  alter vtiann acmag = 1
  alter vtiann acphase = 0
  ac dec 20 10 10g
  let const.cm_tv = -(v(oap) + v(oan))/(v(outp) + v(outn))
  alter vtianp acmag = 0
  alter vtiann acmag = 0
  alter itianp acmag = 1
  alter itiann acmag = 1
  alter itiann acphase = 0
  ac dec 20 10 10g
  let iy = -(i(vtianp) + i(vtiann))/2
  let ti = (1 - iy)/iy

  * combine the two injections of each loop, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tdm = (const.dm_tv*const.dm_ti - 1)/(const.dm_tv + const.dm_ti + 2)
  let tcm = (const.cm_tv*ti - 1)/(const.cm_tv + ti + 2)
  let tdm_db = db(tdm)
  let tcm_db = db(tcm)
  let tdm_ph = 180/pi*cph(tdm)
  let tcm_ph = 180/pi*cph(tcm)
  meas ac ugf when tdm_db=0 fall=1
  meas ac cm_ugf when tcm_db=0 fall=1
  meas ac ph_ugf find tdm_ph when tdm_db=0 fall=1
  meas ac cm_ph_ugf find tcm_ph when tcm_db=0 fall=1
  let pm_deg = 180 + ph_ugf
  let cm_pm_deg = 180 + cm_ph_ugf
  let ugf_mhz = ugf/1e6
  let a0_db = tdm_db[0]
  let cm_a0_db = tcm_db[0]
  let held_out_v = const.outp_end - const.outn_end
  print held_out_v ugf_mhz a0_db cm_a0_db
  let const.pm_levels[level] = pm_deg
  let const.cm_pm_levels[level] = cm_pm_deg
  let const.a0_levels[level] = a0_db
  destroy all
  let level = level + 1
end

* worst of the three levels
let pm_zero_deg = pm_levels[0]
let pm_plus_deg = pm_levels[1]
let pm_minus_deg = pm_levels[2]
let pm_deg = vecmin(pm_levels)
let cm_pm_deg = vecmin(cm_pm_levels)
let cm_pm_zero_deg = cm_pm_levels[0]
let cm_pm_plus_deg = cm_pm_levels[1]
let cm_pm_minus_deg = cm_pm_levels[2]
let a0_min_db = vecmin(a0_levels)
let op_error_mv = vecmax(op_errors)
print pm_zero_deg pm_plus_deg pm_minus_deg
print cm_pm_zero_deg cm_pm_plus_deg cm_pm_minus_deg
print pm_deg cm_pm_deg a0_min_db op_error_mv
.endc
.end
