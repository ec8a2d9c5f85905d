# Main switch cell pa2g45_switch

This cell is the record of attempt 1 of the main-stage sweep (`doc/main_stage.md`). It left the signed-off set when the cascode cell pa2g45_main replaced it (`doc/main_cell.md`), and its generator (`layout/switch.tcl`, `layout/switch_cell.tcl`) was removed at commit d5b2701. The figures below were made on the commits they name; the build steps work on those commits (the last is 1860cee), not on the current tree. The device step stopped sizing this switch, and the netlist step stopped writing `pa2g45_switch.spice`, with issue 19. The template `templates/pa2g45_switch.spice` stays, because the sweep still runs attempt 1 on it.

The class-E main switch is a single `sg13_hv_nmos` of `fingers` fingers (W = `finger_w`, L = `length`) with its C_DS padding bank of `mim_units` square `cap_cmim` units beside it. The cell is drawn by a Magic Tcl generator from the sizing in `build/pa2g45/device.tcl`, so it follows any change of `groups`, `group_fingers`, `finger_w`, `length`, `mim_side` or `mim_units`.

## Ports

| port | layer | connects to |
|---|---|---|
| main_gate | Metal2 pad above the guard ring | every gate, through one feed from the gate header |
| main_drain | TopMetal1, middle of the drain header under the array | drains and the MIM top plates |
| vss | TopMetal2, middle of the vss header over the top of the array | sources, bulk through the guard ring, and the MIM bottom plates |

## Structure

The fingers are drawn in groups of `group_fingers`. Each group is one Activ strip with its gates between contact columns at a pitch of L + 0.38 um, and even columns are drains. A poly bar with a contact row, Metal1 and Metal2 runs above and below every group, so each gate finger is contacted at both ends and neighbouring groups share a bar.

Inside a group the drain is collected over the upper half of the fingers and the source over the lower half. Metal2 is drawn on a drain column only under the drain strap and on a source column only under the source strap, with stacked Via1 and Via2 into Metal3 and Metal4 straps that run across the group. The straps of the two nets are 1 um apart (less for fingers under 1.84 um). This keeps drain and source metal from overlapping.

Groups are stacked into columns, and the number of columns is chosen to make the transistor region roughly square. Columns alternate in direction, so neighbouring columns share a vertical spine. Spines alternate between vss (8 um, Metal3 to TopMetal2) and drain (12 um, Metal3 to TopMetal1). The drain spines drop to a TopMetal1 header under the array, and the vss spines join a TopMetal2 header over its top.

The gate reaches the groups through a header above the top bars and a bus in each column. Each column has a 1 um gate bus on its vss side, drawn on Metal1 and Metal2 under a 1.6 um Metal5 strip. Via2 to Via4 stacks join the strip to the bus wherever no source strap crosses it, and the Metal1 of every gate bar runs on to the bus. A TopMetal1 strap of up to 7 um lies over each column, 1.64 um from the vss spine, on a row of TopVia1 over a Metal5 bridge from the bus. A column too narrow for the strap keeps to its bus. The header is 3 um high, on Metal1 to Metal5 with TopMetal1 over it between neighbouring vss spines, and joins the buses and straps. The inner spines end their Metal3 to Metal5 under the header so that it can cross them, and an inner drain spine ends its TopMetal1 1.64 um below it. The TopMetal1 and TopMetal2 of an inner vss spine run on to the vss header. Exactly one Metal2 feed, 8 um wide, leads from the header across the guard ring to the main_gate pad, which overlaps its top end, so cutting the feed leaves every gate open.

A closed p+ guard ring (Activ, pSD and ThickGateOx with one contact row and Metal1, 0.6 um wide) surrounds all columns, the buses and the gate header, and is tied to vss through Via1 and Via2 under the outer vss spines. With three or more columns, a p+ tap of the same build is placed under each inner vss spine, so every column has a tie along its vss side. The far end of a 16-finger group at L = 0.45 um is then 15.8 um from the guard ring and 19.5 um from an inner tap, within the 20 um of LU.b.

