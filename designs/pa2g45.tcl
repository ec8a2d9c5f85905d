# 2.45 GHz two-stage class-E macro on ihp-sg13g2
dict create \
    name pa2g45 \
    kit ihp-sg13g2 \
    pout 0.0316 \
    loss_db 2.8 \
    f0 2.45e9 \
    vdd1 1.0 \
    vdd2 1.2 \
    rl 50.0 \
    q 12.0 \
    srf_ratio 4.0 \
    vds_peak_ratio 3.56 \
    vgs_on 2.5 \
    ron_fraction 0.05 \
    finger_w 5.0 \
    length 0.45 \
    group_fingers 16 \
    mim_side 10.0 \
    wire_diameter 25.0 \
    wire_pitch 0.1 \
    downbond_count 3 \
    downbond_length 0.3 \
    lv_finger_w 2.0 \
    lv_length 0.13 \
    lv_group_fingers 16 \
    lv_vgs_on 1.2 \
    vbc 1.8
