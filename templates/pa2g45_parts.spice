* off-macro parts and the stand-ins of the benches
.param f0=${f0} twopi=6.283185307179586 rl=${rl}
.param l2=${l2} q=${q} srf=${srf} c2_bank=${c2_bank} c1=${c1} cblock=${c_block}
.param vb1=${vb1} drive_a=${drive_a} vth=${vth} vbc=${vbc} cascode=${cascode}

* feed from the board's vdd1 and downbonds to its ground
.subckt supply_loop vdd1 main_drain vss ground
${supply_lines}
.ends supply_loop

* l4 to vb1
.subckt gate_branch a b
${gate_branch_lines}
.ends gate_branch
