* sg13_hv_nmos switch and sg13_lv_nmos cascode units, %section% at %temp% C
.lib cornerMOShv.lib %section%
.lib cornerMOSlv.lib %section%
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

* common-gate device, gate at vbc
vbd vbc_drain 0 dc %vds_ron%
vbg vbc_gate 0 dc %vbc%
xvbc vbc_drain vbc_gate 0 0 sg13_hv_nmos w=%finger_w%u l=%length%u ng=1

* width, length and bias of the ron check deck
vcd check_drain 0 dc %vds_ron%
vcg check_gate 0 dc %check_vgs%
xcheck check_drain check_gate 0 0 sg13_hv_nmos w=%check_w%u l=%check_length%u ng=1

* thin-oxide lone finger
vld lv_drain 0 dc %vds_ron% ac 0
vlg lv_gate 0 dc %lv_vgs_on% ac 0
xlv lv_drain lv_gate 0 0 sg13_lv_nmos w=%lv_finger_w%u l=%lv_length%u ng=1

* thin-oxide group
vlgd lv_group_drain 0 dc %vds_ron% ac 0
vlgg lv_group_gate 0 dc %lv_vgs_on% ac 0
xlvgroup lv_group_drain lv_group_gate 0 0 sg13_lv_nmos w=%lv_finger_w%u l=%lv_length%u ng=1 m=%lv_group_fingers%
+ as=%lv_finger_as%p ad=%lv_finger_ad%p ps=%lv_finger_ps%u pd=%lv_finger_pd%u

* thin-oxide ron check point
vlcd lv_check_drain 0 dc %vds_ron%
vlcg lv_check_gate 0 dc %lv_check_vgs%
xlvcheck lv_check_drain lv_check_gate 0 0 sg13_lv_nmos w=%lv_check_w%u l=%lv_check_length%u ng=1

.control
set num_threads=1
set rndseed=%seed%
let width = %finger_w%
let group_width = %group_w%
let lv_width = %lv_finger_w%
let lv_group_width = %lv_group_w%
let f0 = %f0%
let f2 = 2 * f0
let vpeak = %vpeak%
let lv_vpeak = %lv_vpeak%
let points = %points%
let cgg_pair = vector(2)
let lv_cgg_pair = vector(2)

* ron in deep triode
op
let ron_w = v(drain) / (-i(vd)) * width
let ron_w_fixed = v(check_drain) / (-i(vcd)) * %check_w%
let ron_w_vbc = v(vbc_drain) / (-i(vbd)) * width
let lv_ron_w = v(lv_drain) / (-i(vld)) * lv_width
let lv_ron_w_fixed = v(lv_check_drain) / (-i(vlcd)) * %lv_check_w%
print ron_w
print ron_w_fixed
print ron_w_vbc
print lv_ron_w
print lv_ron_w_fixed
destroy
setplot const

* coss, small-signal drain capacitance at points V_DS with the gate off
* the trapezoid sum of C dV is Q(vpeak), so the average is Q(vpeak)/vpeak
alter vg dc = 0
alter vgg dc = 0
alter vlg dc = 0
alter vlgg dc = 0
alter vd acmag = 1
alter vgd acmag = 1
alter vld acmag = 1
alter vlgd acmag = 1
let step = vpeak / points
let lv_step = lv_vpeak / points
let caps = vector(points + 1)
let group_caps = vector(points + 1)
let lv_caps = vector(points + 1)
let lv_group_caps = vector(points + 1)
let k = 0
while k <= points
  let vds = k * step
  let lv_vds = k * lv_step
  alter vd dc = $&vds
  alter vgd dc = $&vds
  alter vld dc = $&lv_vds
  alter vlgd dc = $&lv_vds
  ac lin 1 $&f0 $&f0
  let const.caps[k] = -imag(i(vd)) / (2 * pi * f0) / width
  let const.group_caps[k] = -imag(i(vgd)) / (2 * pi * f0) / group_width
  let const.lv_caps[k] = -imag(i(vld)) / (2 * pi * f0) / lv_width
  let const.lv_group_caps[k] = -imag(i(vlgd)) / (2 * pi * f0) / lv_group_width
  destroy
  setplot const
  let k = k + 1
