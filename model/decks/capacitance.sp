sampling capacitance
.include cells/sampler.sp

* switches off, plates driven from ideal sources so that only Cs carries the AC current
xdut inp inn ap an xp xn 0 0 0 0 0 sampler
vinp inp 0 1.65
vinn inn 0 1.65
vap ap 0 dc 1.65 ac 1
van an 0 1.65
vxp xp 0 1.65
vxn xn 0 1.65

.control
ac lin 1 1meg 1meg
let cs_farad = mag(i(vxp))/(2*pi*1meg)
print cs_farad
.endc
.end
