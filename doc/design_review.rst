Design review
=============

The plan was reviewed before any design work. Each finding below is a failing case, the fix that the plan took, and what covers the case now. "Not run yet" means that the part is not built, and its row stays in ``signoff/pending``.

The figures in the failing cases of findings 1 to 11, 15 to 19 and 21 to 24 come from the plan's reviews (ngspice 45, the kit's models, ideal gate sources, no extraction). They were not run in this repository, and each is marked "(plan review)" until a bench of the project reproduces it. The figures of findings 12 to 14 come from this repository, from the run or the hand calculation that the row names, and those of findings 25 and 26 from the runs that they name.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The peak V_DS of 3.30 VDD1 assumed a DC feed at Q = 12. With the bond-wire feed an ideal switch gives 3.56 VDD1 (3.92 V at VDD1 = 1.1 V), and fast_cold with best-case MIM reached 3.93 V. A 40 % conduction angle still gave 3.88 V, and 35 % cost Pout at slow_hot. (plan review)
     - high
     - Ceiling and loss budget use the benches' part models. The padding above the class-E value is the lever, bounded at 3.45 V at fast_cold and 1.1 V in the device sweep. The conduction angle stays at 50 %.
     - Not run yet: the vds_peak row and the device sweep. The design file states the peak ratio 3.56, which the device step uses for the Coss average.
   * - 2
     - A driver cascode gate at VDD2 does not switch (4.86 kohm um at V_GS = 1.2 V, 6.98 at ss and 85 C). Had the drain reached 3.3 VDD2 at +10 %, the cascode would see 3.61 to 3.72 V. L3 in bond-wire range forces at least 31 mW of driver power, which the budget left out. (plan review)
     - high
     - Cascode gate on its own pin VB3 at 2.0 to 2.2 V, decoupled on the macro. Driver drain peak held to 3.0 VDD2. L3 and L4 may be parallel bond wires. Driver DC power in the loss budget.
     - Not run yet: the driver step and the lv_stress and hv_vds_stress rows.
   * - 3
     - AM-AM misses the 1 dB row (+1.05 to +2.03 dB at tt, +1.29 dB at slow_hot). Gate drive leaks through C_GD into the load as a term that does not fall with VDD1. (plan review)
     - high
     - The amam bench prints the output at VDD1 = 0. The device sweep bounds the error at 0.178 V to 0.7 dB. Levers are width, gate swing and a neutralising inductor, then a cascode main stage, then out_of_reach after three recorded attempts.
     - Not run yet: the amam bench and the device sweep.
   * - 4
     - The main stage alone missed Pout and PAE at tt with 1530 um (14.5 dBm, 48 % drain efficiency, 33.7 mW of gate power). The small-signal switch model leaves out about 3.6 pC of charge per edge. (plan review)
     - high
     - A transient sweep of the real switch with the planned gate waveform picks width, gate swing and padding, gate power counted, before the driver is sized.
     - Not run yet. The device step of this landing gives only the small-signal start point (Ron, Coss, C_GG per micron).
   * - 5
     - L4 at 0.3 nH caps the width near 1940 um, and Pout at slow_hot stayed below 15.5 dBm up to 2000 um. (plan review)
     - high
     - L4 may be 1 to 3 parallel bond wires. The width is sized at slow_hot for 0.5 dB over the pout row. The L4 bound counts the driver seen through the coupling cap.
     - Not run yet: the device sweep and the driver step. The device step reports C_GG per micron at 2 f0 at all three corners.
   * - 6
     - One 160-period pss of a 300-finger switch with RC straps took 335 s on one thread, about 530 core-minutes for a whole run. (plan review)
     - high
     - Short forms, a measured settling count and a runtime table in every landing. The whole CI is held to 90 core-minutes.
     - ``doc/runtime.md`` of this landing. No bench runs yet.
   * - 7
     - Half width raised PAE at tt, and padding removal left PAE above 30 % while the peak V_DS reached 5.30 V, so these faults could not catch on PAE alone. (plan review)
     - medium
     - Faults re-run once the width comes from the sweep. Padding removal also names the vds_peak row. An own check holds the macro to the tool's prediction.
     - ``padding_removed_lvs`` runs in every signoff run. The PAE and V_DS variants and the half-width faults are not added yet.
   * - 8
     - A coupling cap above 3 C_GS makes the f0 transfer exceed 1, and the main gate peaks at VB1 + 3.0 to 3.4 V against the 3.3 V row. (plan review)
     - medium
     - The driver step sizes the coupling cap and the drive for a main-gate V_GS below 3.1 V at +10 % supplies.
     - Not run yet: the driver step and the hv_vgs_stress row.
   * - 9
     - The datasheet read report.json before signoff wrote it, Magic wrote the LEF into the committed path, and no bench swept Pin for the Verilog-A fit. (plan review)
     - medium
     - LEF built into ``build/`` and compared with the committed view. Datasheet after ``signoff run``. A Pin bench outside CI feeds the fit.
     - Not run yet: no views are written in this landing.
   * - 10
     - VDD1 = -1.0 V gave a valid-looking design, Pout = 0 was refused naming RL, and Pout = -0.06 failed inside sqrt naming no key. (plan review)
     - low
     - Each key is checked alone (present, finite, above zero, with ``loss_db`` allowed to be zero) and named, then RL > R_E. The device keys are held to the kit's, the generator's and the tool's ranges before any run.
     - ``tests/core.test``: 0 (accepted for loss_db), -1, nan, inf, a garbled number and a missing key for every input, VDD1 = -1.0 V, RL at and just above R_E, and the kit name nokit. ``tests/device.test``: a value just past each end of each device range.

