sampler on-resistance against input
.include cells/sampler.sp
.include cells/boot_drv.sp
.include cells/boot_drv_dummy.sp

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
xbmp avdd 0 p1b p1 gdp ap boot_drv_dummy
* drivers for N side
xbsn avdd 0 p1 p1b gn inn boot_drv
xbdn avdd 0 p1 p1b gn an boot_drv
xbmn avdd 0 p1b p1 gdn an boot_drv_dummy

xdut inp inn ap an xp xn gp gn gdp gdn 0 sampler

.csparam ilevel={ilevel}
.options method=gear reltol=1e-4
.control
save v(inp) v(ap) v(gp)
tran 1n 5500n
let ron = (v(inp) - v(ap))/ilevel
let vgs = v(gp) - v(inp)
wrdata ron.dat v(inp) ron vgs

* worst on-resistance across the input range, from the 1.15 V instant to the 2.15 V one
meas tran t_low when v(inp)=1.15
meas tran t_high when v(inp)=2.15
let inside = (time ge t_low) & (time le t_high)
let ron_inside = ron * inside
meas tran ron_max_ohm max ron_inside

* on-resistance at the ends and the middle of the range
meas tran ron_1v15 find ron when v(inp)=1.15
meas tran ron_1v65 find ron when v(inp)=1.65
meas tran ron_2v15 find ron when v(inp)=2.15
meas tran vgs_1v15 find vgs when v(inp)=1.15
meas tran vgs_2v15 find vgs when v(inp)=2.15
.endc
.end
