Trim DAC steps between adjacent codes
.include cells/trim_dac.sp

* supply, and VBT from a copy of the bias generator's trim diode at its 10 uA
vavdd avdd 0 {vdd}
ivbt vbt 0 {ibias/2}
xmvbtd vbt vbt avdd avdd sg13_hv_pmos w=35.5u l=4u

* one source a bit and its complement, the half unit on FOLDP as after the search
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vc0 t0b 0 {vdd}
vc1 t1b 0 {vdd}
vc2 t2b 0 {vdd}
vc3 t3b 0 {vdd}
vc4 t4b 0 {vdd}
vc5 t5b 0 {vdd}
vhigh high 0 {vdd}
xdut avdd 0 vbt t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b high 0 foldp foldn trim_dac

* both folding nodes where the OTA holds them, about 0.46 V below AVDD
vfoldp foldp 0 {vdd-0.46}
vfoldn foldn 0 {vdd-0.46}

.csparam vdd={vdd}

.control
* current into FOLDN at every code, from 0 to 63
let current = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let high = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let level = high*vdd
    let inverse = (1 - high)*vdd
    alter vt$&bit dc = $&level
    alter vc$&bit dc = $&inverse
    let bit = bit + 1
  end
  op
  let current[code] = i(vfoldn)
  let code = code + 1
end

* worst step against the mean step, in LSB
let lsb = (current[63] - current[0])/63
let step_err_lsb = 0
let code = 0
while code < 63
  let error = abs((current[code+1] - current[code])/lsb - 1)
  if error > step_err_lsb
    let step_err_lsb = error
  end
  let code = code + 1
end
let lsb_na = abs(lsb)*1e9
print lsb_na step_err_lsb
.endc
.end
