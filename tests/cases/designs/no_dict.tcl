# 2.45 GHz two-stage class-E macro on ihp-sg13g2
