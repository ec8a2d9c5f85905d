idle stability of the pa2g45 main stage with rf off
.option seed=1 reltol=1e-4

* bench constants
* spice expressions here have no pi
.param f0=2.45e9 twopi=6.283185307179586 w0={twopi*f0}
.param lfeed=1.078n rfeed={w0*lfeed/79} cpad=1.21p
.param l2=1.213n r2=1.556 c2=0.870p c1=1.427p cblock=20p rl=50
.param l3=1n r3={w0*l3/79} c3={1/(pow(twopi*1.41*f0, 2)*l3)}
.param ccouple=3p rdriver=1k vdd2=1.2
.param tramp=20n tkick=30n tstop=55n ikick=1m vgate_f0=1.23
* the runner writes point.sp into the run folder, it comes last so that it
* can override any constant above
.include point.sp

.csparam f0={f0} l3={l3} r3={r3} c3={c3} ccouple={ccouple} rdriver={rdriver}
.csparam tkick={tkick} tstop={tstop} gate_l_set={gate_l} rseries={rseries} rgo_set={rgo}
.csparam rshunt={rshunt} vgate_f0={vgate_f0}

* supplies ramped from zero
Vdd1 feed 0 dc {vdd1} pwl(0 0 {tramp} {vdd1})
Vb1 bias 0 dc {vb1} pwl(0 0 {tramp} {vb1})
Vdd2 vdd2 0 dc {vdd2} pwl(0 0 {tramp} {vdd2})

* main switch
XM1 drain gate 0 0 sg13_hv_nmos w=1520u l=0.45u ng=304

* drain network
Cpad drain 0 {cpad}
Rfeed feed feed_l {rfeed}
Lfeed feed_l drain {lfeed}
L2 drain l2_r {l2}
R2 l2_r tank {r2}
C2 drain tank {c2}
C1 tank 0 {c1}
Cblock tank out {cblock}
Rload out 0 {rl}

* gate bias path
* L4 and R4 are placeholders, the control block sets them and adds rseries to R4
L4 gate l4_r 0.28n
R4 l4_r bias 0.1
Rshunt gate bias {rshunt}

* driver with rf off
Ccouple gate driver {ccouple}
Rdriver driver 0 {rdriver}
C3 driver 0 {c3}
L3 driver l3_r {l3}
R3 l3_r vdd2 {r3}

* gate kick and ac probe
Ikick 0 gate dc 0 ac 1 pulse(0 {ikick} {tkick} 10p 10p 50p 1)

* gate capacitance probe
Vprobe_g probe_g 0 dc {vb1} ac 1
Vprobe_d probe_d 0 dc {vdd1}
XM2 probe_d probe_g 0 0 sg13_hv_nmos w=1520u l=0.45u ng=304

.control
set num_threads=1
set rndseed=1

* gate resistance override
if rgo_set > 0
  altermod n.xm1.nsg13_hv_nmos rgo=$&rgo_set
  altermod n.xm2.nsg13_hv_nmos rgo=$&rgo_set
end

