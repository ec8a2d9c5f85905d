pa2g45 bench on the single switch cell
.lib cornerMOShv.lib mos_tt
.include build/pa2g45/pa2g45_switch.spice
.param vdd=1.0
Vdd1 vdd1 0 dc {vdd}
Xdut main_gate main_drain vss pa2g45_switch
.end
