dict create name garbled_case kit ihp-sg13g2 pout 0.0316 loss_db
