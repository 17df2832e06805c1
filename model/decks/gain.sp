OTA gain against output level
.include cells/ota_fc.sp
.include cells/bias_gen.sp
.include cells/trim_dac.sp
.include cells/vcm_gen.sp

* supplies, bias and the common mode
vavdd avdd 0 {vdd}
ibias avdd ibias {ibias}
xbias avdd 0 ibias vbn vbcn vbcp vbp vbt vcmb bias_gen
xvcm avdd 0 vcm vcm_gen

* trim at mid code in normal mode
vhigh high 0 {vdd}
xtrim avdd 0 vbt 0 0 0 0 0 high high high high high high 0 0 high foldp foldn trim_dac

* differential input about the summing nodes' common mode in hold, common-mode control from a
* bench source; the model bench sets input_cm from its hold run
vdiff diff 0 0
vinputcm inputcm 0 {input_cm}
einp vip inputcm diff 0 0.5
einn vin inputcm diff 0 -0.5
vcmc cmc 0 {vdd/4}
xota avdd 0 vip vin vop von foldp foldn cmc vbn vbcn vbcp vbp ota_fc

.csparam vdd={vdd}
.control
* balance the output common mode on VCM (CMC) and the differential output (input offset)
* in turns, bisecting each by count, because a saturated output hides the other. Loop
* variables live in the const plot, because every op opens a plot of its own.
* 26 halvings leave 0.1 mV of output common mode and 20 leave 10 nV of offset, which move the
* gain table by under 0.001 dB against 32 of each.
let offset = 0
let round = 0
let low = 0
let high = 0
let middle = 0
let step = 0
while const.round < 4
  let const.low = 0
  let const.high = vdd/2
  let const.step = 0
  while const.step < 26
    let const.middle = (const.low + const.high)/2
    alter vcmc dc = const.middle
    op
    if (v(vop) + v(von))/2 > v(vcm)
      let const.low = const.middle
    else
      let const.high = const.middle
    end
    let const.step = const.step + 1
  end
  let const.low = const.offset - 5m
  let const.high = const.offset + 5m
  let const.step = 0
  while const.step < 20
    let const.middle = (const.low + const.high)/2
    alter vdiff dc = const.middle
    op
    if v(vop) > v(von)
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    let const.step = const.step + 1
  end
  let const.offset = (const.low + const.high)/2
  let const.round = const.round + 1
end
alter vdiff dc = const.offset
op
let output_common_mode = (v(vop) + v(von))/2 - v(vcm)
let offset_mv = const.offset*1e3
print offset_mv output_common_mode v(cmc)

* sweep the output across the swing
let start = const.offset - 0.6m
let stop = const.offset + 0.6m
dc vdiff $&start $&stop 2u
let vod = v(vop) - v(von)
wrdata gain.dat vod
.endc
.end
