clock chain from the CLK pin to the phases
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/ls_up.sp
.include cells/clkgen.sp

* ramp supplies from zero, since the operating point of the full chain does not converge
vavdd avdd0 0 pwl(0 0 2n {vdd})
vsense avdd0 avdd 0
vdvdd dvdd 0 pwl(0 0 2n {vddl})

* pins, normal mode for two periods, then calibration with one PRE pulse, which ends on a
* rising clock edge
vclk clkpin 0 pulse(0 {vddl} 5n 0.2n 0.2n 49.8n 100n)
vcal calpin 0 pwl(0 0 230n 0 230.2n {vddl} 505n {vddl} 505.2n 0)
vpre prepin 0 pwl(0 0 305n 0 305.2n {vddl} 405n {vddl} 405.2n 0)

* kit buffers and up shifters
xbclk clkl clkpin dvdd 0 sg13g2_buf_1
xbcal call calpin dvdd 0 sg13g2_buf_1
xbpre prel prepin dvdd 0 sg13g2_buf_1
xlclk avdd dvdd 0 clkl clk clkn ls_up
xlcal avdd dvdd 0 call cal caln ls_up
xlpre avdd dvdd 0 prel pre pren ls_up

xdut avdd 0 clk cal pre p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b clkgen

* phase loads, cap_cmim at 1.5 fF/um2
xcp1 p1 0 cap_cmim w=11.55u l=11.55u
xcp1b p1b 0 cap_cmim w=11.55u l=11.55u
xcp1e p1e 0 cap_cmim w=10u l=10u
xcp2 p2 0 cap_cmim w=8.165u l=8.165u
xcp2b p2b 0 cap_cmim w=8.165u l=8.165u
xcpr pr 0 cap_cmim w=6.325u l=6.325u
xcprb prb 0 cap_cmim w=6.325u l=6.325u
xccm1 cm1 0 cap_cmim w=5.774u l=5.774u
xccm1b cm1b 0 cap_cmim w=5.774u l=5.774u
xccm2 cm2 0 cap_cmim w=5.774u l=5.774u
xccm2b cm2b 0 cap_cmim w=5.774u l=5.774u

* loads of the unused shifter outputs
xcn1 clkn 0 cparasitic c=10f
xcn2 caln 0 cparasitic c=10f
xcn3 pren 0 cparasitic c=10f

.options method=gear reltol=1e-4

* measure the falling edge (hold)
.meas tran delay_p2 trig v(clkpin) val={vddl/2} td=150n fall=1 targ v(p2) val={vdd/2} td=150n rise=1
.meas tran delay_p1e trig v(clkpin) val={vddl/2} td=150n fall=1 targ v(p1e) val={vdd/2} td=150n fall=1
.meas tran p1e_to_p1 trig v(p1e) val={vdd/2} td=150n fall=1 targ v(p1) val={vdd/2} td=150n fall=1
.meas tran gap_fall_p1e_p2 trig v(p1e) val={vdd/2} td=150n fall=1 targ v(p2) val={vdd/2} td=150n rise=1
.meas tran gap_fall_p1_p2 trig v(p1) val={vdd/2} td=150n fall=1 targ v(p2) val={vdd/2} td=150n rise=1
.meas tran gap_fall_p1_p2b trig v(p1) val={vdd/2} td=150n fall=1 targ v(p2b) val={vdd/2} td=150n fall=1
.meas tran gap_fall_pr_p2 trig v(pr) val={vdd/2} td=150n fall=1 targ v(p2) val={vdd/2} td=150n rise=1
.meas tran gap_fall_p1_p2_edge trig v(p1) val={0.1*vdd} td=150n fall=1 targ v(p2) val={0.1*vdd} td=150n rise=1
.meas tran skew_fall_p1b trig v(p1) val={vdd/2} td=150n fall=1 targ v(p1b) val={vdd/2} td=150n rise=1
.meas tran skew_fall_p2b trig v(p2) val={vdd/2} td=150n rise=1 targ v(p2b) val={vdd/2} td=150n fall=1
.meas tran skew_fall_prb trig v(pr) val={vdd/2} td=150n fall=1 targ v(prb) val={vdd/2} td=150n rise=1