Second review
-------------

A second reading of the plan and the specification raised four more cases. Cases 12 to 14 were checked in this repository, by the run or hand calculation that each row names.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A main stage at its 15.5 dBm bound at slow_hot carries about 120 mA rms in the switch, so 0.3 ohm of strap and via resistance beside a 1.1 ohm Ron loses about the whole 0.5 dB margin. A capacitance-only extraction in CI would show the pout and pae rows met while an rc run misses them. (plan review)
     - high
     - Every cell is extracted with R and C (``parasitics = "rc"`` in ``signoff/pa2g45.toml``), so the rows that signoff judges, in CI and at a release, run on the rc netlist of the layout just built. No capacitance-only figure gates anything.
     - The switch cell's pex in every signoff run. The strap resistance of the drawn switch is in ``doc/switch_cell.md``.
   * - 12
     - With the supplies and VB1 on and the RF off, the main switch idles on (gm about 0.25 S). The planned benches all apply full drive, so an idle oscillation would go unseen.
     - high
     - The driver step must hold the idle main stage stable with RF off at every corner and VDD1, by gate damping or by the bias state, and an idle bench with a gate kick must show the ringing decay.
     - ``decks/study/idle_stability.sp``, run outside CI (``doc/idle_stability.md``). The case holds once the gate resistance is taken per group or per finger: the stage oscillates near 3.7 GHz at VDD1 = 1.0 and 1.1 V at every corner. It is stable only with the kit card's 35 ohm per instance. VB1 now sits below threshold (0.5 V against 0.589 V), and the idle bench (``benches/idle.sp``) holds the extracted switch cell to the idle_decay row at every corner and at 1.0 and 1.1 V (at most 1.2e-8 in the run of ``doc/main_stage.md``). ``tests/test_benches.py`` (test_idle_bench_catches_gain) shows the bench fails with VB1 at 1.1 V. The idle run on the macro with the driver is not built yet, under the driver step's pending row.
   * - 13
     - Parallel bond wires were modelled without mutual inductance. Two 0.54 mm wires at 0.1 mm pitch have M = 0.168 nH by the Grover filament formula, so the pair is 0.354 nH instead of 0.27 nH and the main gate resonates at 1.75 f0 with 3.9 pF.
     - high
     - The bond-wire model states its pitch and couples parallel wires, the downbond array included, and the driver step chooses wire count and length from the coupled inductance.
     - Hand calculation: M = 0.2 l (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l) nH with l = 0.54 mm and d = 0.1 mm gives 0.168 nH, and (0.54 + 0.168) / 2 = 0.354 nH. ``models/bondwire.spice`` and ``lib/talload/bondwire.tcl`` couple the wires by that formula with the exact parallel inductance, the downbonds included. ``tests/bondwire.test`` holds two 0.54 mm wires to 0.354 nH within 2 % and the coupled netlist in ngspice to the Tcl figure within 1 %. The L4 branch of the benches is sized from the coupled wires. The driver step, which sizes L3, is not built yet.
   * - 14
     - ``talload size`` needed the loss figures of later steps. On a clean build it would design for zero loss (R_E 43 ohm), and a ``device.tcl`` left by an earlier run would make two builds differ.
     - high
     - The design file states a loss estimate (``loss_db``), ``talload size`` reads nothing else, and no step reads a file of an earlier build. The loop over size, device and driver until Pout_design settles comes with the loss budget.
     - ``tests/core.test`` (core-loss-estimate, core-re-60mw). The loop is not built yet, under the sizing core's pending row.

