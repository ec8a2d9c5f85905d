exec touch touched_by_exec
dict create name exec_case kit ihp-sg13g2 pout 0.0316 loss_db 2.8 f0 2.45e9 vdd1 1.0 rl 50.0 q 12.0
