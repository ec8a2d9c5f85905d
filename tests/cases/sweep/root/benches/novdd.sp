pa2g45 bench without a supply parameter
.lib cornerMOShv.lib mos_tt
.include build/pa2g45/pa2g45_switch.spice
Vdd1 vdd1 0 dc 1.0
.end