* measure the rising edge
.meas tran gap_rise_p2_p1e trig v(p2) val={vdd/2} td=200n fall=1 targ v(p1e) val={vdd/2} td=200n rise=1
.meas tran gap_rise_p2_p1 trig v(p2) val={vdd/2} td=200n fall=1 targ v(p1) val={vdd/2} td=200n rise=1
.meas tran gap_rise_p2b_p1e trig v(p2b) val={vdd/2} td=200n rise=1 targ v(p1e) val={vdd/2} td=200n rise=1
.meas tran gap_rise_p2_p1e_edge trig v(p2) val={0.1*vdd} td=200n fall=1 targ v(p1e) val={0.1*vdd} td=200n rise=1

* measure the CMFB phases in both modes
.meas tran gap_cm12 trig v(cm1) val={vdd/2} td=150n fall=1 targ v(cm2) val={vdd/2} td=150n rise=1
.meas tran gap_cm21 trig v(cm2) val={vdd/2} td=200n fall=1 targ v(cm1) val={vdd/2} td=200n rise=1
.meas tran gap_cm12_cal trig v(cm1) val={vdd/2} td=350n fall=1 targ v(cm2) val={vdd/2} td=350n rise=1
.meas tran gap_cm21_cal trig v(cm2) val={vdd/2} td=400n fall=1 targ v(cm1) val={vdd/2} td=400n rise=1

* measure edges, 10 to 90 percent
.meas tran fall_p1e trig v(p1e) val={0.9*vdd} td=150n fall=1 targ v(p1e) val={0.1*vdd} td=150n fall=1
.meas tran fall_p1 trig v(p1) val={0.9*vdd} td=150n fall=1 targ v(p1) val={0.1*vdd} td=150n fall=1
.meas tran rise_p1b trig v(p1b) val={0.1*vdd} td=150n rise=1 targ v(p1b) val={0.9*vdd} td=150n rise=1
.meas tran rise_p2 trig v(p2) val={0.1*vdd} td=150n rise=1 targ v(p2) val={0.9*vdd} td=150n rise=1
.meas tran fall_p2b trig v(p2b) val={0.9*vdd} td=150n fall=1 targ v(p2b) val={0.1*vdd} td=150n fall=1
.meas tran fall_pr trig v(pr) val={0.9*vdd} td=150n fall=1 targ v(pr) val={0.1*vdd} td=150n fall=1
.meas tran rise_cm2 trig v(cm2) val={0.1*vdd} td=150n rise=1 targ v(cm2) val={0.9*vdd} td=150n rise=1
.meas tran fall_cm2b trig v(cm2b) val={0.9*vdd} td=150n fall=1 targ v(cm2b) val={0.1*vdd} td=150n fall=1
.meas tran fall_p2 trig v(p2) val={0.9*vdd} td=200n fall=1 targ v(p2) val={0.1*vdd} td=200n fall=1
.meas tran rise_p1e trig v(p1e) val={0.1*vdd} td=200n rise=1 targ v(p1e) val={0.9*vdd} td=200n rise=1
.meas tran rise_p1 trig v(p1) val={0.1*vdd} td=200n rise=1 targ v(p1) val={0.9*vdd} td=200n rise=1

* check calibration levels after CAL settles
.meas tran cal_p1e_min min v(p1e) from=260n to=500n
.meas tran cal_p1_max max v(p1) from=260n to=500n
.meas tran cal_p1b_min min v(p1b) from=260n to=500n
.meas tran cal_p2_max max v(p2) from=260n to=500n
.meas tran cal_p2b_min min v(p2b) from=260n to=500n
.meas tran cal_pr_before max v(pr) from=260n to=300n
.meas tran cal_pr_during min v(pr) from=320n to=400n
.meas tran cal_pr_after max v(pr) from=420n to=500n
.meas tran cal_prb_during max v(prb) from=320n to=400n
.meas tran delay_pre_pr trig v(prepin) val={vddl/2} rise=1 targ v(pr) val={vdd/2} td=300n rise=1
.meas tran avdd_current avg i(vsense) from=100n to=200n

* check that P1E stays on when calibration ends on a rising clock edge
* calb must not reach the nmos threshold before clkdb has fallen, or the P1E pull-down conducts.
.meas tran cal_end_p1e_min min v(p1e) from=505n to=550n
.meas tran cal_end_margin trig v(xdut.clkdb) val={vdd/2} td=505n fall=1 targ v(xdut.calb) val=0.5 td=505n rise=1

.control
save clkpin prepin p1 p1b p1e p2 p2b pr prb cm1 cm2 cm2b xdut.calb xdut.clkdb i(vsense)
tran 10p 560n
.endc
.end
