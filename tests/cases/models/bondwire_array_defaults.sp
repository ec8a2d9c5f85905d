* bond wire arrays of 1 to 8 wires at their default parameters
.include %models%/bondwire.spice

I1 0 a1 dc 0 ac 1
X1 a1 0 bondwire1
I2 0 a2 dc 0 ac 1
X2 a2 0 bondwire2
I3 0 a3 dc 0 ac 1
X3 a3 0 bondwire3
I4 0 a4 dc 0 ac 1
X4 a4 0 bondwire4
I5 0 a5 dc 0 ac 1
X5 a5 0 bondwire5
I6 0 a6 dc 0 ac 1
X6 a6 0 bondwire6
I7 0 a7 dc 0 ac 1
X7 a7 0 bondwire7
I8 0 a8 dc 0 ac 1
X8 a8 0 bondwire8

.control
ac lin 1 %f0% %f0%
let z1_real = real(v(a1))
let z1_imag = imag(v(a1))
let z2_real = real(v(a2))
let z2_imag = imag(v(a2))
let z3_real = real(v(a3))
let z3_imag = imag(v(a3))
let z4_real = real(v(a4))
let z4_imag = imag(v(a4))
let z5_real = real(v(a5))
let z5_imag = imag(v(a5))
let z6_real = real(v(a6))
let z6_imag = imag(v(a6))
let z7_real = real(v(a7))
let z7_imag = imag(v(a7))
let z8_real = real(v(a8))
let z8_imag = imag(v(a8))
print z1_real z1_imag z2_real z2_imag z3_real z3_imag z4_real z4_imag z5_real z5_imag z6_real z6_imag z7_real z7_imag z8_real z8_imag
.endc
.end
