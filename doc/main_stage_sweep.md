# Main-stage sweep

This file was written by `talload sweep` from designs/pa2g45.tcl with the grid designs/pa2g45.sweep.tcl and is not edited by hand.
Every point is run on the schematic with the main, AM-AM, idle and stack capacitance benches.
The sweep made 19203 ngspice runs of the limit of 19500, with 6 workers, and its runs took 1.658 core-hours in 25.0 minutes.
The table of every point is written to `build/pa2g45/sweep/points.md` beside the sweep's run folders, which are not committed, and `make sweep` writes it again.

The chosen point is 4.3614 (attempt 4): worst-corner PAE 37.71 %, fails amam 0.7358 dB against <= 0.7.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Pout (dBm) | 16.56 | 15.73 | 17.28 |
| PAE (%) | 41.67 | 37.71 | 44.95 |
| drain efficiency (%) | 45.16 | 41.53 | 48.24 |
| gate drive power (mW) | 3.512 | 3.446 | 3.642 |
| duty above threshold (%) | 38.64 | 38.64 | 38.64 |
| V_DS at turn-on (V) | 0.8415 | 0.9471 | 0.7489 |
| peak V_DS at 1.0 V (V) | 2.019 | 1.89 | 2.153 |

| Figure | Value |
|---|---|
| AM-AM error at tt (dB) | 0.3169 |
| AM-AM error at slow_hot (dB) | 0.7358 |
| AM-AM error at fast_cold (dB) | 0.6134 |
| largest idle decay | 6.128e-07 |
| peak V_DS at 1.1 V (V) | 2.385 |
| thick-oxide V_DS at 1.1 V (V) | 1.572 |
| thick-oxide V_GS at 1.1 V (V) | 1.407 |
| thick-oxide V_GD at 1.1 V (V) | 1.322 |
| thin-oxide stress at 1.1 V (V) | 1.5 |
| common-gate node settling, largest (mV) | -2.677 |
| stack capacitance (pF) | 9.683 |
| C_DS (pF) | 9.697 |

| Feed and downbond set | Value |
|---|---|
| order | apart |
| feed wires | 8 of 0.5 mm |
| downbonds | 8 of 0.5 mm |
| gap between the groups (mm) | 0.3 |
| loop L (nH), R at f0 (ohm) | 0.2182, 0.02566 |
| R_E (ohm) | 4.589 |

| Reported, gates nothing | Value |
|---|---|
| Pout at slow_hot, every wire 10 % longer (dBm) | 15.62 |
| AM-AM at slow_hot, every wire 10 % longer (dB) | 0.7221 |
| AM-AM at fast_cold, every wire 10 % longer (dB) | 0.4753 |
| gate capacitor, 162.1 pF behind 7.553 ohm, MIM area (mm2) | 0.1077 |

The chosen point sits on the thin-oxide bound, because no point below it meets every bound.

## Attempts

| Attempt | Name | Topology | Points | Best point | Worst-corner PAE (%) | Failed bounds |
|---|---|---|---|---|---|---|
| 1 | single thick-oxide switch | single | 17 | 1.013 | 38.48 | amam, hv_vgd |
| 2 | cascode, decoupled common-gate device | cascode | 2596 | 2.1181 | 42.26 | mim_area, pout, amam, cg_settle |
| 3 | cascode, finite gate capacitor | cascode | 288 | 3.285 | 40.37 | pout, amam, cg_settle |
| 4 | cascode, coupled feed and downbond set | cascode | 5837 | 4.3614 | 37.71 | amam |

## Points by first failed bound

A point counts under the first bound it fails in the order vb1, mim_area, pout, pae, vds_peak, amam, idle, hv_vds, hv_vgs, hv_vgd, lv_stress, cg_settle, stack_cap, which takes the bounds judged before any run first, then the bounds in the order that the sweep judges them and the stack capacitance last.
A point whose candidate was refused counts as refused, one with a failed run as failed, and one that failed no bound over the stages it reached as none.

| First failed bound | Attempt 1 | Attempt 2 | Attempt 3 | Attempt 4 |
|---|---|---|---|---|
| none | 0 | 0 | 0 | 1138 |
| vb1 | 0 | 1 | 0 | 0 |
| mim_area | 0 | 2594 | 0 | 4252 |
| pout | 16 | 0 | 263 | 25 |
| pae | 0 | 0 | 0 | 39 |
| amam | 1 | 0 | 0 | 40 |
| cg_settle | 0 | 0 | 25 | 0 |
| stack_cap | 0 | 0 | 0 | 342 |
| refused | 0 | 1 | 0 | 1 |

