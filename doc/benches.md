# Main-stage benches

The main-stage cell is judged by transient testbenches before the driver exists. Each bench instantiates the cell by name, takes the off-macro parts from `models/` and the design's values from `build/pa2g45/pa2g45_parts.spice`, which `talload netlist` writes from `templates/pa2g45_parts.spice`. The parts that belong on the macro but are not drawn yet (the C2, C1 and DC block banks) and the driver are ideal stand-ins. The banks are named `*_standin` in `benches/main_stage.cir`, and the driver's stand-in is the source pair `Vdrive` and `Vdrive_h2` in the main and AM-AM decks. signoff runs every bench on the rc-extracted cell at tt, slow_hot and fast_cold, and `signoff sim signoff/pa2g45.toml BENCH --schematic` runs it on the schematic.

| Bench | Deck | Prints |
|---|---|---|
| main | `benches/main.sp`, post script `benches/main_post.py` | main_pout_dbm, main_de_pct, main_pgate_mw, main_pae_pct, main_pdc_mw, main_hd2_dbc, main_vds_peak_v, main_vds_turnon_v, main_duty_pct, main_hv_vds_v, main_hv_vgs_v, main_hv_vgd_v; from the post script main_pout_fft_dbm, main_pae_int_pct, main_pdc_int_mw, main_pgate_int_mw, main_pout_fft_err_db, main_pae_int_err_pct |
| main, cascode only | `benches/main.sp` | main_lv_stress_v, main_cg_settle_mv |
| main_amam | `benches/main_amam.sp` | main_amam_err_db, main_feedthrough_dbm, main_amam_pout_full_dbm, main_amam_pout_562_dbm, main_amam_pout_316_dbm, main_amam_pout_178_dbm |
| main_amam, cascode only | `benches/main_amam.sp` | main_amam_cg_settle_mv |
| idle | `benches/idle.sp` | idle_decay, idle_current_ma, idle_ringing_early_mv, idle_ringing_late_mv |
| stack_cap (sweep only) | `benches/stack_cap.sp` | stack_cap_pf |

The benches instantiate the drawn cascode cell as `Xdut main_gate main_bias main_drain vss pa2g45_main`, with the parts of the committed point. The sweep (`doc/main_stage_sweep.md`) runs the same decks on the schematic of each point and puts the point's cell in that line's place, `Xdut main_gate main_drain vss pa2g45_switch` for a single switch. main_bias is held at VBC by `Vbias` in `benches/main_stage.cir`, which a single switch leaves unconnected. For the cascode the main bench also prints main_lv_stress_v, and its thick-oxide figures are those of the common-gate device (V_DS from main_drain to the inner node, V_GS and V_GD from its gate). The thin-oxide figure is the largest of |V_DS|, |V_GS| and |V_GD| of the switch. Each run writes its waveforms into its own run folder: `main.raw`, `main_stack.raw` (cascode only, the inner nodes), `main_amam.raw` (one plot per supply step) and `idle.raw`.

## Circuit

Node 0 is the board. The cell's vss reaches it through the downbond array, so the supply loop of the DC feed closes through the downbonds, while the load, the drive and the on-macro banks return to vss as the probes and the driver will. The feed and the downbonds carry the same current in opposite directions, so they are modelled as one coupled set: `talload::bondwire::loop` places the pads along the macro edge in the design's order (wire_order side, apart by wire_gap, or interleaved, at wire_pitch), couples every pair by Grover's mutual inductance with every feed-to-downbond term negative, and `talload netlist` writes the set as the subcircuit `supply_loop` in `pa2g45_parts.spice`. The feed length is fit so that the loop equals L. The subcircuit holds one branch for the feed and one for the downbonds, each with its group's own inductance plus the mutual inductance between the groups and its share of the loop R. This is exact while the loop current is the only current in both groups, as here, where nothing but the feed and the downbonds reaches the board. The per-wire form with a K line for every pair (`talload::bondwire::loop_lines`) stopped the AM-AM bench at its first time step on the extracted switch cell with KLU ("Timestep too small"), while the two branches run. `tests/models.test` compares the two forms in ngspice AC: the loop and the downbond voltage agree within 0.01 % in their imaginary parts, and the downbond branch's R within 2 mohm. The sweep's first three attempts keep the model they were run with (wire_order separate), a feed array and a downbond array with no coupling between them.

