* supply loop at f0, fed at vdd1 with main_drain tied to vss on the die
.subckt supply_loop vdd1 main_drain vss ground
%loop_lines%
.ends supply_loop

I1 0 vdd1 dc 0 ac 1
X1 vdd1 die die 0 supply_loop

.control
ac lin 1 %f0% %f0%
let z_real = real(v(vdd1))
let z_imag = imag(v(vdd1))
print z_real z_imag
.endc
.end
