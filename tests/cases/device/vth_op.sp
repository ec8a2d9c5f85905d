* sg13_hv_nmos and sg13_lv_nmos at their measured thresholds, V_DS at %vdd1% V, mos_tt at 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27

vd drain 0 dc %vdd1%
vg gate 0 dc %vth%
xunit drain gate 0 0 sg13_hv_nmos w=%finger_w%u l=%length%u ng=1

vld lv_drain 0 dc %vdd1%
vlg lv_gate 0 dc %lv_vth%
xlv lv_drain lv_gate 0 0 sg13_lv_nmos w=%lv_finger_w%u l=%lv_length%u ng=1

.control
set num_threads=1
set rndseed=%seed%
op
let vth_current_ratio = -i(vd) / %vth_current%
let lv_vth_current_ratio = -i(vld) / %lv_vth_current%
print vth_current_ratio
print lv_vth_current_ratio
.endc

.end
