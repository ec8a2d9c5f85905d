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
| `.ci/run` at 428f3bb, in a clean clone under /tmp with an empty HOME, the main bench at 10 settling periods | 15 min 7 s | 75.7 min |
| `.ci/run` at 30953ff, in a clean clone under /work with an empty HOME | 16 min 20 s | 83.8 min |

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

`make sweep` runs outside CI. The run committed with `doc/main_stage_sweep.md` (`make sweep SWEEP_WORKERS=6` in a clean clone of 28d1417, the main bench at 10 settling periods) made 19203 ngspice runs with 6 workers in 25.0 minutes and 1.66 core-hours, 0.31 core-seconds a run, while one or two study runs shared the machine. The run in a clean clone of 5e602fb (5 settling periods) took 19.4 minutes and 1.28 core-hours for the same runs. The run in a clean clone of 8b60242 (four attempts, 1 ps and 15 settling periods) made 19203 ngspice runs on the schematic (limit 19500) with 6 workers in 33.8 minutes and 2.43 core-hours, so a schematic run averages 0.46 core-seconds. A `.ci/run` in another clean clone shared the machine for its first 12 minutes. Attempt 4 took 12531 of the runs, with its three tolerance runs. Three runs of earlier grids of the same attempt, in clean clones of ef22a5f (12723 runs, 1.64 core-hours in 15.6 minutes, 7 workers), f00bd3e (15315 runs, 1.96 core-hours in 27.4 minutes, 6 workers, beside a signoff run) and f273c34 (15315 runs, 2.25 core-hours in 21.6 minutes, 7 workers), were not committed. The run before them, in a clean clone of 22c4831 (every bound judged at every corner, three attempts), made 6672 runs (limit 8000) with 5 workers in 13.3 minutes and 1.08 core-hours, 0.58 core-seconds a run. Other jobs (test suites of two other clones) shared the machine for part of that run. The run before it (6619 runs, 8 workers, AM-AM at two corners) took 6.2 minutes and 0.77 core-hours, 0.42 core-seconds a run. The core time is that of the ngspice processes, read from the sweep's own process status after they end. `make sweep` in a clean clone of 2555184 (size and device steps included) wrote the same point and the same table rows, with 0.91 core-hours of ngspice in 7.4 minutes of sweep, while another job shared the machine.

## Cascode cell

The cascode cell's rc netlist holds about 29800 wire resistors and 3264 transistors, eight times the transistors of the switch cell. The run at 13775d4 above took these times, each bench run one ngspice process on one thread, taken from the file times of its run folder:

| Check or bench | Runs | Core time | Longest run |
|---|---|---|---|
| drc, lvs, pex | 3 | 2.4 min | 87 s (pex) |
| main (with its post script) | 6: three corners at 1.0 and 1.1 V | 14.4 min | 147 s |
| main_amam | 3, five transients each | 30.9 min | 624 s |
| idle | 6: three corners at 1.0 and 1.1 V | 24.5 min | 266 s |
| faults (5 entries) | 5 | about 1 min | |

In the run at 428f3bb the main bench, now at 10 settling periods, took 17.3 core-minutes (longest run 179 s), the AM-AM bench 28.5 and the idle bench 23.0, from the file times of the run folders.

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

Pout, PAE and the peak V_DS stay within 0.05 dB, 0.5 point and 10 mV. The settling figure moves by 2.75 mV, about 1.2 mV of it from the step and the rest because after 5 periods the node still carries part of its start (see below). The AM-AM error and the idle decay of the committed forms were still running when this file was committed, so they are not given here. An idle run in the short form took 235 s of core time on the default solver and 13 minutes of wall time on KLU beside nine other runs.

## Settling of the main bench

The settling row main_cg_settle is held to the committed long form of the main bench (15 settling periods, 1 ps) within 1 mV, a tenth of its 10 mV bound. `decks/study/main_settling.sh extracted` (`make study-settling-extracted` after a signoff run) copies signoff's main decks, replaces the line `.param settle_periods=N measure_periods=10 tstep=4p` with each form and runs it as one ngspice process on one thread, at most four at a time at nice 19. Core time is the user time from `/usr/bin/time`. The decks come from a signoff run whose benches, models and built netlists have the sha256 of commit 898798f. The runs were made by the script at commits e31ea5e and 1496957 and tabulated at 985d904. Other ngspice runs shared the 8-core machine, so the core times carry some noise.

At tt, VDD1 = 1.0 V:

