Trim DAC step and span, referred to the OTA input

.include cells/ota_fc.sp
.include cells/bias_gen.sp
.include cells/trim_dac.sp
.include cells/vcm_gen.sp

.options method=gear reltol=1e-4

* supplies and bias
vavdd avdd 0 {vdd}
ibias avdd ibias {ibias}
xbias avdd 0 ibias vbn vbcn vbcp vbp vbt vcmb bias_gen
xvcm avdd 0 vcm vcm_gen

* count through the 64 codes in 50 ns steps, first with CAL low, then with CAL high
vt0 t0 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vt0b t0b 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vt1 t1 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
vt1b t1b 0 pulse({vdd} 0 100n 0.2n 0.2n 99.8n 200n)
vt2 t2 0 pulse(0 {vdd} 200n 0.2n 0.2n 199.8n 400n)
vt2b t2b 0 pulse({vdd} 0 200n 0.2n 0.2n 199.8n 400n)
vt3 t3 0 pulse(0 {vdd} 400n 0.2n 0.2n 399.8n 800n)
vt3b t3b 0 pulse({vdd} 0 400n 0.2n 0.2n 399.8n 800n)
vt4 t4 0 pulse(0 {vdd} 800n 0.2n 0.2n 799.8n 1600n)
vt4b t4b 0 pulse({vdd} 0 800n 0.2n 0.2n 799.8n 1600n)
vt5 t5 0 pulse(0 {vdd} 1600n 0.2n 0.2n 1599.8n 3200n)
vt5b t5b 0 pulse({vdd} 0 1600n 0.2n 0.2n 1599.8n 3200n)
vcal cal 0 pulse(0 {vdd} 3200n 0.2n 0.2n 3199.8n 6400n)
vcalb calb 0 pulse({vdd} 0 3200n 0.2n 0.2n 3199.8n 6400n)
xtrim avdd 0 vbt t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b cal calb foldp foldn trim_dac

* amplifier with its next-stage loads
xota avdd 0 vip vin vop von foldp foldn cmc vbn vbcn vbcp vbp ota_fc
xloadp vop 0 cap_cmim w=25.8u l=25.8u
xloadn von 0 cap_cmim w=25.8u l=25.8u

* Close a differential unity-gain loop about VCM through 50 ohm, so VOP - VON is the input-referred
* offset. CMC follows the DC relation of the SC CMFB, whose sense capacitors hold VCM - VCMB.
esp sp vcm von vop 0.5
esn sn vcm vop von 0.5
rsp sp vip 50
rsn sn vin 50
ecmc cmc vcmb value={(v(vop)+v(von))/2 - v(vcm)}

* Start the reference near its level, because the first DC solution can land on a false
* state with IBIAS hundreds of volts below ground.
.nodeset v(ibias)=0.9 v(vbn)=0.9

.control
save vop von
echo "stepping through the codes"
tran 1n 6400n
linearize v(vop) v(von)
let vod = v(vop) - v(von)
let off0 = vector(64)
let off1 = vector(64)
let code = 0
while code < 64
  let off0[code] = vod[50*code + 45]
  let off1[code] = vod[3200 + 50*code + 45]
  let code = code + 1
end
let steps = off0[0,62] - off0[1,63]
let step_mean = (off0[0] - off0[63])/63
let trim_step_mv = 1000*step_mean
let trim_span_pos_mv = 1000*off0[0]
let trim_span_neg_mv = 1000*off0[63]
let trim_step_min = vecmin(steps)/step_mean
let trim_step_max = vecmax(steps)/step_mean
let cal_half_step_mv = 1000*mean(off1 - off0)
let cal_half_step_ratio = mean(off1 - off0)/step_mean
print trim_step_mv trim_span_pos_mv trim_span_neg_mv trim_step_min trim_step_max cal_half_step_mv cal_half_step_ratio
quit
.endc

.end
