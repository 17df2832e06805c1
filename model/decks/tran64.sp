coherent sine through the sample-and-hold, 64 samples
.include cells/sh_top.sp
.include benches/next_stage.sp

* supplies, ramped from zero so that the start is defined
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddl})
vbench bench_dvdd 0 pwl(0 0 100n {vddl})
ibias avdd ibias pwl(0 0 100n {ibias})

* clock through 50 ohm and the logic's buffer
* The 1 ns edges are written in quarters. With one segment, a falling edge at fast_hot
* stopped the transient in a few runs of four (see the design notes). A point 2 ns ahead of
* each edge lets every edge start from the same time step, so that no held sample carries a
* numerical error of its own.
vclock clock_source 0 pwl(0 0 8n 0 10n 0 10.25n {0.25*vddl} 10.5n {0.5*vddl} 10.75n {0.75*vddl} 11n {vddl} 58n {vddl} 60n {vddl} 60.25n {0.75*vddl} 60.5n {0.5*vddl} 60.75n {0.25*vddl} 61n 0 110n 0) r=10n
rclock clock_source clock_driver 50
xbufclk clk clock_driver bench_dvdd 0 sg13g2_buf_1

* control pins held through 1 kohm: normal mode, trim code 100000
* Resistors hold these pins in place of kit buffers, because the pins never move and a buffer's
* four transistors would cost time at every step.
rcal cal_en 0 1k
rpre pre_rst 0 1k
rlatch latch_clk 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 bench_dvdd 1k

* comparator output into a logic input
xloadcmp cmp_load cmp bench_dvdd 0 sg13g2_buf_1

* 2 Vpp differential at signal_bin/64 of the clock (31 in sign-off), 1.65 V common mode, through 50 ohm
vinp inp_source 0 sin(1.65 0.5 {signal_bin*10meg/64} 0 0 0)
vinn inn_source 0 sin(1.65 -0.5 {signal_bin*10meg/64} 0 0 0)
rinp inp_source inp 50
rinn inn_source inn 50

* next stage, sampling during hold
xnext outp outn avdd 0 next_stage

xdut avdd dvdd 0 ibias clk inp inn outp outn cal_en pre_rst latch_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sh_top

.options method=gear reltol=1e-4
.tran 0.5n 9250n 2800n 2n

.control
save clk outp outn

* Settle at the default tolerance, then record from 2.8 us at the record's own. Until about
* 2.5 us the bias and the output common mode still settle, and at slow_hot that left up to
* 47 uV in the first held samples (see the design notes). The options take effect on resume
* only for a run of the deck's own .tran, and the stop prints "run simulation interrupted".
stop when time > 2750n
run
option reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-14
delete all
resume
wrdata tran64.dat v(clk) v(outp,outn)
.endc
.end
