hold staircase of the sample-and-hold
.include cells/sh_top.sp
.include benches/next_stage.sp

* supplies, ramped from zero so that the start is defined
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddl})
vbench bench_dvdd 0 pwl(0 0 100n {vddl})
ibias avdd ibias pwl(0 0 100n {ibias})

* clock through 50 ohm and the logic's buffer
* The 1 ns edges are written in quarters. With one segment, a falling edge at fast_hot
* stopped the transient in a few runs of four (see the design notes).
vclock clock_source 0 pwl(0 0 10n 0 10.25n {0.25*vddl} 10.5n {0.5*vddl} 10.75n {0.75*vddl} 11n {vddl} 60n {vddl} 60.25n {0.75*vddl} 60.5n {0.5*vddl} 60.75n {0.25*vddl} 61n 0 110n 0) r=10n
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

* staircase, each level set 20 ns before the end of the hold before its sample
* The inputs ramp with the supplies. Held at 1.65 V over a supply at zero, they left the
* operating point at slow_cold to ngspice's transient fallback.
vinp inp_source 0 pwl(0 0 100n 1.65
+ 1180n 1.6500 1181n 2.1500
+ 1280n 2.1500 1281n 1.1500
+ 1380n 1.1500 1381n 2.1500
+ 1480n 2.1500 1481n 1.2410
+ 1580n 1.2410 1581n 2.0590
+ 1680n 2.0590 1681n 1.3320
+ 1780n 1.3320 1781n 1.9680
+ 1880n 1.9680 1881n 1.4225
+ 1980n 1.4225 1981n 1.8775
+ 2080n 1.8775 2081n 1.5135
+ 2180n 1.5135 2181n 1.7865
+ 2280n 1.7865 2281n 1.6045
+ 2380n 1.6045 2381n 1.6955)
vinn inn_source 0 pwl(0 0 100n 1.65
+ 1180n 1.6500 1181n 1.1500
+ 1280n 1.1500 1281n 2.1500
+ 1380n 2.1500 1381n 1.1500
+ 1480n 1.1500 1481n 2.0590
+ 1580n 2.0590 1581n 1.2410
+ 1680n 1.2410 1681n 1.9680
+ 1780n 1.9680 1781n 1.3320
+ 1880n 1.3320 1881n 1.8775
+ 1980n 1.8775 1981n 1.4225
+ 2080n 1.4225 2081n 1.7865
+ 2180n 1.7865 2181n 1.5135
+ 2280n 1.5135 2281n 1.6955
+ 2380n 1.6955 2381n 1.6045)
rinp inp_source inp 50
rinn inn_source inn 50

* next stage, sampling during hold
xnext outp outn avdd 0 next_stage

xdut avdd dvdd 0 ibias clk inp inn outp outn cal_en pre_rst latch_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sh_top

* terminals of every MOS device
.include benches/hold_stress.sp

.csparam vdd={vdd}
.csparam vddl={vddl}
.options method=gear reltol=1e-4
.control
save clk v(inp_source) v(inn_source) outp outn xdut.xp xdut.xn xdut.ap xdut.an xdut.p2 vavdd#branch vdvdd#branch
tran 0.1n 2520n 1200n 0.5n

* every device node, for the device stress
set filetype=binary
write stress.raw

let p2_fraction = v(xdut.p2)/vdd
let x_common = (v(xdut.xp) + v(xdut.xn))/2
wrdata hold.dat v(clk) v(inp_source,inn_source) v(outp,outn) v(xdut.xp,xdut.xn) v(xdut.ap,xdut.an) p2_fraction x_common

* supply power over the staircase
meas tran avdd_current avg i(vavdd) from=1200n to=2500n
meas tran dvdd_current avg i(vdvdd) from=1200n to=2500n
let power_mw = -(avdd_current*vdd + dvdd_current*vddl)*1e3
print power_mw
.endc
.end
