* pa2g45_main small-signal figures, schematic or extracted netlist %NETLIST%
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include %NETLIST%
.param f0=2.45e9 vb1=0.35 vbc=1.5 vgate_on=1.45 vdd=1.0

xmain gate bias drain 0 pa2g45_main
vgate gate 0 dc {vb1} ac 1
vbias bias 0 dc {vbc}
vdrain drain 0 dc {vdd} ac 0

.control
set num_threads=1
let w0 = 2*pi*2.45e9

* gate impedance at f0, switch off and on
ac lin 1 2.45e9 2.45e9
let gate_r_off = real(1/(-i(vgate)))
let gate_c_off_pf = 1e12*imag(-i(vgate))/w0
print gate_r_off gate_c_off_pf
alter vgate dc = 1.45
ac lin 1 2.45e9 2.45e9
let gate_r_on = real(1/(-i(vgate)))
let gate_c_on_pf = 1e12*imag(-i(vgate))/w0
print gate_r_on gate_c_on_pf

* drain capacitance at f0 with the switch off
alter vgate dc = 0
alter vgate ac = 0
alter vdrain ac = 1
ac lin 1 2.45e9 2.45e9
let drain_c_pf = 1e12*imag(-i(vdrain))/w0
print drain_c_pf

* stack on-resistance
alter vdrain dc = 0.05
alter vgate dc = 1.45
op
let ron = 0.05/(-i(vdrain))
print ron
.endc

.end
