pa2g45 bench without the main-stage cell's instance
.lib cornerMOShv.lib mos_tt
.include build/pa2g45/pa2g45_switch.spice
.param vdd=1.0
Vdd1 vdd1 0 dc {vdd}
.end
