Hold-loop stability by Tian's method

.include cells/ota_fc.sp
.include cells/cmfb_sc.sp
.include cells/bias_gen.sp
.include cells/trim_dac.sp
.include cells/vcm_gen.sp

.param vdiff=0
.options method=gear reltol=1e-4

* supplies and bias
vavdd avdd 0 {vdd}
ibias avdd ibias {ibias}
xbias avdd 0 ibias vbn vbcn vbcp vbp vbt vcmb bias_gen
xvcm avdd 0 vcm vcm_gen

* The transient starts in sampling, so only CMC and the outputs need initial values. The DC values put the
* circuit in hold for .op, .ac and .noise.
vp1e p1e 0 dc 0 pulse({vdd} 0 49.0n 0.2n 0.2n 50.8n 100n)
vp1 p1 0 dc 0 pulse({vdd} 0 49.5n 0.2n 0.2n 50.3n 100n)
vp1b p1b 0 dc {vdd} pulse(0 {vdd} 49.5n 0.2n 0.2n 50.3n 100n)
vp2 p2 0 dc {vdd} pulse(0 {vdd} 50.5n 0.2n 0.2n 48.3n 100n)
vp2b p2b 0 dc 0 pulse({vdd} 0 50.5n 0.2n 0.2n 48.3n 100n)
vcm1 cm1 0 dc 0 pulse({vdd} 0 49.0n 0.2n 0.2n 50.8n 100n)
vcm1b cm1b 0 dc {vdd} pulse(0 {vdd} 49.0n 0.2n 0.2n 50.8n 100n)
vcm2 cm2 0 dc {vdd} pulse(0 {vdd} 50.0n 0.2n 0.2n 49.0n 100n)
vcm2b cm2b 0 dc 0 pulse({vdd} 0 50.0n 0.2n 0.2n 49.0n 100n)

* trim at mid code, hold mode
vt5 t5 0 {vdd}
vt5b t5b 0 0
vtlo tlo 0 0
vtlob tlob 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
xtrim avdd 0 vbt tlo tlo tlo tlo tlo t5 tlob tlob tlob tlob tlob t5b cal calb foldp foldn trim_dac

* input at 1.65 V common mode through 50 ohm
vsrcp sp 0 dc {1.65 + vdiff/2} ac 0
vsrcn sn 0 {1.65 - vdiff/2}
rsrcp sp inp 50
rsrcn sn inn 50

* sampling switches, capacitors and summing-node loads
xminpn ap p1 inp 0 sg13_hv_nmos w=20u l=0.45u ng=4  $ plain input gate, the bench needs no bootstrap
xminpp ap p1b inp avdd sg13_hv_pmos w=40u l=0.4u ng=8  $ pairs with xminpn
xminnn an p1 inn 0 sg13_hv_nmos w=20u l=0.45u ng=4  $ same as xminpn
xminnp an p1b inn avdd sg13_hv_pmos w=40u l=0.4u ng=8  $ same as xminpp
xcsp xp ap cap_cmim w=25.8u l=25.8u
xcsn xn an cap_cmim w=25.8u l=25.8u
xmsump xp p1e vcm 0 sg13_hv_nmos w=20u l=0.5u ng=4  $ summing node to VCM
xmsumn xn p1e vcm 0 sg13_hv_nmos w=20u l=0.5u ng=4  $ same as xmsump
xwxp xp 0 cparasitic c=50f
xwxn xn 0 cparasitic c=50f

* flip gates, about 300 ohm
xmflpn ap p2 outp 0 sg13_hv_nmos w=24u l=0.45u ng=4  $ flip gate, low half of the swing
xmflpp ap p2b outp avdd sg13_hv_pmos w=48u l=0.4u ng=8  $ flip gate, high half of the swing
xmflnn an p2 outn 0 sg13_hv_nmos w=24u l=0.45u ng=4  $ same as xmflpn
xmflnp an p2b outn avdd sg13_hv_pmos w=48u l=0.4u ng=8  $ same as xmflpp

* output reset while sampling
xmrstn outp p1 outn 0 sg13_hv_nmos w=4u l=0.45u  $ reset gate
xmrstp outp p1b outn avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ reset gate, upper half

* amplifier, VIP on XN closes negative feedback
xota avdd 0 xn xp vop von foldp foldn cmc vbn vbcn vbcp vbp ota_fc
xcmfb avdd 0 outp outn vcm vcmb cmc cm1 cm1b cm2 cm2b cmfb_sc

* next-stage loads, and the latch input and switch wiring that only the second noise run sees
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u
xwirep outp 0 cparasitic c=400f
xwiren outn 0 cparasitic c=400f

* Tian probes between the OTA pins and everything they drive
vtianp outp vop dc 0 ac 0
vtiann outn von dc 0 ac 0
itianp 0 vop dc 0 ac 0
itiann 0 von dc 0 ac 0

