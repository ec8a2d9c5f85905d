* ideal 5 pF in place of the cascode stage
.subckt pa2g45_main main_gate main_bias main_drain vss
Cstack main_drain vss 5p
.ends pa2g45_main