## Best points of each attempt

The 20 best points of each attempt are listed below. Points that finished every run come first, ranked by fewest failed bounds, then the highest worst-corner PAE and then the lower id, and points that stopped at an earlier stage follow, the later stage first.
Stage 1 runs tt at 1.0 V and the stack capacitance, stage 2 adds slow_hot and fast_cold at 1.0 V and fast_cold at 1.1 V, and stage 3 adds tt and slow_hot at 1.1 V, AM-AM at every corner and idle at every corner and supply. A point is judged over every run of the stages it reached, so a bound whose runs are all in a later stage is not judged yet.

### Attempt 1, single thick-oxide switch

| Point | Topology | Feed and downbond set | R_E (ohm) | Thin fingers | Thick fingers | Peak (V) | VB1 (V) | VBC (V) | C_gate (pF) | Padding (pF) | C1 ratio | Stage | tt (dBm) | tt PAE (%) | slow_hot (dBm) | slow_hot PAE (%) | fast_cold (dBm) | fast_cold PAE (%) | tt duty (%) | tt V_DS at turn-on (V) | Stack (pF) | C_DS (pF) | Failed bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.013 | single | separate 1/3, 0.399/0.3 mm, 0.5373 nH | 11.300 | 0 | 800 | 2.8 | 0.5 |  | 0.0 | 1.97 | 1.0 | 3 | 15.95 | 41.2 | 15.51 | 38.5 | 16.44 | 44.1 | 38.1 | 0.83 | 1.97 | 3.94 | amam, hv_vgd |
| 1.002 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 400 | 2.5 | 0.5 |  | 0.0 | 0.98 | 0.8 | 3 | 12.90 | 50.3 | 12.39 | 47.5 | 13.46 | 53.3 | 37.9 | 0.73 | 0.99 | 1.96 | pout, amam, hv_vgd |
| 1.003 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 400 | 2.5 | 0.5 |  | 0.0 | 0.98 | 1.0 | 3 | 12.74 | 43.6 | 12.25 | 40.7 | 13.27 | 46.7 | 37.9 | 0.93 | 0.99 | 1.96 | pout, amam, hv_vgd |
| 1.005 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 400 | 2.8 | 0.5 |  | 0.0 | 0.98 | 1.0 | 3 | 13.18 | 43.4 | 12.74 | 40.4 | 13.66 | 46.5 | 38.1 | 0.92 | 0.99 | 1.96 | pout, amam, hv_vgd |
| 1.001 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 400 | 2.8 | 0.5 |  | 0.0 | 0.98 | 1.0 | 3 | 13.18 | 43.3 | 12.74 | 40.3 | 13.65 | 46.4 | 38.1 | 0.92 | 0.99 | 1.96 | pout, amam, hv_vgd |
| 1.011 | single | separate 1/3, 0.399/0.3 mm, 0.5373 nH | 11.300 | 0 | 800 | 2.5 | 0.5 |  | 0.0 | 1.97 | 1.0 | 2 | 15.53 | 41.6 | 15.03 | 38.9 | 16.07 | 44.5 | 37.9 | 0.84 | 1.97 | 3.94 | pout, hv_vgd |
| 1.010 | single | separate 1/3, 0.399/0.3 mm, 0.5373 nH | 11.300 | 0 | 800 | 2.5 | 0.5 |  | 0.0 | 1.97 | 0.8 | 2 | 15.63 | 52.1 | 15.11 | 49.2 | 16.20 | 55.0 | 37.9 | 0.58 | 1.97 | 3.94 | pout, vds_peak, hv_vds, hv_vgd |
| 1.012 | single | separate 1/3, 0.399/0.3 mm, 0.5373 nH | 11.300 | 0 | 800 | 2.8 | 0.5 |  | 0.0 | 1.97 | 0.8 | 2 | 15.95 | 51.1 | 15.48 | 47.9 | 16.47 | 54.2 | 38.1 | 0.56 | 1.97 | 3.94 | pout, vds_peak, hv_vds, hv_vgd |
| 1.004 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 400 | 2.8 | 0.5 |  | 0.0 | 0.98 | 0.8 | 2 | 13.29 | 50.0 | 12.83 | 47.1 | 13.79 | 53.0 | 38.1 | 0.71 | 0.99 | 1.96 | pout, vds_peak, hv_vds, hv_vgd |
| 1.016 | single | separate 1/3, 0.399/0.3 mm, 0.5373 nH | 11.300 | 0 | 400 | 2.8 | 0.5 |  | 0.0 | 1.97 | 0.8 | 1 | 12.76 | 23.9 |  |  |  |  | 38.1 | 1.29 | 0.99 | 3.94 | pout, pae |
| 1.008 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 208 | 2.8 | 0.5 |  | 0.0 | 0.98 | 0.8 | 1 | 9.93 | 23.2 |  |  |  |  | 38.1 | 1.38 | 0.51 | 1.96 | pout, pae |
| 1.014 | single | separate 1/3, 0.399/0.3 mm, 0.5373 nH | 11.300 | 0 | 400 | 2.5 | 0.5 |  | 0.0 | 1.97 | 0.8 | 1 | 12.03 | 22.6 |  |  |  |  | 37.9 | 1.30 | 0.99 | 3.94 | pout, pae |
| 1.006 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 208 | 2.5 | 0.5 |  | 0.0 | 0.98 | 0.8 | 1 | 9.18 | 21.9 |  |  |  |  | 37.9 | 1.39 | 0.51 | 1.96 | pout, pae |
| 1.009 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 208 | 2.8 | 0.5 |  | 0.0 | 0.98 | 1.0 | 1 | 9.63 | 19.4 |  |  |  |  | 38.1 | 1.50 | 0.51 | 1.96 | pout, pae |
| 1.007 | single | separate 1/3, 0.94/0.3 mm, 1.078 nH | 22.670 | 0 | 208 | 2.5 | 0.5 |  | 0.0 | 0.98 | 1.0 | 1 | 8.88 | 18.4 |  |  |  |  | 37.9 | 1.49 | 0.51 | 1.96 | pout, pae |
| 1.017 | single | separate 1/3, 0.399/0.3 mm, 0.5373 nH | 11.300 | 0 | 400 | 2.8 | 0.5 |  | 0.0 | 1.97 | 1.0 | 1 | 12.12 | 15.9 |  |  |  |  | 38.1 | 1.51 | 0.99 | 3.94 | pout, pae |
| 1.015 | single | separate 1/3, 0.399/0.3 mm, 0.5373 nH | 11.300 | 0 | 400 | 2.5 | 0.5 |  | 0.0 | 1.97 | 1.0 | 1 | 11.36 | 15.0 |  |  |  |  | 37.9 | 1.50 | 0.99 | 3.94 | pout, pae |

