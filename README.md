# talload-sizer

talload-sizer sizes two-stage class-E power amplifiers whose main stage uses a finite DC-feed inductance, and builds the result as a macro on IHP SG13G2. The sizing is a Tcl package run from tclsh. It reads a design file, checks its keys against the kit's, the generator's and the models' ranges, applies the load-network equations (1) to (5) of "Two-stage Wideband Class-E Power Amplifier in a 130 nm CMOS Process" (section II), characterises the kit's thick-oxide and thin-oxide nmos devices in ngspice, sizes the off-macro bond wires and writes the netlists and layout parameters from templates. Magic draws the layout from those parameters.

The proving design is `pa2g45`, a 2.45 GHz driver and main stage at VDD1 = 1.0 V and VDD2 = 1.2 V into 50 ohm, for a short-range transmitter. Its design file `designs/pa2g45.tcl` is the embedded default. This landing builds the load network, the first part of the device step, the part models of the bond wires and of L2, the main-stage sweep (`make sweep`, outside CI), which runs the benches on the schematic of each candidate point and commits its choice as `designs/pa2g45.point.tcl` (`doc/main_stage_sweep.md`), the cascode main-stage cell `pa2g45_main` that `talload netlist` and `make layout` draw from that point (`doc/main_cell.md`), and the main-stage, AM-AM and idle testbenches that signoff runs on the extracted cascode cell (`doc/benches.md`). The cell misses several of its rows on the extracted netlist (`doc/main_stage.md`). The single switch cell of attempt 1 is kept only as a record (`doc/switch_cell.md`). The driver, the other capacitor banks and the whole macro are not built yet, and `signoff/pending` lists them.

## Use

| Command | Does |
|---|---|
| `make` | sizes the start of the sweep from `designs/pa2g45.tcl`, characterises the unit devices, writes the netlists of the committed point, draws the cascode cell and prints the table of the built main stage: its load network, devices, gate capacitor and feed, padding, feed and downbond set, and the figures the sweep predicted at each corner |
| `bin/talload check [DESIGN]` | refuses a design key that no step reads, then checks the keys of the sizing core, the device step, the bond wires and the benches in that order and names the first missing or bad key, without running ngspice. `make` runs it before `talload size`, which reads only the load-network keys |
| `make sweep` | the main-stage sweep on the schematic, at most `SWEEP_RUNS` ngspice runs (19500) on `SWEEP_WORKERS` workers (6), which rewrites `designs/pa2g45.point.tcl` and its short record `doc/main_stage_sweep.md`, and writes the table of every point to `build/pa2g45/sweep/points.md` |
| `make ideal` | runs the closed-form load network with an ideal switch and checks ZVS and Pout (`doc/benches.md`) |
| `make test` | every Tcl and Python test (the pytest suite includes the guard ring check on the built cell), then `signoff run signoff/pa2g45.toml` |
| `make venv` | the Python environment `build/venv` of the checks (`make test` makes it when it is missing) |

Results go to `build/pa2g45/`. `bin/talload check|size|device|netlist|table [DESIGN]` runs one step, and `bin/talload sweep [DESIGN] -workers N -runs N` the sweep. `talload netlist` sizes the bond wires of the committed point and writes its bench parts (`pa2g45_parts.spice`, with its values in `parts.tcl`), `pa2g45_main.spice`, `main_cell.tcl` (the sizes the layout draws) and `placement.tcl`, the feed and downbond pads of the point along the macro edge for its layout. It also writes the ideal-switch deck `ideal.spice` at the design file's network, which is the start of the sweep (R_E 22.67 ohm). It refuses a point file with an unknown, missing or garbled key, a point whose widths the device step no longer gives, and a point of the single switch, which the build no longer draws. `tclsh tests/all.tcl` runs the Tcl tests alone. Design files and step results are read in a safe Tcl interpreter that allows only `dict create`, so a file can hold a dict and nothing that runs.

Studies outside CI: `make study-idle`, `make study-cell`, `make study-runtime` (both after a signoff run), `make study-settling`, `make study-settling-extracted` (after a signoff run), `make study-ideal-settling`, `make study-convergence` (after a signoff run) and `decks/study/wiring_nets.sh NETLIST`.

## Tools

tclsh 8.6 with tcltest, ngspice 45, Magic 8.3 with the kit's sg13g2 tech, KLayout 0.30 with its Python module, make, Python 3 with venv (Debian's python3-venv), and pytest and spicelib 1.6.4 from PyPI for the Python checks. `make venv` creates `build/venv` on the system's `python3` with its site packages visible, installs pytest and spicelib into it, and installs the klayout package there too when the system's `python3` cannot import `klayout.db`, saying so. The `test`, `pytest`, `ideal`, `ringcheck` and `signoff` targets depend on it and run its Python, and `signoff` runs with `build/venv/bin` first on PATH, because signoff runs the main bench's post script as `python3`. `.ci/run` installs the Debian packages that are missing (python3-venv among them) and calls `make test`. The kit is taken from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). Every named package was served, so none was replaced.

The project needs `signoff`, the sign-off command installed on the build machine. It runs the kit's DRC and LVS, the extraction and the specification rows. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout

| Folder | Holds |
|---|---|
| `designs/` | design files, the sweep's grid and its committed point |
| `lib/talload/` | sizing core, device step, bond-wire sizing, bench parts, main-stage sweep, netlist writer, finger and column rules shared with the layout |
| `decks/device/` | ngspice decks of the device step |
| `benches/` | testbenches that signoff runs, their shared circuit, the post script and the ideal-switch check |
| `models/` | off-macro part models: bond wires and the inductor of stated Q |
| `decks/study/` | studies run outside CI |
| `templates/` | SPICE templates of the cells |
| `layout/` | Magic Tcl generators |
| `rules/` | the KLayout guard ring check |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | tcltest and pytest suites, cases and fault patches |
| `doc/` | design review table, runtime, cell notes, planted faults |
