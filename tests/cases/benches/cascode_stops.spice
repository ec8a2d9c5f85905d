* pa2g45_main stand-in whose transient aborts at stop_time when VDD1 is at stop_vdd: from
* then on the current pushed into node stuck has no solution, so the step is cut below
* the minimum and the run ends with "timestep too small"
* b-source pwl extrapolates its end segments, so the last plateau runs to 1 s
.global vdd1

.subckt pa2g45_main main_gate main_bias main_drain vss
S1 main_drain mid main_gate vss stand_in_switch
Rmid mid vss 0.5
Bcg cg_gate vss v=v(main_bias,vss) + sin({twopi*f0}*time)
Rcg cg_gate vss 10k
Rstuck stuck vss 1k
Bstuck vss stuck i=(abs(v(vdd1) - {stop_vdd}) < 1m ? pwl(time - {stop_time}, -1, -2m, 0, -2m, 1p, 0, 1, 0) : -2m)
+ - (v(stuck,vss) > 0 ? 1m : -1m)
.model stand_in_switch sw vt=0.6 vh=0 ron=0.5 roff=100k
.ends pa2g45_main
