* sg13_lv_nmos group as the schematic writes it, drain charge on a fast ramp to %lv_vpeak% V, mos_tt at 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

vd drain 0 pwl(0 0 10n %lv_vpeak%)
xgroup drain 0 0 0 sg13_lv_nmos w=%lv_finger_w%u l=%lv_length%u ng=1 m=%lv_group_fingers%
+ as=%lv_finger_as%p ad=%lv_finger_ad%p ps=%lv_finger_ps%u pd=%lv_finger_pd%u

.control
set num_threads=1
set rndseed=%seed%

* the 10 ns ramp keeps the thin oxide's off-state leakage far below the charging current
tran 10p 10n 0 10p
meas tran drain_charge integ i(vd) from=0 to=10n
let lv_coss_group_check = -drain_charge / %lv_vpeak% / %lv_group_w%
print lv_coss_group_check
.endc

.end