* gate capacitance at 2 f0
* taken from the reactance of the probe impedance, because the kit card puts its
* gate resistance in series and the susceptance would understate the capacitance
let f2 = 2*f0
ac lin 1 $&f2 $&f2
let w2 = 2*pi*f2
let zprobe = 1/(-vprobe_g#branch)
let cgg = -1/(w2*imag(zprobe))
let rgg = real(zprobe)

* l4 resonates the gate and the driver path at 2 f0
let ydriver = 1/rdriver + j(w2*c3) + 1/(r3 + j(w2*l3))
let ypath = 1/(1/j(w2*ccouple) + 1/ydriver)
let cdriver = imag(ypath)/w2
let gate_l = gate_l_set
if gate_l_set <= 0
  let gate_l = 1/(w2*w2*(cgg + cdriver))
end
let gate_r = 2*pi*f0*gate_l/40 + rseries
alter l4 = gate_l
alter r4 = gate_r
echo "cgg_f = $&cgg"
echo "rgg_ohm = $&rgg"
echo "cdriver_f = $&cdriver"
echo "l4_h = $&gate_l"
echo "r4_ohm = $&gate_r"
set gate_r = $&gate_r

* gate path loss at f0 for the nominal drive swing, small-signal at idle bias
ac lin 1 $&f0 $&f0
let swing = vgate_f0/mag(v(gate))
let il4 = mag(v(l4_r) - v(bias))/$gate_r
let vshunt = mag(v(gate) - v(bias))
let damp_w = 0.5*(rseries*il4*il4 + vshunt*vshunt/rshunt)*swing*swing
let l4_loss_w = 0.5*($gate_r - rseries)*il4*il4*swing*swing
let rg_loss_w = 0.5*real(-vprobe_g#branch)*vgate_f0*vgate_f0
echo "damp_f0_w = $&damp_w"
echo "l4_loss_f0_w = $&l4_loss_w"
echo "rg_loss_f0_w = $&rg_loss_w"

* idle operating point
op
let id = -vdd1#branch
let gm = @n.xm1.nsg13_hv_nmos[gm]
let rg = @n.xm1.nsg13_hv_nmos[rg]
let vdrain = v(drain)
echo "id_a = $&id"
echo "gm_s = $&gm"
echo "rg_ohm = $&rg"
echo "vdrain_v = $&vdrain"

* gate impedance, ac current into the gate
ac lin 1101 0.5g 6g
let zr = real(v(gate))
let zi = imag(v(gate))
let fr = real(frequency)
let n = length(zr)
let re_min = zr[0]
let re_min_hz = fr[0]
let k = 1
while k < n
  if zr[k] < re_min
    let re_min = zr[k]
    let re_min_hz = fr[k]
  end
  let k = k + 1
end

* parallel-type crossings, reactance going from inductive to capacitive
let xings = 0
let xing_re = 1e30
let xing_hz = 0
let k = 1
while k < n
  if zi[k-1] > 0
    if zi[k] <= 0
      let xings = xings + 1
      let frac = zi[k-1]/(zi[k-1] - zi[k])
      let rx = zr[k-1] + frac*(zr[k] - zr[k-1])
      if rx < xing_re
        let xing_re = rx
        let xing_hz = fr[k-1] + frac*(fr[k] - fr[k-1])
      end
    end
  end
  let k = k + 1
end
echo "zgate_re_min_ohm = $&re_min"
echo "zgate_re_min_hz = $&re_min_hz"
echo "zgate_xings = $&xings"
echo "zgate_xing_re_ohm = $&xing_re"
echo "zgate_xing_hz = $&xing_hz"

* kick transient
* start from zero so the supply ramp is the start-up, ngspice would otherwise
* take the dc values for the initial point and step the supplies to zero
tran 5p $&tstop 0 5p uic
let base_from = tkick - 3n
let base_to = tkick - 1n
let early_from = tkick + 1n
let early_to = tkick + 3n
let mid_from = tkick + 5n
let mid_to = tkick + 7n
let late_from = tkick + 20n
let late_to = tkick + 25n
meas tran gate_pp_base_v pp v(gate) from=$&base_from to=$&base_to
meas tran gate_pp_early_v pp v(gate) from=$&early_from to=$&early_to
meas tran gate_pp_mid_v pp v(gate) from=$&mid_from to=$&mid_to
meas tran gate_pp_late_v pp v(gate) from=$&late_from to=$&late_to
meas tran drain_pp_base_v pp v(drain) from=$&base_from to=$&base_to
meas tran drain_pp_early_v pp v(drain) from=$&early_from to=$&early_to
meas tran drain_pp_mid_v pp v(drain) from=$&mid_from to=$&mid_to
meas tran drain_pp_late_v pp v(drain) from=$&late_from to=$&late_to
meas tran drain_max_v max v(drain) from=$&late_from to=$&late_to
let gate_ratio = gate_pp_late_v/gate_pp_early_v
let gate_ratio_mid = gate_pp_mid_v/gate_pp_early_v
let drain_ratio = drain_pp_late_v/drain_pp_early_v
let drain_ratio_mid = drain_pp_mid_v/drain_pp_early_v
echo "gate_ratio = $&gate_ratio"
echo "gate_ratio_mid = $&gate_ratio_mid"
echo "drain_ratio = $&drain_ratio"
echo "drain_ratio_mid = $&drain_ratio_mid"
echo "idle_done = 1"
.endc
.end
