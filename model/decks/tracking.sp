tracking of the input switch, fast ramps in the top level
.include cells/sh_top.sp

* supplies, ramped from zero so that the start is defined
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddl})
vbench bench_dvdd 0 pwl(0 0 100n {vddl})
ibias avdd ibias pwl(0 0 100n {ibias})

* five periods that charge the bootstrap capacitors, then the clock stays high (sampling)
* The 1 ns edges are written in quarters, as in the other transient decks.
vclock clock_source 0 pwl(0 {vddl} 60n {vddl} 60.25n {0.75*vddl} 60.5n {0.5*vddl} 60.75n {0.25*vddl} 61n 0 110n 0
+ 110.25n {0.25*vddl} 110.5n {0.5*vddl} 110.75n {0.75*vddl} 111n {vddl} 160n {vddl} 160.25n {0.75*vddl}
+ 160.5n {0.5*vddl} 160.75n {0.25*vddl} 161n 0 210n 0 210.25n {0.25*vddl} 210.5n {0.5*vddl}
+ 210.75n {0.75*vddl} 211n {vddl} 260n {vddl} 260.25n {0.75*vddl} 260.5n {0.5*vddl} 260.75n {0.25*vddl}
+ 261n 0 310n 0 310.25n {0.25*vddl} 310.5n {0.5*vddl} 310.75n {0.75*vddl} 311n {vddl}
+ 360n {vddl} 360.25n {0.75*vddl} 360.5n {0.5*vddl} 360.75n {0.25*vddl} 361n 0 410n 0
+ 410.25n {0.25*vddl} 410.5n {0.5*vddl} 410.75n {0.75*vddl} 411n {vddl} 460n {vddl} 460.25n {0.75*vddl}
+ 460.5n {0.5*vddl} 460.75n {0.25*vddl} 461n 0 510n 0 510.25n {0.25*vddl} 510.5n {0.5*vddl}
+ 510.75n {0.75*vddl} 511n {vddl})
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

* ramps up and down at 15 V/us, the steepest slope of the 2 Vpp input near Nyquist, through
* 50 ohm, the N side the mirror image of the P side as the converter drives them
* Driven on both sides, the sampling currents of the two plates cancel in VCM. Driven on one side
* alone, VCM and the summing nodes followed the ramp, which took about a sixth of the current and
* bent the capacitances against the input (see the design notes).
vinp inp_source 0 pwl(0 0 100n 0.95 600n 0.95 696.67n 2.4 800n 2.4 896.67n 0.95 1000n 0.95)
vinn inn_source 0 pwl(0 0 100n 2.4 600n 2.4 696.67n 0.95 800n 0.95 896.67n 2.4 1000n 2.4)
rinp inp_source inp 50
rinn inn_source inn 50

* next stage
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

xdut avdd dvdd 0 ibias clk inp inn outp outn cal_en pre_rst latch_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sh_top

.options method=gear reltol=1e-4
.control
save v(inp_source) v(inp) v(xdut.ap) v(inn_source) v(inn) v(xdut.an)
tran 0.1n 1000n 0 0.2n
wrdata tracking.dat v(inp_source) v(inp) v(xdut.ap) v(inn_source) v(inn) v(xdut.an)
.endc
.end
