* pa2g45_main: cascode main stage, thin-oxide switch under a thick-oxide common-gate device
.subckt pa2g45_main main_gate main_bias main_drain vss
* switch, diffusion per finger averaged over a group as drawn
XM1 mid main_gate vss vss sg13_lv_nmos w=${lv_finger_w}u l=${lv_length}u ng=1 m=${main_lv_fingers}
+ as=${main_lv_as}p ad=${main_lv_ad}p ps=${main_lv_ps}u pd=${main_lv_pd}u
* common-gate device
XM2 main_drain cg_gate mid vss sg13_hv_nmos w=${finger_w}u l=${length}u ng=1 m=${main_hv_fingers}
+ as=${finger_as}p ad=${finger_ad}p ps=${finger_ps}u pd=${finger_pd}u
* gate capacitor and feed from main_bias
XC1 cg_gate vss cap_cmim w=${main_cgate_side}u l=${main_cgate_side}u m=${main_cgate_units}
XR1 main_bias cg_gate vss rhigh w=${main_rfeed_w}u l=${main_rfeed_l}u
* drain padding
${main_padding_lines}
.ends pa2g45_main
