common-mode loop of the sample-and-hold while sampling, by Tian's method
.include benches/hold_loop.sp
.include benches/phases.sp

* supplies: ramped in the transient, at their values in .op and .ac
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
ibias avdd ibias dc {ibias} pwl(0 0 100n {ibias})

* twelve periods, then the circuit rests in sampling with the outputs reset
xphases p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b phases_to_sample count=12

* normal mode, trim code 100000, latch in reset
vhigh high 0 dc {vdd} pwl(0 0 100n {vdd})

* inputs at the common mode through 50 ohm
vinp inp_source 0 dc 1.65 pwl(0 0 100n 1.65)
vinn inn_source 0 dc 1.65 pwl(0 0 100n 1.65)
rinp inp_source inp 50
rinn inn_source inn 50

* The next stage has disconnected its 1 pF while the sample-and-hold samples, so the
* outputs carry only their own load.

* Tian probes between the OTA outputs and everything they drive
vtianp outp oap dc 0 ac 0
vtiann outn oan dc 0 ac 0
itianp 0 oap dc 0 ac 0
itiann 0 oan dc 0 ac 0

xdut avdd 0 ibias inp inn outp outn oap oan p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b
+ 0 0 0 0 0 high high high high high high 0 0 high 0 hold_loop

* Hold the nodes that have no DC path (CMC, bootstrapped gates) for .op and .ac only. Each
* resistor is open in the transient, 1 Mohm in .op and 1 Tohm in .ac, and its far end
* follows the node that the floating node is tied to by capacitance, plus the voltage
* between them at the end of the transient.
rholdcmc xdut.cmc holdcmc 1e30 ac=1e12 noisy=0
rholdgp xdut.gp holdgp 1e30 ac=1e12 noisy=0
rholdgn xdut.gn holdgn 1e30 ac=1e12 noisy=0
eholdcmc holdcmc offcmc outp outn 0.5
eholdgp holdgp offgp inp 0 1
eholdgn holdgn offgn inn 0 1
voffcmc offcmc outn 0
voffgp offgp 0 0
voffgn offgn 0 0

* start the operating point at the reset outputs, as in the hold deck
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

.options method=gear reltol=1e-4
.control
* end-of-transient values live in the const plot, because every analysis opens a plot of its own
let cmc_end = 0
let gp_end = 0
let gn_end = 0
let inp_end = 0
let inn_end = 0
let outp_end = 0
let outn_end = 0
let cm_tv = 0

* settle in sampling
save xdut.cmc xdut.gp xdut.gn inp inn outp outn
tran 0.2n 1460n 0 1n
let last = length(time) - 1
let const.cmc_end = v(xdut.cmc)[last]
let const.gp_end = v(xdut.gp)[last]
let const.gn_end = v(xdut.gn)[last]
let const.inp_end = v(inp)[last]
let const.inn_end = v(inn)[last]
let const.outp_end = v(outp)[last]
let const.outn_end = v(outn)[last]

* hold the floating nodes at the charge that the transient left
alter rholdcmc = 1e6
alter rholdgp = 1e6
alter rholdgn = 1e6
alter voffcmc dc = const.cmc_end - (const.outp_end + const.outn_end)/2
alter voffgp dc = const.gp_end - const.inp_end
alter voffgn dc = const.gn_end - const.inn_end
op
let errors = vector(5)
let errors[0] = abs(v(xdut.cmc) - const.cmc_end)
let errors[1] = abs(v(xdut.gp) - const.gp_end)
let errors[2] = abs(v(xdut.gn) - const.gn_end)
let errors[3] = abs(v(outp) - const.outp_end)
let errors[4] = abs(v(outn) - const.outn_end)
let op_sample_error_mv = 1000*vecmax(errors)
print v(xdut.cmc) v(xdut.gp) v(xdut.gn) v(outp) v(outn)
print const.cmc_end const.gp_end const.gn_end const.outp_end const.outn_end
print op_sample_error_mv
if op_sample_error_mv gt 10
  echo "error: the operating point lies more than 10 mV from the end of the transient"
  quit 1
end
delete all
save oap oan outp outn vtianp#branch vtiann#branch

* common-mode loop, voltage then current injection
alter vtianp acmag = 1
alter vtiann acmag = 1
ac dec 20 10 10g
let const.cm_tv = -(v(oap) + v(oan))/(v(outp) + v(outn))
alter vtianp acmag = 0
alter vtiann acmag = 0
alter itianp acmag = 1
alter itiann acmag = 1
ac dec 20 10 10g
let iy = -(i(vtianp) + i(vtiann))/2
let ti = (1 - iy)/iy

* combine the two injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tcm = (const.cm_tv*ti - 1)/(const.cm_tv + ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_ugf_sample when tcm_db=0 fall=1
meas ac cm_ph_ugf_sample find tcm_ph when tcm_db=0 fall=1
let cm_pm_sample_deg = 180 + cm_ph_ugf_sample
let cm_ugf_sample_mhz = cm_ugf_sample/1e6
let cm_a0_sample_db = tcm_db[0]
print cm_ugf_sample_mhz cm_a0_sample_db cm_pm_sample_deg
.endc
.end
