* Nodes of the device stress in the hold bench
* Written by tools/make_stress_saves.py from cells/ and benches/hold.sp. Run it again after a
* cell changes, because the bench fails on a device node that it did not save.
.save v(avdd) v(cal_en) v(clk) v(cmp) v(dvdd) v(ibias)
.save v(inn) v(inp) v(latch_clk) v(outn) v(outp) v(pre_rst)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.save v(xdut.an) v(xdut.ap) v(xdut.cal) v(xdut.calb) v(xdut.clock) v(xdut.clockb)
.save v(xdut.cm1) v(xdut.cm1b) v(xdut.cm2) v(xdut.cm2b) v(xdut.cmc) v(xdut.foldn)
.save v(xdut.foldp) v(xdut.gdn) v(xdut.gdp) v(xdut.gn) v(xdut.gp) v(xdut.latch)
.save v(xdut.latchb) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p2) v(xdut.p2b)
.save v(xdut.pr) v(xdut.prb) v(xdut.pre) v(xdut.preb) v(xdut.qn) v(xdut.qp)
.save v(xdut.t0) v(xdut.t0b) v(xdut.t1) v(xdut.t1b) v(xdut.t2) v(xdut.t2b)
.save v(xdut.t3) v(xdut.t3b) v(xdut.t4) v(xdut.t4b) v(xdut.t5) v(xdut.t5b)
.save v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbn) v(xdut.vbp) v(xdut.vbt) v(xdut.vcm)
.save v(xdut.vcmb) v(xdut.xbias.midn) v(xdut.xbias.midp) v(xdut.xbias.nrin) v(xdut.xbias.nvbcp) v(xdut.xbias.nvbp)
.save v(xdut.xbias.nvbt) v(xdut.xbias.rfold) v(xdut.xbias.rsink) v(xdut.xbias.vbpa) v(xdut.xbootdn.bottom) v(xdut.xbootdn.middle)
.save v(xdut.xbootdn.switch) v(xdut.xbootdn.top) v(xdut.xbootdp.bottom) v(xdut.xbootdp.middle) v(xdut.xbootdp.switch) v(xdut.xbootdp.top)
.save v(xdut.xbootmn.bottom) v(xdut.xbootmn.middle) v(xdut.xbootmn.switch) v(xdut.xbootmn.top) v(xdut.xbootmp.bottom) v(xdut.xbootmp.middle)
.save v(xdut.xbootmp.switch) v(xdut.xbootmp.top) v(xdut.xbootsn.bottom) v(xdut.xbootsn.middle) v(xdut.xbootsn.switch) v(xdut.xbootsn.top)
.save v(xdut.xbootsp.bottom) v(xdut.xbootsp.middle) v(xdut.xbootsp.switch) v(xdut.xbootsp.top) v(xdut.xclkgen.cal_mid) v(xdut.xclkgen.cal_slow)
.save v(xdut.xclkgen.calb) v(xdut.xclkgen.clkb) v(xdut.xclkgen.clkd) v(xdut.xclkgen.clkdb) v(xdut.xclkgen.cm2_in) v(xdut.xclkgen.cm2b_in)
.save v(xdut.xclkgen.p1_in) v(xdut.xclkgen.p1_late) v(xdut.xclkgen.p1_slow) v(xdut.xclkgen.p1_stack) v(xdut.xclkgen.p1_wait) v(xdut.xclkgen.p1b_in)
.save v(xdut.xclkgen.p1e_stack) v(xdut.xclkgen.p2_in) v(xdut.xclkgen.p2_stack1) v(xdut.xclkgen.p2_stack2) v(xdut.xclkgen.p2b_in) v(xdut.xclkgen.pr_in)
.save v(xdut.xclkgen.pr_stack_n) v(xdut.xclkgen.pr_stack_p) v(xdut.xclkgen.prb_in) v(xdut.xcmfb.botn) v(xdut.xcmfb.botp) v(xdut.xcmfb.topn)
.save v(xdut.xcmfb.topp) v(xdut.xlatch.dn) v(xdut.xlatch.dp) v(xdut.xlatch.onb) v(xdut.xlatch.onbb) v(xdut.xlatch.opb)
.save v(xdut.xlatch.opbb) v(xdut.xlatch.outn) v(xdut.xlatch.outp) v(xdut.xlatch.qns) v(xdut.xlatch.qps) v(xdut.xlatch.tail)
.save v(xdut.xlscal.inb) v(xdut.xlsclk.inb) v(xdut.xlsdown.inb) v(xdut.xlslatch.inb) v(xdut.xlspre.inb) v(xdut.xlstrim0.inb)
.save v(xdut.xlstrim1.inb) v(xdut.xlstrim2.inb) v(xdut.xlstrim3.inb) v(xdut.xlstrim4.inb) v(xdut.xlstrim5.inb) v(xdut.xn)
.save v(xdut.xota.sinkn) v(xdut.xota.sinkp) v(xdut.xota.tail) v(xdut.xp) v(xdut.xtrim.s0) v(xdut.xtrim.s1)
.save v(xdut.xtrim.s2) v(xdut.xtrim.s3) v(xdut.xtrim.s4) v(xdut.xtrim.s5) v(xdut.xtrim.sh)
