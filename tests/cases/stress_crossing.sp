fold_slice crossing bench
XDUT VDD VSS VIN REFLO REFHI REFBOT IBIAS OUTA_P OUTA_N OUTI_P OUTI_N OUTB_P OUTB_N fold_slice
VDD VDD 0 {vdd}
VSS VSS 0 0
VSHIFT SHIFT 0 {slice_pos*0.025}
VREFHI REFHI SHIFT 1.5
VREFLO REFLO SHIFT 0.7
VREFBOT REFBOT SHIFT 0.5
VVIN VIN SHIFT dc 0.7
IBIAS VDD IBIAS 2e-06
CLOUTA_P OUTA_P VSS 50f
CLOUTA_N OUTA_N VSS 50f
CLOUTI_P OUTI_P VSS 50f
CLOUTI_N OUTI_N VSS 50f
CLOUTB_P OUTB_P VSS 50f
CLOUTB_N OUTB_N VSS 50f
.options klu reltol=1e-6
.param seed_outa_p=1.5 seed_outa_n=1.5 seed_outi_p=1.5 seed_outi_n=1.5 seed_outb_p=1.5 seed_outb_n=1.5
.nodeset v(OUTA_P)={seed_outa_p} v(OUTA_N)={seed_outa_n} v(OUTI_P)={seed_outi_p} v(OUTI_N)={seed_outi_n} v(OUTB_P)={seed_outb_p} v(OUTB_N)={seed_outb_n}

.control
set num_threads=1
set dpolydegree=4
op
let common = (v(OUTA_P) + v(OUTA_N)) / 2
alterparam seed_outa_p = $&common
alterparam seed_outa_n = $&common
let common = (v(OUTI_P) + v(OUTI_N)) / 2
alterparam seed_outi_p = $&common
alterparam seed_outi_n = $&common
let common = (v(OUTB_P) + v(OUTB_N)) / 2
alterparam seed_outb_p = $&common
alterparam seed_outb_n = $&common
reset
dc VVIN 0.60625 1.44375 0.00625
let diff_a = v(OUTA_P) - v(OUTA_N)
let gain_a = deriv(diff_a)
let diff_i = v(OUTI_P) - v(OUTI_N)
let gain_i = deriv(diff_i)
let diff_b = v(OUTB_P) - v(OUTB_N)
let gain_b = deriv(diff_b)

* a1: ideal 0.7125 V
let x_a1 = -1
meas dc x_a1 when diff_a=0 from=0.6125 to=0.8125
let found_a1 = x_a1 gt 0
if found_a1
  let zc_a1_mv = (x_a1 - 0.7125) * 1000
  print zc_a1_mv
else
  echo "a1: no crossing within 100 mV"
  let x_a1 = 0.7125
end
set at_a1 = "$&x_a1"

* a2: ideal 0.9125 V
let x_a2 = -1
meas dc x_a2 when diff_a=0 from=0.8125 to=1.0125
let found_a2 = x_a2 gt 0
if found_a2
  let zc_a2_mv = (x_a2 - 0.9125) * 1000
  print zc_a2_mv
else
  echo "a2: no crossing within 100 mV"
  let x_a2 = 0.9125
end
set at_a2 = "$&x_a2"

* a3: ideal 1.1125 V
let x_a3 = -1
meas dc x_a3 when diff_a=0 from=1.0125 to=1.2125
let found_a3 = x_a3 gt 0
if found_a3
  let zc_a3_mv = (x_a3 - 1.1125) * 1000
  print zc_a3_mv
else
  echo "a3: no crossing within 100 mV"
  let x_a3 = 1.1125
end
set at_a3 = "$&x_a3"

* a4: ideal 1.3125 V
let x_a4 = -1
meas dc x_a4 when diff_a=0 from=1.2125 to=1.4125
let found_a4 = x_a4 gt 0
if found_a4
  let zc_a4_mv = (x_a4 - 1.3125) * 1000
  print zc_a4_mv
else
  echo "a4: no crossing within 100 mV"
  let x_a4 = 1.3125
end
set at_a4 = "$&x_a4"

* b1: ideal 0.7375 V
let x_b1 = -1
meas dc x_b1 when diff_b=0 from=0.6375 to=0.8375
let found_b1 = x_b1 gt 0
if found_b1
  let zc_b1_mv = (x_b1 - 0.7375) * 1000
  print zc_b1_mv
else
  echo "b1: no crossing within 100 mV"
  let x_b1 = 0.7375
end
set at_b1 = "$&x_b1"

