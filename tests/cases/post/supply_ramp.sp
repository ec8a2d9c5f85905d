main-stage post check, supply current ramping across the window
Vvss vss 0 SIN(0 0.5 2.45G)
Vout rf_out vss SIN(0 1 2.45G)
Rload rf_out vss 50
Vdd1 vdd1 0 DC 1.2
Iload vdd1 0 PWL(0 25m 3.2653061224489797n 225m)
Vdrive main_gate vss SIN(0.4 0.6 2.45G)
Rgate main_gate vss 200

* interp writes 16 samples a period from the second period on, so that a window start
* between two samples leaves gaps of unequal length at the two edges
.options interp

.control
set num_threads=1
tran 25.510204081632654p 3.2653061224489797n 0.7908163265306122n 5p
write main.raw v(rf_out) v(vss) v(vdd1) i(vdd1) v(main_gate) i(vdrive)
.endc
.end
