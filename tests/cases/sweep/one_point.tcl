dict create attempts {
    {name "one cascode point" topology cascode keep 1 final 1
     variables {re {5.8} hv_fraction {0.0962} lv_fraction {0.0452} gate_peak {1.4} vb1 {0.35}
                vbc {1.8} cgate_ratio {4} padding_ratio {0.415} c1_ratio {0.8}
                placement {{wire_order separate}}}}
}
