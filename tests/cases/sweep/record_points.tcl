# stand-in of a two-attempt sweep for the record tests; each point is id, worst-corner
# PAE, failed bounds, finished, stage reached and failure text
dict create \
    grid {attempts {
        {name "stand-in cascode" topology cascode keep 20 final 20 variables {}}
        {name "stand-in single switch" topology single keep 4 final 3 variables {}}
    }} \
    points {
        {1.001 39.0 {amam {0.74 dB against <= 0.7}} 1 3 ""}
        {1.002 41.0 {amam {0.72 dB against <= 0.7}} 1 3 ""}
        {1.003 41.2 {} 1 3 ""}
        {1.004 43.5 {} 1 3 ""}
        {1.005 40.1 {} 1 3 ""}
        {1.006 44.8 {} 1 3 ""}
        {1.007 42.0 {} 1 3 ""}
        {1.008 40.7 {} 1 3 ""}
        {1.009 45.3 {} 1 3 ""}
        {1.010 41.9 {} 1 3 ""}
        {1.011 43.0 {} 1 3 ""}
        {1.012 40.4 {} 1 3 ""}
        {1.013 44.1 {} 1 3 ""}
        {1.014 42.6 {} 1 3 ""}
        {1.015 41.5 {} 1 3 ""}
        {1.016 43.8 {} 1 3 ""}
        {1.017 40.9 {} 1 3 ""}
        {1.018 42.3 {} 1 3 ""}
        {1.019 44.4 {} 1 3 ""}
        {1.020 41.0 {} 1 3 ""}
        {1.021 45.0 {amam {0.71 dB against <= 0.7}} 1 3 ""}
        {1.022 50.0 {amam {0.9 dB against <= 0.7} pout {15.2 dBm against >= 15.5}} 1 3 ""}
        {1.023 38.0 {stack_cap {9.9 pF against C_DS 9.7 pF} vb1 {vb1 0.5 V not below the tt threshold 0.420 V}} 1 3 ""}
        {1.024 60.0 {} 0 1 ""}
        {1.025 30.0 {pout {15.1 dBm against >= 15.5}} 0 2 ""}
        {1.026 -1e9 {parts {feed wire for L 0.1 nH less the downbonds: too short}} 0 0 "feed wire for L 0.1 nH less the downbonds: too short"}
        {1.027 42.0 {pout {no figure (main_slow_hot_1.0 main_pout_dbm)} pae {no figure (main_slow_hot_1.0 main_pae_pct)}} 0 2 "main_slow_hot_1.0: ngspice exited with status 1"}
        {2.001 38.0 {hv_vgd {3.4 V against <= 3.3}} 1 3 ""}
        {2.002 40.0 {amam {0.8 dB against <= 0.7} hv_vgd {3.5 V against <= 3.3}} 1 3 ""}
        {2.003 33.0 {pae {33 % against >= 35}} 1 3 ""}
        {2.004 -1e9 {parts {R_E loop needs a coupled placement, not separate}} 0 0 "R_E loop needs a coupled placement, not separate"}
        {2.005 -1e9 {parts {R_E loop needs a coupled placement, not separate}} 0 0 "R_E loop needs a coupled placement, not separate"}
        {2.006 41.0 {mim_area {MIM 0.1300 mm2 over the cell's 0.12 mm2}} 0 1 ""}
    }
