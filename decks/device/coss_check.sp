* sg13_hv_nmos coss check, drain charge on a slow ramp, W 5 um, mos_tt at 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

vd drain 0 pwl(0 0 1u 3.56)
vg gate 0 dc 0
xcheck drain gate 0 0 sg13_hv_nmos w=5u l=0.45u ng=1

.control
set num_threads=1
set rndseed=1

* the 1 us ramp keeps the off-state leakage below 0.1 % of the charging current
tran 1n 1u 0 1n
meas tran drain_charge integ i(vd) from=0 to=1u
let coss_per_um_check = -drain_charge / 3.56 / 5
print coss_per_um_check
.endc

.end
