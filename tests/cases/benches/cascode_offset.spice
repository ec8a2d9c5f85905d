* pa2g45_main stand-in: the common-gate node at VBC, an offset by supply step and a
* 1 V sine at f0, over a voltage-controlled switch
* the offset reads vdd1, so it is global here; the plateaus assume vdd = 1.0
.global vdd1

.subckt pa2g45_main main_gate main_bias main_drain vss
S1 main_drain mid main_gate vss stand_in_switch
Rmid mid vss 0.5
Bcg cg_gate vss v=v(main_bias,vss) + {1e-3}*pwl(v(vdd1),
+ -0.05, {offset_0_mv}, 0.05, {offset_0_mv},
+ 0.128, {offset_178_mv}, 0.228, {offset_178_mv},
+ 0.266, {offset_316_mv}, 0.366, {offset_316_mv},
+ 0.512, {offset_562_mv}, 0.612, {offset_562_mv},
+ 0.95, {offset_full_mv}, 1.2, {offset_full_mv})
+ + sin({twopi*f0}*time)
Rcg cg_gate vss 10k
.model stand_in_switch sw vt=0.6 vh=0 ron=0.5 roff=100k
.ends pa2g45_main
