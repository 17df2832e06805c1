CMFB start-up from a 0.7 V common-mode offset

.include cells/ota_fc.sp
.include cells/cmfb_sc.sp
.include cells/bias_gen.sp
.include cells/trim_dac.sp
.include cells/vcm_gen.sp

.options method=gear reltol=1e-4

* supplies and static levels
vavdd avdd 0 {vdd}
vthi thi 0 {vdd}
vtlo tlo 0 0
vthib thib 0 0
vtlob tlob 0 {vdd}

* CMFB phases at 10 MHz, CM1 first
vcm1 cm1 0 pulse({vdd} 0 49.0n 0.2n 0.2n 50.8n 100n)
vcm1b cm1b 0 pulse(0 {vdd} 49.0n 0.2n 0.2n 50.8n 100n)
vcm2 cm2 0 pulse(0 {vdd} 50.0n 0.2n 0.2n 49.0n 100n)
vcm2b cm2b 0 pulse({vdd} 0 50.0n 0.2n 0.2n 49.0n 100n)

* copy a: output common mode +0.7 V off at start
xbiasa avdd 0 a_ibias a_vbn a_vbcn a_vbcp a_vbp a_vbt a_vcmb bias_gen
ibiasa avdd a_ibias {ibias}
xvcma avdd 0 a_vcm vcm_gen
xtrima avdd 0 a_vbt tlo tlo tlo tlo tlo thi tlob tlob tlob tlob tlob thib thi tlo a_foldp a_foldn trim_dac
xotaa avdd 0 a_xn a_xp a_outp a_outn a_foldp a_foldn a_cmc a_vbn a_vbcn a_vbcp a_vbp ota_fc
xcmfba avdd 0 a_outp a_outn a_vcm a_vcmb a_cmc cm1 cm1b cm2 cm2b cmfb_sc
xmsumap a_xp thi a_vcm 0 sg13_hv_nmos w=20u l=0.5u ng=4  $ summing-node switch held on, as in calibration
xmsuman a_xn thi a_vcm 0 sg13_hv_nmos w=20u l=0.5u ng=4  $ same as xmsumap
xwxap a_xp 0 cparasitic c=50f
xwxan a_xn 0 cparasitic c=50f
xmrstan a_outp thi a_outn 0 sg13_hv_nmos w=4u l=0.45u  $ output reset held on, keeps the outputs together
xmrstap a_outp tlo a_outn avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ reset gate, upper half
xloadap a_outp 0 cap_cmim w=25.8u l=25.8u
xloadan a_outn 0 cap_cmim w=25.8u l=25.8u
xwireap a_outp 0 cparasitic c=550f
xwirean a_outn 0 cparasitic c=550f

* copy b: output common mode -0.7 V off at start
xbiasb avdd 0 b_ibias b_vbn b_vbcn b_vbcp b_vbp b_vbt b_vcmb bias_gen
ibiasb avdd b_ibias {ibias}
xvcmb avdd 0 b_vcm vcm_gen
xtrimb avdd 0 b_vbt tlo tlo tlo tlo tlo thi tlob tlob tlob tlob tlob thib thi tlo b_foldp b_foldn trim_dac
xotab avdd 0 b_xn b_xp b_outp b_outn b_foldp b_foldn b_cmc b_vbn b_vbcn b_vbcp b_vbp ota_fc
xcmfbb avdd 0 b_outp b_outn b_vcm b_vcmb b_cmc cm1 cm1b cm2 cm2b cmfb_sc
xmsumbp b_xp thi b_vcm 0 sg13_hv_nmos w=20u l=0.5u ng=4  $ summing-node switch held on, as in calibration
xmsumbn b_xn thi b_vcm 0 sg13_hv_nmos w=20u l=0.5u ng=4  $ same as xmsumbp
xwxbp b_xp 0 cparasitic c=50f
xwxbn b_xn 0 cparasitic c=50f
xmrstbn b_outp thi b_outn 0 sg13_hv_nmos w=4u l=0.45u  $ output reset held on, keeps the outputs together
xmrstbp b_outp tlo b_outn avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ reset gate, upper half
xloadbp b_outp 0 cap_cmim w=25.8u l=25.8u
xloadbn b_outn 0 cap_cmim w=25.8u l=25.8u
xwirebp b_outp 0 cparasitic c=550f
xwirebn b_outn 0 cparasitic c=550f

* Start the outputs 0.7 V away from VCM with CMC at VCMB, so the sense capacitors hold
* 0.7 V of error. VCMB is read from a short first run.
.param cmc0=0.87
.ic v(a_outp)={vdd/2+0.7} v(a_outn)={vdd/2+0.7} v(a_cmc)={cmc0}
.ic v(b_outp)={vdd/2-0.7} v(b_outn)={vdd/2-0.7} v(b_cmc)={cmc0}

* common-mode error, read at the end of the first sensing phase and of the 10th and 20th periods
bcma erra 0 v=(v(a_outp)+v(a_outn))/2 - v(a_vcm)
bcmb errb 0 v=(v(b_outp)+v(b_outn))/2 - v(b_vcm)

* Start the reference near its level, because the first DC solution can land on a false
* state with IBIAS hundreds of volts below ground.
.nodeset v(a_ibias)=0.9 v(a_vbn)=0.9 v(b_ibias)=0.9 v(b_vbn)=0.9

.control
save erra errb a_vcmb
tran 0.1n 1n
let vcmb_start = v(a_vcmb)[0]
alterparam cmc0 = $&vcmb_start
reset
echo "running 20 CMFB periods"
tran 0.1n 2000n
meas tran start_pos find v(erra) at=48n
meas tran start_neg find v(errb) at=48n
meas tran err10_pos find v(erra) at=999n
meas tran err10_neg find v(errb) at=999n
meas tran err20_pos find v(erra) at=1999n
meas tran err20_neg find v(errb) at=1999n
let cm_start_pos_mv = 1000*start_pos
let cm_start_neg_mv = 1000*start_neg
let cm_err10_pos_mv = 1000*err10_pos
let cm_err10_neg_mv = 1000*err10_neg
let cm_err20_pos_mv = 1000*err20_pos
let cm_err20_neg_mv = 1000*err20_neg
let cm_err10_mv = 1000*max(abs(err10_pos), abs(err10_neg))
print cm_start_pos_mv cm_start_neg_mv cm_err10_pos_mv cm_err10_neg_mv cm_err20_pos_mv cm_err20_neg_mv cm_err10_mv
quit
.endc

.end
