# Runtime

CI is held to 90 core-minutes in all. The figures below were taken on 2026-12-23 in a clean clone of commit a81a4cc, on the 8-core build machine, by timing each make step and one `signoff run signoff/pa2g45.toml` with `/usr/bin/time`. Core time is user plus system CPU time. The per-check times of signoff are the wall times that its own report prints.

## Build and tests

| Step | Wall (s) | Core (s) |
|---|---|---|
| `make size` | 0.01 | 0.01 |
| `make device` (ngspice, three corners and the Ron check deck) | 0.20 | 0.19 |
| `make netlist` | 0.01 | 0.01 |
| `make layout` (Magic) | 0.32 | 0.32 |
| `tclsh tests/all.tcl` (with the written-netlist and finger-form ngspice runs) | 1.06 | 1.06 |
| `pytest tests` | 4.7 | 4.7 |
| `make ringcheck` (guard_ring_deleted fault only, since pytest runs the same check on the built cell) | 1.1 | 1.1 |

## Sign-off

| Check | Wall (s) |
|---|---|
| drc | 6 |
| lvs | 2 |
| pex (rc) | 9 |
| faults (5 entries) | 15 |
| spec | 0, no bench yet |
| whole run | 23.9 wall, 46.1 core |

The whole CI run (`.ci/run`, including the pytest install) took 37 s wall and about 1.0 core-minute in a clean clone of commit dd8ab6d. No bench runs yet, so this is far below the budget. The DRC step starts three KLayout processes at once, so its core time is up to three times its wall time.
