# Main stage

The main stage switches the class-E drain of `pa2g45` at 2.45 GHz from VDD1 = 1.0 V into the load network of eqs. (1) to (5). Until the driver exists it is judged on its own, on the rc-extracted cell, by the main, main_amam and idle testbenches (`doc/benches.md`) with the driver's ideal two-harmonic stand-in. The rows below are the project's own. They carry the sweep's bounds, and the rows of the specification then hold the whole macro.

| Row | Figure | Bound | Condition |
|---|---|---|---|
| main_pout | main.main_pout_dbm | at least 15.5 dBm | every corner, VDD1 = 1.0 V |
| main_pae | main.main_pae_pct | at least 35 % | every corner, gate drive power counted |
| main_amam | main_amam.main_amam_err_db | at most 0.7 dB | every corner |
| main_vds_peak, main_hv_vds | main.main_vds_peak_v, main.main_hv_vds_v | at most 3.45 V | every corner, VDD1 = 1.1 V |
| main_hv_vgs | main.main_hv_vgs_v | at most 3.1 V | every corner, VDD1 = 1.1 V |
| main_hv_vgd | main.main_hv_vgd_v | at most 3.3 V | every corner, VDD1 = 1.1 V |
| main_lv_stress | main.main_lv_stress_v | at most 1.5 V | every corner, VDD1 = 1.1 V |
| idle_decay | idle.idle_decay | at most 0.1 | every corner, VDD1 = 1.0 and 1.1 V |
| main_pout_fft_err, main_pae_int_err | from `benches/main_post.py` | at most 0.2 dB, 1 % point | every corner |

The main stage is chosen from a record of three attempts: the single thick-oxide switch, the cascode with R_E, widths, drive and biases swept, and the cascode with a finite gate capacitor on its common-gate device. The sweep that makes the second and third attempts is not built yet (talload:step:sweep). A row that the built cell misses stays in `signoff/pending` with the figure seen.

## Attempt 1: single thick-oxide switch

The cell is `pa2g45_switch` (`doc/switch_cell.md`): 400 sg13_hv_nmos fingers of 5 um at L = 0.45 um in 25 groups, 2000 um in all, with 0.976 pF of MIM padding, for the network sized at Pout_design = 60.2 mW (R_E 22.67 ohm, loss_db 2.8). The drive has VB1 = 0.5 V, below the 0.589 V threshold, and a 2.8 V peak, so the gate swings down to -0.66 V.

The figures come from `signoff run signoff/pa2g45.toml` on commit 6267a66 (rc-extracted cell, the gate straps of 6716f8d included):

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| Pout (dBm) | 13.11 | 12.66 | 13.60 |
| PAE (%) | 37.99 | 35.26 | 40.82 |
| drain efficiency (%) | 62.35 | 61.79 | 63.13 |
| gate drive power (mW) | 8.00 | 7.92 | 8.10 |
| VDD1 power (mW) | 32.83 | 29.84 | 36.28 |
| HD2 at the load (dBc) | -38.6 | -38.9 | -38.4 |
| duty above threshold (%) | 38.1 | 38.1 | 38.1 |
| V_DS at turn-on (V) | 0.84 | 0.79 | 0.91 |
| AM-AM error (dB) | 4.06 | 4.75 | 3.37 |
| Pout at VDD1 = 0 (dBm) | 0.30 | 0.84 | -0.28 |
| peak V_DS at 1.1 V (V) | 3.03 | 2.87 | 3.21 |
| largest V_GS at 1.1 V (V) | 2.80 | 2.80 | 2.80 |
| largest V_GD at 1.1 V (V) | 3.62 | 3.45 | 3.81 |
| idle decay at 1.0 / 1.1 V | 1.2e-8 / 1.2e-8 | 1.0e-8 / 1.0e-8 | 1.1e-8 / 9.3e-9 |

The FFT and integrated cross-checks agree with the bench within 0.0004 dB and 0.015 % point at every corner.

| Row | Result | Worst figure |
|---|---|---|
| main_pout | missed | 12.66 dBm at slow_hot, 2.84 dB short |
| main_pae | met | 35.26 % at slow_hot |
| main_amam | missed | 4.75 dB at slow_hot |
| main_vds_peak, main_hv_vds | met | 3.21 V at fast_cold |
| main_hv_vgs | met | 2.80 V |
| main_hv_vgd | missed | 3.81 V at fast_cold |
| main_lv_stress | no figure | the cell has no thin-oxide device |
| idle_decay | met | 1.2e-8 |

The single switch fails the bounds that the plan expected. The drive reaches the load through C_GD (the device's and 132 fF of gate-to-drain wiring), so the output at VDD1 = 0 lies only 12.8 dB under full power at tt and AM-AM misses by 2.7 to 4.0 dB. The gate's mean is held at VB1, so the gate sits near -0.66 V while the drain peaks and V_GD passes 3.3 V at every corner at 1.1 V. Pout is short at every corner: the conduction angle of 38 % and the switch losses leave 13.1 dBm at tt of a 17.8 dBm lossless design. With VB1 below threshold the idle stage carries 37 to 60 uA and its ringing dies out.

`signoff sim signoff/pa2g45.toml BENCH --schematic` on the same commit gives the schematic's figures. The worst values are 12.72 dBm of Pout and 40.28 % PAE at slow_hot, 5.53 dB of AM-AM error at slow_hot and 3.88 V of V_GD at fast_cold. The layout therefore costs 0.07 dB of Pout and 5 points of PAE, most of it in the gate drive.

Before the gate straps of 6716f8d the extracted gate had 2.24 ohm at f0 against 0.32 ohm in the schematic, and the gate drive took 19.4 mW against 6.3 mW, so the extracted PAE at tt was 5.3 % (`decks/study/main_convergence.sh` on commit 46fb4c9, `doc/benches.md`). The straps bring the extracted gate to 0.62 ohm. The cascode will draw its thin-oxide gate with the same straps.
