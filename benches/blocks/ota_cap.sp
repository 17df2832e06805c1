OTA summing-node capacitances at the hold operating point

.include cells/ota_fc.sp
.include cells/bias_gen.sp
.include cells/trim_dac.sp
.include cells/vcm_gen.sp

* supplies and bias as at the top level
vavdd avdd 0 {vdd}
ibias avdd ibias {ibias}
xbias avdd 0 ibias vbn vbcn vbcp vbp vbt vcmb bias_gen
xvcm avdd 0 vcm vcm_gen

* trim at mid code, hold mode
vt5 t5 0 {vdd}
vt5b t5b 0 0
vtlo tlo 0 0
vtlob tlob 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
xtrim avdd 0 vbt tlo tlo tlo tlo tlo t5 tlob tlob tlob tlob tlob t5b cal calb foldp foldn trim_dac

* Input common mode: the summing nodes' common mode at the ends of the holds of the staircase, as the hold
* bench records it (x_common in hold.dat) and the model bench prints it (x_common_v), CI run of 2026-12-25:
* typical 1.6461 V, slow_cold 1.3609 V, slow_hot 1.3643 V, fast_hot 1.9299 V. It is about 2 VCM - 1.65 V,
* 0.14 V below VCM at 3.0 V and 0.13 V above it at 3.6 V.
bxcm xcm 0 v = {vdd} < 3.15 ? (temper < 0 ? 1.3609 : 1.3643) : ({vdd} > 3.45 ? 1.9299 : 1.6461)

* The output difference comes back to the inputs through a 1e9 s low-pass, so the operating point has the
* outputs balanced, as the hold loop keeps them, and the .ac sees the open loop.
bfb fb 0 v = v(vop) - v(von)
rfb fb fbf 1e9
cfb fbf 0 1
einp drvp xcm fbf 0 -0.5
einn drvn xcm fbf 0 0.5
vsp vip drvp dc 0 ac 0
vsn vin drvn dc 0 ac 0

* amplifier with its next-stage loads
xota avdd 0 vip vin vop von foldp foldn cmc vbn vbcn vbcp vbp ota_fc
xloadp vop 0 cap_cmim w=25.8u l=25.8u
xloadn von 0 cap_cmim w=25.8u l=25.8u

* Drive CMC as the SC CMFB does: its sense capacitors hold VCM - VCMB, so CMC sits that far below the
* output common mode, at DC and in the .ac alike.
ecmc cmc vcmb value={(v(vop)+v(von))/2 - v(vcm)}

* Start the reference near its level, because the first DC solution can land on a false
* state with IBIAS hundreds of volts below ground.
.nodeset v(ibias)=0.9 v(vbn)=0.9

.control
op
let x_common_v = v(xcm)
let vod_mv = 1000*(v(vop) - v(von))
let ocm_err_mv = 1000*((v(vop) + v(von))/2 - v(vcm))
print x_common_v vod_mv ocm_err_mv

* Both summing nodes moved together, as they are between the calibration at VCM and the hold, with the
* outputs held by the common-mode feedback. The capacitance of each is its charge per volt, at 1 MHz, within
* 0.2 % of its value at 100 kHz, which is what the settled end of a hold sees.
alter vsp acmag = 1
alter vsn acmag = 1
ac lin 1 1meg 1meg
let c_vip_ff = 1e15*imag(-i(vsp))/(2*pi*1e6)
let c_vin_ff = 1e15*imag(-i(vsn))/(2*pi*1e6)
let dc_input_ff = abs(c_vip_ff - c_vin_ff)
print c_vip_ff c_vin_ff dc_input_ff

* open-loop differential gain, far above the low-pass of the offset loop
alter vsp acmag = 0.5
alter vsn acmag = 0.5
alter vsn acphase = 180
ac lin 1 10 10
let a0_db = db(v(vop) - v(von))
print a0_db
quit
.endc

.end
