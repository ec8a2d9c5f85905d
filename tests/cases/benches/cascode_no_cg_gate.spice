* pa2g45_main stand-in without the common-gate node, over a voltage-controlled switch
.subckt pa2g45_main main_gate main_bias main_drain vss
S1 main_drain mid main_gate vss stand_in_switch
Rmid mid vss 0.5
Rbias main_bias vss 10k
.model stand_in_switch sw vt=0.6 vh=0 ron=0.5 roff=100k
.ends pa2g45_main
