sc_switches on-resistance and output reset
.include cells/sc_switches.sp
.csparam vddc={vdd}

vavdd avdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vmid mid 0 1.65
vcm vcm 0 {vdd/2}

* flip gate, 1 mV across AP to OUTP while OUTP is swept
vout outp 0 1.0
vdf ap outp 1m
xflip ap mid mid mid outp mid mid off on off off on avdd 0 sc_switches

* reset gate, 1 mV across OUTP to OUTN while OUTN is swept
vout2 outn2 0 1.0
vdr outp2 outn2 1m
xreset mid mid mid mid outp2 outn2 mid off off on on off avdd 0 sc_switches

* summing node switch at VCM
vdx xp3 vcm 1m
xsum mid mid xp3 mid mid mid vcm on off on off on avdd 0 sc_switches

* reset transient, the flip gates set the 1 pF loads 1 V apart, open, then PR shorts them
vap4 ap4s 0 {vdd/2+0.5}
van4 an4s 0 {vdd/2-0.5}
rap4 ap4s ap4 50
ran4 an4s an4 50
vp24 p24 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
vp2b4 p2b4 0 pwl(0 0 3n 0 3.2n {vdd})
vpr pr4 0 pwl(0 0 5n 0 5.2n {vdd})
vprb prb4 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xrst ap4 an4 mid mid outp4 outn4 vcm off p24 p2b4 pr4 prb4 avdd 0 sc_switches
xcp4 outp4 0 cap_cmim w=25.82u l=25.82u
xcn4 outn4 0 cap_cmim w=25.82u l=25.82u

.control
* sweep the flip and reset gates across the output swing
dc vout 1.0 2.3 0.01
let rflip = 1m/abs(i(vdf))
let ron_flip_max = vecmax(rflip)
let ron_flip_min = vecmin(rflip)
print ron_flip_max ron_flip_min
dc vout2 1.0 2.3 0.01
let rreset = 1m/abs(i(vdr))
let ron_reset_max = vecmax(rreset)
print ron_reset_max

* summing node switch at VCM
op
let ron_p1e_vcm = 1m/abs(i(vdx))
print ron_p1e_vcm

* time for the reset gate to bring the outputs within 1 mV
save outp4 outn4 pr4
tran 10p 30n
let h = vddc/2
let diff = v(outp4) - v(outn4)
meas tran diff_start find diff at=4n
meas tran reset_time_1mv trig v(pr4) val=$&h rise=1 targ diff val=1m fall=1
meas tran diff_end find diff at=25n
.endc
.end
