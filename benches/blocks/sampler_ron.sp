sampler on-resistance against input
.include cells/sampler.sp
.include cells/boot_drv.sp

.param tramp=5u ilevel=200u

* supplies and phases, ramped from zero so that the operating point is defined
vavdd avdd 0 pwl(0 0 10n {vdd})
vp1 p1 0 pwl(0 0 20n 0 20.2n {vdd})
vp1b p1b 0 pwl(0 0 10n {vdd} 20n {vdd} 20.2n 0)
vx xp 0 pwl(0 0 10n {vdd/2})
vxn xn 0 pwl(0 0 10n {vdd/2})

* input ramp, held on each side, test current drawn from AP
vinp inp 0 pwl(0 0 10n 1.0 500n 1.0 {500n+tramp} 2.4)
vinn inn 0 pwl(0 0 10n 1.65)
itest ap 0 pwl(0 0 300n 0 310n {ilevel})
rsinkn an 0 100k

* drivers for P side
xbsp avdd 0 p1 p1b gp inp boot_drv
xbdp avdd 0 p1 p1b gp ap boot_drv
xbmp avdd 0 p1b p1 gdp ap boot_drv cw=11.5u cl=11.5u
* drivers for N side
xbsn avdd 0 p1 p1b gn inn boot_drv
xbdn avdd 0 p1 p1b gn an boot_drv
xbmn avdd 0 p1b p1 gdn an boot_drv cw=11.5u cl=11.5u

xdut inp inn ap an xp xn gp gn gdp gdn 0 sampler

.options method=gear reltol=1e-4
.save v(inp) v(ap) v(gp)
.tran 1n {500n+tramp}
.meas tran ron_1v0 find par('(v(inp)-v(ap))/ilevel') at=500n
.meas tran ron_1v15 find par('(v(inp)-v(ap))/ilevel') at={500n+tramp*0.15/1.4}
.meas tran ron_1v65 find par('(v(inp)-v(ap))/ilevel') at={500n+tramp*0.65/1.4}
.meas tran ron_2v15 find par('(v(inp)-v(ap))/ilevel') at={500n+tramp*1.15/1.4}
.meas tran ron_2v4 find par('(v(inp)-v(ap))/ilevel') at={500n+tramp}
.meas tran vgs_1v15 find par('v(gp)-v(inp)') at={500n+tramp*0.15/1.4}
.meas tran vgs_2v15 find par('v(gp)-v(inp)') at={500n+tramp*1.15/1.4}
.end
