hold staircase and sampling sequence for the model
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

* staircase of the hold bench, samples at 1260.5 ns to 2460.5 ns, each level set 20 ns before
* the end of the hold before its sample
* Then isolated samples at +1 V (2760.5 ns) and -1 V (3260.5 ns) among zeros, which show how
* VCM recovers from the charge of one sampling phase.
vstairp stairp 0 pwl(0 1.65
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
+ 2380n 1.6045 2381n 1.6955
+ 2480n 1.6955 2481n 1.6500
+ 2680n 1.6500 2681n 2.1500
+ 2780n 2.1500 2781n 1.6500
+ 3180n 1.6500 3181n 1.1500
+ 3280n 1.1500 3281n 1.6500)
vstairn stairn 0 pwl(0 1.65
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
+ 2380n 1.6955 2381n 1.6045
+ 2480n 1.6045 2481n 1.6500
+ 2680n 1.6500 2681n 1.1500
+ 2780n 1.1500 2781n 1.6500
+ 3180n 1.6500 3181n 2.1500
+ 3280n 2.1500 3281n 1.6500)

* 2 Vpp differential at 61/128 of the clock from 3700 ns, samples at 3760.5 ns to 5260.5 ns
* A near-Nyquist sine turns the charge of each sampling phase slowly through every phase, which
* the isolated samples alone do not, and moves the input at the sampling instants.
vsinep inp_source stairp sin(0 0.5 4.765625meg 3700n 0 0)
vsinen inn_source stairn sin(0 -0.5 4.765625meg 3700n 0 0)
rinp inp_source inp 50
rinn inn_source inn 50

* next stage, sampling during hold
xnext outp outn avdd 0 next_stage

xdut avdd dvdd 0 ibias clk inp inn outp outn cal_en pre_rst latch_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sh_top

.csparam vdd={vdd}
.options method=gear reltol=1e-4
.control
save clk v(inp_source) v(inn_source) outp outn xdut.xp xdut.xn xdut.ap xdut.an xdut.p2 xdut.p1e xdut.vcm
tran 0.1n 5320n 1200n 0.5n
let p2_fraction = v(xdut.p2)/vdd
let p1e_fraction = v(xdut.p1e)/vdd
let x_common = (v(xdut.xp) + v(xdut.xn))/2
wrdata hold.dat v(clk) v(inp_source,inn_source) v(outp,outn) v(xdut.xp,xdut.xn) v(xdut.ap,xdut.an) p2_fraction x_common
wrdata sampling.dat v(clk) v(inp_source,inn_source) v(outp,outn) v(xdut.xp,xdut.xn) p1e_fraction v(xdut.vcm)
.endc
.end
