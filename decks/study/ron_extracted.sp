* pa2g45_switch on-resistance, schematic or extracted netlist %NETLIST%
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include %NETLIST%

xswitch gate drain 0 pa2g45_switch
vgate gate 0 2.5
vdrain drain 0 0.05

.control
set num_threads=1
set rndseed=1
op
let ron = 0.05 / (-i(vdrain))
print ron
alter vgate dc = 1.2
op
let ron_vgs_1v2 = 0.05 / (-i(vdrain))
print ron_vgs_1v2
.endc

.end
