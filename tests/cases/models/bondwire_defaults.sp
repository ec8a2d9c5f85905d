* bond wire arrays at their default parameters
.include %models%/bondwire.spice

I1 0 a1 dc 0 ac 1
X1 a1 0 bondwire1
I2 0 a2 dc 0 ac 1
X2 a2 0 bondwire2
I3 0 a3 dc 0 ac 1
X3 a3 0 bondwire3

.control
ac lin 1 %f0% %f0%
let z1_real = real(v(a1))
let z1_imag = imag(v(a1))
let z2_real = real(v(a2))
let z2_imag = imag(v(a2))
let z3_real = real(v(a3))
let z3_imag = imag(v(a3))
print z1_real z1_imag z2_real z2_imag z3_real z3_imag
.endc
.end