| Step | Settling periods | main_cg_settle_mv | Change (mV) | main_pout_dbm | main_pae_pct | Core time (s) |
|---|---|---|---|---|---|---|
| 0.5 ps | 15 | 1.112 | -0.029 | 13.0168 | 20.180 | 1397.5 |
| 1 ps | 5 | -0.459 | -1.600 | 13.0096 | 20.160 | 446.2 |
| 1 ps | 15 | 1.141 | 0 | 13.0174 | 20.172 | 726.2 |
| 1 ps | 25 | 1.324 | +0.183 | 13.0181 | 20.177 | 973.1 |
| 2 ps | 5 | -1.035 | -2.176 | 13.0014 | 20.120 | 237.3 |
| 2 ps | 10 | 0.096 | -1.045 | 13.0074 | 20.142 | 314.7 |
| 2 ps | 12 | 0.298 | -0.843 | 13.0082 | 20.146 | 376.8 |
| 2 ps | 15 | 0.475 | -0.666 | 13.0091 | 20.152 | 397.6 |
| 4 ps | 5 | -1.612 | -2.753 | 12.9977 | 20.100 | 138.7 |
| 4 ps | 8 | -0.837 | -1.978 | 13.0021 | 20.118 | 165.5 |
| 4 ps | 10 | -0.536 | -1.677 | 13.0035 | 20.122 | 182.7 |
| 4 ps | 12 | -0.342 | -1.483 | 13.0043 | 20.125 | 196.0 |
| 4 ps | 15 | -0.170 | -1.311 | 13.0051 | 20.131 | 240.2 |
| 4 ps | 20 | -0.048 | -1.189 | 13.0056 | 20.138 | 254.2 |
| 4 ps | 25 | -0.010 | -1.151 | 13.0057 | 20.146 | 305.4 |

At slow_hot, VDD1 = 1.0 V:

| Step | Settling periods | main_cg_settle_mv | Change (mV) | main_pout_dbm | main_pae_pct | Core time (s) |
|---|---|---|---|---|---|---|
| 1 ps | 5 | -0.879 | -1.680 | 11.6867 | 16.084 | 407.9 |
| 1 ps | 15 | 0.801 | 0 | 11.6998 | 16.112 | 702.1 |
| 2 ps | 12 | -0.049 | -0.850 | 11.6873 | 16.072 | 342.0 |
| 2 ps | 15 | 0.162 | -0.639 | 11.6889 | 16.079 | 400.4 |
| 4 ps | 5 | -1.773 | -2.574 | 11.6726 | 16.018 | 141.2 |
| 4 ps | 8 | -0.999 | -1.800 | 11.6794 | 16.041 | 154.8 |
| 4 ps | 10 | -0.677 | -1.478 | 11.6818 | 16.047 | 165.1 |
| 4 ps | 12 | -0.456 | -1.257 | 11.6833 | 16.052 | 184.2 |
| 4 ps | 15 | -0.250 | -1.051 | 11.6849 | 16.059 | 200.8 |
| 4 ps | 25 | -0.032 | -0.833 | 11.6862 | 16.072 | 305.7 |

The change is taken from the 1 ps, 15-period run of the same corner. At 4 ps no settling count reaches 1 mV at tt. The figure approaches -0.01 mV at 25 periods, 1.15 mV below the long form, so the offset that remains is the step's and more settling cannot remove it. At slow_hot the 4 ps figure comes within 1 mV only at 25 periods (0.83 mV off). At 15 periods the figure reads 1.112, 1.141, 0.475 and -0.170 mV at 0.5, 1, 2 and 4 ps, so 1 ps has converged in the step within 0.03 mV and 2 and 4 ps have not. The long form itself has not quite settled, because 25 periods at 1 ps read 0.18 mV more.

At 2 ps, 12 periods are the fewest within 1 mV at both corners (0.84 and 0.85 mV off), and 10 periods miss at tt by 0.045 mV. Against the 25-period run at 1 ps, 12 periods at 2 ps miss by 0.03 mV and 15 periods are 0.85 mV off, so only 15 periods at 2 ps hold the tolerance with margin. Pout and PAE stay within 0.03 dB and 0.1 point of the long form in every run.

The CI main bench took 14.4 core-minutes in the short form (the run at 13775d4 above). Scaled by the mean of the tt and slow_hot core-time ratios to the short form, the other forms would take:

| Form | CI main bench (core-min) | Extra (core-min) |
|---|---|---|
| 4 ps, 8 periods | 16.5 | 2.1 |
| 4 ps, 10 periods | 17.9 | 3.5 |
| 4 ps, 12 periods | 19.6 | 5.2 |
| 4 ps, 15 periods | 22.7 | 8.3 |
| 4 ps, 25 periods | 31.5 | 17.1 |
| 2 ps, 12 periods | 37.0 | 22.6 |
| 2 ps, 15 periods | 41.1 | 26.7 |
| 1 ps, 15 periods | 73.5 | 59.1 |

Either 2 ps form would take the 75.9 core-minutes of the CI run at 13775d4 past the 90 core-minute budget.

The main bench now takes 10 settling periods at 4 ps. That leaves the node 0.53 mV (tt) and 0.65 mV (slow_hot) from its 25-period value at the same step, for about 3.5 more core-minutes in CI, but 1.68 mV under the long form at tt, so the 1 mV tolerance is missed by the step's share. `tests/test_study_settling.py` reads the runs above from `tests/cases/study/settling/extracted.txt` and keeps that as a listed miss. The AM-AM bench stays at 5 periods.
