coil quality factor at 2.45 GHz, for the interstage's and the output's values and a short coil

.include spice/coil.sp

* COILS TO GROUND, DRIVEN BY 1 A
iin1 0 a1 dc 0 ac 1
x1 a1 0 coil l=1n
iin2 0 a2 dc 0 ac 1
x2 a2 0 coil l=6.5n
iin3 0 a3 dc 0 ac 1
x3 a3 0 coil l=9n

.control
ac lin 1 2.45g 2.45g
let q1 = imag(v(a1))/real(v(a1))
let q2 = imag(v(a2))/real(v(a2))
let q3 = imag(v(a3))/real(v(a3))
let qmin = min(q1, min(q2, q3))
let qmax = max(q1, max(q2, q3))
echo "q_min = $&qmin"
echo "q_max = $&qmax"
.endc
.end