* Hold the floating nodes for .op, .ac and .noise only. Each resistor is 1 Tohm in .ac and
* .noise, open above 1 Hz, and starts at 1e30 ohm, open in the transient. Its DC value drops to
* 1 Mohm after the transient, because a DC solution through 1 Tohm is only good to about 10 mV.
* The far end follows the other plate of the capacitor plus the voltage that the capacitor held
* at the end of the hold, so DC sees the charge that the transient left.
rholdxp xp holdxp 1e30 ac=1e12 noisy=0
rholdxn xn holdxn 1e30 ac=1e12 noisy=0
rholdcmc cmc holdcmc 1e30 ac=1e12 noisy=0
eholdxp holdxp offxp ap 0 1
eholdxn holdxn offxn an 0 1
eholdcmc holdcmc offcmc poly(2) outp 0 outn 0 0 0.5 0.5
voffxp offxp 0 0
voffxn offxn 0 0
voffcmc offcmc 0 0

.ic v(cmc)=0.88 v(outp)={vdd/2} v(outn)={vdd/2}

* Start the reference near its level, because the first DC solution can land on a false
* state with IBIAS hundreds of volts below ground.
.nodeset v(ibias)=0.9 v(vbn)=0.9

.control
save xp xn ap an cmc outp outn vop von avdd vtianp#branch vtiann#branch
* Remove the latch and wiring load until the last noise run, so the loop sees the 1 pF loads alone.
let wire_load = @c.xwirep.c1[capacitance]
alter c.xwirep.c1 capacitance = 0
alter c.xwiren.c1 capacitance = 0

echo "running ten sampling periods"
tran 0.1n 998.9n
let last = length(time) - 1
let xpt = v(xp)[last]
let xnt = v(xn)[last]
let apt = v(ap)[last]
let ant = v(an)[last]
let cmct = v(cmc)[last]
let outpt = v(outp)[last]
let outnt = v(outn)[last]
let vmid = v(avdd)[last]/2

* Keep the end-of-hold values in the const plot, where every later plot can see them.
setplot const
let xp_end = tran1.xpt
let xn_end = tran1.xnt
let ap_end = tran1.apt
let an_end = tran1.ant
let cmc_end = tran1.cmct
let outp_end = tran1.outpt
let outn_end = tran1.outnt
let ocm_hold_mv = 1000*((outp_end + outn_end)/2 - tran1.vmid)
print xp_end xn_end cmc_end outp_end outn_end ocm_hold_mv

echo "holding the floating nodes at their end-of-hold charge"
alter rholdxp = 1e6
alter rholdxn = 1e6
alter rholdcmc = 1e6
alter voffxp dc = xp_end - ap_end
alter voffxn dc = xn_end - an_end
alter voffcmc dc = cmc_end - (outp_end + outn_end)/2
op
let errs = vector(5)
let errs[0] = abs(v(xp) - xp_end)
let errs[1] = abs(v(xn) - xn_end)
let errs[2] = abs(v(cmc) - cmc_end)
let errs[3] = abs(v(outp) - outp_end)
let errs[4] = abs(v(outn) - outn_end)
let op_err_mv = 1000*vecmax(errs)
print v(xp) v(xn) v(cmc) v(outp) v(outn)
print op_err_mv

if op_err_mv < 10
  echo "differential loop, voltage injection"
  alter vtianp acmag = 1
  alter vtiann acmag = 1
  alter vtiann acphase = 180
  ac dec 20 10 10g
  let tv = -(v(vop) - v(von))/(v(outp) - v(outn))

  echo "differential loop, current injection"
  alter vtianp acmag = 0
  alter vtiann acmag = 0
  alter itianp acmag = 1
  alter itiann acmag = 1
  alter itiann acphase = 180
  ac dec 20 10 10g
  let iy = (i(vtiann) - i(vtianp))/2
  let ti = (1 - iy)/iy

  echo "common-mode loop, voltage injection"
  alter itianp acmag = 0
  alter itiann acmag = 0
  alter vtianp acmag = 1
  alter vtiann acmag = 1
  alter vtiann acphase = 0
  ac dec 20 10 10g
  let tv = -(v(vop) + v(von))/(v(outp) + v(outn))

  echo "common-mode loop, current injection"
  alter vtianp acmag = 0
  alter vtiann acmag = 0
  alter itianp acmag = 1
  alter itiann acmag = 1
  alter itiann acphase = 0
  ac dec 20 10 10g
  let iy = -(i(vtianp) + i(vtiann))/2
  let ti = (1 - iy)/iy

  * combine the two injections of each loop
  let tdm = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
  let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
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
  let cm_ugf_mhz = cm_ugf/1e6
  let a0_db = tdm_db[0]
  let cm_a0_db = tcm_db[0]
  print pm_deg ugf_mhz a0_db cm_pm_deg cm_ugf_mhz cm_a0_db

  echo "hold noise at the differential output"
  alter itianp acmag = 0
  alter itiann acmag = 0
  alter vsrcp acmag = 1
  delete all
  noise v(outp,outn) vsrcp dec 20 1k 10g
  let noise_1pf_v2 = onoise_total^2
  print noise_1pf_v2

  echo "hold noise with the latch and wiring load added"
  alter c.xwirep.c1 capacitance = wire_load
  alter c.xwiren.c1 capacitance = wire_load
  noise v(outp,outn) vsrcp dec 20 1k 10g
  let hold_noise_v2 = onoise_total^2
  print hold_noise_v2
else
  echo "error: the operating point is more than 10 mV from the end of the hold"
end
quit
.endc

.end