* b2: ideal 0.9375 V
let x_b2 = -1
meas dc x_b2 when diff_b=0 from=0.8375 to=1.0375
let found_b2 = x_b2 gt 0
if found_b2
  let zc_b2_mv = (x_b2 - 0.9375) * 1000
  print zc_b2_mv
else
  echo "b2: no crossing within 100 mV"
  let x_b2 = 0.9375
end
set at_b2 = "$&x_b2"

* b3: ideal 1.1375 V
let x_b3 = -1
meas dc x_b3 when diff_b=0 from=1.0375 to=1.2375
let found_b3 = x_b3 gt 0
if found_b3
  let zc_b3_mv = (x_b3 - 1.1375) * 1000
  print zc_b3_mv
else
  echo "b3: no crossing within 100 mV"
  let x_b3 = 1.1375
end
set at_b3 = "$&x_b3"

* b4: ideal 1.3375 V
let x_b4 = -1
meas dc x_b4 when diff_b=0 from=1.2375 to=1.4375
let found_b4 = x_b4 gt 0
if found_b4
  let zc_b4_mv = (x_b4 - 1.3375) * 1000
  print zc_b4_mv
else
  echo "b4: no crossing within 100 mV"
  let x_b4 = 1.3375
end
set at_b4 = "$&x_b4"

* i1: ideal 0.7250 V
let x_i1 = -1
meas dc x_i1 when diff_i=0 from=0.625 to=0.825
let found_i1 = x_i1 gt 0
if found_i1
  let zc_i1_mv = (x_i1 - 0.725) * 1000
  print zc_i1_mv
else
  echo "i1: no crossing within 100 mV"
  let x_i1 = 0.725
end
set at_i1 = "$&x_i1"

* i2: ideal 0.9250 V
let x_i2 = -1
meas dc x_i2 when diff_i=0 from=0.825 to=1.025
let found_i2 = x_i2 gt 0
if found_i2
  let zc_i2_mv = (x_i2 - 0.925) * 1000
  print zc_i2_mv
else
  echo "i2: no crossing within 100 mV"
  let x_i2 = 0.925
end
set at_i2 = "$&x_i2"

* i3: ideal 1.1250 V
let x_i3 = -1
meas dc x_i3 when diff_i=0 from=1.025 to=1.225
let found_i3 = x_i3 gt 0
if found_i3
  let zc_i3_mv = (x_i3 - 1.125) * 1000
  print zc_i3_mv
else
  echo "i3: no crossing within 100 mV"
  let x_i3 = 1.125
end
set at_i3 = "$&x_i3"

* i4: ideal 1.3250 V
let x_i4 = -1
meas dc x_i4 when diff_i=0 from=1.225 to=1.425
let found_i4 = x_i4 gt 0
if found_i4
  let zc_i4_mv = (x_i4 - 1.325) * 1000
  print zc_i4_mv
else
  echo "i4: no crossing within 100 mV"
  let x_i4 = 1.325
end
set at_i4 = "$&x_i4"

meas dc slope_a1_signed find gain_a at=$at_a1
let slope_a1 = abs(slope_a1_signed)
print slope_a1
meas dc slope_a2_signed find gain_a at=$at_a2
let slope_a2 = abs(slope_a2_signed)
print slope_a2
meas dc slope_a3_signed find gain_a at=$at_a3
let slope_a3 = abs(slope_a3_signed)
print slope_a3
meas dc slope_a4_signed find gain_a at=$at_a4
let slope_a4 = abs(slope_a4_signed)
print slope_a4
meas dc slope_b1_signed find gain_b at=$at_b1
let slope_b1 = abs(slope_b1_signed)
print slope_b1
meas dc slope_b2_signed find gain_b at=$at_b2
let slope_b2 = abs(slope_b2_signed)
print slope_b2
meas dc slope_b3_signed find gain_b at=$at_b3
let slope_b3 = abs(slope_b3_signed)
print slope_b3
meas dc slope_b4_signed find gain_b at=$at_b4
let slope_b4 = abs(slope_b4_signed)
print slope_b4
meas dc slope_i1_signed find gain_i at=$at_i1
let slope_i1 = abs(slope_i1_signed)
print slope_i1
meas dc slope_i2_signed find gain_i at=$at_i2
let slope_i2 = abs(slope_i2_signed)
print slope_i2
meas dc slope_i3_signed find gain_i at=$at_i3
let slope_i3 = abs(slope_i3_signed)
print slope_i3
meas dc slope_i4_signed find gain_i at=$at_i4
let slope_i4 = abs(slope_i4_signed)
print slope_i4

* supply current over the sweep, VDD (with IBIAS) and REFHI
let supply = -i(VDD) - i(VREFHI)
let idd_ua = vecmax(supply) * 1e6
print idd_ua
.endc
.end
