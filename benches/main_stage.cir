* main stage on the cascode cell: cell, bond wires and the output network
* the C2, C1 and DC block banks are not on a cell yet, so ideal stand-ins hold their places
Xdut main_gate main_bias main_drain vss pa2g45_main

* common-gate bias
Vbias main_bias vss dc {vbc}

* feed and ground return, one coupled set
Xsupply vdd1 main_drain vss 0 supply_loop

* load network
XL2 main_drain tank inductor_q l={l2} q={q} f0={f0} srf={srf}
C2_standin main_drain tank {c2_bank}
C1_standin tank vss {c1}
Cblock_standin tank rf_out {cblock}
Rload rf_out vss {rl}
