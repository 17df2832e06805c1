hold-phase noise of the sample-and-hold
.include benches/hold_loop.sp
.include benches/phases.sp

* supplies: ramped in the transient, at their values in .op and .noise
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
ibias avdd ibias dc {ibias} pwl(0 0 100n {ibias})

* twelve periods, then the sample is held
xphases p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b phases_to_hold count=12

* normal mode, trim code 100000, latch in reset
vhigh high 0 dc {vdd} pwl(0 0 100n {vdd})

* input at the common mode through 50 ohm
vinp inp_source 0 dc 1.65 pwl(0 0 100n 1.65) ac 1
vinn inn_source 0 dc 1.65 pwl(0 0 100n 1.65)
rinp inp_source inp 50
rinn inn_source inn 50

* next stage
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

* loop closed through 0 V at the OTA outputs
vclosep outp oap 0
vclosen outn oan 0

xdut avdd 0 ibias inp inn outp outn oap oan p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b
+ 0 0 0 0 0 high high high high high high 0 0 high 0 hold_loop

* Hold the nodes that have no DC path (summing nodes, CMC, dummy gates) for .op and .noise
* only. Each resistor is open in the transient, 1 Mohm in .op and 1 Tohm in .noise, and its far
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

.options method=gear reltol=1e-4
.control
* end-of-transient values live in the const plot, because every analysis opens a plot of its own
let xp_end = 0
let xn_end = 0
let ap_end = 0
let an_end = 0
let cmc_end = 0
let gdp_end = 0
let gdn_end = 0
let outp_end = 0
let outn_end = 0
save xdut.xp xdut.xn xdut.ap xdut.an xdut.cmc xdut.gdp xdut.gdn outp outn
tran 0.2n 1460n 0 1n

* values at the end of the hold, kept in the const plot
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
alter voffcmc dc = const.cmc_end - (const.outp_end - const.outn_end)/2 - const.outn_end
alter voffgdp dc = const.gdp_end - const.ap_end
alter voffgdn dc = const.gdn_end - const.an_end
op
let errors = vector(5)
let errors[0] = abs(v(xdut.xp) - const.xp_end)
let errors[1] = abs(v(xdut.xn) - const.xn_end)
let errors[2] = abs(v(xdut.cmc) - const.cmc_end)
let errors[3] = abs(v(outp) - const.outp_end)
let errors[4] = abs(v(outn) - const.outn_end)
let op_error_mv = 1000*vecmax(errors)
print v(xdut.xp) v(xdut.xn) v(xdut.cmc) v(outp) v(outn)
print const.xp_end const.xn_end const.cmc_end const.outp_end const.outn_end
print op_error_mv
if op_error_mv gt 10
  echo "error: the operating point lies more than 10 mV from the end of the hold"
else
  delete all
  noise v(outp,outn) vinp dec 20 1k 10g
  let noise_hold_v2 = onoise_total^2
  print noise_hold_v2
end
.endc
.end
