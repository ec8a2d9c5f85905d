* written pa2g45_switch, drain capacitance with the gate off, mos_tt and cap_typ at 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include %netlist%
.temp 27

vd drain 0 dc 0 ac 1
xswitch 0 drain 0 pa2g45_switch

.control
set num_threads=1
set rndseed=%seed%
let f0 = %f0%
let vpeak = %vpeak%
let points = %points%

* charge average from 0 to vpeak, as the unit deck takes it
let step = vpeak / points
let caps = vector(points + 1)
let k = 0
while k <= points
  let vds = k * step
  alter vd dc = $&vds
  ac lin 1 $&f0 $&f0
  let const.caps[k] = -imag(i(vd)) / (2 * pi * f0)
  destroy
  setplot const
  let k = k + 1
end
let drain_cap = (mean(caps) * (points + 1) - 0.5 * (caps[0] + caps[points])) / points
let drain_cap_min = vecmin(caps)
print drain_cap
print drain_cap_min
.endc

.end
