StrongARM latch decisions, delay, kickback and offset
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/ls_up.sp
.include cells/ls_down.sp
.include cells/sa_latch.sp
.csparam vddc={vdd}
.csparam vddlc={vddl}

* ramp supplies from zero so every run starts from a defined state
vavdd avdd 0 pwl(0 0 2n {vdd})
vdvdd dvdd 0 pwl(0 0 2n {vddl})

* latch clock through a kit buffer and an up shifter
vclk clkpin 0 pulse(0 {vddl} 10n 0.2n 0.2n 49.8n 100n)
xbclk clkl clkpin dvdd 0 sg13g2_buf_1
xlclk avdd dvdd 0 clkl clk clkn ls_up
xcclkn clkn 0 cparasitic c=5f

* inputs at 1.65 V through 50 ohm into the 1 pF OTA loads, +1, -1, +1 mV
vcm cm 0 1.65
vdp inp0 cm pwl(0 0.5m 80n 0.5m 81n -0.5m 180n -0.5m 181n 0.5m)
vdn inn0 cm pwl(0 -0.5m 80n -0.5m 81n 0.5m 180n 0.5m 181n -0.5m)
vsp inp0 inp1 0
vsn inn0 inn1 0
rsp inp1 inp 50
rsn inn1 inn 50
xcinp inp 0 cap_cmim w=25.82u l=25.82u
xcinn inn 0 cap_cmim w=25.82u l=25.82u

xdut avdd 0 inp inn clk qp qn sa_latch

* decision to the core logic
xld avdd dvdd 0 qp cmp ls_down
xbcmp cmpbuf cmp dvdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
* keep loop variables in the const plot, because every tran opens a new plot
setplot const
let h = vddc/2
let hl = vddlc/2
let lo = -40m
let hi = 40m
let mid = 0
let half = 0
let halfn = 0
let step = 0
save clk qp qn cmp i(vsp) i(vsn)
tran 10p 300n

* read each decision just before the next rising edge
meas tran qp_plus_1mv find v(qp) at=105n
meas tran qp_minus_1mv find v(qp) at=205n
meas tran qp_plus_1mv_again find v(qp) at=295n
meas tran cmp_minus_1mv find v(cmp) at=205n
meas tran cmp_plus_1mv find v(cmp) at=295n

* measure delays at 1 mV of overdrive
meas tran delay_clk_qp_rise trig v(clk) val=$&h td=200n rise=1 targ v(qp) val=$&h td=200n rise=1
meas tran delay_clk_qp_fall trig v(clk) val=$&h td=100n rise=1 targ v(qp) val=$&h td=100n fall=1
meas tran delay_clk_cmp_rise trig v(clk) val=$&h td=200n rise=1 targ v(cmp) val=$&hl td=200n rise=1

* integrate the kickback charge over evaluation and reset
meas tran kick_eval_p integ i(vsp) from=210n to=215n
meas tran kick_eval_n integ i(vsn) from=210n to=215n
meas tran kick_reset_p integ i(vsp) from=260n to=265n
meas tran kick_reset_n integ i(vsn) from=260n to=265n
let kick_eval_diff = kick_eval_p - kick_eval_n
let kick_reset_diff = kick_reset_p - kick_reset_n
print kick_eval_diff kick_reset_diff

* check that both ends of the search decide the right way
save qp
alter @vdp[pwl] = [ 0 -20m 1u -20m ]
alter @vdn[pwl] = [ 0 20m 1u 20m ]
tran 10p 40n
meas tran qp_at_minus_40mv find v(qp) at=35n
alter @vdp[pwl] = [ 0 20m 1u 20m ]
alter @vdn[pwl] = [ 0 -20m 1u -20m ]
tran 10p 40n
meas tran qp_at_plus_40mv find v(qp) at=35n

* bisect the differential threshold, 14 steps
repeat 14
  let mid = (lo + hi)/2
  let half = mid/2
  let halfn = -mid/2
  alter @vdp[pwl] = [ 0 $&half 1u $&half ]
  alter @vdn[pwl] = [ 0 $&halfn 1u $&halfn ]
  tran 10p 40n
  meas tran qp_end find v(qp) at=35n
  if qp_end > h
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
  echo "bisection step $&step at $&mid V"
end
let offset_mv = 1e3*(lo + hi)/2
print offset_mv
.endc
.end
