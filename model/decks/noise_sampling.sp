sampling-phase noise of the sample-and-hold
.include benches/hold_loop.sp
.include benches/phases.sp

* supplies: ramped in the transient, at their values in .op and .noise
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
ibias avdd ibias dc {ibias} pwl(0 0 100n {ibias})

* twelve periods, then the input is sampled
xphases p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b phases_to_sample count=12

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

* Sampled output, Vap - Vx/beta on each side. The charge frozen when P1E opens is
* Cs (Vx - Vap) + Cp Vx, and the hold gives it back as Vap - Vx/beta. The model bench sets
* hold_beta from its hold run.
bsampled sampled 0 v = v(xdut.ap) - v(xdut.an) - (v(xdut.xp) - v(xdut.xn))/{hold_beta}

* Hold the nodes that have no DC path (bootstrapped gates, CMC) for .op and .noise only.
* Each resistor is open in the transient, 1 Mohm in .op and 1 Tohm in .noise, and its far end
* follows the node that the floating node is tied to by capacitance, plus the voltage between
* them at the end of the transient.
rholdgp xdut.gp holdgp 1e30 ac=1e12 noisy=0
rholdgn xdut.gn holdgn 1e30 ac=1e12 noisy=0
rholdcmc xdut.cmc holdcmc 1e30 ac=1e12 noisy=0
eholdgp holdgp offgp inp 0 1
eholdgn holdgn offgn inn 0 1
eholdcmc holdcmc offcmc outp outn 0.5
voffgp offgp 0 0
voffgn offgn 0 0
voffcmc offcmc outn 0

.options method=gear reltol=1e-4
.control
* end-of-transient values live in the const plot, because every analysis opens a plot of its own
let gp_end = 0
let gn_end = 0
let inp_end = 0
let inn_end = 0
let cmc_end = 0
let outp_end = 0
let outn_end = 0
let ap_end = 0
let xp_end = 0
save xdut.gp xdut.gn xdut.cmc inp inn outp outn xdut.ap xdut.xp
tran 0.2n 1430n 0 1n

* values at the end of a sampling phase, kept in the const plot
let last = length(time) - 1
let const.gp_end = v(xdut.gp)[last]
let const.gn_end = v(xdut.gn)[last]
let const.inp_end = v(inp)[last]
let const.inn_end = v(inn)[last]
let const.cmc_end = v(xdut.cmc)[last]
let const.outp_end = v(outp)[last]
let const.outn_end = v(outn)[last]
let const.ap_end = v(xdut.ap)[last]
let const.xp_end = v(xdut.xp)[last]

* hold the floating nodes where the transient left them
alter rholdgp = 1e6
alter rholdgn = 1e6
alter rholdcmc = 1e6
alter voffgp dc = const.gp_end - const.inp_end
alter voffgn dc = const.gn_end - const.inn_end
alter voffcmc dc = const.cmc_end - (const.outp_end + const.outn_end)/2
op
let errors = vector(4)
let errors[0] = abs(v(xdut.gp) - const.gp_end)
let errors[1] = abs(v(xdut.gn) - const.gn_end)
let errors[2] = abs(v(xdut.cmc) - const.cmc_end)
let errors[3] = abs(v(xdut.ap) - const.ap_end)
let op_error_mv = 1000*vecmax(errors)
print v(xdut.gp) v(xdut.gn) v(xdut.cmc) v(xdut.ap)
print const.gp_end const.gn_end const.cmc_end const.ap_end
print op_error_mv
if op_error_mv gt 10
  echo "error: the operating point lies more than 10 mV from the end of the sampling phase"
else
  delete all
  noise v(sampled) vinp dec 20 1 100g
  let noise_sampling_v2 = onoise_total^2
  print noise_sampling_v2
end
.endc
.end
