ideal-switch check of the closed-form load network
* lossless parts and a 10 mohm switch at 50 % duty, so only the equations are judged
.param f0=${f0} period={1/f0}
.param settle_periods=20 measure_periods=10
.csparam f0={f0} settle_periods={settle_periods} measure_periods={measure_periods}

Vdd1 vdd1 0 dc ${vdd1}
Lfeed vdd1 drain ${l}
Cds drain 0 ${cds}
Sswitch drain 0 control 0 ideal_switch
L2 drain tank ${l2}
* c2 is the whole capacitance across L2, as no model capacitance is present here
C2 drain tank ${c2}
C1 tank 0 ${c1}
* 1 nF in place of c_block, whose 3 ohm at f0 would retune the load
Cblock tank rf_out 1n
Rload rf_out 0 ${rl}

* switch drive
* 1 fs edges keep the threshold crossing between two close samples, and the width
* less one edge gives exactly half a period above the 0.5 V threshold
Vcontrol control 0 pulse(0 1 {period/4} 1f 1f {period/2-1f} {period})
.model ideal_switch sw(vt=0.5 vh=0 ron=10m roff=1g)

.control
set num_threads=1
set rndseed=1
let period = 1/f0
let tstart = settle_periods*period
let tstop = (settle_periods + measure_periods)*period
tran 0.5p $&tstop $&tstart 0.5p
write ideal.raw v(drain) v(control) v(rf_out)
.endc
.end
