main-stage post check, coarse samples from the window start
Vvss vss 0 SIN(0 0.5 2.45G)
Vout rf_out vss SIN(0 1 2.45G)
Rload rf_out vss 50
Vdd1 vdd1 0 DC 1.2
Iload vdd1 0 DC 25m
Vdrive main_gate vss SIN(0.4 0.6 2.45G)
Rgate main_gate vss 200

* interp writes 16 samples a period, the first one step after tstart, so tstart is one step
* before the third period
.options interp

.control
set num_threads=1
tran 25.510204081632654p 2.857142857142857e-9 1.1989795918367347e-9 5p
write main.raw v(rf_out) v(vss) v(vdd1) i(vdd1) v(main_gate) i(vdrive)
.endc
.end
