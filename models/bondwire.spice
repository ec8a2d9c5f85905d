* parallel gold bond wires between a and b
* defaults are a 1 mm wire of 25 um at 0.1 mm pitch and 2.45 GHz

.subckt bondwire1 a b l=1n r=0.1956 k12=0.4186 k13=0.2985
L1 a n1 {l}
R1 n1 b {r}
.ends bondwire1

.subckt bondwire2 a b l=1n r=0.1956 k12=0.4186 k13=0.2985
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
K12 L1 L2 {k12}
.ends bondwire2

.subckt bondwire3 a b l=1n r=0.1956 k12=0.4186 k13=0.2985
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
L3 a n3 {l}
R3 n3 b {r}
K12 L1 L2 {k12}
K23 L2 L3 {k12}
K13 L1 L3 {k13}
.ends bondwire3
