pa2g45 main stage am-am, supply stepped with the drive unchanged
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
* 5 settling periods from the operating point and a 4 ps step keep the extracted
* cell within the ci budget (doc/runtime.md)
.param settle_periods=5 measure_periods=10 tstep=4p
.options klu
.csparam f0={f0} rl={rl} vdd={vdd} cascode={cascode} vbc={vbc} settle_periods={settle_periods} measure_periods={measure_periods} tstep={tstep}

Vdd1 vdd1 0 dc {vdd}

* driver stand-in, as in the main bench
Vdrive main_gate drive_h2 dc {vb1} sin({vb1} {drive_a/2} {f0})
Vdrive_h2 drive_h2 vss dc 0 sin(0 {drive_a*2/(1.5*twopi)} {2*f0} 0 0 -90)

* fundamental at the load
Bload_cos load_cos 0 v=(v(rf_out)-v(vss))*cos({twopi*f0}*time)
Bload_sin load_sin 0 v=(v(rf_out)-v(vss))*sin({twopi*f0}*time)

.control
set num_threads=1
let period = 1/f0
let tstart = settle_periods*period
let tstop = (settle_periods + measure_periods)*period
let span = tstop - tstart

* supply over nominal, the last one is the feedthrough
let levels = vector(5)
let levels[0] = 1.0
let levels[1] = 0.562
let levels[2] = 0.316
let levels[3] = 0.178
let levels[4] = 0
let pouts = vector(5)
let settles = vector(5)
set appendwrite

let k = 0
while k < 5
  let supply = vdd*levels[k]
  alter vdd1 dc = $&supply
  tran $&tstep $&tstop $&tstart $&tstep
  let last_time = 0
  let last_time = time[length(time) - 1]
  if tstop - last_time > tstep
    echo "error: the transient at VDD1 = $&supply V stopped at $&last_time s, short of its stop time $&tstop s"
    quit 1
  end
  write main_amam.raw v(rf_out) v(vss) v(main_drain) v(main_gate) i(vdd1)
  meas tran load_c integ v(load_cos) from=$&tstart to=$&tstop
  meas tran load_s integ v(load_sin) from=$&tstart to=$&tstop
  let a1 = 2*sqrt(load_c^2 + load_s^2)/span
  let const.pouts[k] = 10*log10(a1^2/(2*rl)/1e-3)
  if cascode > 0.5
    * a let on a missing node does not stop ngspice, so the run stops here with a status
    let inner_nodes = 0
    let inner_nodes = length(v(xdut.cg_gate))
    if inner_nodes eq 0
      echo "error: no data of xdut.cg_gate, the cell lacks the node"
      quit 1
    end
    let cg_gate = v(xdut.cg_gate) - v(vss)
    meas tran cg_gate_mean avg cg_gate from=$&tstart to=$&tstop
    let const.settles[k] = 1e3*(cg_gate_mean - vbc)
  end
  destroy
  setplot const
  let k = k + 1
end

* largest deviation from 20 log10 of the supply ratio
let main_amam_err_db = 0
let k = 1
while k < 4
  let error = abs(pouts[k] - pouts[0] - 20*log10(levels[k]))
  if error > main_amam_err_db
    let main_amam_err_db = error
  end
  let k = k + 1
end
let main_feedthrough_dbm = pouts[4]
let pout_full = pouts[0]
let pout_562 = pouts[1]
let pout_316 = pouts[2]
let pout_178 = pouts[3]
echo "main_amam_pout_full_dbm = $&pout_full"
echo "main_amam_pout_562_dbm = $&pout_562"
echo "main_amam_pout_316_dbm = $&pout_316"
echo "main_amam_pout_178_dbm = $&pout_178"
echo "main_amam_err_db = $&main_amam_err_db"
echo "main_feedthrough_dbm = $&main_feedthrough_dbm"

* common-gate node, the step furthest off VBC with its sign
if cascode > 0.5
  let main_amam_cg_settle_mv = settles[0]
  let k = 1
  while k < 5
    if abs(settles[k]) > abs(main_amam_cg_settle_mv)
      let main_amam_cg_settle_mv = settles[k]
    end
    let k = k + 1
  end
  echo "main_amam_cg_settle_mv = $&main_amam_cg_settle_mv"
end
.endc
.end