Review of the main-stage change
-------------------------------

The device step, the main-stage topology, the benches and the data flow changed after studies of the main stage alone. A review of that change raised five more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The sweep ran in every CI build. One candidate needs about 12 transients at about 9 core-minutes on the schematic, so 90 core-minutes hold about ten candidates against 81 for a three-level grid of the single switch. (plan review)
     - high
     - The sweep runs outside CI (``make sweep``) and writes the chosen point with its predicted figures to the committed, generated ``designs/pa2g45.point.tcl``. CI builds from it, and the sizing prediction check holds the benches to the prediction.
     - ``make sweep`` runs outside CI with a run limit by count (8000 in the Makefile) and writes the committed point and ``doc/main_stage_sweep.md``. The committed run made 6672 runs in 1.08 core-hours on the schematic, about 0.6 core-seconds a run, and judges every bound at every corner at which signoff judges its row. CI reads the point and writes the cascode's schematic. The sizing prediction check is not built yet, under its pending row.
   * - 16
     - With VB1 below threshold the two-harmonic drive conducts for 36.7 to 37.3 % of the period, while eqs. (1) to (5) assume 50 %. An ideal switch at 37 % gave 1.24 V at turn-on and 37.0 mW against 48.1 mW at 50 %. (plan review)
     - high
     - The sweep trims the padding and C1 around the closed form and reports the duty and the V_DS at turn-on of every point. The ideal-switch ZVS check of the closed form stays at 50 %.
     - The main bench reports the duty and the V_DS at turn-on of the drawn cell: 38.1 % and 0.79 to 0.91 V at VDD1 = 1.0 V (``doc/main_stage.md``). The sweep trims the padding and C1 and lists the duty and the turn-on V_DS of every point at tt, and the point file holds them at every corner (38.6 % and 0.53 to 0.56 V for the chosen cascode). The ideal-switch check (``make ideal``, ``tests/test_ideal.py``) gives -0.016 V at turn-on and Pout 0.99 % under Pout_design at 50 %.
   * - 17
     - The single thick-oxide switch cannot hold V_GD: a run at fast_cold, 1.1 V and +10 % drive gave a peak V_DS of 3.09 V with V_GD 3.59 V. The cascode alone missed AM-AM (0.85 dB against 0.7 dB) and its stack held 3.9 pF against 1.96 pF of C_DS. (plan review)
     - high
     - The single switch stays only as the first recorded attempt, with V_GD held to 3.3 V as a row of the project's own. The cascode is the main stage, and the sweep treats R_E, the widths and a finite gate capacitor on the common-gate device as variables.
     - The main_hv_vgd row on the main bench. The single switch is the first recorded attempt in ``doc/main_stage.md``: on the extracted cell V_GD reaches 3.45 to 3.81 V at 1.1 V, and the row stays pending with that figure. The sweep records the three attempts in ``doc/main_stage.md``: the single switch fails V_GD at every size tried, and the chosen cascode holds its stress bounds on the schematic with its stack below C_DS, but misses Pout at slow_hot and AM-AM at tt and fast_cold, as every cascode finalist misses AM-AM at some corner.
   * - 18
     - The idle oscillation of the study lay at 3.1 to 3.5 GHz, next to 1.41 f0, where the driver's L3C3 tank is tuned, so a cell-only idle bench misses the loop through the coupling cap. (plan review)
     - medium
     - The idle bench also runs on the whole macro with the driver biased and rf_in on 50 ohm, at every corner.
     - The idle bench runs on the extracted switch cell at every corner. Its run on the macro with the driver biased is not built yet, under the driver step's and the macro's pending rows.
   * - 19
     - The device step read the extracted cell, but the layout is drawn after the device step, so the checked cell was not the built cell and the padding could go negative.
     - medium
     - ``make`` draws, extracts, trims the padding by the extracted drain capacitance and redraws until the padding changes by less than one MIM unit, at most three passes, and stops with the figures if the padding would go negative.
     - Not built yet, under the device step's pending row. The device step reads only the design file and the network today.

