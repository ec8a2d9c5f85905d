# Main stage

The main stage switches the class-E drain of `pa2g45` at 2.45 GHz from VDD1 = 1.0 V into the load network of eqs. (1) to (5). Until the driver exists it is judged on its own, on the rc-extracted cell, by the main, main_amam and idle testbenches (`doc/benches.md`) with the driver's ideal two-harmonic stand-in. The rows below are the project's own. They carry the sweep's bounds, and the rows of the specification then hold the whole macro.

| Row | Figure | Bound | Condition |
|---|---|---|---|
| main_pout | main.main_pout_dbm | at least 15.5 dBm | every corner, VDD1 = 1.0 V |
| main_pae | main.main_pae_pct | at least 35 % | every corner, gate drive power counted |
| main_amam | main_amam.main_amam_err_db | at most 0.7 dB | every corner |
| main_vds_peak, main_hv_vds | main.main_vds_peak_v, main.main_hv_vds_v | at most 3.45 V | every corner, VDD1 = 1.1 V |
| main_hv_vgs | main.main_hv_vgs_v | at most 3.1 V | every corner, VDD1 = 1.1 V |
| main_hv_vgd | main.main_hv_vgd_v | at most 3.3 V | every corner, VDD1 = 1.1 V |
| main_lv_stress | main.main_lv_stress_v | at most 1.5 V | every corner, VDD1 = 1.1 V |
| main_cg_settle, main_amam_cg_settle | main.main_cg_settle_mv, main_amam.main_amam_cg_settle_mv | within 10 mV either side | every corner, the main bench at VDD1 = 1.0 and 1.1 V |
| idle_decay | idle.idle_decay | at most 0.1 | every corner, VDD1 = 1.0 and 1.1 V |
| main_pout_fft_err, main_pae_int_err | from `benches/main_post.py` | at most 0.2 dB, 1 % point | every corner |

The main stage is chosen from a record of four attempts: the single thick-oxide switch, the cascode with R_E, widths, drive and biases swept, the cascode with a finite gate capacitor on its common-gate device, and the cascode with the DC feed and the downbonds as one coupled set of up to eight wires each. `make sweep` runs all four on the schematic (`doc/main_stage_sweep.md`, written by the sweep) and commits the chosen point as `designs/pa2g45.point.tcl`. CI draws the chosen cascode as `pa2g45_main` (`doc/main_cell.md`), and the rows above measure its rc netlist. A row that the cell misses stays in `signoff/pending` with the figure seen. The switch cell of attempt 1 is no longer drawn, and its figures below are the record.

## The sweep

Each point is a topology with R_E (so Pout_design = 1.365 VDD1^2 / R_E), the placement of its feed and downbond wires, the Ron of each device as a fraction of R_E at ss (whole groups of 16 fingers), the drive peak, VB1, VBC, the common-gate device's gate capacitor as a multiple of its C_GG, the padding as a share of C_DS and C1 as a share of eq. (3). The Ron fractions use the device step's Ron x W at ss, for the thick-oxide device at the design file's VBC of 1.8 V, so they set the widths and not the Ron at a point's own VBC. The benches are those of signoff, run on the point's schematic at the kit's corner sections, one thread a run, in stages: every point at tt, the best at slow_hot and fast_cold and at fast_cold and 1.1 V, and the finalists through the other 1.1 V runs, AM-AM at every corner and idle at every corner at 1.0 and 1.1 V. Each bound is that of its main row above and is judged at every corner at which signoff judges the row: Pout, PAE and AM-AM at every corner at 1.0 V, the peak V_DS and the stress figures at every corner at 1.1 V, and idle at every corner at both supplies, the common-gate node within 10 mV of VBC in every main and AM-AM run of a cascode, plus VB1 below the tt threshold and a stack capacitance below C_DS (`doc/benches.md`). A point is judged over every run of the stages it reached, so a failure at tt in the first stage still counts at the last. The point with the highest worst-corner PAE that meets every bound is chosen, unless its thin-oxide stress sits on the 1.5 V bound (within 5 mV). Such a point is chosen only where no point below the bound meets every bound, and the record says which. When no point meets every bound, the point with the fewest failed bounds is chosen, ties broken by worst-corner PAE. The chosen point is then run once more at slow_hot, and through the AM-AM bench at slow_hot and fast_cold, with every wire of its set 10 % longer. Those figures are reported and gate nothing.