The padding bank is placed under the drain header. Its units are drawn in rows at the MIM.b spacing of 0.6 um, each row on its own Metal5 bottom plate (0.6 um margin) joined to the first vss spine, and under one TopMetal1 strip that covers the Vmim fields of the row and joins the drain spines. Rows are kept separate so that no plate is wider than the 30 um that needs slits.

## Schematic

The schematic `templates/pa2g45_switch.spice` holds one `sg13_hv_nmos` line with ng = 1 and m = `fingers`, and one `cap_cmim` line with m = `mim_units`. LVS matches it after parallel devices are merged. One finger per multiplicity keeps the card's 35 ohm gate offset per finger, as in the extracted netlist, where Magic writes each finger as its own device.

The drain and source diffusion of a finger is given explicitly as `as`, `ad`, `ps` and `pd`, averaged over a group as drawn. Inner contact columns are 0.38 um long and shared by two fingers. The end columns are 0.34 um long and belong to one finger, and both are drains. Perimeters count the gate edge, as Magic's extraction does. The rules come from `lib/talload/finger.tcl`, which the generator reads too.

| quantity | per finger, W = 5 um, 16-finger group |
|---|---|
| as | 0.95 um2 |
| ad | 1.04375 um2 |
| ps | 5.38 um |
| pd | 6.0425 um |

Because the junction capacitance is linear in area and perimeter, the averaged line has the drain capacitance of the fingers as extracted (test `finger-forms`, within 1e-4 at 0, 1.78 and 3.56 V). The kit's formula for ng = 16 puts sources on both ends and gives less, and a lone finger with the card's defaults gives more. The device step characterises the same averaged form, so the padding is sized from the capacitance that the schematic and the extracted cell carry. Test `device-written-coss` runs the written netlist in ngspice (gate off, charge-averaged over 0 to 3.56 V at f0, tt and cap_typ) and holds its drain capacitance to Coss plus the drawn padding within 3 %.

A group may hold at most as many fingers as keep its far end within the 20 um of LU.b from the tap under an inner vss spine (16 at L = 0.45 um, 15 at 0.5 um). The design range check refuses a larger group before any run, and the generator refuses it too.

## Building

