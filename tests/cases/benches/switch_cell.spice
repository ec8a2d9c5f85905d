* pa2g45_switch stand-in: one voltage-controlled switch and its drain capacitance
.subckt pa2g45_switch main_gate main_drain vss
S1 main_drain vss main_gate vss stand_in_switch
Cds main_drain vss 2p
.model stand_in_switch sw vt=0.6 vh=0 ron=0.5 roff=100k
.ends pa2g45_switch
