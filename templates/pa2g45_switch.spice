* pa2g45_switch: class-E main switch with its drain padding bank
.subckt pa2g45_switch main_gate main_drain vss
* diffusion per finger averaged over a group as drawn, drains on the end columns
XM1 main_drain main_gate vss vss sg13_hv_nmos w=${finger_w}u l=${length}u ng=1 m=${fingers}
+ as=${finger_as}p ad=${finger_ad}p ps=${finger_ps}u pd=${finger_pd}u
XC1 main_drain vss cap_cmim w=${mim_side}u l=${mim_side}u m=${mim_units}
.ends pa2g45_switch