Findings of the benches
-----------------------

The first benches on the extracted cell raised one more case, found in this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The switch gate was distributed on 1 um metal2 buses fed from one point. The extracted gate had 2.24 ohm at f0 against 0.32 ohm in the schematic, so the drive took 19.4 mW against 6.3 mW and the extracted main-stage PAE at tt fell to 5.3 % (``decks/study/main_convergence.sh`` on commit 46fb4c9).
     - high
     - The gate header and the column buses are strapped on metal1 to topmetal1 and the feed is widened (commit 6716f8d). The extracted gate has 0.62 ohm, and the PAE at tt is 38.0 %.
     - The main_pae row on the extracted cell at every corner, and the gate impedance figures in ``doc/switch_cell.md``.

Review of the feed and corner change
------------------------------------

After the first sweep the plan moved to feed and downbond arrays of up to eight wires, judged every sweep bound at every corner and swept the common-gate capacitor below 20 C_GG. A review of that change raised four more cases. The figures in their failing cases are the review's (plan review), except where a row names a run of this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The feed and downbond arrays carry the same current in opposite directions, but the plan added their inductances as if they were apart. Side by side at 0.1 mm pitch, four 0.311 mm feed wires and five 0.3 mm downbonds make a loop of 0.163 nH, not 0.214 nH. The plan's earlier R_E 4.5 ohm point on that loop fell to 29.2 % PAE at slow_hot, with a peak V_DS of 3.66 V at fast_cold and 1.1 V. (plan review)
     - high
     - The feed and the downbonds are one coupled set. The design file states their order along the macro edge (side, apart by a gap, interleaved), the pad pitch, the counts and the pad edge, and a placement longer than the edge is refused. The benches and the sweep use the loop of that placement, and ``talload netlist`` writes the chosen point's pads to ``build/pa2g45/placement.tcl`` for the layout.
     - ``tests/bondwire.test``: a hand inverse-matrix figure, the review's loops (0.16279 nH side by side, 0.21522 nH at 0.4 mm, 0.17901 and 0.19551 nH at 0.3 and 1.0 mm apart), a patched copy with the coupling sign reversed that gives 0.2611 nH and fails the hand figure, unequal lengths, counts 0 and 9 refused. ``tests/models.test``: ngspice AC of the per-wire set within 0.01 % for the three orders, and of the two-branch form that the benches use against it. The sweep's attempt 4 (``doc/main_stage.md``, run on commit 8b60242) reproduces the study's four points within 0.02 dB at slow_hot, and its chosen point 4.3398 (eight feed and eight downbond wires of 0.5 mm, 0.3 mm apart, 0.2182 nH) meets every bound on the schematic, 15.73 dBm and 37.94 % at slow_hot. The drawn switch cell's own feed now stands 1.0 mm from its downbonds, because side by side it gave 34.71 % PAE at slow_hot on the extracted cell. The cascode is drawn as pa2g45_main (``doc/main_cell.md``), and point 4.3398 was later passed over for the MIM bound (finding 25).
   * - 22
     - The downbonds carry the feed's AC current, so vss moves 0.42 V at f0 against the board at slow_hot and 0.89 V peak at fast_cold and 1.1 V. With the L4 branch returned to the board the gate power rose from 5.7 to 13.5 mW and PAE at slow_hot fell from 33.5 to 26.1 %. The benches hid it by holding the drive and the biases on vss. (plan review)
     - high
     - Only the VDD1 feed closes through the board. VB1, VB2, VB3, VDD2 and VBC are decoupled to vss on the macro, and L3 and L4 run pad to pad.
     - Not built yet: the driver step, the macro and its bench, under the pending rows ``talload:step:driver``, ``talload:step:netlist`` and ``talload:cell:macro``. The main-stage benches close the supply loop through the downbonds and hold the drive and main_bias on vss (``benches/main_stage.cir``), as the macro will.
   * - 23
     - The common-gate node sits behind 10 kohm with a time constant of thousands of periods, while the benches settle 15. At 1 C_GG its mean sat 90 to 130 mV under VBC, and AM-AM at fast_cold read 0.870 dB against 0.697 dB once settled through 100 ohm, which flips the bound. (plan review)
     - medium
     - The benches start the node at VBC and print its mean over the measured periods less VBC, held within 10 mV by a bound of the sweep and by the rows main_cg_settle and main_amam_cg_settle. The feed resistor gives a time constant of three periods at every capacitor ratio, about 19 times the capacitor's impedance at f0.
     - ``tests/test_benches.py`` (stand-in cells with a known offset of +23 and -23 mV, the AM-AM step of largest magnitude in both orders) and ``tests/test_sweep_benches.py``: on the committed point 1 C_GG behind 10 kohm reads -98.2 mV and fails, 1 C_GG on the three-period feed reads 6.8 mV, the point itself 0.9 mV, and the point behind 10 kohm -8.4 mV (a listed miss, since point 2.1181 read -13.5 mV). The sweep's cg_settle bound fails every point of attempts 2 and 3, whose feed is 10 kohm, and the chosen point's largest figure is 1.41 mV. On the rc netlist of the drawn cascode (point 4.3614, 5 settling periods) both rows are met, at most 1.77 mV (``doc/main_stage.md``).
   * - 24
     - The plan priced a candidate at about 9 core-minutes, while the first sweep measured 0.42 core-seconds a run. The sweep reruns every attempt, and attempts 1 to 3 took 6619 of the Makefile's 8000 runs, so attempt 4 could hold only about 400 grid points before the limit stopped it. (plan review)
     - low
     - The run limit is set with each grid, as a count.
     - The sweep's record gives its count: 19203 runs of the Makefile's limit of 19500, 2.43 core-hours on 6 workers, 0.46 core-seconds a run (``doc/main_stage_sweep.md``, ``doc/runtime.md``). Attempt 4 took 12531 of them.

