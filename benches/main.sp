pa2g45 main stage, cascode cell with the driver's stand-in
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/pa2g45/pa2g45_main.spice
.include models/inductor.spice
.include models/bondwire.spice
.include build/pa2g45/pa2g45_parts.spice
.include benches/main_stage.cir
.param vdd=1.0
* 10 settling periods from the operating point leave the common-gate node within
* 0.6 mV of its settled mean at 4 ps; the step keeps the extracted cell within the
* ci budget (doc/runtime.md)
.param settle_periods=10 measure_periods=10 tstep=4p
.options klu
.csparam f0={f0} rl={rl} vth={vth} cascode={cascode} vbc={vbc} settle_periods={settle_periods} measure_periods={measure_periods} tstep={tstep}

Vdd1 vdd1 0 dc {vdd}

* driver stand-in, the first two harmonics of a half-wave rectified sine
* with its mean at vb1, where L4 holds it
Vdrive main_gate drive_h2 dc {vb1} sin({vb1} {drive_a/2} {f0})
Vdrive_h2 drive_h2 vss dc 0 sin(0 {drive_a*2/(1.5*twopi)} {2*f0} 0 0 -90)

* fourier and power probes
Bload_cos load_cos 0 v=(v(rf_out)-v(vss))*cos({twopi*f0}*time)
Bload_sin load_sin 0 v=(v(rf_out)-v(vss))*sin({twopi*f0}*time)
Bload_cos2 load_cos2 0 v=(v(rf_out)-v(vss))*cos({2*twopi*f0}*time)
Bload_sin2 load_sin2 0 v=(v(rf_out)-v(vss))*sin({2*twopi*f0}*time)
Bsupply supply_power 0 v=-v(vdd1)*i(vdd1)
Bgate gate_power 0 v=-(v(main_gate)-v(vss))*i(vdrive)

.control
set num_threads=1
let period = 1/f0
let tstart = settle_periods*period
let tstop = (settle_periods + measure_periods)*period
let span = tstop - tstart
* output from two steps early, so that every measure interpolates at the window start
let tsave = tstart - 2*tstep
tran $&tstep $&tstop $&tsave $&tstep

* an aborted transient leaves the control block running on the points it reached
let last_time = 0
let last_time = time[length(time) - 1]
if tstop - last_time > tstep
  echo "error: the transient stopped at $&last_time s, short of its stop time $&tstop s"
  quit 1
end

let vds = v(main_drain) - v(vss)
let vgs = v(main_gate) - v(vss)
let vgd = v(main_gate) - v(main_drain)

* thick-oxide device: the switch, or the common-gate device over the thin switch
let hv_vds = vds
let hv_vgs = vgs
let hv_vgd = vgd
if cascode > 0.5
  * a let on a missing node does not stop ngspice, so the run stops here with a status
  let inner_nodes = 0
  let inner_nodes = length(v(xdut.mid)) * length(v(xdut.cg_gate))
  if inner_nodes eq 0
    echo "error: no data of xdut.mid or xdut.cg_gate, the cell lacks a node"
    quit 1
  end
  let mid = v(xdut.mid) - v(vss)
  let cg_gate = v(xdut.cg_gate) - v(vss)
  let hv_vds = vds - mid
  let hv_vgs = cg_gate - mid
  let hv_vgd = cg_gate - vds
  let lv_vgd = vgs - mid
  meas tran lv_vds_max max mid from=$&tstart to=$&tstop
  meas tran lv_vds_min min mid from=$&tstart to=$&tstop
  meas tran lv_vgd_max max lv_vgd from=$&tstart to=$&tstop
  meas tran lv_vgd_min min lv_vgd from=$&tstart to=$&tstop
  meas tran cg_gate_mean avg cg_gate from=$&tstart to=$&tstop
end

