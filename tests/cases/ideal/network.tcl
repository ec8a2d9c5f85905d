dict create \
    name synthetic \
    pout_design 0.04 \
    vdd1 1.2 \
    rl 50.0 \
    f0 2450000000.0
