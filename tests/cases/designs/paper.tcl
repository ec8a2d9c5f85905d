# the load network inputs of the paper's example and nothing else
dict create name paper kit ihp-sg13g2 pout 0.691428 loss_db 0 f0 2.5e9 vdd1 3.3 rl 50.0 q 12.0 srf_ratio 4.0
