Bias voltages, headroom and supply current of the amplifier core

.include cells/ota_fc.sp
.include cells/bias_gen.sp
.include cells/trim_dac.sp
.include cells/vcm_gen.sp

* one supply, split by block through 0 V sources
vavdd avdd 0 {vdd}
vsota avdd avdd_ota 0
vsbias avdd avdd_bias 0
vstrim avdd avdd_trim 0
vsvcm avdd avdd_vcm 0
ibias avdd_bias ibias {ibias}
xbias avdd_bias 0 ibias vbn vbcn vbcp vbp vbt vcmb bias_gen
xvcm avdd_vcm 0 vcm vcm_gen

* trim at mid code, hold mode
vt5 t5 0 {vdd}
vt5b t5b 0 0
vtlo tlo 0 0
vtlob tlob 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
xtrim avdd_trim 0 vbt tlo tlo tlo tlo tlo t5 tlob tlob tlob tlob tlob t5b cal calb foldp foldn trim_dac

* amplifier in a differential unity-gain loop about VCM, CMC as the SC CMFB sets it at DC
esp sp vcm von vop 0.5
esn sn vcm vop von 0.5
rsp sp vip 50
rsn sn vin 50
xota avdd_ota 0 vip vin vop von foldp foldn cmc vbn vbcn vbcp vbp ota_fc
xloadp vop 0 cap_cmim w=25.8u l=25.8u
xloadn von 0 cap_cmim w=25.8u l=25.8u
ecmc cmc vcmb value={(v(vop)+v(von))/2 - v(vcm)}

* Start the reference near its level, because the first DC solution can land on a false
* state with IBIAS hundreds of volts below ground.
.nodeset v(ibias)=0.9 v(vbn)=0.9

.control
op
let i_ota_ma = 1000*i(vsota)
let i_bias_ma = 1000*i(vsbias)
let i_trim_ma = 1000*i(vstrim)
let i_vcm_ma = 1000*i(vsvcm)
let i_total_ma = -1000*i(vavdd)
let i_tail_ua = 1e6*@n.xota.xmtail.nsg13_hv_nmos[ids]
let i_fold_ua = 1e6*abs(@n.xota.xmtopp.nsg13_hv_pmos[ids])
let i_cascode_ua = 1e6*@n.xota.xmsinkp.nsg13_hv_nmos[ids]
let gm1_ms = 1000*@n.xota.xminn.nsg13_hv_nmos[gm]
let vcm_err_mv = 1000*(v(vcm) - v(avdd)/2)
let cmc_vcmb_mv = 1000*(v(cmc) - v(vcmb))
let vsd_fold_mv = 1000*(v(avdd) - v(foldp))
let vds_sink_mv = 1000*v(xota.sinkp)
let vds_tail_mv = 1000*v(xota.tail)
print v(vbn) v(vbcn) v(vbcp) v(vbp) v(vbt) v(vcmb)
print i_ota_ma i_bias_ma i_trim_ma i_vcm_ma i_total_ma
print i_tail_ua i_fold_ua i_cascode_ua gm1_ms
print vcm_err_mv cmc_vcmb_mv vsd_fold_mv vds_sink_mv vds_tail_mv
quit
.endc

.end