The common-gate capacitor is fed from main_bias through rhigh sized for a time constant of three periods (3.78 ohm for the 324 pF of the chosen point, 19 times the capacitor's impedance at f0), which settled the node within the 15 settling periods that the benches had then. The feed of attempts 2 and 3 was 10 kohm, which the grid of those attempts still states. Behind 10 kohm the node of point 2.1181 sat 13.5 mV under VBC at tt.

The committed run (`make sweep SWEEP_WORKERS=6` on a clean clone of commit 28d1417) made 19203 ngspice runs of the 19500 allowed in the Makefile, on 6 workers, in 25.0 minutes and 1.66 core-hours, with one or two other ngspice runs on the machine. Its main bench settles for 10 periods, and it chose the same point 4.3614 as the run before it (`make sweep SWEEP_WORKERS=6` on a clean clone of 5e602fb, 5 settling periods, 19203 runs in 19.4 minutes and 1.28 core-hours). Its record `doc/main_stage_sweep.md` holds the chosen point, the best point of each attempt, the count of points by first failed bound and the twenty best points of each attempt, and `make sweep` writes the table of every point to `build/pa2g45/sweep/points.md`. The run on 5e602fb was the first run with the MIM bound (the cell's gate capacitor and padding within 0.12 mm2, `doc/main_cell.md`) and with the benches at a 4 ps step and 5 settling periods (`doc/benches.md`), so its figures differ a little from the run before it (`make sweep SWEEP_WORKERS=6` on a clean clone of 8b60242, 1 ps and 15 periods, 2.43 core-hours), which chose point 4.3398. The run on 8b60242 reran attempts 1 to 3 with their own feed model and wrote the same figures for every run of theirs as the run before it (`make sweep SWEEP_WORKERS=5` on a clean clone of commit 22c4831, 6672 runs, 1.08 core-hours). The settling bound, new in the run on 8b60242, fails every finalist of attempts 2 and 3, so their finalists and best points differ from that run's, as the sections below say. The figures of attempts 1 to 3 below come from the run on 22c4831 unless a section names another. An earlier run of the same grid (6619 runs, 0.77 core-hours) judged Pout and PAE at slow_hot only, the peak V_DS at fast_cold only and AM-AM at tt and slow_hot only, and chose point 2.1113 as meeting every bound but Pout. AM-AM at fast_cold, which that run never simulated, gives 0.876 dB on that point, so its choice does not stand.

The DC feed sets a floor on R_E that the plan's search did not have. In attempts 1 to 3 the feed is one to three bond wires of 0.3 mm or more, and the downbond array (three 0.3 mm wires, 0.138 nH) is in series with it, with no coupling between the two arrays, so L cannot fall below 0.276 nH, which is R_E = 5.8 ohm. The sweep refuses R_E below that with the feed wire named. In attempt 4 the feed and the downbonds are one coupled set (`doc/benches.md`), and R_E follows the loop of its placement (R_E loop, every wire of the downbonds' length).

## Attempt 1: single thick-oxide switch

The cell is `pa2g45_switch` (`doc/switch_cell.md`): 400 sg13_hv_nmos fingers of 5 um at L = 0.45 um in 25 groups, 2000 um in all, with 0.976 pF of MIM padding, for the network sized at Pout_design = 60.2 mW (R_E 22.67 ohm, loss_db 2.8). The drive has VB1 = 0.5 V, below the 0.589 V threshold, and a 2.8 V peak, so the gate swings down to -0.66 V.

The figures come from `signoff run signoff/pa2g45.toml` on commit 6267a66 (rc-extracted cell, the gate straps of 6716f8d included):

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Pout (dBm) | 13.11 | 12.66 | 13.60 |
| PAE (%) | 37.99 | 35.26 | 40.82 |
| drain efficiency (%) | 62.35 | 61.79 | 63.13 |
| gate drive power (mW) | 8.00 | 7.92 | 8.10 |
| VDD1 power (mW) | 32.83 | 29.84 | 36.28 |
| HD2 at the load (dBc) | -38.6 | -38.9 | -38.4 |
| duty above threshold (%) | 38.1 | 38.1 | 38.1 |
| V_DS at turn-on (V) | 0.84 | 0.79 | 0.91 |
| AM-AM error (dB) | 4.06 | 4.75 | 3.37 |
| Pout at VDD1 = 0 (dBm) | 0.30 | 0.84 | -0.28 |
| peak V_DS at 1.1 V (V) | 3.03 | 2.87 | 3.21 |
| largest V_GS at 1.1 V (V) | 2.80 | 2.80 | 2.80 |
| largest V_GD at 1.1 V (V) | 3.62 | 3.45 | 3.81 |
| idle decay at 1.0 / 1.1 V | 1.2e-8 / 1.2e-8 | 1.0e-8 / 1.0e-8 | 1.1e-8 / 9.3e-9 |

The FFT and integrated cross-checks agree with the bench within 0.0004 dB and 0.015 % point at every corner.

| Row | Result | Worst figure |
|---|---|---|
| main_pout | missed | 12.66 dBm at slow_hot, 2.84 dB short |
| main_pae | met | 35.26 % at slow_hot |
| main_amam | missed | 4.75 dB at slow_hot |
| main_vds_peak, main_hv_vds | met | 3.21 V at fast_cold |
| main_hv_vgs | met | 2.80 V |
| main_hv_vgd | missed | 3.81 V at fast_cold |
| main_lv_stress | no figure | the cell has no thin-oxide device |
| idle_decay | met | 1.2e-8 |

The single switch fails the bounds that the plan expected. The drive reaches the load through C_GD (the device's and 132 fF of gate-to-drain wiring), so the output at VDD1 = 0 lies only 12.8 dB under full power at tt and AM-AM misses by 2.7 to 4.0 dB. The gate's mean is held at VB1, so the gate sits near -0.66 V while the drain peaks and V_GD passes 3.3 V at every corner at 1.1 V. Pout is short at every corner: the conduction angle of 38 % and the switch losses leave 13.1 dBm at tt of a 17.8 dBm lossless design. With VB1 below threshold the idle stage carries 37 to 60 uA and its ringing dies out.

The benches now close the DC feed through the feed and downbond set of the design file, one 0.991 mm feed wire 1.0 mm apart from three 0.3 mm downbonds (`doc/benches.md`), in place of the two uncoupled arrays of the table above. `signoff run` on the tree of commit f273c34 gives 13.10, 12.65 and 13.59 dBm, 37.86, 35.12 and 40.69 % PAE and 4.06, 4.75 and 3.38 dB of AM-AM error at tt, slow_hot and fast_cold, a peak V_DS of 3.21 V and V_GD of 3.81 V at fast_cold and 1.1 V. With the feed pad beside the downbonds instead (wire_order side, every pair of wires coupled in the netlist), `make test` on the tree of commit a9b1098 gave 34.71 % at slow_hot, under the 35 % row. On the schematic at slow_hot the placements give 39.81 % (side), 40.17 % (1.0 mm apart) and 40.28 % (uncoupled arrays), so the design file states the chosen point's order, 1.0 mm apart.

`signoff sim signoff/pa2g45.toml BENCH --schematic` on the same commit gives the schematic's figures. The worst values are 12.72 dBm of Pout and 40.28 % PAE at slow_hot, 5.53 dB of AM-AM error at slow_hot and 3.88 V of V_GD at fast_cold. The layout therefore costs 0.07 dB of Pout and 5 points of PAE, most of it in the gate drive.

Before the gate straps of 6716f8d the extracted gate had 2.24 ohm at f0 against 0.32 ohm in the schematic, and the gate drive took 19.4 mW against 6.3 mW, so the extracted PAE at tt was 5.3 % (`decks/study/main_convergence.sh` on commit 46fb4c9, `doc/benches.md`). The straps bring the extracted gate to 0.62 ohm. The cascode will draw its thin-oxide gate with the same straps.

The sweep runs the single switch on the schematic as its attempt 1, with the drawn cell as a listed point (1.001) and a grid of R_E 22.67 and 11.3 ohm, Ron fractions 0.05 and 0.1, drive peaks 2.5 and 2.8 V and C1 at 0.8 and 1.0 of eq. (3). The drawn point gives 12.72 dBm and 40.28 % at slow_hot, AM-AM errors of 4.79 and 5.53 dB and V_GD up to 3.88 V at fast_cold and 1.1 V, the same as `signoff sim` on the schematic. The best single point (1.002, 2.5 V peak, C1 at 0.8) has 47.47 % worst-corner PAE and 12.38 dBm at slow_hot and still fails Pout, AM-AM (5.19 dB) and V_GD (3.84 V). At R_E = 11.3 ohm (point 1.011, 800 fingers) Pout reaches 15.01 dBm at slow_hot, and AM-AM (5.24 dB) and V_GD (3.78 V) still fail. Neither lever of the single switch moves the gate oxide or the feedthrough, as the plan expected.

## Reproduction of the plan's cascode point

The plan's search found 2000 thin-oxide fingers and 1500 thick-oxide fingers, VBC 1.8 V behind 76.5 pF, VB1 0.4 V, a 1.4 V peak, R_E 4.5 ohm, 4.1 pF of padding and C1 at 0.8, with 15.96 dBm and 35.3 % at slow_hot. The sweep runs it as two listed points of attempt 2:

| Point | Change | Result |
|---|---|---|
| 2.001 | the plan's values | refused: L of 0.214 nH less the downbonds needs a 0.076 nH feed wire, below three 0.3 mm wires |
| 2.002 | R_E 5.8 ohm, the same 2000 thin fingers, 1504 thick fingers (the nearest whole groups), 76.5 pF and 4.09 pF | 15.83 dBm and 38.67 % at slow_hot, 16.37 dBm and 42.48 % at tt |

Point 2.002 fails three bounds: VB1 0.4 V is above the project's thin-oxide threshold at tt (0.373 V at 100 nA W/L), AM-AM reaches 0.93 dB at tt and 1.06 dB at fast_cold, and the stack holds 10.07 pF against 7.67 pF of C_DS. The project's figures differ from the plan's in three ways. R_E cannot go below 5.8 ohm. At the higher R_E, Pout at slow_hot comes out 0.13 dB lower and PAE 3.4 points higher. The AM-AM error at tt is 0.93 dB (at 0.562 V) against the plan's 0.78 dB. Every stress figure is inside its bound, as in the plan (thin oxide 1.4 V, thick-oxide V_GD 1.55 V).

## Attempt 2: cascode with R_E, widths, drive and biases swept

The grid crosses R_E 5.8 and 6.2 ohm, thin-oxide Ron fractions 0.03 to 0.045, thick-oxide fractions 0.075 to 0.105, peaks of 1.4, 1.45 and 1.48 V, VB1 0.3 and 0.35 V, VBC 1.5 to 1.7 V, padding at 0.6 and 0.8 of C_DS and C1 at 0.65 to 0.8 of eq. (3), with the gate capacitor at 20 C_GG as decoupling (2592 points), after the four listed points of the reproduction and of the frontier below. Its best point in the run on 22c4831, 2.1181, was the best of attempts 1 to 3:

| Variable | Value |
|---|---|
| R_E, Pout_design | 5.8 ohm, 235 mW |
| thin-oxide switch | 1568 sg13_lv_nmos fingers of 2 um at 0.13 um (Ron fraction 0.045 at ss) |
| common-gate device | 1248 sg13_hv_nmos fingers of 5 um at 0.45 um (Ron fraction 0.09 at ss, with the device step's Ron at VBC = 1.8 V) |
| VBC, gate capacitor | 1.6 V through 10 kohm, 227.7 pF (183 MIM units of 28.75 um) |
| drive | VB1 0.35 V, peak 1.48 V |
| padding, C1 | 4.61 pF (0.6 of C_DS), 2.33 pF (0.65 of eq. (3)) |

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Pout (dBm) | 15.55 | 14.93 | 16.06 |
| PAE (%) | 47.40 | 42.25 | 52.08 |
| drain efficiency (%) | 51.34 | 46.99 | 55.50 |
| gate drive power (mW) | 2.76 | 3.14 | 2.49 |
| duty above threshold (%) | 38.6 | 38.6 | 38.6 |
| V_DS at turn-on (V) | 0.54 | 0.53 | 0.56 |
| AM-AM error (dB) | 0.871 | 0.579 | 1.063 |
| peak V_DS at 1.1 V (V) | 2.79 | 2.60 | 2.97 |
| thick-oxide V_GS / V_GD at 1.1 V (V) | 1.53 / 1.45 | 1.53 / 1.41 | 1.52 / 1.47 |
| thin-oxide stress at 1.1 V (V) | 1.48 | 1.48 | 1.48 |

The output at VDD1 = 0 is -9.6 dBm at tt, the idle decay is at most 9.1e-7, and the stack holds 7.44 pF against 7.67 pF of C_DS. The point fails two bounds: Pout at slow_hot, 0.57 dB short, and AM-AM, which it misses at tt (0.871 dB) and at fast_cold (1.063 dB), in both cases at VDD1 = 0.316 V, where Pout falls under the square law. The gate capacitor of 227.7 pF takes about 0.15 mm2 of MIM, which the area row must carry.

In the committed run every point of attempt 2 fails the settling bound, because its 10 kohm feed leaves the common-gate node more than 10 mV off VBC (2.1181 reads -13.5 mV at tt and stops after the first stage). The best point of the attempt is then 2.2368 (R_E 6.2 ohm, VBC 1.5 V, a 1.48 V peak), which fails Pout (14.90 dBm at slow_hot), AM-AM (0.827 dB) and settling.

Point 2.1113 of the earlier run has the same devices, VBC and gate capacitor with a 1.4 V peak, 0.8 of C_DS of padding and C1 at 0.7. It also fails Pout (14.88 dBm) and AM-AM (0.699, 0.429 and 0.876 dB at tt, slow_hot and fast_cold), and loses the tie on worst-corner PAE (41.60 % against 42.25 %). Its AM-AM miss is the smaller one, 0.18 dB against 0.36 dB, which the rule of the sweep does not weigh.

Pout and the stack capacitance are not met together anywhere in attempts 1 to 3. Three cascode points reach 15.5 dBm at slow_hot, and each has a stack above C_DS: the reproduction point 2.002 (10.07 pF), and two points of narrower probe runs before the committed one, listed in the grid so that the sweep's table of every point holds them, 2.003 (15.50 dBm, 8.48 pF, 39.86 % worst-corner PAE) and 2.004 (15.54 dBm, 8.20 pF). Both also miss AM-AM at fast_cold (0.864 and 0.899 dB), so they fail two bounds, as 2.1181 does, and lose the tie on worst-corner PAE. Among the finalists whose stack stays below C_DS, the best Pout at slow_hot is 15.14 dBm (2.749, which also misses AM-AM). Lower VBC lowers the stack capacitance and the power together, and the best point at R_E = 6.2 ohm gives 15.10 dBm at slow_hot. The plan's point met Pout only at R_E = 4.5 ohm, where C_DS is 9.9 pF.

AM-AM is the other bound that no point of attempts 1 to 3 meets: all 48 cascode finalists of attempts 2 and 3 miss it at some corner. At tt and fast_cold their largest error sits mostly at VDD1 = 0.316 V, where Pout falls under the square law, and at slow_hot about half of them sit at 0.178 V, where it lies above it. Judged at tt and slow_hot alone, eight finalists met it. fast_cold is the worst corner of every finalist of attempt 2 (0.81 to 1.17 dB), and slow_hot that of every finalist of attempt 3 (0.79 to 1.20 dB). The smallest worst-corner error of attempts 1 to 3 is 0.790 dB (3.141, at slow_hot), and the smallest of attempt 2 is 0.812 dB (2.1299, at fast_cold).

## Attempt 3: cascode with a finite gate capacitor

The grid crosses R_E 5.8 and 6.2 ohm, the two narrower Ron fractions of each device, a 1.45 V peak, VB1 0.35 V, VBC 1.5 and 1.6 V, the gate capacitor at 1, 2 and 4 C_GG, padding at 0.6 to 1.0 of C_DS and C1 at 0.7 and 0.8 (288 points). Its best point 3.285 (R_E 6.2 ohm, 1472 thin and 1168 thick fingers, VBC 1.6 V, 42.6 pF, 5.74 pF of padding, C1 at 0.7) gives 14.45 dBm and 40.43 % at slow_hot and 15.13 dBm and 45.07 % at tt, with AM-AM errors of 0.45, 0.81 and 0.69 dB at tt, slow_hot and fast_cold. It fails Pout and AM-AM. No point of attempt 3 passes 14.91 dBm at slow_hot. Against the same devices and VBC with the decoupled gate of attempt 2, the finite capacitor moves the stack capacitance by 0.17 pF at most, in either direction, so it does not move the frontier of attempt 2. In the committed run 3.285 is still the best point of attempt 3, and it also fails the settling bound (-56.5 mV behind its 10 kohm feed).

## Attempt 4: cascode with the feed and downbonds as one coupled set

With the feed and the downbonds coupled, four feed and five downbond wires of 0.3 mm make a loop of 0.163 nH side by side and 0.196 nH 1.0 mm apart, against 0.214 nH for the two arrays taken apart (`tests/bondwire.test`). The loop falls below the 0.276 nH of attempts 1 to 3, so R_E reaches 3.8 to 4.9 ohm and C1, the padding and the widths grow with it. The attempt starts from the four points of a study of the plan, listed as 4.001 to 4.004, all at VB1 0.35 V, VBC 1.6 V, C1 and padding at 0.9, a thick-oxide Ron fraction of 0.088 and a thin-oxide fraction of 0.06, and the gate capacitor at 20 C_GG. The sweep's model and benches reproduce the study within 0.02 dB and 0.1 point at slow_hot:

| Point | Placement (0.1 mm pitch) | Loop (nH) | R_E (ohm) | Pout at slow_hot (dBm) | PAE at slow_hot (%) | AM-AM tt / slow_hot / fast_cold (dB) | Study |
|---|---|---|---|---|---|---|---|
| 4.001 | four feed and five downbond pads 1.0 mm apart, 0.3 mm wires | 0.1955 | 4.11 | 16.34 | 37.1 | 0.43 / 0.59 / 0.67 | 16.32 dBm, 37.2 %, 0.42 / 0.61 / 0.66 dB |
| 4.002 | the same at a 1.45 V peak | 0.1955 | 4.11 | 16.25 | 36.9 | 0.42 / 0.61 / 0.65 | 16.23 dBm, 36.9 %, 0.40 / 0.63 / 0.64 dB |
| 4.003 | four feed beside five downbond pads, 0.4 mm wires | 0.2152 | 4.53 | 15.96 | 37.2 | 0.40 / 0.62 / 0.64 | 15.94 dBm, 37.2 %, 0.39 / 0.65 / 0.63 dB |
| 4.004 | four feed and five downbond pads 0.3 mm apart, 0.3 mm wires | 0.1790 | 3.77 | 16.63 | 36.6 | 0.45 / 0.57 / 0.68 | 16.62 dBm, 36.7 %, 0.43 / 0.59 / 0.67 dB |

All four meet every bound at every corner. A fifth listed point, eight feed and eight downbond pads 1.0 mm apart, is refused because the set spans 2.5 mm of the 2.0 mm pad edge of the design file.

The grid crosses nine placements (four feed and five downbonds 1.0 and 0.3 mm apart and four and five side by side at 0.4 mm, four and four 1.0 mm apart, three and four side by side, two feed interleaved with three downbonds at 0.4 mm, six and six and eight and eight side by side at 0.5 mm, and eight and eight 0.3 mm apart at 0.5 mm, R_E 3.77 to 4.86 ohm), thin-oxide Ron fractions 0.05 and 0.06, thick-oxide fractions 0.08, 0.088 and 0.095, peaks of 1.4, 1.45 and 1.5 V, VBC 1.5 and 1.6 V, the gate capacitor at 10, 15 and 20 C_GG, padding at 0.8 to 1.0 of C_DS and C1 at 0.9 and 1.0 of eq. (3) (5832 points). A first run of this attempt had the first six placements, C1 at 0.8 and 0.9 and padding at 0.75 and 0.9 (`make sweep` on a clean clone of commit ef22a5f, not committed). Its first stage ranks by PAE at tt, where C1 at 0.8 is better, so all 40 grid finalists had C1 at 0.8 and every one missed AM-AM at fast_cold (0.76 to 1.03 dB). The committed grid therefore holds C1 at 0.9 and above, and it does not run C1 at 0.7 or padding at 0.6. A second run with the first six placements and C1 at 0.9 and 1.0 (a clean clone of f273c34, not committed) chose point 4.2262, four feed and five downbond wires of 0.3 mm 1.0 mm apart (16.12 dBm and 37.34 % at slow_hot, 0.699 dB of AM-AM at fast_cold). The committed run adds the six- and eight-wire placements at 0.5 mm. Of its 40 grid finalists, 16 meet every bound, all at C1 0.9, 23 miss AM-AM and one (4.3002) failed its AM-AM run at fast_cold, where the transient stopped at its first step ("Timestep too small" at xdut.mid). Of the 16, 11 have a 1.5 V peak and sit on the thin-oxide bound.

## The design

Point 4.3614 of attempt 4 is the design. Point 4.3398 (324.2 pF at 20 C_GG), the choice of the run on 8b60242, met every bound on the schematic, but its drawn cell held 0.2218 mm2 of MIM and failed the kit's MIM.gR (at most 0.1748 mm2 of MIM on a chip). Under the MIM bound only the 10 C_GG capacitors fit with eight and eight wires, and no such point meets the AM-AM bound, so the sweep chose the point with the fewest failed bounds and the best worst-corner PAE. It sits on the thin-oxide bound (1.5 V peak), which the choice allows because no point below the bound meets more bounds.

| Variable | Value |
|---|---|
| feed and downbond set | eight feed and eight downbond wires of 0.5 mm, 0.3 mm apart at 0.1 mm pitch, loop 0.2182 nH |
| R_E, Pout_design | 4.589 ohm, 297 mW |
| thin-oxide switch | 1488 sg13_lv_nmos fingers of 2 um at 0.13 um |
| common-gate device | 1776 sg13_hv_nmos fingers of 5 um at 0.45 um |
| VBC, gate capacitor | 1.5 V through 7.55 ohm of rhigh, 162.1 pF (10 C_GG), 0.1077 mm2 of MIM |
| drive | VB1 0.35 V, peak 1.5 V |
| padding, C1 | 9.70 pF (1.0 of C_DS), 3.68 pF (0.9 of eq. (3)) |

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Pout on the schematic (dBm) | 16.56 | 15.73 | 17.28 |
| Pout on the rc netlist (dBm) | 13.00 | 11.68 | 14.03 |
| PAE on the schematic (%) | 41.67 | 37.71 | 44.95 |
| PAE on the rc netlist (%) | 20.09 | 16.02 | 23.29 |
| gate drive power, schematic / rc netlist (mW) | 3.51 / 2.92 | 3.45 / 2.90 | 3.64 / 3.02 |
| AM-AM error at 5, 10 and 15 dB down, schematic / rc netlist (dB) | 0.317 / 1.019 | 0.736 / 1.709 | 0.613 / 0.739 |
| peak V_DS at 1.1 V, rc netlist (V) | 1.78 | 1.66 | 1.91 |
| thick-oxide V_GD at 1.1 V, rc netlist (V) | 1.10 | 1.03 | 1.15 |
| thin-oxide stress at 1.1 V, rc netlist (V) | 1.50 | 1.50 | 1.50 |
| common-gate settling, main at 1.0 / 1.1 V, rc netlist (mV) | -0.54 / -0.51 | -0.68 / -0.65 | -0.37 / -0.34 |
| common-gate settling, AM-AM, rc netlist (mV) | -1.21 | -1.19 | 1.74 |

Between those steps the schematic's error is larger at tt and fast_cold, and at fast_cold it fails the 0.7 dB bound.

The schematic figures are the sweep's run on 28d1417 (benches at 4 ps, the main bench at 10 settling periods). The rc netlist figures come from `.ci/run` on a clean clone of commit a260b52 (the main bench at 10 settling periods). The rc netlist loses 3.6 dB of Pout and half of the PAE to wire resistance, most of it in vss, the cg_gate rail and mid (`doc/main_cell.md`), so main_pout, main_pae and main_amam stay in `signoff/pending`. main_pae was met by the switch cell of attempt 1 (35.12 % at slow_hot) and is missed by the cascode as drawn. The peak V_DS, the thick-oxide stress, the settling rows and idle are met. The thin-oxide stress reads the drive's 1.5 V peak, on its bound.

The run on 8b60242 also gave, for point 4.3398, every wire 10 % longer: 15.62 dBm at slow_hot and AM-AM 0.600 and 0.551 dB at slow_hot and fast_cold. For point 4.3614 the run on 28d1417 gives 15.62 dBm and 0.722 and 0.475 dB.
