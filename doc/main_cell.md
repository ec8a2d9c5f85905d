# Cascode main-stage cell pa2g45_main

The main stage is a thin-oxide switch (sg13_lv_nmos) under a thick-oxide common-gate device (sg13_hv_nmos), with the gate capacitor of the common-gate device, its rhigh feed from main_bias and the drain padding bank. `talload netlist` writes the schematic `build/pa2g45/pa2g45_main.spice` from `templates/pa2g45_main.spice` and the drawn sizes `build/pa2g45/main_cell.tcl` from the committed point (`designs/pa2g45.point.tcl`). `make layout` runs the Magic generator `layout/main.tcl` on those sizes and writes `build/pa2g45/gds/pa2g45_main.gds`. signoff runs drc, lvs and pex on that GDS and the main, AM-AM and idle benches on the rc netlist.

## Ports

| Port | Net |
|---|---|
| main_gate | gate of the thin-oxide switch, from the driver through L4 |
| main_bias | VBC, through the rhigh feed to the common-gate device's gate |
| main_drain | drain of the common-gate device and top plate of the padding bank |
| vss | sources of the switch, both guard rings, bottom plates of both MIM banks |

The inner nets mid (switch drain, common-gate source) and cg_gate carry plain labels, so the benches can probe `xdut.mid` and `xdut.cg_gate`.

## Structure

| Part | Point 4.3614 |
|---|---|
| thin-oxide switch | 1488 fingers of 2 um at 0.13 um, 93 groups of 16 |
| common-gate device | 1776 fingers of 5 um at 0.45 um, 111 groups of 16 |
| gate capacitor | 130 cap_cmim units of 28.78 um, 162.1 pF, cg_gate to vss |
| gate feed | rhigh 90.03 um wide and 0.5 um long, 7.55 ohm |
| padding | 64 cap_cmim units of 10 um, main_drain to vss |

The two arrays sit side by side, each about square, each in its own p+ ring tied to vss, and share `layout/array.tcl`: columns of finger groups between alternating spines, gate bars between the groups, a metal1 and metal2 bus per column with via stacks to metal5, a gate header and TopMetal1 straps down every column. The thin-oxide gate header has a single Metal2 feed up to the main_gate pad. The mid band runs under both arrays on metal5 and TopMetal1 and joins their mid spines. The gate capacitor bank lies under the band, and the cg_gate rail runs from the rhigh head up to the thick-oxide gate header. The padding bank sits beside the thick-oxide array under its TopMetal2 drain header. vss is a TopMetal2 header over the thin-oxide array.

The outer TopMetal2 spines of the two arrays, 8 um wide, face each other over the height of the arrays, so `array_gap` in `layout/rules.tcl` holds them 5.0 um apart for TM2.bR of the SG13G2 layout rules (section 5.25). signoff's drc does not hold that rule here: the kit deck's TM2.bR check reports no item for two such spines 3.0 um apart over 77.4 um (the drawing of commit d056425, the kit's `run_drc.py` in deep and in flat mode, KLayout 0.30.8, run here).

`layout/rules.tcl` holds every rule value and drawn size of the generator in one dict, with the finger column values taken from `talload::finger`, which the sizing uses for the diffusion and the latch-up distance. `device_rules thin` and `device_rules thick` merge the per-device layers and widths over it. Magic writes rhigh without the EXTBlock and nSD layers that the kit's decks expect, so `layout/rhigh_layers.py` adds both over the rhigh body in the GDS and fails when it finds no rhigh.

## MIM area

MIM.gR of the SG13G2 layout rules (section 6.11) recommends at most 174800 um2 of MIM on a chip, and the kit's deck reports it. The first drawing of point 4.3398 (324.2 pF at 20 C_GG) held 221755 um2 and failed drc on that rule alone. The sweep therefore holds the cell's MIM to 0.12 mm2, which leaves room for the macro's other banks, and chose point 4.3614 (`doc/main_stage.md`).

| Figure | Value |
|---|---|
| bounding box | 353.2 x 509.0 um, 0.180 mm2 (signoff's pa2g45_main.area_um2 1.797e5) |
| gate capacitor MIM | 0.1077 mm2 |
| padding MIM | 0.0064 mm2 |
| cell MIM against MIM.gR | 0.1141 of 0.1748 mm2 |

The cell alone is 1.2 times the macro's 0.15 mm2 stretch row, and the gate capacitor is 60 % of the cell.

## Extracted figures

From `signoff run signoff/pa2g45.toml` at commit 866b4d6 (drc, lvs and pex pass, 29789 wire resistors in the rc netlist), and from `make study-cell` after it (the `decks/study/cell_extracted.sp` deck on the schematic and on signoff's rc netlist, tt, 27 C):

| Figure | Schematic | Extracted |
|---|---|---|
| stack on-resistance, gate 1.45 V, VBC 1.5 V (ohm) | 0.529 | 0.897 |
| gate at f0, switch off: R (ohm), C (pF) | 2.10, 3.61 | 2.02, 3.70 |
| gate at f0, gate at 1.45 V: R (ohm), C (pF) | 0.082, 6.23 | 0.326, 5.43 |
| drain at f0, switch off (pF) | 14.61 | 14.35 |

The extracted gate resistance at f0 is 0.33 ohm with the switch on. The rc netlist puts 2.13 pF of wiring capacitance on main_drain: 0.23 pF to vss, 0.97 pF to cg_gate (an AC ground behind its capacitor) and 0.93 pF to mid. The padding does not take any of it off yet (`talload:step:device`). The drain capacitance at f0 still comes out 0.26 pF below the schematic's, so the extracted devices bring less capacitance than the schematic's lumped ones by about as much as the wiring adds. Which part of that is the device and which the wiring was not separated.

The drive power on the extracted cell is 2.90 mW at tt against 3.50 mW in the sweep's schematic run of the point (-17 %, within the 30 % that the gate straps are held to). It is lower because the extracted gate swings less current into a smaller on-state capacitance, not because the straps are better than the schematic.

## Wiring resistance

The extracted cell loses about 3.6 dB of Pout and half of its PAE to wire resistance. `decks/study/wiring_nets.sh` runs the main bench at tt on signoff's rc netlist of commit 866b4d6 with the wire resistors of one net at a time scaled by 0.01:

| Net scaled | Pout (dBm) | PAE (%) |
|---|---|---|
| none, as extracted | 13.00 | 20.10 |
| every net | 16.60 | 44.23 |
| vss | 14.82 | 31.67 |
| cg_gate | 14.07 | 23.97 |
| mid | 13.66 | 22.14 |
| main_drain | 13.30 | 21.78 |
| main_gate | 13.00 | 21.23 |

The vss wiring costs most, more than its share of the DC on-resistance (0.12 ohm of the 0.37 ohm that wiring adds), because the drive and the switch current share it between the fingers and the vss pin. The cg_gate rail is next: the common-gate device's gate current reaches the capacitor bank through a long rail. Squaring the thin-oxide array (866b4d6) took the on-resistance from 0.990 to 0.897 ohm and PAE at tt from 19.5 to 20.1 %. A floorplan with the thick-oxide array over the thin-oxide one, short mid spines, vss on TopMetal2 over the whole switch array and the capacitor bank beside the common-gate gate header is the next step, with this study run on every redraw.

## Building

`make layout` depends on the netlist step, so a new point or new sizes redraw the cell. The generator stops with the key named when main_cell.tcl lacks a size, when the fingers do not make whole groups and when a group reaches past the latch-up tie distance (LU.b). `make ringcheck` runs `rules/guard_ring.py` on the GDS.
