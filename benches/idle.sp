pa2g45 main stage idle with the rf off, gate kick from the operating point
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
.param tkick=4n tstop=29n
* default solver: on the extracted cascode at tt a KLU run took 13 minutes of wall
* time beside other runs, and the default solver 235 s of core time (doc/runtime.md)
.csparam tkick={tkick} tstop={tstop}

* supplies and bias at full value from the operating point, so the kick is the
* only disturbance
Vdd1 vdd1 0 dc {vdd}
Vb1 bias 0 dc {vb1}

* gate bias path through L4
Xgate bias main_gate gate_branch

* kick
Ikick vss main_gate dc 0 pulse(0 1m {tkick} 10p 10p 50p 1)

.control
set num_threads=1
tran 20p $&tstop 0 20p

* an aborted transient leaves the control block running on the points it reached
let last_time = 0
let last_time = time[length(time) - 1]
if tstop - last_time > 20p
  echo "error: the transient stopped at $&last_time s, short of its stop time $&tstop s"
  quit 1
end

write idle.raw v(main_gate) v(vss) v(main_drain) i(vdd1)

let gate = v(main_gate) - v(vss)
let supply_current = -i(vdd1)

* gate ringing with its linear drift taken out, just after the kick and late
* every mean comes from the same meas quadrature, so its end errors cancel in the fit
let early_from = tkick + 1n
let early_to = tkick + 3n
let early_time = time - (early_from + early_to)/2
let early_product = gate*early_time
let early_square = early_time*early_time
meas tran early_gate avg gate from=$&early_from to=$&early_to
meas tran early_time_mean avg early_time from=$&early_from to=$&early_to
meas tran early_product_mean avg early_product from=$&early_from to=$&early_to
meas tran early_square_mean avg early_square from=$&early_from to=$&early_to
let early_slope = (early_product_mean - early_gate*early_time_mean)/(early_square_mean - early_time_mean^2)
let early_residual = gate - early_slope*early_time
meas tran early_pp pp early_residual from=$&early_from to=$&early_to

let late_from = tkick + 20n
let late_to = tkick + 25n
let late_time = time - (late_from + late_to)/2
let late_product = gate*late_time
let late_square = late_time*late_time
meas tran late_gate avg gate from=$&late_from to=$&late_to
meas tran late_time_mean avg late_time from=$&late_from to=$&late_to
meas tran late_product_mean avg late_product from=$&late_from to=$&late_to
meas tran late_square_mean avg late_square from=$&late_from to=$&late_to
let late_slope = (late_product_mean - late_gate*late_time_mean)/(late_square_mean - late_time_mean^2)
let late_residual = gate - late_slope*late_time
meas tran late_pp pp late_residual from=$&late_from to=$&late_to

let base_from = tkick - 3n
let base_to = tkick - 1n
meas tran idle_current avg supply_current from=$&base_from to=$&base_to
let idle_decay = late_pp/early_pp
let idle_current_ma = 1e3*idle_current
let idle_ringing_early_mv = 1e3*early_pp
let idle_ringing_late_mv = 1e3*late_pp
echo "idle_decay = $&idle_decay"
echo "idle_current_ma = $&idle_current_ma"
echo "idle_ringing_early_mv = $&idle_ringing_early_mv"
echo "idle_ringing_late_mv = $&idle_ringing_late_mv"
.endc
.end