### Attempt 2, cascode, decoupled common-gate device

| Point | Topology | Feed and downbond set | R_E (ohm) | Thin fingers | Thick fingers | Peak (V) | VB1 (V) | VBC (V) | C_gate (pF) | Padding (pF) | C1 ratio | Stage | tt (dBm) | tt PAE (%) | slow_hot (dBm) | slow_hot PAE (%) | fast_cold (dBm) | fast_cold PAE (%) | tt duty (%) | tt V_DS at turn-on (V) | Stack (pF) | C_DS (pF) | Failed bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2.1181 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.48 | 0.35 | 1.6 | 227.7 | 4.61 | 0.65 | 3 | 15.55 | 47.4 | 14.93 | 42.3 | 16.06 | 52.1 | 38.6 | 0.54 | 7.44 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1145 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.6 | 227.7 | 4.61 | 0.65 | 3 | 15.51 | 47.3 | 14.89 | 42.2 | 16.02 | 52.0 | 38.6 | 0.54 | 7.44 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1071 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1328 | 1.48 | 0.35 | 1.5 | 242.3 | 6.14 | 0.7 | 3 | 15.59 | 46.2 | 14.90 | 42.2 | 16.16 | 50.2 | 38.6 | 0.64 | 7.41 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1035 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1328 | 1.45 | 0.35 | 1.5 | 242.3 | 6.14 | 0.7 | 3 | 15.55 | 46.2 | 14.86 | 42.1 | 16.12 | 50.1 | 38.6 | 0.64 | 7.41 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1179 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.48 | 0.35 | 1.5 | 227.7 | 6.14 | 0.7 | 3 | 15.55 | 46.2 | 14.82 | 41.7 | 16.14 | 50.6 | 38.6 | 0.60 | 7.00 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1143 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.5 | 227.7 | 6.14 | 0.7 | 3 | 15.51 | 46.2 | 14.78 | 41.7 | 16.10 | 50.5 | 38.6 | 0.60 | 7.00 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1185 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.48 | 0.35 | 1.6 | 227.7 | 6.14 | 0.7 | 3 | 15.61 | 45.6 | 15.00 | 41.7 | 16.12 | 49.4 | 38.6 | 0.67 | 7.44 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1067 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1328 | 1.48 | 0.35 | 1.5 | 242.3 | 4.61 | 0.65 | 3 | 15.55 | 47.2 | 14.86 | 41.7 | 16.10 | 52.2 | 38.6 | 0.48 | 7.41 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1149 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.6 | 227.7 | 6.14 | 0.7 | 3 | 15.57 | 45.6 | 14.96 | 41.7 | 16.09 | 49.4 | 38.6 | 0.67 | 7.44 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1113 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.4 | 0.35 | 1.6 | 227.7 | 6.14 | 0.7 | 3 | 15.50 | 45.5 | 14.88 | 41.7 | 16.02 | 49.3 | 38.6 | 0.67 | 7.44 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1031 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1328 | 1.45 | 0.35 | 1.5 | 242.3 | 4.61 | 0.65 | 3 | 15.51 | 47.1 | 14.81 | 41.6 | 16.07 | 52.1 | 38.6 | 0.48 | 7.41 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.2478 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1472 | 1168 | 1.48 | 0.35 | 1.6 | 213.2 | 4.31 | 0.7 | 3 | 15.55 | 46.8 | 14.87 | 41.6 | 16.10 | 51.6 | 38.6 | 0.56 | 6.96 | 7.18 | mim_area, pout, amam, cg_settle |
| 2.1053 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1328 | 1.48 | 0.3 | 1.5 | 242.3 | 6.14 | 0.7 | 3 | 15.52 | 45.6 | 14.84 | 41.5 | 16.08 | 49.6 | 37.4 | 0.62 | 7.41 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.2442 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1472 | 1168 | 1.45 | 0.35 | 1.6 | 213.2 | 4.31 | 0.7 | 3 | 15.50 | 46.7 | 14.82 | 41.5 | 16.06 | 51.4 | 38.6 | 0.56 | 6.96 | 7.18 | mim_area, pout, amam, cg_settle |
| 2.1182 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.48 | 0.35 | 1.6 | 227.7 | 4.61 | 0.7 | 3 | 15.75 | 46.6 | 15.09 | 41.4 | 16.30 | 51.3 | 38.6 | 0.56 | 7.44 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1146 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.6 | 227.7 | 4.61 | 0.7 | 3 | 15.71 | 46.4 | 15.04 | 41.3 | 16.26 | 51.2 | 38.6 | 0.56 | 7.44 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1110 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.4 | 0.35 | 1.6 | 227.7 | 4.61 | 0.7 | 3 | 15.63 | 46.2 | 14.96 | 41.2 | 16.19 | 51.1 | 38.6 | 0.56 | 7.44 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1296 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1072 | 1.48 | 0.35 | 1.7 | 195.6 | 4.61 | 0.7 | 3 | 15.65 | 46.6 | 14.98 | 41.1 | 16.22 | 51.5 | 38.6 | 0.60 | 6.86 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.1299 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1072 | 1.48 | 0.35 | 1.7 | 195.6 | 6.14 | 0.7 | 3 | 15.53 | 45.5 | 14.93 | 41.0 | 16.04 | 49.8 | 38.6 | 0.66 | 6.86 | 7.67 | mim_area, pout, amam, cg_settle |
| 2.2364 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1472 | 1248 | 1.48 | 0.35 | 1.5 | 227.7 | 4.31 | 0.7 | 3 | 15.53 | 46.5 | 14.78 | 41.0 | 16.14 | 51.6 | 38.6 | 0.51 | 6.96 | 7.18 | mim_area, pout, amam, cg_settle |

