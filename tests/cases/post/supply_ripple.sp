main-stage post check, supply behind a series resistance
Vvss vss 0 SIN(0 0.5 2.45G)
Vout rf_out vss SIN(0 1 2.45G)
Rload rf_out vss 50
Vdd1 vdd1 supply_return DC 1.2
Rsupply supply_return 0 6
Iload vdd1 0 DC 25m
Ipulse vdd1 0 PULSE(0 100m 0 1p 1p 9p 408.1632653061224p)
Vdrive main_gate vss SIN(0.4 0.6 2.45G)
Rgate main_gate vss 200
Vedge edge 0 PULSE(0 1 0 3p 3p 37p 101p)
Redge edge 0 1k

.control
set num_threads=1
tran 2p 2.857142857142857e-9 1.2244897959183673e-9 2p
write main.raw v(rf_out) v(vss) v(vdd1) i(vdd1) v(main_gate) i(vdrive)
.endc
.end
