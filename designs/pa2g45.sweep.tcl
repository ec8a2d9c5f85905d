# main-stage sweep of pa2g45, read by talload sweep; each attempt runs its listed
# points and every combination of its variables
dict create \
    attempts {
        {name "single thick-oxide switch" topology single keep 8 final 4
         points {
             {re 22.66968934306771 hv_fraction 0.05 gate_peak 2.8 vb1 0.5 padding_ratio 0.4975 c1_ratio 1.0}
         }
         variables {
             re {22.67 11.3} hv_fraction {0.05 0.1} gate_peak {2.5 2.8} vb1 0.5
             padding_ratio 0.5 c1_ratio {0.8 1.0}}}
        {name "cascode, decoupled common-gate device" topology cascode keep 60 final 30
         points {
             {re 4.5 lv_fraction 0.0452 hv_fraction 0.0962 gate_peak 1.4 vb1 0.4 vbc 1.8 cgate_ratio 5.57 cgate_feed_r 10e3 padding_ratio 0.415 c1_ratio 0.8}
             {re 5.8 lv_fraction 0.03508 hv_fraction 0.0747 gate_peak 1.4 vb1 0.4 vbc 1.8 cgate_ratio 5.57 cgate_feed_r 10e3 padding_ratio 0.534 c1_ratio 0.8}
             {re 5.8 lv_fraction 0.035 hv_fraction 0.075 gate_peak 1.45 vb1 0.35 vbc 1.5 cgate_ratio 20 padding_ratio 0.8 c1_ratio 0.8}
             {re 5.8 lv_fraction 0.03 hv_fraction 0.085 gate_peak 1.48 vb1 0.35 vbc 1.6 cgate_ratio 20 padding_ratio 0.6 c1_ratio 0.7}
         }
         variables {
             re {5.8 6.2} lv_fraction {0.03 0.035 0.045} hv_fraction {0.075 0.085 0.09 0.105}
             gate_peak {1.4 1.45 1.48} vb1 {0.3 0.35} vbc {1.5 1.6 1.7} cgate_ratio 20
             padding_ratio {0.6 0.8} c1_ratio {0.65 0.7 0.8}}}
        {name "cascode, finite gate capacitor" topology cascode keep 30 final 15
         variables {
             re {5.8 6.2} lv_fraction {0.035 0.045} hv_fraction {0.075 0.09}
             gate_peak 1.45 vb1 0.35 vbc {1.5 1.6} cgate_ratio {1 2 4} cgate_feed_r 10e3
             padding_ratio {0.6 0.8 1.0} c1_ratio {0.7 0.8}}}
    }