### Attempt 3, cascode, finite gate capacitor

| Point | Topology | Feed and downbond set | R_E (ohm) | Thin fingers | Thick fingers | Peak (V) | VB1 (V) | VBC (V) | C_gate (pF) | Padding (pF) | C1 ratio | Stage | tt (dBm) | tt PAE (%) | slow_hot (dBm) | slow_hot PAE (%) | fast_cold (dBm) | fast_cold PAE (%) | tt duty (%) | tt V_DS at turn-on (V) | Stack (pF) | C_DS (pF) | Failed bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.285 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1472 | 1168 | 1.45 | 0.35 | 1.6 | 42.6 | 5.74 | 0.7 | 3 | 15.12 | 45.1 | 14.42 | 40.4 | 15.70 | 49.9 | 38.6 | 0.62 | 6.96 | 7.18 | pout, amam, cg_settle |
| 3.269 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1472 | 1168 | 1.45 | 0.35 | 1.5 | 42.6 | 7.18 | 0.7 | 3 | 14.80 | 44.6 | 14.04 | 40.2 | 15.48 | 49.1 | 38.6 | 0.78 | 6.55 | 7.18 | pout, amam, cg_settle |
| 3.141 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 6.14 | 0.7 | 3 | 15.32 | 44.8 | 14.64 | 40.2 | 15.90 | 49.6 | 38.6 | 0.62 | 7.43 | 7.67 | pout, amam, cg_settle |
| 3.125 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.5 | 45.6 | 7.67 | 0.7 | 3 | 15.00 | 44.3 | 14.26 | 40.0 | 15.68 | 48.7 | 38.6 | 0.79 | 6.99 | 7.67 | pout, amam, cg_settle |
| 3.287 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1472 | 1168 | 1.45 | 0.35 | 1.6 | 42.6 | 7.18 | 0.7 | 3 | 14.94 | 44.0 | 14.29 | 39.9 | 15.52 | 48.0 | 38.6 | 0.84 | 6.96 | 7.18 | pout, amam, cg_settle |
| 3.143 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 7.67 | 0.7 | 3 | 15.14 | 43.6 | 14.50 | 39.6 | 15.72 | 47.6 | 38.6 | 0.86 | 7.43 | 7.67 | pout, amam, cg_settle |
| 3.267 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1472 | 1168 | 1.45 | 0.35 | 1.5 | 42.6 | 5.74 | 0.7 | 3 | 14.97 | 44.5 | 14.13 | 39.3 | 15.67 | 49.7 | 38.6 | 0.56 | 6.55 | 7.18 | pout, amam, cg_settle |
| 3.123 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.5 | 45.6 | 6.14 | 0.7 | 3 | 15.18 | 44.3 | 14.36 | 39.2 | 15.87 | 49.5 | 38.6 | 0.56 | 6.99 | 7.67 | pout, amam, cg_settle |
| 3.283 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1472 | 1168 | 1.45 | 0.35 | 1.6 | 42.6 | 4.31 | 0.7 | 3 | 15.19 | 44.7 | 14.41 | 38.8 | 15.85 | 50.2 | 38.6 | 0.55 | 6.96 | 7.18 | pout, amam, cg_settle |
| 3.139 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 4.61 | 0.7 | 3 | 15.41 | 44.6 | 14.65 | 38.8 | 16.06 | 50.0 | 38.6 | 0.55 | 7.43 | 7.67 | pout, amam, cg_settle |
| 3.069 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 2016 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 6.14 | 0.7 | 3 | 15.52 | 43.0 | 14.84 | 38.3 | 16.08 | 47.8 | 38.6 | 0.64 | 7.66 | 7.67 | pout, amam, cg_settle |
| 3.142 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 6.14 | 0.8 | 3 | 15.62 | 42.8 | 14.82 | 38.1 | 16.28 | 47.5 | 38.6 | 0.65 | 7.43 | 7.67 | pout, amam, cg_settle |
| 3.067 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 2016 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 4.61 | 0.7 | 3 | 15.61 | 43.2 | 14.88 | 37.4 | 16.23 | 48.9 | 38.6 | 0.55 | 7.66 | 7.67 | pout, amam, cg_settle |
| 3.214 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1888 | 1168 | 1.45 | 0.35 | 1.6 | 42.6 | 5.74 | 0.8 | 3 | 15.62 | 41.8 | 14.82 | 36.9 | 16.28 | 46.7 | 38.6 | 0.66 | 7.17 | 7.18 | pout, amam, cg_settle |
| 3.072 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 2016 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 7.67 | 0.8 | 3 | 15.70 | 41.0 | 14.96 | 36.8 | 16.36 | 45.2 | 38.6 | 0.86 | 7.66 | 7.67 | pout, amam, cg_settle |
| 3.070 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 2016 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 6.14 | 0.8 | 2 | 15.84 | 41.5 | 15.06 | 36.7 | 16.50 | 46.3 | 38.6 | 0.67 | 7.66 | 7.67 | pout, cg_settle |
| 3.140 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 1568 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 4.61 | 0.8 | 2 | 15.60 | 41.7 | 14.73 | 36.0 | 16.34 | 47.1 | 38.6 | 0.61 | 7.43 | 7.67 | pout, cg_settle |
| 3.052 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 2016 | 1248 | 1.45 | 0.35 | 1.5 | 45.6 | 6.14 | 0.8 | 2 | 15.63 | 40.7 | 14.68 | 35.3 | 16.41 | 46.0 | 38.6 | 0.62 | 7.21 | 7.67 | pout, cg_settle |
| 3.212 | cascode | separate 3/3, 0.335/0.3 mm, 0.2948 nH | 6.200 | 1888 | 1168 | 1.45 | 0.35 | 1.6 | 42.6 | 4.31 | 0.8 | 2 | 15.61 | 41.0 | 14.76 | 35.1 | 16.33 | 46.7 | 38.6 | 0.61 | 7.17 | 7.18 | pout, cg_settle |
| 3.068 | cascode | separate 3/3, 0.3/0.3 mm, 0.2758 nH | 5.800 | 2016 | 1248 | 1.45 | 0.35 | 1.6 | 45.6 | 4.61 | 0.8 | 2 | 15.85 | 40.8 | 15.01 | 35.0 | 16.56 | 46.5 | 38.6 | 0.60 | 7.66 | 7.67 | pout, cg_settle |

