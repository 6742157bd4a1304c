stack swing balance at 2.45 GHz for each rule's gate capacitors, small signal

.include spice/pa_top.sp
.include benches/package.inc

* DRIVE AND LOAD
vin src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss pa_top

* CAPACITOR SETS
* C2 and C3 in pF from the sizing table (design/stack_caps.py): low-frequency rule, published
* frequency-dependent rule, the rule with body terms, and the values in stack_core.
.control
save v(xpa.xcore.d1) v(xpa.xcore.d2) v(xpa.d3)
compose c2set values 1.175e-12 1.179e-12 0.759e-12 6.15e-12
compose c3set values 0.247e-12 0.248e-12 0.149e-12 0.49e-12
let k = 0
foreach name lf published body chosen
  alter c.xpa.xcore.xc2.c1 c2set[k]
  alter c.xpa.xcore.xc3.c1 c3set[k]
  ac lin 1 2.45g 2.45g
  let a1 = mag(v(xpa.xcore.d1))
  let a2 = mag(v(xpa.xcore.d2) - v(xpa.xcore.d1))
  let a3 = mag(v(xpa.d3) - v(xpa.xcore.d2))
  let mean = (a1 + a2 + a3) / 3
  let d1 = 100 * (a1 / mean - 1)
  let d2 = 100 * (a2 / mean - 1)
  let d3 = 100 * (a3 / mean - 1)
  echo "m1_over_mean_pct_$name = $&d1"
  echo "m2_over_mean_pct_$name = $&d2"
  echo "m3_over_mean_pct_$name = $&d3"
  let k = k + 1
end
.endc
.end