meas tran load_c integ v(load_cos) from=$&tstart to=$&tstop
meas tran load_s integ v(load_sin) from=$&tstart to=$&tstop
meas tran load_c2 integ v(load_cos2) from=$&tstart to=$&tstop
meas tran load_s2 integ v(load_sin2) from=$&tstart to=$&tstop
meas tran pdc avg v(supply_power) from=$&tstart to=$&tstop
meas tran pgate avg v(gate_power) from=$&tstart to=$&tstop
meas tran vds_max max vds from=$&tstart to=$&tstop
meas tran vgs_max max vgs from=$&tstart to=$&tstop
meas tran vgs_min min vgs from=$&tstart to=$&tstop
meas tran hv_vds_max max hv_vds from=$&tstart to=$&tstop
meas tran hv_vgs_max max hv_vgs from=$&tstart to=$&tstop
meas tran hv_vgs_min min hv_vgs from=$&tstart to=$&tstop
meas tran hv_vgd_max max hv_vgd from=$&tstart to=$&tstop
meas tran hv_vgd_min min hv_vgd from=$&tstart to=$&tstop
meas tran t_on when vgs=$&vth rise=1 td=$&tstart
meas tran t_off when vgs=$&vth fall=1 td=$&t_on
meas tran vds_on find vds at=$&t_on

let a1 = 2*sqrt(load_c^2 + load_s^2)/span
let a2 = 2*sqrt(load_c2^2 + load_s2^2)/span
let pout = a1^2/(2*rl)
let main_pout_dbm = 10*log10(pout/1e-3)
let main_de_pct = 100*pout/pdc
let main_pgate_mw = 1e3*pgate
let main_pae_pct = 100*(pout - pgate)/pdc
let main_hd2_dbc = 20*log10(a2/a1)
let main_vds_peak_v = vds_max
let main_vds_turnon_v = vds_on
let main_duty_pct = 100*(t_off - t_on)/period
let main_hv_vds_v = hv_vds_max
let main_hv_vgs_v = hv_vgs_max
if -hv_vgs_min > hv_vgs_max
  let main_hv_vgs_v = -hv_vgs_min
end
let main_hv_vgd_v = hv_vgd_max
if -hv_vgd_min > hv_vgd_max
  let main_hv_vgd_v = -hv_vgd_min
end
let main_pdc_mw = 1e3*pdc

echo "main_pout_dbm = $&main_pout_dbm"
echo "main_de_pct = $&main_de_pct"
echo "main_pgate_mw = $&main_pgate_mw"
echo "main_pae_pct = $&main_pae_pct"
echo "main_pdc_mw = $&main_pdc_mw"
echo "main_hd2_dbc = $&main_hd2_dbc"
echo "main_vds_peak_v = $&main_vds_peak_v"
echo "main_vds_turnon_v = $&main_vds_turnon_v"
echo "main_duty_pct = $&main_duty_pct"
echo "main_hv_vds_v = $&main_hv_vds_v"
echo "main_hv_vgs_v = $&main_hv_vgs_v"
echo "main_hv_vgd_v = $&main_hv_vgd_v"

* thin-oxide switch under the common-gate device, largest of |V_DS|, |V_GS| and |V_GD|
if cascode > 0.5
  let main_lv_stress_v = lv_vds_max
  if -lv_vds_min > main_lv_stress_v
    let main_lv_stress_v = -lv_vds_min
  end
  if vgs_max > main_lv_stress_v
    let main_lv_stress_v = vgs_max
  end
  if -vgs_min > main_lv_stress_v
    let main_lv_stress_v = -vgs_min
  end
  if lv_vgd_max > main_lv_stress_v
    let main_lv_stress_v = lv_vgd_max
  end
  if -lv_vgd_min > main_lv_stress_v
    let main_lv_stress_v = -lv_vgd_min
  end
  echo "main_lv_stress_v = $&main_lv_stress_v"

  * common-gate node off VBC
  let main_cg_settle_mv = 1e3*(cg_gate_mean - vbc)
  echo "main_cg_settle_mv = $&main_cg_settle_mv"
  write main_stack.raw v(xdut.mid) v(xdut.cg_gate) v(main_gate) v(main_drain) v(vss)
end

* window and load for the post script
echo "main_f0_hz = $&f0"
echo "main_window_start_s = $&tstart"
echo "main_window_stop_s = $&tstop"
echo "main_load_ohm = $&rl"
write main.raw v(rf_out) v(vss) v(vdd1) i(vdd1) v(main_gate) i(vdrive) v(main_drain)
.endc
.end
