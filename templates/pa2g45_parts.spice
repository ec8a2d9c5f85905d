* off-macro parts and the stand-ins of the benches
.param f0=${f0} twopi=6.283185307179586 rl=${rl}
.param l2=${l2} q=${q} srf=${srf} c2_bank=${c2_bank} c1=${c1} cblock=${c_block}
.param vb1=${vb1} drive_a=${drive_a} vth=${vth} vbc=${vbc} cascode=${cascode}

* dc feed
.subckt feed_wire a b
Xwire a b bondwire${feed_count} l=${feed_l} r=${feed_r} k12=${feed_k12} k13=${feed_k13}
.ends feed_wire

* downbonds
.subckt ground_wire a b
Xwire a b bondwire${ground_count} l=${ground_l} r=${ground_r} k12=${ground_k12} k13=${ground_k13}
.ends ground_wire

* l4 to vb1
.subckt gate_branch a b
${gate_branch_lines}
.ends gate_branch
