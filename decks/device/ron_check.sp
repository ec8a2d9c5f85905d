* %check_model% ron check, forced drain current, W %check_w% um, mos_tt at 27 C
.lib %check_library% mos_tt
.temp 27

idrain 0 drain dc 0
vg gate 0 dc %check_vgs%
xcheck drain gate 0 0 %check_model% w=%check_w%u l=%check_length%u ng=1

.control
set num_threads=1
set rndseed=1

* sweep the drain current, find where V_DS crosses 50 mV
dc idrain 0 0.6m 1u
meas dc current_at_50mv when v(drain)=0.05
let ron_w_check = 0.05 / current_at_50mv * %check_w%
print ron_w_check
.endc

.end
