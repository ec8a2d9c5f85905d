* sg13_hv_nmos switch unit, %section% at %temp% C
.lib cornerMOShv.lib %section%
.temp %temp%

* one lone finger
vd drain 0 dc %vds_ron% ac 0
vg gate 0 dc %vgs_on% ac 0
xunit drain gate 0 0 sg13_hv_nmos w=%finger_w%u l=%length%u ng=1

* one group as the layout draws it, one finger per multiplicity
vgd group_drain 0 dc %vds_ron% ac 0
vgg group_gate 0 dc %vgs_on% ac 0
xgroup group_drain group_gate 0 0 sg13_hv_nmos w=%finger_w%u l=%length%u ng=1 m=%group_fingers%
+ as=%finger_as%p ad=%finger_ad%p ps=%finger_ps%u pd=%finger_pd%u

* width, length and bias of the ron check deck
vcd check_drain 0 dc %vds_ron%
vcg check_gate 0 dc %check_vgs%
xcheck check_drain check_gate 0 0 sg13_hv_nmos w=%check_w%u l=%check_length%u ng=1

.control
set num_threads=1
set rndseed=%seed%
let width = %finger_w%
let group_width = %group_w%
let f0 = %f0%
let f2 = 2 * f0
let vpeak = %vpeak%
let points = %points%
let cgg_pair = vector(2)

* ron in deep triode
op
let ron_w = v(drain) / (-i(vd)) * width
let ron_w_fixed = v(check_drain) / (-i(vcd)) * %check_w%
print ron_w
print ron_w_fixed
destroy
setplot const

* coss, small-signal drain capacitance at points V_DS with the gate off
* the trapezoid sum of C dV is Q(vpeak), so the average is Q(vpeak)/vpeak
alter vg dc = 0
alter vgg dc = 0
alter vd acmag = 1
alter vgd acmag = 1
let step = vpeak / points
let caps = vector(points + 1)
let group_caps = vector(points + 1)
let k = 0
while k <= points
  let vds = k * step
  alter vd dc = $&vds
  alter vgd dc = $&vds
  ac lin 1 $&f0 $&f0
  let const.caps[k] = -imag(i(vd)) / (2 * pi * f0) / width
  let const.group_caps[k] = -imag(i(vgd)) / (2 * pi * f0) / group_width
  destroy
  setplot const
  let k = k + 1
end
let coss_0_per_um = caps[0]
let coss_peak_per_um = caps[points]
let coss_per_um = (mean(caps) * (points + 1) - 0.5 * (caps[0] + caps[points])) / points
let coss_per_um_group = (mean(group_caps) * (points + 1) - 0.5 * (group_caps[0] + group_caps[points])) / points

* a point whose analysis failed stays zero, so the smallest point is printed as a guard
let coss_min_per_um = vecmin(caps)
let coss_min_per_um_group = vecmin(group_caps)
print coss_min_per_um
print coss_min_per_um_group
print coss_0_per_um
print coss_peak_per_um
print coss_per_um
print coss_per_um_group

* cgg at 2 f0 with the gate excited and V_DS at vdd1
alter vd acmag = 0
alter vgd acmag = 0
alter vd dc = %vdd1%
alter vg acmag = 1
alter vg dc = 0
ac lin 1 $&f2 $&f2
let cgg_off_per_um = -imag(i(vg)) / (2 * pi * f2) / width
print cgg_off_per_um
let const.cgg_pair[0] = cgg_off_per_um
destroy
setplot const
alter vg dc = %vgs_on%
ac lin 1 $&f2 $&f2
let cgg_on_per_um = -imag(i(vg)) / (2 * pi * f2) / width
print cgg_on_per_um
let const.cgg_pair[1] = cgg_on_per_um
destroy
setplot const
let cgg_per_um = mean(cgg_pair)
print cgg_per_um
.endc

.end
