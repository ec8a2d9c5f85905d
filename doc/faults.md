# Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project (the `[[fault]]` entries of `signoff/pa2g45.toml`). The copy is rebuilt with the entry's build command, and the named check or command must fail on it while it passes on the clean project. The four layout faults are planted in the generator of the cascode cell `pa2g45_main` (`layout/main_cell.tcl` and `layout/array.tcl`), and each rebuilds the GDS with `make layout`.

| Fault | Change | Build | Must fail | Seen |
|---|---|---|---|---|
| eq4_four_pi | 4 pi in place of 8 pi in eq. (4), which doubles L2 | none | `tclsh tests/all.tcl -file core.test`, printing `L2 = 2.364 nH` | core.test exited with 1 and printed `L2 = 2.364 nH` |
| gate_feed_open | the Metal2 feed from the thin-oxide gate header up to the main_gate pad is not drawn | `make layout` | lvs (main_gate lacks the gates) | lvs failed with 7 nets in the layout against 6, and the gates of the merged `sg13_lv_nmos` on an unmatched layout net instead of main_gate |
| padding_removed_lvs | the 64 MIM units of the padding bank are not drawn, while its Metal5 and TopMetal1 plates are | `make layout` | lvs (no cap_cmim from main_drain to vss) | lvs failed with 1 cap_cmim in the layout against 2, main_drain lacking its top plate and vss its bottom plate |
| mim_spacing_cut | the second unit of the padding bank's top row is drawn 0.1 um toward the first, 0.5 um from it | `make layout` | drc (MIM.b) | drc reported MIM.b once, at (218.07, 122.84) um, beside the MIM.gR of the clean cell |
| guard_ring_deleted | the guard ring of the thin-oxide array is not drawn, and the thick-oxide array keeps its own | `make layout` | `make ringcheck`, printing `not enclosed by a closed p+ ring` | `make ringcheck` failed, the check printing `1488 of 3264 transistor regions not enclosed by a closed p+ ring (1488 thin-oxide)` |

## Runs

The patches were checked with `git apply --check` on a clean clone of commit 4b2d41b. Each layout fault was then applied in its own clone outside the work tree, which was built with `make venv netlist layout` before the named check was run. The lvs and drc faults were run on commit 4b2f4c0 with `signoff run signoff/pa2g45.toml --only drc,lvs -j 2` and `build/venv/bin` first on PATH, and their verdicts were read from `build/signoff/pa2g45/report.json`. The clean cell was run the same way in the work tree on commit 4b2d41b. The guard ring fault was run with `make ringcheck` on commit 4b2d41b, which holds the current guard ring check. The layout sources are the same in both commits. Finally `signoff run signoff/pa2g45.toml --only faults -j 2` was run in the work tree on commit 4b2d41b, and all five entries were caught.

| Copy | lvs | drc | DRC rules reported |
|---|---|---|---|
| clean | pass | fail | MIM.gR |
| gate_feed_open | fail | fail | MIM.gR |
| padding_removed_lvs | fail | fail | MIM.gR |
| mim_spacing_cut | pass | fail | MIM.b, MIM.gR |

## Notes

On the current sizes the clean cell fails drc on MIM.gR alone, because its MIM area of 221755 um2 is over the 174800 um2 that the rule recommends for a chip. The drc verdict alone therefore does not tell mim_spacing_cut from the clean cell. The rule names in the `.lyrdb` reports of the two runs were compared, and the fault adds MIM.b and nothing else. The faults run also names MIM.b as the catch. Leaving out the padding units lowers the MIM area to 215355 um2, which is still over the limit.

With the thin-oxide ring deleted, the check still finds the thick-oxide ring tied to vss. The Metal1 bridge between the rings meets the Metal1 that Magic writes under the Via1 field of the last thin-oxide vss spine, where the ring's right side was. The guard ring check reports a ring deleted from either array. In a clone with the thick-oxide ring left out in the same way, it printed `1776 of 3264 transistor regions not enclosed by a closed p+ ring (1776 thick-oxide)`. That patch is not kept as a fault.

The L2 test prints the computed value only when the value is wrong, so the text that eq4_four_pi looks for is not part of the test's body. A crash of `talload::core::tank` therefore does not count as the catch. This was run on a copy of commit f5f3df5: with the patch, core.test failed and printed `L2 = 2.364 nH` once. With `$root` misspelt on the L2 line in place of the patch, core.test failed with `can't read "roo"` and did not print that text.

`tests/test_ideal.py` applies eq4_four_pi to its own copy as well, rebuilds it through size, device and netlist, and requires the ideal-switch check to fail on the copy's deck (`doc/benches.md`).
