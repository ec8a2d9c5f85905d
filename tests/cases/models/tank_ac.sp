* L2 model with a capacitor across it, parallel resonance
.include %models%/inductor.spice

I1 0 a dc 0 ac 1
X1 a 0 inductor_q l=%l2% q=%q% f0=%f0% srf=%srf%
C1 a 0 %c2%

.control
ac lin 6001 %start% %stop%
let admittance = imag(1/v(a))
meas ac f_parallel when admittance=0 rise=1
.endc
.end