### Attempt 4, cascode, coupled feed and downbond set

| Point | Topology | Feed and downbond set | R_E (ohm) | Thin fingers | Thick fingers | Peak (V) | VB1 (V) | VBC (V) | C_gate (pF) | Padding (pF) | C1 ratio | Stage | tt (dBm) | tt PAE (%) | slow_hot (dBm) | slow_hot PAE (%) | fast_cold (dBm) | fast_cold PAE (%) | tt duty (%) | tt V_DS at turn-on (V) | Stack (pF) | C_DS (pF) | Failed bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4.3614 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1776 | 1.5 | 0.35 | 1.5 | 162.1 | 9.70 | 0.9 | 3 | 16.56 | 41.7 | 15.73 | 37.7 | 17.28 | 45.0 | 38.6 | 0.84 | 9.68 | 9.70 | amam |
| 4.3290 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1776 | 1.45 | 0.35 | 1.5 | 162.1 | 9.70 | 0.9 | 3 | 16.48 | 41.4 | 15.64 | 37.6 | 17.20 | 44.9 | 38.6 | 0.84 | 9.68 | 9.70 | amam |
| 4.3596 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1776 | 1.5 | 0.35 | 1.5 | 162.1 | 8.72 | 0.9 | 3 | 16.63 | 41.7 | 15.76 | 37.6 | 17.35 | 45.2 | 38.6 | 0.74 | 9.68 | 9.70 | amam |
| 4.3272 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1776 | 1.45 | 0.35 | 1.5 | 162.1 | 8.72 | 0.9 | 3 | 16.55 | 41.4 | 15.67 | 37.4 | 17.27 | 45.0 | 38.6 | 0.74 | 9.68 | 9.70 | amam |
| 4.2966 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1776 | 1.4 | 0.35 | 1.5 | 162.1 | 9.70 | 0.9 | 3 | 16.39 | 41.3 | 15.54 | 37.4 | 17.11 | 44.6 | 38.6 | 0.84 | 9.68 | 9.70 | amam |
| 4.4748 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1616 | 1.5 | 0.35 | 1.6 | 147.5 | 9.70 | 0.9 | 3 | 16.61 | 41.0 | 15.84 | 37.3 | 17.26 | 44.4 | 38.6 | 0.82 | 9.41 | 9.70 | amam |
| 4.4730 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1616 | 1.5 | 0.35 | 1.6 | 147.5 | 8.72 | 0.9 | 3 | 16.67 | 41.2 | 15.87 | 37.3 | 17.31 | 44.9 | 38.6 | 0.74 | 9.41 | 9.70 | amam |
| 4.4586 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1616 | 1.5 | 0.35 | 1.5 | 147.5 | 9.70 | 0.9 | 3 | 16.46 | 41.4 | 15.56 | 37.3 | 17.22 | 45.1 | 38.6 | 0.78 | 8.86 | 9.70 | amam |
| 4.4424 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1616 | 1.45 | 0.35 | 1.6 | 147.5 | 9.70 | 0.9 | 3 | 16.52 | 40.9 | 15.75 | 37.2 | 17.17 | 44.2 | 38.6 | 0.82 | 9.41 | 9.70 | amam |
| 4.4746 | cascode | side 6/6, 0.5/0.5 mm, 0.2269 nH | 4.773 | 1424 | 1552 | 1.5 | 0.35 | 1.6 | 141.7 | 9.32 | 0.9 | 3 | 16.44 | 40.9 | 15.67 | 37.2 | 17.09 | 44.3 | 38.6 | 0.82 | 9.03 | 9.32 | amam |
| 4.2948 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1776 | 1.4 | 0.35 | 1.5 | 162.1 | 8.72 | 0.9 | 3 | 16.45 | 41.2 | 15.56 | 37.2 | 17.17 | 44.8 | 38.6 | 0.74 | 9.68 | 9.70 | amam |
| 4.003 | cascode | side 4/5, 0.4/0.4 mm, 0.2152 nH | 4.526 | 1504 | 1632 | 1.5 | 0.35 | 1.6 | 297.8 | 8.86 | 0.9 | 3 | 16.74 | 40.9 | 15.96 | 37.2 | 17.39 | 44.4 | 38.6 | 0.75 | 9.50 | 9.83 | mim_area |
| 4.4728 | cascode | side 6/6, 0.5/0.5 mm, 0.2269 nH | 4.773 | 1424 | 1552 | 1.5 | 0.35 | 1.6 | 141.7 | 8.39 | 0.9 | 3 | 16.50 | 41.0 | 15.70 | 37.1 | 17.15 | 44.7 | 38.6 | 0.74 | 9.03 | 9.32 | amam |
| 4.4406 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1616 | 1.45 | 0.35 | 1.6 | 147.5 | 8.72 | 0.9 | 3 | 16.58 | 40.9 | 15.78 | 37.1 | 17.23 | 44.6 | 38.6 | 0.74 | 9.41 | 9.70 | amam |
| 4.5720 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1488 | 1504 | 1.5 | 0.35 | 1.6 | 137.3 | 9.70 | 0.9 | 3 | 16.53 | 41.0 | 15.72 | 37.1 | 17.21 | 44.7 | 38.6 | 0.78 | 8.80 | 9.70 | amam |
| 4.4422 | cascode | side 6/6, 0.5/0.5 mm, 0.2269 nH | 4.773 | 1424 | 1552 | 1.45 | 0.35 | 1.6 | 141.7 | 9.32 | 0.9 | 3 | 16.36 | 40.8 | 15.57 | 37.1 | 17.01 | 44.1 | 38.6 | 0.82 | 9.03 | 9.32 | amam |
| 4.001 | cascode | apart 4/5, 0.3/0.3 mm, 0.1955 nH, gap 1 mm | 4.112 | 1664 | 1808 | 1.5 | 0.35 | 1.6 | 330.0 | 9.74 | 0.9 | 3 | 17.11 | 40.8 | 16.34 | 37.1 | 17.75 | 44.2 | 38.6 | 0.75 | 10.53 | 10.82 | mim_area |
| 4.1814 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1776 | 1616 | 1.5 | 0.35 | 1.6 | 147.5 | 8.72 | 0.9 | 3 | 16.87 | 41.0 | 16.09 | 37.1 | 17.51 | 44.7 | 38.6 | 0.75 | 9.53 | 9.70 | amam |
| 4.1670 | cascode | apart 8/8, 0.5/0.5 mm, 0.2182 nH, gap 0.3 mm | 4.589 | 1776 | 1616 | 1.5 | 0.35 | 1.5 | 147.5 | 9.70 | 0.9 | 3 | 16.65 | 41.2 | 15.77 | 37.0 | 17.40 | 44.9 | 38.6 | 0.79 | 8.97 | 9.70 | amam |
| 4.4743 | cascode | apart 4/4, 0.3/0.3 mm, 0.2114 nH, gap 1 mm | 4.446 | 1536 | 1664 | 1.5 | 0.35 | 1.6 | 151.8 | 10.02 | 0.9 | 3 | 16.70 | 40.7 | 15.93 | 37.0 | 17.35 | 44.1 | 38.6 | 0.82 | 9.69 | 10.01 | amam |