Findings of the cascode layout
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The chosen point's gate capacitor (324.2 pF at 20 C_GG) and padding drew 221755 um2 of MIM, and the kit's deck failed the cell on MIM.gR (at most 174800 um2 of MIM on a chip, section 6.11 of the SG13G2 layout rules). The sweep had reported the area and not bounded it. (signoff run on commit d5b2701)
     - high
     - The sweep holds the cell's MIM to 0.12 mm2 before any run, which leaves about 55000 um2 for the macro's other banks. Point 4.3614 (10 C_GG, 0.114 mm2) misses AM-AM on the schematic (0.736 dB at slow_hot) and sits on the thin-oxide bound. A MOS capacitor for the common-gate gate would hold more capacitance outside the MIM budget; it is not built.
     - ``tests/sweep.test`` (the MIM area by hand, a cell just under and just over its share). drc on every signoff run. ``pa2g45:spec:main_amam`` in ``signoff/pending``.
   * - 26
     - On the rc netlist of the drawn cascode the stack's on-resistance is 0.897 ohm against 0.529 ohm on the schematic, and Pout falls by 3.6 dB and PAE from 41.6 to 20.1 % at tt. With every wire resistance scaled by 0.01 the cell gives 16.60 dBm and 44.2 %. (``decks/study/wiring_nets.sh`` on the rc netlist of commit 866b4d6)
     - high
     - Not fixed yet. The vss wiring costs most (PAE 31.7 % with it scaled alone), then the cg_gate rail (24.0 %) and mid (22.1 %). The floorplan must put the common-gate array over the switch array with short mid spines, vss on TopMetal2 over the whole switch array and the capacitor bank at the common-gate gate header, with the study run on every redraw.
     - ``pa2g45:spec:main_pout`` and ``pa2g45:spec:main_pae`` in ``signoff/pending`` with the extracted figures (``doc/main_cell.md``).
