start-up and calibration of the sample-and-hold with its logic
.include cells/sh_top.sp
.include benches/next_stage.sp

* supplies ramp for 300 ns, reset released 236 ns later between clock edges
vavdd avdd 0 pwl(0 0 300n {vdd})
vdvdd dvdd 0 pwl(0 0 300n {vddl})
vbench bench_dvdd 0 pwl(0 0 300n {vddl})
ibias avdd ibias pwl(0 0 300n {ibias})
vreset reset_source 0 pwl(0 0 535n 0 536n {vddl})
rreset reset_source rst_n 50

* clock through 50 ohm and the logic's buffer, shared by the logic and the analog
* The 1 ns edges are written in quarters. With one segment, a falling edge at fast_hot
* stopped the transient in a few runs of four (see the design notes).
vclock clock_source 0 pwl(0 0 10n 0 10.25n {0.25*vddl} 10.5n {0.5*vddl} 10.75n {0.75*vddl} 11n {vddl} 60n {vddl} 60.25n {0.75*vddl} 60.5n {0.5*vddl} 60.75n {0.25*vddl} 61n 0 110n 0) r=10n
rclock clock_source clock_driver 50
xbufclk clk clock_driver bench_dvdd 0 sg13g2_buf_1

* shorted input at the common mode
vinp inp_source 0 pwl(0 0 300n 1.65)
rinp inp_source inp 50
rinn inp_source inn 50

* calibration logic, din = {cmp, rst_n, clk}, dout = {valid, latch_clk, pre_rst, cal_en, trim[5:0]}
ain [cmp rst_n clk] [d_cmp d_rst_n d_clk] to_digital
.model to_digital adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=10p fall_delay=10p)
.model cal_sar_seq d_cosim simulation="$ROOT/build/logic/cal_sar_cosim.so" delay=100p
alogic [d_cmp d_rst_n d_clk] [d_valid d_latch d_pre d_cal d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] cal_sar_seq
aout [d_valid d_latch d_pre d_cal d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [a_valid a_latch a_pre a_cal a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=100p t_fall=100p)

* the logic's output buffers
xbufvalid valid a_valid bench_dvdd 0 sg13g2_buf_1
xbuflatch latch_clk a_latch bench_dvdd 0 sg13g2_buf_1
xbufpre pre_rst a_pre bench_dvdd 0 sg13g2_buf_1
xbufcal cal_en a_cal bench_dvdd 0 sg13g2_buf_1
xbuftrim5 trim5 a_t5 bench_dvdd 0 sg13g2_buf_1
xbuftrim4 trim4 a_t4 bench_dvdd 0 sg13g2_buf_1
xbuftrim3 trim3 a_t3 bench_dvdd 0 sg13g2_buf_1
xbuftrim2 trim2 a_t2 bench_dvdd 0 sg13g2_buf_1
xbuftrim1 trim1 a_t1 bench_dvdd 0 sg13g2_buf_1
xbuftrim0 trim0 a_t0 bench_dvdd 0 sg13g2_buf_1

* next stage, sampling during hold
xnext outp outn avdd 0 next_stage

xdut avdd dvdd 0 ibias clk inp inn outp outn cal_en pre_rst latch_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sh_top

.csparam vddl={vddl}
.options method=gear reltol=1e-4 klu
.tran 0.5n 4430n 0 2n
.control
save clk rst_n valid latch_clk outp outn xdut.vcm trim5 trim4 trim3 trim2 trim1 trim0

* Ramp the supplies at reltol 1e-4, then calibrate at 5e-3. A looser tolerance in the ramp
* stopped some mismatch seeds with 'timestep too small' (see the design notes). The options
* take effect on resume only for a run of the deck's own .tran.
* With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 unless xtrtol is set.
* The ramp and the calibration run at 5, with a third fewer steps and the trim codes of 1, and
* the change to normal mode and the first valid sample at 1, where 7 stopped one seed.
set xtrtol=5
stop when time > 320n
run
option reltol=5e-3
delete all
stop when time > 4000n
resume
unset xtrtol
delete all
resume

* release to the first valid sample
meas tran release when v(rst_n)=0.6 rise=1
meas tran valid_rise when v(valid)=0.6 rise=1
let first_valid_us = (valid_rise - release)*1e6
print first_valid_us

* held output of the first valid sample, 49 ns after its hold edge
meas tran hold_edge when v(clk)=0.6 fall=last
let held_at = hold_edge + 49n
let out_diff = v(outp) - v(outn)
meas tran offset_cal find out_diff at=held_at
let offset_cal_mv = offset_cal*1e3
print offset_cal_mv

* output common mode against VCM at each decision and at the first valid hold
let cm_error = (v(outp) + v(outn))/2 - v(xdut.vcm)
let decision = 1
while decision <= 6
  meas tran latch_rise when v(latch_clk)=0.6 rise=$&decision
  meas tran common_mode find cm_error at=latch_rise
  echo "decision $&decision common mode error $&common_mode V"
  let decision = decision + 1
end
meas tran held_common_mode find cm_error at=held_at
let held_cm_mv = held_common_mode*1e3
print held_cm_mv

* trim code found
meas tran code5 find v(trim5) at=held_at
meas tran code4 find v(trim4) at=held_at
meas tran code3 find v(trim3) at=held_at
meas tran code2 find v(trim2) at=held_at
meas tran code1 find v(trim1) at=held_at
meas tran code0 find v(trim0) at=held_at
* ngspice reads > as a redirection in control lines, so gt compares
let half = vddl/2
let trim_code = 32*(code5 gt half) + 16*(code4 gt half) + 8*(code3 gt half) + 4*(code2 gt half) + 2*(code1 gt half) + (code0 gt half)
print trim_code
.endc
.end
