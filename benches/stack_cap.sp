pa2g45 main stage output capacitance, charge over a drain ramp with the switch gate at 0 V
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/pa2g45/pa2g45_main.spice
.include models/inductor.spice
.include models/bondwire.spice
.include build/pa2g45/pa2g45_parts.spice
.param vdd=1.0
* peak at the design's vds_peak_ratio; the ramp is slow against the devices
* and fast against the 10 kohm feed of the common-gate device's gate
.param vds_peak_ratio=3.56 tramp=2n
.csparam vpeak={vds_peak_ratio*vdd} tramp={tramp}

Xdut main_gate main_bias main_drain vss pa2g45_main
Vss vss 0 dc 0
Vbias main_bias vss dc {vbc}
Vgate main_gate vss dc 0
Vdrain main_drain vss dc 0 pwl(0 0 {tramp} {vds_peak_ratio*vdd})

.control
set num_threads=1
tran 1p $&tramp 0 1p
meas tran charge integ i(vdrain) from=0 to=$&tramp
let stack_cap_pf = -1e12*charge/vpeak
echo "stack_cap_pf = $&stack_cap_pf"
.endc
.end
