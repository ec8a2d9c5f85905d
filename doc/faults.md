# Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project (the `[[fault]]` entries of `signoff/pa2g45.toml`). The copy is rebuilt with the entry's build command, and the named check or command must fail on it while it passes on the clean project.

| Fault | Change | Build | Must fail |
|---|---|---|---|
| eq4_four_pi | 4 pi in place of 8 pi in eq. (4), which doubles L2 | none | `tclsh tests/all.tcl -file core.test`, printing `L2 = 2.364 nH` |
| gate_feed_open | the Metal2 feed from the gate header to the pad is not drawn | `make layout` | lvs (main_gate lacks the gates) |
| padding_removed_lvs | the bank rows are not drawn | `make layout` | lvs (no cap_cmim in the layout) |
| mim_spacing_cut | the second unit of the first bank row moves 0.1 um toward the first | `make layout` | drc (MIM.b) |
| guard_ring_deleted | the guard ring is not drawn | `make layout` | `make ringcheck`, printing `not enclosed by a closed p+ ring` |

## Notes

The L2 test prints the computed value only when the value is wrong, so the text that eq4_four_pi looks for is not part of the test's body. A crash of `talload::core::tank` therefore does not count as the catch. This was run on a copy of commit f5f3df5: with the patch, core.test failed and printed `L2 = 2.364 nH` once. With `$root` misspelt on the L2 line in place of the patch, core.test failed with `can't read "roo"` and did not print that text.

The guard_ring_deleted entry runs only the ring check. A `signoff run signoff/pa2g45.toml --only drc,lvs` on a copy of commit f5f3df5 with the patch applied also failed lvs (an untied substrate net on the transistor bodies) and drc (LU.b, V1.c and V1.c1), but no `[[fault]]` entry holds signoff to that.

`tests/test_ideal.py` applies eq4_four_pi to its own copy as well, rebuilds it through size, device and netlist, and requires the ideal-switch check to fail on the copy's deck (`doc/benches.md`).
