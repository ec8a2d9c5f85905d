# Runtime

CI is held to 90 core-minutes in all, because a later build machine may have only 2 cores. The figures below come from one `.ci/run` with an empty HOME in a clean clone of commit b46c910 on the 8-core build machine, timed with `/usr/bin/time`, and from the make steps and test suites timed again in that clone afterwards. Core time is user plus system CPU time.

## Whole run

| Run | Wall | Core |
|---|---|---|
| `.ci/run` (installs, build, tests, signoff) at b46c910 | 8 min 12 s | 48.9 min |
| `.ci/run` at b8c8ab6, in a clean clone under /work, post script on one thread | 6 min 59 s | 40.4 min |
| `.ci/run` at 2555184, in a clean clone under /work, with the sweep's tests, the ideal-switch check and the cascode schematic | 8 min 7 s | 46.7 min |
| `.ci/run` at 6b421f0, in a clean clone under /work | 9 min 13 s | 52.1 min |
| `.ci/run` at cf0fe0f, in a clean clone under /work, with `make venv`, while `make test` ran in a second clean clone beside it | 13 min 3 s | 47.1 min |
| `make test` at cf0fe0f, in a clean clone with no venv, beside the run above | 12 min 47 s | 46.2 min |
| `.ci/run` at 140b6b2, in a clean clone under /work, with the coupled feed set and the settling rows | 6 min 37 s | 37.0 min |
| `.ci/run` at 13775d4, in a clean clone under /work with an empty HOME, on the drawn cascode pa2g45_main, beside five studies at nice 19 | 15 min 17 s | 75.9 min |

On 2 cores the benches, which make up nearly all of it, would take about 25 minutes of wall time.

## Build and tests

| Step | Wall (s) | Core (s) |
|---|---|---|
| `make size` | 0.02 | 0.01 |
| `make device` (ngspice, both devices at three corners, two Ron check decks) | 1.23 | 1.23 |
| `make netlist` | 0.02 | 0.01 |
| `make layout` (Magic) | 0.37 | 0.36 |
| `tclsh tests/all.tcl` | 6.9 | 6.8 |
| `pytest tests` | 20.6 | 59.8 |

The pytest figure was taken before commit a2a8633, which runs `benches/main_post.py` and the post tests' ngspice on one thread. Before it numpy's OpenBLAS started a thread per core in every post run. With one thread the post and bench tests take 10.3 s wall and 11.0 s of core time together.

## Sign-off

| Check | Wall (s) |
|---|---|
| drc | 7 |
| lvs | 3 |
| pex (rc) | 10 |
| spec (main, main_amam, idle) | 428 |
| faults (5 entries) | 19 |

Each bench run is one ngspice process on one thread, so its core time is its wall time, taken here from the file times of its run folder.

| Bench | Runs | Core time on the rc-extracted cell | Longest run | Core time on the schematic |
|---|---|---|---|---|
| main (with its post script) | 6: three corners at 1.0 and 1.1 V | 9.6 min | 98 s | 4.6 s for all six |
| main_amam | 3, five transients each | 20.8 min | 418 s | 4.4 s for all three |
| idle | 6: three corners at 1.0 and 1.1 V | 16.2 min | 175 s | 3.1 s for all six |

The schematic times are those of `signoff sim signoff/pa2g45.toml BENCH --schematic` on commit 6267a66. The benches on the extracted cell take 46.6 of the 48.9 core-minutes. The AM-AM bench is the longest single run, and the main bench of the next main stage will grow with its extracted size, so its runtime is recorded at each landing.

## Main-stage sweep

`make sweep` runs outside CI. The run committed with `doc/main_stage_sweep.md` (`make sweep SWEEP_WORKERS=6` in a clean clone of 8b60242, four attempts) made 19203 ngspice runs on the schematic (limit 19500) with 6 workers in 33.8 minutes and 2.43 core-hours, so a schematic run averages 0.46 core-seconds. A `.ci/run` in another clean clone shared the machine for its first 12 minutes. Attempt 4 took 12531 of the runs, with its three tolerance runs. Three runs of earlier grids of the same attempt, in clean clones of ef22a5f (12723 runs, 1.64 core-hours in 15.6 minutes, 7 workers), f00bd3e (15315 runs, 1.96 core-hours in 27.4 minutes, 6 workers, beside a signoff run) and f273c34 (15315 runs, 2.25 core-hours in 21.6 minutes, 7 workers), were not committed. The run before them, in a clean clone of 22c4831 (every bound judged at every corner, three attempts), made 6672 runs (limit 8000) with 5 workers in 13.3 minutes and 1.08 core-hours, 0.58 core-seconds a run. Other jobs (test suites of two other clones) shared the machine for part of that run. The run before it (6619 runs, 8 workers, AM-AM at two corners) took 6.2 minutes and 0.77 core-hours, 0.42 core-seconds a run. The core time is that of the ngspice processes, read from the sweep's own process status after they end. `make sweep` in a clean clone of 2555184 (size and device steps included) wrote the same point and the same table rows, with 0.91 core-hours of ngspice in 7.4 minutes of sweep, while another job shared the machine.

## Cascode cell

The cascode cell's rc netlist holds about 29800 wire resistors and 3264 transistors, eight times the transistors of the switch cell. The run at 13775d4 above took these times, each bench run one ngspice process on one thread, taken from the file times of its run folder:

| Check or bench | Runs | Core time | Longest run |
|---|---|---|---|
| drc, lvs, pex | 3 | 2.4 min | 87 s (pex) |
| main (with its post script) | 6: three corners at 1.0 and 1.1 V | 14.4 min | 147 s |
| main_amam | 3, five transients each | 30.9 min | 624 s |
| idle | 6: three corners at 1.0 and 1.1 V | 24.5 min | 266 s |
| faults (5 entries) | 5 | about 1 min | |

The benches were shortened for this cell (`doc/benches.md`): 4 ps and 5 settling periods for main and AM-AM, and the idle bench from the operating point with the kick at 4 ns and a 20 ps step. The main rows at VDD1 = 1.0 V now name that supply, so they share the 1.0 V run with the settling row instead of a run of their own. `decks/study/bench_runtime.sh /tmp/rtspec` compared both forms at tt on signoff's decks of commit 866b4d6, with the idle deck taken without KLU as the bench now runs, at nice 19 beside the CI run above:

| Bench at tt | Committed form | Short form | Change |
|---|---|---|---|
| main, core time | 738 s | 141 s | 5.2 times faster |
| main_pout_dbm | 13.017 | 12.998 | -0.020 dB |
| main_pae_pct | 20.17 | 20.10 | -0.07 point |
| main_vds_peak_v | 1.6230 | 1.6227 | -0.3 mV |
| main_pgate_mw | 2.893 | 2.902 | +0.3 % |
| main_cg_settle_mv | 1.14 | -1.61 | -2.75 mV |
| main_amam, core time | one step a run: 703 and 687 s for the first two of five | 635 s for all five | |

Pout, PAE and the peak V_DS stay within 0.05 dB, 0.5 point and 10 mV. The settling figure moves by 2.75 mV, because after 5 periods the node still carries part of its start. The AM-AM error and the idle decay of the committed forms were still running when this file was committed, so they are not given here. An idle run in the short form took 235 s of core time on the default solver and 13 minutes of wall time on KLU beside nine other runs.
