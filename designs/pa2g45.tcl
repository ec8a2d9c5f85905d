# 2.45 GHz two-stage class-E macro on ihp-sg13g2
# The network at pout and loss_db (R_E 22.67 ohm) is the start of the sweep, its
# first point of attempt 1, and the network of the ideal-switch check. The built
# cell is the committed point (designs/pa2g45.point.tcl), whose R_E, drive, bias
# and feed and downbond set take the place of these. vbc and vgs_on are the gate
# biases at which the device step takes Ron x W of the thick-oxide unit, the
# common-gate figure under the sweep's hv_fraction and the switch figure of attempt 1.
dict create \
    name pa2g45 \
    kit ihp-sg13g2 \
    pout 0.0316 \
    loss_db 2.8 \
    f0 2.45e9 \
    vdd1 1.0 \
    rl 50.0 \
    q 12.0 \
    srf_ratio 4.0 \
    vds_peak_ratio 3.56 \
    vgs_on 2.5 \
    finger_w 5.0 \
    length 0.45 \
    group_fingers 16 \
    mim_side 10.0 \
    lv_finger_w 2.0 \
    lv_length 0.13 \
    lv_group_fingers 16 \
    lv_vgs_on 1.2 \
    vbc 1.8 \
    wire_diameter 25.0 \
    wire_pitch 0.1 \
    pad_edge 2.0 \
    wire_order apart \
    wire_gap 1.0 \
    feed_count 1 \
    downbond_count 3 \
    downbond_length 0.3 \
    c_block 20e-12
