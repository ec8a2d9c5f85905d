* sg13_lv_nmos gate charge over 10 mV ramps at the off and on gate voltages, V_DS at %vdd1% V, mos_tt at 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

vd drain 0 dc %vdd1%
vg gate 0 pwl(0 -0.005 1n -0.005 2n 0.005 3n 0.005 4n %lv_on_low% 5n %lv_on_low% 6n %lv_on_high% 7n %lv_on_high%)
xlv drain gate 0 0 sg13_lv_nmos w=%lv_finger_w%u l=%lv_length%u ng=1

.control
set num_threads=1
set rndseed=%seed%
tran 1p 7n 0 1p

* the thin oxide tunnels at the on voltage, so the charge of the half nanosecond
* before and after each 1 ns ramp is taken off as leakage
meas tran off_before integ i(vg) from=0.5n to=1n
meas tran off_ramp integ i(vg) from=1n to=2n
meas tran off_after integ i(vg) from=2n to=2.5n
meas tran on_before integ i(vg) from=4.5n to=5n
meas tran on_ramp integ i(vg) from=5n to=6n
meas tran on_after integ i(vg) from=6n to=6.5n
let lv_cgg_off_check = -(off_ramp - off_before - off_after) / 0.01 / %lv_finger_w%
let lv_cgg_on_check = -(on_ramp - on_before - on_after) / 0.01 / %lv_finger_w%
print lv_cgg_off_check
print lv_cgg_on_check
.endc

.end
