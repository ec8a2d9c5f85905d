# Runtime

CI is held to 90 core-minutes in all. The figures below were taken on 2026-12-22 in a clean clone of this landing, on the 8-core build machine, by timing each make step and one `signoff run signoff/pa2g45.toml` with `/usr/bin/time`. Core time is user plus system CPU time. The per-check times of signoff are the wall times that its own report prints.

## Build and tests

| Step | Wall (s) | Core (s) |
|---|---|---|
| `make size` | 0.02 | 0.01 |
| `make device` (ngspice, three corners and the Ron check deck) | 0.27 | 0.27 |
| `make netlist` | 0.03 | 0.02 |
| `make layout` (Magic) | 0.33 | 0.33 |
| `tclsh tests/all.tcl` | 0.48 | 0.48 |
| `pytest tests` | 5.8 | 5.8 |
| `make ringcheck` (guard_ring_deleted fault only, since pytest runs the same check on the built cell) | 1.1 | 1.1 |

## Sign-off

| Check | Wall (s) |
|---|---|
| drc | 7 |
| lvs | 2 |
| pex (rc) | 9 |
| faults (5 entries) | 17 |
| spec | 0, no bench yet |
| whole run | 26.1 wall, 49.0 core |

The whole CI run (`.ci/run`, including the pytest install) took 42 s wall and about 1.2 core-minutes. No bench runs yet, so this is far below the budget. The DRC step starts three KLayout processes at once, so its core time is up to three times its wall time.
