Trim DAC load on the folding nodes at mid code
.include cells/trim_dac.sp

* supply, and VBT from a copy of the bias generator's trim diode at its 10 uA
vavdd avdd 0 {vdd}
ivbt vbt 0 {ibias/2}
xmvbtd vbt vbt avdd avdd sg13_hv_pmos w=35.5u l=4u

* code 100000 with CAL low, as in the hold, at the level shifters' full swing
vhigh high 0 {vdd}
xdut avdd 0 vbt 0 0 0 0 0 high high high high high high 0 0 high foldp foldn trim_dac

* Hold both folding nodes where the OTA puts them, about 0.46 V below AVDD. The folding sources
* sit at 0.39 to 0.53 V across the corners in the stability bench.
.param vfold={vdd-0.46}
vfoldp foldp 0 dc {vfold} ac 0
vfoldn foldn 0 dc {vfold} ac 0

.control
* results live in the const plot, because each ac opens a plot of its own
let cap_foldp_ff = 0
let cap_foldn_ff = 0
save vfoldp#branch vfoldn#branch

* drive one node at a time near the hold loop's unity-gain frequency, the other held at AC ground
alter vfoldp acmag = 1
ac lin 1 100meg 100meg
let const.cap_foldp_ff = -1e15*imag(i(vfoldp))/(2*pi*100e6)
alter vfoldp acmag = 0
alter vfoldn acmag = 1
ac lin 1 100meg 100meg
let const.cap_foldn_ff = -1e15*imag(i(vfoldn))/(2*pi*100e6)

setplot const
let cap_max_ff = cap_foldp_ff
if cap_foldn_ff gt cap_foldp_ff
  let cap_max_ff = cap_foldn_ff
end
print cap_foldp_ff cap_foldn_ff cap_max_ff
.endc
.end
