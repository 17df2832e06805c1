OTA open-loop DC gain across the output swing

.include cells/ota_fc.sp
.include cells/bias_gen.sp
.include cells/trim_dac.sp
.include cells/vcm_gen.sp

* supplies and bias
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

* differential input about VCM through 50 ohm
vid id 0 0
esp sp vcm id 0 0.5
esn sn vcm id 0 -0.5
rsp sp vip 50
rsn sn vin 50

* amplifier with its next-stage loads
xota avdd 0 vip vin vop von foldp foldn cmc vbn vbcn vbcp vbp ota_fc
xloadp vop 0 cap_cmim w=25.8u l=25.8u
xloadn von 0 cap_cmim w=25.8u l=25.8u

* Drive CMC as the SC CMFB does at DC. Its sense capacitors hold VCM - VCMB, so CMC sits
* that far below the output common mode.
ecmc cmc vcmb value={(v(vop)+v(von))/2 - v(vcm)}

* differential output for the measures
bvod vod 0 v=v(vop)-v(von)
bvoc voc 0 v=(v(vop)+v(von))/2

* Start the reference near its level, because the first DC solution can land on a false
* state with IBIAS hundreds of volts below ground.
.nodeset v(ibias)=0.9 v(vbn)=0.9

.control
save vod voc vcm vavdd#branch
echo "finding the input offset"
dc vid -20m 20m 20u
meas dc vin_coarse when v(vod)=0
let lo = vin_coarse - 0.4m
let hi = vin_coarse + 0.4m

echo "sweeping across the output swing"
dc vid $&lo $&hi 0.5u
meas dc vin_pos_lo when v(vod)=0.975
meas dc vin_pos_hi when v(vod)=1.025
meas dc vin_mid_lo when v(vod)=-0.025
meas dc vin_mid_hi when v(vod)=0.025
meas dc vin_neg_lo when v(vod)=-1.025
meas dc vin_neg_hi when v(vod)=-0.975
meas dc ocm_mid find v(voc) when v(vod)=0
meas dc vcm_mid find v(vcm) when v(vod)=0
meas dc ivdd_mid find i(vavdd) when v(vod)=0

* gain where each output sits 0.5 V above or below VCM, and at zero, as a secant over 50 mV
let a0_pos_db = db(0.05/(vin_pos_hi - vin_pos_lo))
let a0_mid_db = db(0.05/(vin_mid_hi - vin_mid_lo))
let a0_neg_db = db(0.05/(vin_neg_hi - vin_neg_lo))
let a0_min_db = min(a0_mid_db, min(a0_pos_db, a0_neg_db))
let ocm_err_mv = 1000*(ocm_mid - vcm_mid)
let vin_off_mv = 500*(vin_mid_lo + vin_mid_hi)
let iavdd_ma = -1000*ivdd_mid
print a0_pos_db a0_mid_db a0_neg_db a0_min_db ocm_err_mv vin_off_mv iavdd_ma
quit
.endc

.end
