synthetic gate ringing for the idle measurement
* vss is grounded and the gate is a damped sine on a linear drift, kicked at tkick
.param tkick=TKICK tstop=TSTOP tau=10n amplitude=10m ring=5.4e9 drift=2e6
.csparam tkick={tkick} tstop={tstop}

Vdd1 vdd1 0 dc 1.0
Rsupply vdd1 0 1k
Vss vss 0 dc 0
Bgate main_gate 0 v=0.5 + drift*time + (time > tkick ? amplitude*exp(-(time - tkick)/tau)*sin(6.283185307179586*ring*(time - tkick)) : 0)

.control
MEASURE_BLOCK
.endc
.end
