* supply loop at f0: the coupled set against its two branches, the same current in each
.subckt coupled vdd1 main_drain vss ground
%loop_lines%
.ends coupled

.subckt branches vdd1 main_drain vss ground
%branch_lines%
.ends branches

I1 0 a dc 0 ac 1
X1 a die die 0 coupled
I2 0 b dc 0 ac 1
X2 b die2 die2 0 branches

.control
ac lin 1 %f0% %f0%
let coupled_real = real(v(a))
let coupled_imag = imag(v(a))
let branches_real = real(v(b))
let branches_imag = imag(v(b))
let coupled_down_real = real(v(die))
let coupled_down_imag = imag(v(die))
let branches_down_real = real(v(die2))
let branches_down_imag = imag(v(die2))
print coupled_real coupled_imag branches_real branches_imag
print coupled_down_real coupled_down_imag branches_down_real branches_down_imag
.endc
.end