| Part | Between | Model | pa2g45 value |
|---|---|---|---|
| VDD1 | vdd1, 0 | ideal source at `{vdd}` | 1.0 V, 1.1 V for the stress rows |
| DC feed and downbonds | vdd1, main_drain and vss, 0 | `supply_loop`, one coupled set in the design's placement, the feed length fit to L | eight feed wires of 0.5 mm 0.3 mm apart from eight downbonds of 0.5 mm at 0.1 mm pitch, loop 0.2182 nH and 0.026 ohm (point 4.3614) |
| L2 | main_drain, tank | `inductor_q`, Q 12 at f0, self-resonance 4 f0 | 0.703 nH |
| C2 bank | main_drain, tank | stand-in, C2 of eq. (5) less the L2 self-capacitance | 1.125 pF |
| C1 bank | tank, vss | stand-in, eq. (3) | 3.678 pF (0.9 of eq. (3)) |
| DC block | tank, rf_out | stand-in | 20 pF (design key c_block) |
| load | rf_out, vss | 50 ohm | |
| drive (main, main_amam) | main_gate, vss | `Vdrive` and `Vdrive_h2` in series | VB1 0.35 V, peak 1.5 V |
| L4 branch (idle) | bias, main_gate | `gate_branch`, resonant with C_GG at 2 f0 | two wires of 0.369 mm, 0.231 nH against the thin-oxide C_GG |

The drive is the driver's stand-in, VB1 + A (sin(w t)/2 - 2 cos(2 w t)/(3 pi)), the first two harmonics of a half-wave rectified sine with its mean at VB1, where L4 holds it. Its peak is VB1 + 0.7122 A, so a 1.5 V peak at VB1 = 0.35 V needs A = 1.615 V.

