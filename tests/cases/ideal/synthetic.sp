ideal-switch check, synthetic waveforms
.param f0=2.45e9 period={1/f0} omega={6.283185307179586*f0}
.param vturnon=VTURNON amplitude=AMPLITUDE
.csparam f0={f0}

Vcontrol control 0 pulse(0 1 {period/4} 1f 1f {period/2-1f} {period})
Rcontrol control 0 1k

* flat at turn-on and 2 V higher at turn-off, so a swapped edge shows
Bdrain drain 0 v={vturnon} + 1 - cos({omega}*(time - {period/4}))
Rdrain drain 0 1k

* the projection must reject the offset and the second harmonic
Bload rf_out 0 v={amplitude}*sin({omega}*time + 0.7) + 0.1 + {0.3*amplitude}*cos({2*omega}*time)
Rload rf_out 0 50

.control
set num_threads=1
set rndseed=1
FILETYPE
let period = 1/f0
let tstart = START*period
let tstop = STOP*period
tran 0.5p $&tstop $&tstart 0.5p
write ideal.raw VECTORS
.endc
.end
