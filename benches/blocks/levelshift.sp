level shifter delays and levels
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/ls_up.sp
.include cells/ls_down.sp

* ramp supplies from zero so the shifters start from a defined state
vavdd avdd0 0 pwl(0 0 2n {vdd})
vsense avdd0 avdd 0
vdvdd dvdd 0 pwl(0 0 2n {vddl})

* up shifter from a kit buffer into a clkgen-sized inverter on each output
vup uppin 0 pulse(0 {vddl} 10n 0.2n 0.2n 49.8n 100n)
xbup upin uppin dvdd 0 sg13g2_buf_1
xlup avdd dvdd 0 upin upout upoutb ls_up
xn1 l1 upout 0 0 sg13_hv_nmos w=2u l=0.45u
xp1 l1 upout avdd avdd sg13_hv_pmos w=4u l=0.4u
xn2 l2 upoutb 0 0 sg13_hv_nmos w=2u l=0.45u
xp2 l2 upoutb avdd avdd sg13_hv_pmos w=4u l=0.4u

* down shifter from 50 ohm into one kit buffer
vdown downpin 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rdown downpin downin 50
xldown avdd dvdd 0 downin downout ls_down
xbdown downbuf downout dvdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

* up shifter, pin to output at half swing
.meas tran up_rise_delay trig v(uppin) val={vddl/2} td=100n rise=1 targ v(upout) val={vdd/2} td=100n rise=1
.meas tran up_fall_delay trig v(uppin) val={vddl/2} td=100n fall=1 targ v(upout) val={vdd/2} td=100n fall=1
.meas tran upb_rise_delay trig v(uppin) val={vddl/2} td=100n fall=1 targ v(upoutb) val={vdd/2} td=100n rise=1
.meas tran upb_fall_delay trig v(uppin) val={vddl/2} td=100n rise=1 targ v(upoutb) val={vdd/2} td=100n fall=1
.meas tran up_high min v(upout) from=140n to=155n
.meas tran up_low max v(upout) from=190n to=205n
.meas tran upb_high min v(upoutb) from=190n to=205n
.meas tran upb_low max v(upoutb) from=140n to=155n

* up shifter, kicks beyond the rails at the input edges
.meas tran up_min min v(upout) from=100n to=210n
.meas tran up_max max v(upout) from=100n to=210n
.meas tran upb_min min v(upoutb) from=100n to=210n
.meas tran upb_max max v(upoutb) from=100n to=210n

* down shifter, input to output and to the buffer
.meas tran down_rise_delay trig v(downin) val={vdd/2} td=100n rise=1 targ v(downout) val={vddl/2} td=100n rise=1
.meas tran down_fall_delay trig v(downin) val={vdd/2} td=100n fall=1 targ v(downout) val={vddl/2} td=100n fall=1
.meas tran down_buf_rise_delay trig v(downin) val={vdd/2} td=100n rise=1 targ v(downbuf) val={vddl/2} td=100n rise=1
.meas tran down_high min v(downout) from=140n to=155n
.meas tran down_low max v(downout) from=190n to=205n

* static current of both shifters, input low and high
.meas tran avdd_current_low avg i(vsense) from=190n to=205n
.meas tran avdd_current_high avg i(vsense) from=140n to=155n

.control
save uppin upout upoutb downin downout downbuf i(vsense)
tran 10p 210n
.endc
.end