The L4 branch takes the fewest wires (one to three, 0.3 to 3 mm at the design's pitch) that resonate the device step's C_GG at 2 f0. Where the inductance needed is below three 0.3 mm wires, the branch is one 0.3 mm wire in series with a capacitor that keeps the resonance, and 300 ohm across that capacitor carries VB1. The thin-oxide switch of point 4.3614 needs 0.231 nH, which two 0.369 mm wires give, so it has no series capacitor.

## Method

The main bench starts from the operating point, runs 5 settling periods and measures the next 10, with `.options klu` and a 4 ps step. The transient writes from two steps before the window, so that the integrals begin at the window start (`meas avg` takes the samples inside the window over their own span). Pout is the fundamental of the load voltage, from the integrals of v cos(w t) and v sin(w t) over the measured periods. P_DC and the gate drive power are the means of -v i of VDD1 and of the drive. PAE is (Pout - P_gate) / P_DC and the drain efficiency Pout / P_DC. HD2 comes from the same integrals at 2 f0. Peaks are taken over the measured periods on the simulator's samples. The duty is the time per period that V_GS stays above the thick-oxide threshold of the device step at tt (0.589 V, I_D = 100 nA W/L at V_DS = VDD1), and main_vds_turnon_v is V_DS where V_GS first rises through that threshold.

The AM-AM bench runs the same circuit five times with VDD1 at 1.0, 0.562, 0.316, 0.178 and 0 times `{vdd}`, the drive unchanged. main_amam_err_db is the largest |Pout - Pout(nominal) - 20 log10(VDD1/nominal)| over the three reduced supplies, so an error that peaks between the steps is not seen. main_feedthrough_dbm is Pout at VDD1 = 0.

The gate of the common-gate device (xdut.cg_gate) sits on its capacitor bank behind the rhigh feed from main_bias. The operating point starts the node at VBC. Under RF its mean moves off VBC and only the feed brings it back, because in the steady state no mean current flows in the feed. main_cg_settle_mv is the mean of the node over the measured periods less VBC, in mV and signed. main_amam_cg_settle_mv is the same figure at each of the five supply steps, and the step with the largest magnitude is printed with its sign. A figure far from zero means that the node is still settling and the other figures of the run are not those of the steady state. On a cascode cell without the node xdut.cg_gate both benches stop with exit status 1 and print no figure, and the main bench does the same without xdut.mid.

Every transient of the three benches is followed by a check of its end. ngspice in batch mode goes on with the control block after it aborts a transient (for example on "timestep too small"), and `meas` then reads the points it reached without an error. A bench whose last time point lies more than one step (4 ps, 20 ps for idle) before the stop time therefore prints `error: the transient stopped at T s, short of its stop time T_STOP s` and stops with exit status 1 before it prints a figure. The main and idle benches have not written their raw files at that point. The AM-AM bench names the supply step in that line and checks each of its five transients.

The sweep's schematic of point 2.1181 at main_tt_1.0 read (run at commit 169f549, about 0.6 s of ngspice each):

| Gate capacitor | Feed | Feed time constant | main_cg_settle_mv |
|---|---|---|---|
| 20 C_GG (227.7 pF), point 2.1181 | 10 kohm | 5579 periods | -13.47 |
| 1 C_GG (11.39 pF), cgate_feed_r 10e3 | 10 kohm | 279 periods | -107.4 |
| 1 C_GG (11.39 pF) | 107.5 ohm | 3 periods | 2.886 |

The AM-AM bench on point 2.1181 at fast_cold read main_amam_cg_settle_mv -16.34 mV, at the full supply. The sweep therefore feeds the capacitor for a time constant of three periods at every ratio (`doc/main_stage.md`). On the committed point 4.3398 at main_tt_1.0 (`pytest tests/test_sweep_benches.py` on the tree of the commit that carries this table):

| Gate capacitor | Feed | Feed time constant | main_cg_settle_mv |
|---|---|---|---|
| 20 C_GG (324.2 pF), the committed point | 3.777 ohm | 3 periods | 0.89 |
| 20 C_GG (324.2 pF) | 10 kohm | 7944 periods | -8.38 |
| 1 C_GG (16.2 pF), cgate_feed_r 10e3 | 10 kohm | 397 periods | -98.2 |
| 1 C_GG (16.2 pF) | 75.53 ohm | 3 periods | 6.78 |

`tests/test_sweep_benches.py` holds the figure to 10 mV. The 1 C_GG point behind 10 kohm must exceed it, and the two points on the three-period feed must stay within it. The committed point behind 10 kohm is expected to exceed it, as point 2.1181 did, but reads -8.38 mV at tt, so that case is kept as a listed miss.

The idle bench starts from the operating point with VDD1, VB1 and VBC at their full values and the RF off, and injects 1 mA for 50 ps into the gate at 4 ns. The gate voltage is fitted with a straight line in each window (1 to 3 ns and 20 to 25 ns after the kick) and idle_decay is the peak-to-peak of the late residual over the early one. Every mean of the fit comes from the same `meas avg`, because a fit that mixed `meas` means with exact window centres left a 1.5 mV false residual at 50 ns. idle_current_ma is the VDD1 current 1 to 3 ns before the kick. The step is held to 20 ps, and the bench runs on ngspice's default solver: on the rc netlist at tt a KLU run took 13 minutes of wall time beside nine other runs, the default solver 235 s of core time, with idle_decay 2.9e-7 and 1.1e-7 and the same early ringing (4.564 mV). Until commit 4924f54 the bench ramped the supplies over 20 ns, kicked at 30 ns and held 5 ps.

The stack capacitance bench holds the switch gate at 0 V and main_bias at VBC, ramps the drain from 0 to 3.56 V (the design's vds_peak_ratio at VDD1 = 1.0 V) in 2 ns and prints the charge drawn over the ramp divided by 3.56 V. The ramp is slow against the devices and fast against the gate feed of the common-gate device, so its gate sits on its capacitor as it does at f0. The sweep runs it on the cell without its padding, and the point's stack capacitance must stay below C_DS. For the single switch the sweep takes the device step's charge-averaged Coss instead. `tests/sweep.test` runs the bench on ideal 5 pF and 10 pF capacitors in place of the cell and reads 5.00 and 10.00 pF.

## Independent checks

`benches/main_post.py` runs after each main run. It reads `main.raw` of the run folder with spicelib's RawRead, takes the FFT of the load voltage over the measured window (64 points per period) for Pout, and integrates the supply power and the drive power separately by the trapezoid rule for PAE. P_DC is the window mean of -v(vdd1) i(vdd1) and not the product of the mean voltage and the mean current, because the two differ once the VDD1 node carries ripple. The rows main_pout_fft_err (0.2 dB) and main_pae_int_err (1 % point) hold the differences from the bench's own figures at every corner. The window edges fall between samples, where both integrals take interpolated values. `tests/test_main_post.py` holds P_DC within 0.01 mW of the hand value on a supply current that ramps across a window starting a tenth of a sample after one, and a copy of the script with the two edges swapped (`tests/cases/post/edges_reversed.patch`) misses it by 0.75 mW.

`tests/test_benches.py` runs the main and AM-AM benches by hand on the schematic at tt and compares every other kind of figure with a second calculation: Pout, P_DC, the gate power, the drain efficiency and PAE from the raw file (the efficiencies within 0.02 points), the peaks and HD2 from the raw file, the duty from the drive waveform by hand, the turn-on voltage by interpolation, the AM-AM error from the printed steps, and the worst-step choice of the AM-AM error on set values with the worst step at each of the three reduced supplies in both orders of the other two, a case just past and just inside the limit at each step, and two copies of the error block that keep only the first or the last step, which those cases must catch. A copy of the main bench with 50 in place of 100 in main_de_pct (`tests/cases/benches/main_de_half.patch`) must fail the efficiency comparison on main_de_pct alone. The idle measurement runs on a synthetic damped ring with a linear drift and is compared with a numpy fit, once inside and once past the 0.1 limit, and the idle bench on the schematic fails with VB1 raised to 1.1 V, where the stage has gm.

The settling figures are checked on stand-in cascode cells from `tests/cases/benches/`, which take the place of the cascode cell, with the built parts. The stand-in's common-gate node is VBC plus a set offset and a 1 V sine at f0, and the offset follows VDD1 in steps, so each supply step of the AM-AM bench has its own. The main bench must read +23.0 and -23.0 mV within 0.05 mV, and offsets 0.1 mV either side of 10 mV must fall on their own sides. The AM-AM bench must print the step with the largest magnitude, with that step first, later, at VDD1 = 0 and negative against a positive runner-up. Copies of the pick block that compare signed values or keep only the last step must miss at least one case. A stand-in without the node and a parts file without vbc must make both benches fail, and a stand-in switch cell with the parts at cascode=0 must print neither figure. `tests/test_sweep_benches.py` also compares main_cg_settle_mv with the mean of the node in `main_stack.raw`.

The end check runs on a stand-in cascode cell (`cascode_stops.spice`) that has no solution after a set time while VDD1 is at a set value, so ngspice aborts the transient there. The main and idle benches must fail with the error line when the transient stops half way and when it stops 1.5 steps before its end, and the AM-AM bench must fail at each of its five supply steps. A transient that stops half a step before its end passes the check, and ngspice itself then exits with status 1. An operating point without a solution leaves no time point and must fail at 0 s, and the same stand-in run to its end must pass on all three benches.

## Settling and step

The benches on the rc netlist of the cascode would not fit the CI budget at the step and settling of the switch cell (1 ps, 15 settling periods, idle ramped over 20 ns). From commit 4924f54 the main and AM-AM benches use a 4 ps step and 5 settling periods from the operating point (10 for the main bench from issue 19), and the idle bench starts at full bias with the kick at 4 ns and a 20 ps step. `decks/study/bench_runtime.sh` (`make study-runtime` after a signoff run) runs both forms at tt on signoff's decks and gives their figures and core time (`doc/runtime.md`). On the schematic of point 4.3398 the short form moved Pout by -0.008 dB, PAE by -0.05 point, the peak V_DS by 0.2 mV and AM-AM by -0.019 dB (0.3785 against 0.3973 dB).

The settling figures move more. The common-gate node's feed has a time constant of three periods, so after 5 periods the node still carries part of its start, and the 4 ps step itself shifts the node's mean. On point 4.3398 main_cg_settle_mv read -1.17 mV against 0.89 mV with 15 periods at 1 ps, and main_amam_cg_settle_mv -1.07 against 1.41 mV. On the rc netlist of point 4.3614 at tt, 5, 10 and 25 periods at 4 ps read -1.61, -0.54 and -0.01 mV, against 1.14 mV at 15 periods and 1 ps (`doc/runtime.md`), so the main bench takes 10 periods and the 1.15 mV that remains at 4 ps is the step's. The 1 C_GG case of `tests/test_sweep_benches.py`, settled within 10 mV after 15 periods, reads -10.07 mV after 10 and is kept as a listed miss.

`decks/study/main_settling.sh` runs the main bench on the schematic for ten consecutive 10-period windows at each corner and at VDD1 = 1.1, 1.0, 0.562, 0.316 and 0.178 V (run at commit ec80b31 on the switch cell at 1 ps): Pout of the first window lay 0.27 dB or more under the second, and from the second window on no window moved more than 0.003 dB. The script now runs at 4 ps and was not rerun on the cascode.

`decks/study/main_convergence.sh` ran the main bench at tt on the rc-extracted switch cell of commit 46fb4c9, one thread each:

| Solver | Step | Settling periods | Pout (dBm) | PAE (%) | Time (s) |
|---|---|---|---|---|---|
| KLU | 1 ps | 15 | 13.2540 | 5.296 | 74 |
| KLU | 1 ps | 25 | 13.2546 | 5.320 | 116 |
| KLU | 0.5 ps | 15 | 13.2552 | 5.293 | 146 |
| KLU | 0.25 ps | 15 | 13.2580 | 5.412 | 271 |
| Sparse 1.3 | 1 ps | 15 | 13.2540 | 5.296 | 174 |

## Ideal-switch check

The closed form is checked on its own, before any device loss enters, by a deck with lossless parts and an ideal switch. `talload netlist` writes it to `build/pa2g45/ideal.spice` from `templates/ideal.spice`, and `make ideal` runs it once in `build/pa2g45/ideal/` with one thread and then runs the check on its raw file.

| Part | Between | pa2g45 value |
|---|---|---|
| VDD1 | vdd1, 0 | 1.0 V |
| DC feed L | vdd1, drain | 1.078 nH |
| C_DS | drain, 0 | 1.963 pF |
| switch | drain, 0 | ngspice `sw` model, 10 mohm on, 1 Gohm off, threshold 0.5 V |
| L2 | drain, tank | 1.213 nH |
| C2 | drain, tank | 0.870 pF, the total of eq. (5) |
| C1 | tank, 0 | 1.427 pF |
| DC block | tank, rf_out | 1 nF |
| RL | rf_out, 0 | 50 ohm |

The control is a 0 to 1 V pulse at f0 with 1 fs edges, a quarter period late, whose width less one edge puts it above the threshold for exactly half of each period. The short edges place the threshold crossing between two samples less than 1 fs apart. The DC block is 1 nF rather than c_block, because the 3.2 ohm of 20 pF at f0 would retune the load. The deck starts from the operating point, settles for 20 periods at a 0.5 ps step and writes the next 10 periods (v(drain), v(control) and v(rf_out)) to `ideal.raw`. Nothing it prints is used.

`benches/ideal_check.py RAW NETWORK` reads the raw file with spicelib's RawRead and pout_design, vdd1, f0 and rl from `network.tcl`. It measures over the whole periods at the end of the raw. V_DS at turn-on is interpolated at each instant where the control rises through its mid level, and the largest magnitude is kept. Pout is the fundamental of the load voltage, from the integrals of v cos(w t) and v sin(w t) by the trapezoid rule. The check prints ideal_periods, ideal_vds_turnon_v, ideal_pout_w, ideal_pout_design_w and ideal_pout_err_pct, and exits non-zero on a miss of either limit:

| Figure | Limit |
|---|---|
| ideal_vds_turnon_v | \|V_DS\| below 5 % of VDD1 |
| ideal_pout_err_pct | \|Pout / Pout_design - 1\| below 3 % |

It also fails when the raw file or `network.tcl` is missing or cannot be read, when the raw holds fewer points than its header declares, lacks a vector, covers less than a whole period or has a control that never rises, and when a network key is missing or is not a positive number.

At commit b4bbd86 the closed form passes at 50 % duty:

| Figure | Value |
|---|---|
| ideal_vds_turnon_v | -0.0155 V (1.5 % of VDD1) |
| ideal_pout_w | 0.05962 W |
| ideal_pout_design_w | 0.06021 W |
| ideal_pout_err_pct | -0.99 % |

`tests/test_ideal.py` runs the built deck and requires a pass. The same deck with C_DS doubled fails on V_DS at turn-on (1.60 V), and a copy of the project with the eq4_four_pi patch, rebuilt through size, device and netlist, fails on both figures (-2.18 V and -26 %). Synthetic raws from `tests/cases/ideal/synthetic.sp` place V_DS at turn-on 1 mV either side of the 5 % limit (60 mV at VDD1 = 1.2 V) in both signs, and Pout 0.1 % either side of the 3 % limit in both senses. A 1.5 V fundamental with an offset and a second harmonic into 50 ohm must read 22.5 mW within 0.1 %, and a drain that is 2 V higher at the turn-off edge than at the turn-on edge must read the turn-on value. Missing, garbled and truncated raws (binary and ascii), a missing vector, less than a period and a missing or garbled network key must all fail.

The settling count comes from `decks/study/ideal_settling.sh` (`make study-ideal-settling`), which runs the deck for eight consecutive 10-period windows. The first window reads Pout 12.5 % low and V_DS at turn-on 1.0 V, while from the second window on Pout moves by at most 0.0012 % and V_DS by at most 0.5 mV from one window to the next (run at commit b4bbd86). Ten periods therefore settle the deck, and 20 are used. A 0.1 ps step in place of 0.5 ps moves Pout by 0.002 % and V_DS by 0.02 mV.
