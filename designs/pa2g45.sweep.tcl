# main-stage sweep of pa2g45, read by talload sweep; each attempt runs its listed
# points and every combination of its variables. Attempts 1 to 3 keep the model they
# were run with, a feed array and a downbond array with no coupling between them.
dict create \
    attempts {
        {name "single thick-oxide switch" topology single keep 8 final 4
         points {
             {re 22.66968934306771 hv_fraction 0.05 gate_peak 2.8 vb1 0.5 padding_ratio 0.4975 c1_ratio 1.0
              placement {wire_order separate downbond_count 3 downbond_length 0.3}}
         }
         variables {
             re {22.67 11.3} hv_fraction {0.05 0.1} gate_peak {2.5 2.8} vb1 0.5
             padding_ratio 0.5 c1_ratio {0.8 1.0}
             placement {{wire_order separate downbond_count 3 downbond_length 0.3}}}}
        {name "cascode, decoupled common-gate device" topology cascode keep 60 final 30
         points {
             {re 4.5 lv_fraction 0.0452 hv_fraction 0.0962 gate_peak 1.4 vb1 0.4 vbc 1.8 cgate_ratio 5.57 cgate_feed_r 10e3 padding_ratio 0.415 c1_ratio 0.8
              placement {wire_order separate downbond_count 3 downbond_length 0.3}}
             {re 5.8 lv_fraction 0.03508 hv_fraction 0.0747 gate_peak 1.4 vb1 0.4 vbc 1.8 cgate_ratio 5.57 cgate_feed_r 10e3 padding_ratio 0.534 c1_ratio 0.8
              placement {wire_order separate downbond_count 3 downbond_length 0.3}}
             {re 5.8 lv_fraction 0.035 hv_fraction 0.075 gate_peak 1.45 vb1 0.35 vbc 1.5 cgate_ratio 20 cgate_feed_r 10e3 padding_ratio 0.8 c1_ratio 0.8
              placement {wire_order separate downbond_count 3 downbond_length 0.3}}
             {re 5.8 lv_fraction 0.03 hv_fraction 0.085 gate_peak 1.48 vb1 0.35 vbc 1.6 cgate_ratio 20 cgate_feed_r 10e3 padding_ratio 0.6 c1_ratio 0.7
              placement {wire_order separate downbond_count 3 downbond_length 0.3}}
         }
         variables {
             re {5.8 6.2} lv_fraction {0.03 0.035 0.045} hv_fraction {0.075 0.085 0.09 0.105}
             gate_peak {1.4 1.45 1.48} vb1 {0.3 0.35} vbc {1.5 1.6 1.7} cgate_ratio 20 cgate_feed_r 10e3
             padding_ratio {0.6 0.8} c1_ratio {0.65 0.7 0.8}
             placement {{wire_order separate downbond_count 3 downbond_length 0.3}}}}
        {name "cascode, finite gate capacitor" topology cascode keep 30 final 15
         variables {
             re {5.8 6.2} lv_fraction {0.035 0.045} hv_fraction {0.075 0.09}
             gate_peak 1.45 vb1 0.35 vbc {1.5 1.6} cgate_ratio {1 2 4} cgate_feed_r 10e3
             padding_ratio {0.6 0.8 1.0} c1_ratio {0.7 0.8}
             placement {{wire_order separate downbond_count 3 downbond_length 0.3}}}}
        {name "cascode, coupled feed and downbond set" topology cascode keep 120 final 40
         points {
             {re loop lv_fraction 0.06 hv_fraction 0.088 gate_peak 1.5 vb1 0.35 vbc 1.6 cgate_ratio 20 padding_ratio 0.9 c1_ratio 0.9
              placement {wire_order apart wire_gap 1.0 feed_count 4 downbond_count 5 downbond_length 0.3}}
             {re loop lv_fraction 0.06 hv_fraction 0.088 gate_peak 1.45 vb1 0.35 vbc 1.6 cgate_ratio 20 padding_ratio 0.9 c1_ratio 0.9
              placement {wire_order apart wire_gap 1.0 feed_count 4 downbond_count 5 downbond_length 0.3}}
             {re loop lv_fraction 0.06 hv_fraction 0.088 gate_peak 1.5 vb1 0.35 vbc 1.6 cgate_ratio 20 padding_ratio 0.9 c1_ratio 0.9
              placement {wire_order side feed_count 4 downbond_count 5 downbond_length 0.4}}
             {re loop lv_fraction 0.06 hv_fraction 0.088 gate_peak 1.5 vb1 0.35 vbc 1.6 cgate_ratio 20 padding_ratio 0.9 c1_ratio 0.9
              placement {wire_order apart wire_gap 0.3 feed_count 4 downbond_count 5 downbond_length 0.3}}
             {re loop lv_fraction 0.06 hv_fraction 0.088 gate_peak 1.45 vb1 0.35 vbc 1.6 cgate_ratio 20 padding_ratio 0.9 c1_ratio 0.9
              placement {wire_order apart wire_gap 1.0 feed_count 8 downbond_count 8 downbond_length 0.3}}
         }
         variables {
             re loop lv_fraction {0.05 0.06} hv_fraction {0.08 0.088 0.095}
             gate_peak {1.4 1.45 1.5} vb1 0.35 vbc {1.5 1.6} cgate_ratio {10 15 20}
             padding_ratio {0.8 0.9 1.0} c1_ratio {0.9 1.0}
             placement {
                 {wire_order apart wire_gap 1.0 feed_count 4 downbond_count 5 downbond_length 0.3}
                 {wire_order apart wire_gap 0.3 feed_count 4 downbond_count 5 downbond_length 0.3}
                 {wire_order side feed_count 4 downbond_count 5 downbond_length 0.4}
                 {wire_order apart wire_gap 1.0 feed_count 4 downbond_count 4 downbond_length 0.3}
                 {wire_order side feed_count 3 downbond_count 4 downbond_length 0.3}
                 {wire_order interleaved feed_count 2 downbond_count 3 downbond_length 0.4}
                 {wire_order side feed_count 6 downbond_count 6 downbond_length 0.5}
                 {wire_order side feed_count 8 downbond_count 8 downbond_length 0.5}
                 {wire_order apart wire_gap 0.3 feed_count 8 downbond_count 8 downbond_length 0.5}
             }}}
    }