end
let coss_0_per_um = caps[0]
let coss_peak_per_um = caps[points]
let coss_per_um = (mean(caps) * (points + 1) - 0.5 * (caps[0] + caps[points])) / points
let coss_per_um_group = (mean(group_caps) * (points + 1) - 0.5 * (group_caps[0] + group_caps[points])) / points
let lv_coss_0_per_um = lv_caps[0]
let lv_coss_peak_per_um = lv_caps[points]
let lv_coss_per_um = (mean(lv_caps) * (points + 1) - 0.5 * (lv_caps[0] + lv_caps[points])) / points
let lv_coss_per_um_group = (mean(lv_group_caps) * (points + 1) - 0.5 * (lv_group_caps[0] + lv_group_caps[points])) / points

* a point whose analysis failed stays zero, so the smallest point is printed as a guard
let coss_min_per_um = vecmin(caps)
let coss_min_per_um_group = vecmin(group_caps)
let lv_coss_min_per_um = vecmin(lv_caps)
let lv_coss_min_per_um_group = vecmin(lv_group_caps)
print coss_min_per_um
print coss_min_per_um_group
print coss_0_per_um
print coss_peak_per_um
print coss_per_um
print coss_per_um_group
print lv_coss_min_per_um
print lv_coss_min_per_um_group
print lv_coss_0_per_um
print lv_coss_peak_per_um
print lv_coss_per_um
print lv_coss_per_um_group

* cgg at 2 f0 with the gate excited and V_DS at vdd1
alter vd acmag = 0
alter vgd acmag = 0
alter vld acmag = 0
alter vlgd acmag = 0
alter vd dc = %vdd1%
alter vld dc = %vdd1%
alter vg acmag = 1
alter vg dc = 0
alter vlg acmag = 1
alter vlg dc = 0
ac lin 1 $&f2 $&f2
let cgg_off_per_um = -imag(i(vg)) / (2 * pi * f2) / width
let lv_cgg_off_per_um = -imag(i(vlg)) / (2 * pi * f2) / lv_width
print cgg_off_per_um
print lv_cgg_off_per_um
let const.cgg_pair[0] = cgg_off_per_um
let const.lv_cgg_pair[0] = lv_cgg_off_per_um
destroy
setplot const
alter vg dc = %vgs_on%
alter vlg dc = %lv_vgs_on%
ac lin 1 $&f2 $&f2
let cgg_on_per_um = -imag(i(vg)) / (2 * pi * f2) / width
let lv_cgg_on_per_um = -imag(i(vlg)) / (2 * pi * f2) / lv_width
print cgg_on_per_um
print lv_cgg_on_per_um
let const.cgg_pair[1] = cgg_on_per_um
let const.lv_cgg_pair[1] = lv_cgg_on_per_um
destroy
setplot const
let cgg_per_um = mean(cgg_pair)
let lv_cgg_per_um = mean(lv_cgg_pair)
print cgg_per_um
print lv_cgg_per_um

* constant-current threshold at V_DS = vdd1
* meas names differ from the figures because meas prints its own name = value line
alter vg acmag = 0
alter vlg acmag = 0
dc vg 0 %vgs_on% 1m
let drain_current = -i(vd)
meas dc gate_at_current when drain_current=%vth_current%
let vth = gate_at_current
print vth
destroy
setplot const
dc vlg 0 %lv_vgs_on% 1m
let lv_drain_current = -i(vld)
meas dc lv_gate_at_current when lv_drain_current=%lv_vth_current%
let lv_vth = lv_gate_at_current
print lv_vth
.endc

.end
