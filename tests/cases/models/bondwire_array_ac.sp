* bond wire array at f0
.include %models%/bondwire.spice

I1 0 a dc 0 ac 1
X1 a 0 bondwire%count% l=%l% r=%r% %couplings%

.control
ac lin 1 %f0% %f0%
let z_real = real(v(a))
let z_imag = imag(v(a))
print z_real z_imag
.endc
.end