The cell is built by `make layout`, which runs

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/switch.tcl
```

with `SWITCH_DEVICE` (the sizing dict) and `SWITCH_BUILD` (the output folder) set, and writes `build/pa2g45/gds/pa2g45_switch.gds` and `build/pa2g45/mag/pa2g45_switch.mag`. Without these variables the generator reads `build/pa2g45/device.tcl` and writes under `build/pa2g45`. A Tcl error makes Magic exit with status 1. All coordinates are handled in integer nanometres on the 5 nm grid.

Fingers narrower than 1.2 um are refused, because each half of a finger must hold a via row under its strap.

## Results

The figures below come from `signoff run signoff/pa2g45.toml --only drc,lvs,pex` (signoff 1.6c) in a work tree at commit 6716f8d after `make all`, with `parasitics = "rc"`. The sizing was 25 groups of 16 fingers (W = 5 um, L = 0.45 um, 400 fingers) and 7 units of 9.59 um (0.976 pF of padding against 0.986 pF of Coss at tt). The cell is 61.56 um by 124.42 um.

| item | result |
|---|---|
| drc | pass, no violation in the kit's KLayout decks as signoff runs them |
| lvs | pass, 2 devices and 3 ports match, port order as configured |
| pex | pass, 3912 wiring resistors |
| pa2g45_switch.area_um2 | 7659.3 |
| pa2g45_switch.wiring_fF | 780.9 |

The split of the wiring capacitance is the sum of the coupling capacitors in that netlist. The extracted drain-to-vss wiring adds to C_oss and the padding bank, and the sizing does not take it off the padding yet.

| between | wiring capacitance |
|---|---|
| main_gate and vss | 397.6 fF |
| main_drain and vss | 251.3 fF |
| main_gate and main_drain | 132.0 fF |

The on-resistance of the schematic and of signoff's rc netlist was compared by `make study-ron` (deck `decks/study/ron_extracted.sp`, tt, 27 C, V_DS = 50 mV), run once after the signoff run above. The schematic figure at 2.5 V agrees with the device step's Ron at tt (0.8516 ohm).

| V_GS | schematic R_on | extracted R_on |
|---|---|---|
| 2.5 V | 0.852 ohm | 1.048 ohm |
| 1.2 V | 2.371 ohm | 2.565 ohm |

The difference is the wiring resistance of the extracted cell, which is the reason the cell is extracted with R and C in every signoff run.

## Gate impedance

The gate impedance at f0 is measured on the schematic and on the netlist that `signoff extract signoff/pa2g45.toml pa2g45_switch` writes to `build/extracted/pa2g45_switch.spice`. The deck below is run by `ngspice -b` in its own folder with the kit's `.spiceinit` beside it (tt, cap_typ, main_drain held at 1 V), and R and C are read at 2.45 GHz.

```
gate impedance
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/extracted/pa2g45_switch.spice
Vd d 0 dc 1.0
Vg g 0 dc 0.5 ac 1
Xdut g d 0 pa2g45_switch
.control
set num_threads=1
ac lin 3 2.45e9 7.35e9
let z = -1/i(vg)
let rg = real(z)
let cg = -1/(2*pi*frequency*imag(z))
print rg cg
alter vg dc = 2.5
ac lin 3 2.45e9 7.35e9
let z = -1/i(vg)
let rg = real(z)
let cg = -1/(2*pi*frequency*imag(z))
print rg cg
.endc
.end
```

| netlist | R, gate 0.5 V | C, gate 0.5 V | R, gate 2.5 V | C, gate 2.5 V |
|---|---|---|---|---|
| schematic | 0.321 ohm | 2.348 pF | 0.141 ohm | 4.819 pF |
| extracted, Metal2 buses only (commit 46fb4c9) | 2.239 ohm | 2.051 pF | 1.967 ohm | 4.443 pF |
| extracted, strapped gate (commit 6716f8d) | 0.616 ohm | 2.226 pF | 0.419 ohm | 4.637 pF |

The kit's Magic extraction gives poly no sheet resistance, so the gate of each finger carries only the card's gate resistance, in the extracted netlist as in the schematic. The extracted C stays under the schematic's because Magic writes the devices with `pre_layout=0`, which drops part of the card's overlap capacitance (the schematic line with `pre_layout=0` gives 1.696 pF and 4.153 pF), and the wiring gives only part of it back. With every resistor of the main_gate net set to 1 mohm, the strapped cell gives 0.358 ohm and 0.151 ohm, so its gate wiring adds about 0.26 ohm at both biases, against about 1.8 ohm in the cell with Metal2 buses only.

## Other sizings

`make study-sizings` (script `decks/study/other_sizings.sh`, outside CI) draws the cell with the sizings below from a copy of the repository each, and runs `signoff run signoff/pa2g45.toml --only drc,lvs` on it. The figures come from one run on copies of commit f5f3df5. Pex was not run on these sizings.

| groups x fingers | finger_w (um) | L (um) | MIM units x side (um) | drc | lvs | area (um2) |
|---|---|---|---|---|---|---|
| 2 x 4 | 5.0 | 0.45 | 2 x 10.0 | pass | pass | 1219.8 |
| 3 x 5 | 1.2 | 0.45 | 7 x 4.0 | pass | pass | 1112.6 |
| 4 x 16 | 5.0 | 0.45 | 3 x 10.0 | pass | pass | 2111.2 |
| 10 x 14 | 5.0 | 0.6 | 3 x 10.0 | pass | pass | 3467.4 |
| 5 x 7 | 3.33 | 0.5 | 5 x 7.5 | pass | pass | 1845.1 |
| 30 x 16 | 8.0 | 0.45 | 14 x 20.0 | pass | pass | 18046.3 |
| 6 x 1 | 10.0 | 10.0 | 2 x 28.8 | pass | pass | 6481.5 |
| 4 x 48 | 5.0 | 0.45 | 3 x 10.0 | refused by the range check | | |

The table predates the gate straps, whose 3 um header adds 2 um to the height of every sizing. Magic draws every sizing of the table with the strapped generator, and its extraction of each gives three nets with every gate on main_gate, but signoff has not been run on them since.

## Planted faults

The layout faults (gate_feed_open, padding_removed_lvs, mim_spacing_cut and guard_ring_deleted) are listed in `doc/faults.md`.
