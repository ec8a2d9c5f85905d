* parallel gold bond wires between a and b
* defaults are a 1 mm wire of 25 um at 0.1 mm pitch and 2.45 GHz, k1 between neighbours

.subckt bondwire1 a b l=1n r=0.1956 k1=0.4186 k2=0.2985 k3=0.2350 k4=0.1940 k5=0.1651 k6=0.1435 k7=0.1268
L1 a n1 {l}
R1 n1 b {r}
.ends bondwire1

.subckt bondwire2 a b l=1n r=0.1956 k1=0.4186 k2=0.2985 k3=0.2350 k4=0.1940 k5=0.1651 k6=0.1435 k7=0.1268
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
K12 L1 L2 {k1}
.ends bondwire2

.subckt bondwire3 a b l=1n r=0.1956 k1=0.4186 k2=0.2985 k3=0.2350 k4=0.1940 k5=0.1651 k6=0.1435 k7=0.1268
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
L3 a n3 {l}
R3 n3 b {r}
K12 L1 L2 {k1}
K23 L2 L3 {k1}
K13 L1 L3 {k2}
.ends bondwire3

.subckt bondwire4 a b l=1n r=0.1956 k1=0.4186 k2=0.2985 k3=0.2350 k4=0.1940 k5=0.1651 k6=0.1435 k7=0.1268
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
L3 a n3 {l}
R3 n3 b {r}
L4 a n4 {l}
R4 n4 b {r}
K12 L1 L2 {k1}
K23 L2 L3 {k1}
K34 L3 L4 {k1}
K13 L1 L3 {k2}
K24 L2 L4 {k2}
K14 L1 L4 {k3}
.ends bondwire4

.subckt bondwire5 a b l=1n r=0.1956 k1=0.4186 k2=0.2985 k3=0.2350 k4=0.1940 k5=0.1651 k6=0.1435 k7=0.1268
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
L3 a n3 {l}
R3 n3 b {r}
L4 a n4 {l}
R4 n4 b {r}
L5 a n5 {l}
R5 n5 b {r}
K12 L1 L2 {k1}
K23 L2 L3 {k1}
K34 L3 L4 {k1}
K45 L4 L5 {k1}
K13 L1 L3 {k2}
K24 L2 L4 {k2}
K35 L3 L5 {k2}
K14 L1 L4 {k3}
K25 L2 L5 {k3}
K15 L1 L5 {k4}
.ends bondwire5

.subckt bondwire6 a b l=1n r=0.1956 k1=0.4186 k2=0.2985 k3=0.2350 k4=0.1940 k5=0.1651 k6=0.1435 k7=0.1268
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
L3 a n3 {l}
R3 n3 b {r}
L4 a n4 {l}
R4 n4 b {r}
L5 a n5 {l}
R5 n5 b {r}
L6 a n6 {l}
R6 n6 b {r}
K12 L1 L2 {k1}
K23 L2 L3 {k1}
K34 L3 L4 {k1}
K45 L4 L5 {k1}
K56 L5 L6 {k1}
K13 L1 L3 {k2}
K24 L2 L4 {k2}
K35 L3 L5 {k2}
K46 L4 L6 {k2}
K14 L1 L4 {k3}
K25 L2 L5 {k3}
K36 L3 L6 {k3}
K15 L1 L5 {k4}
K26 L2 L6 {k4}
K16 L1 L6 {k5}
.ends bondwire6

.subckt bondwire7 a b l=1n r=0.1956 k1=0.4186 k2=0.2985 k3=0.2350 k4=0.1940 k5=0.1651 k6=0.1435 k7=0.1268
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
L3 a n3 {l}
R3 n3 b {r}
L4 a n4 {l}
R4 n4 b {r}
L5 a n5 {l}
R5 n5 b {r}
L6 a n6 {l}
R6 n6 b {r}
L7 a n7 {l}
R7 n7 b {r}
K12 L1 L2 {k1}
K23 L2 L3 {k1}
K34 L3 L4 {k1}
K45 L4 L5 {k1}
K56 L5 L6 {k1}
K67 L6 L7 {k1}
K13 L1 L3 {k2}
K24 L2 L4 {k2}
K35 L3 L5 {k2}
K46 L4 L6 {k2}
K57 L5 L7 {k2}
K14 L1 L4 {k3}
K25 L2 L5 {k3}
K36 L3 L6 {k3}
K47 L4 L7 {k3}
K15 L1 L5 {k4}
K26 L2 L6 {k4}
K37 L3 L7 {k4}
K16 L1 L6 {k5}
K27 L2 L7 {k5}
K17 L1 L7 {k6}
.ends bondwire7

.subckt bondwire8 a b l=1n r=0.1956 k1=0.4186 k2=0.2985 k3=0.2350 k4=0.1940 k5=0.1651 k6=0.1435 k7=0.1268
L1 a n1 {l}
R1 n1 b {r}
L2 a n2 {l}
R2 n2 b {r}
L3 a n3 {l}
R3 n3 b {r}
L4 a n4 {l}
R4 n4 b {r}
L5 a n5 {l}
R5 n5 b {r}
L6 a n6 {l}
R6 n6 b {r}
L7 a n7 {l}
R7 n7 b {r}
L8 a n8 {l}
R8 n8 b {r}
K12 L1 L2 {k1}
K23 L2 L3 {k1}
K34 L3 L4 {k1}
K45 L4 L5 {k1}
K56 L5 L6 {k1}
K67 L6 L7 {k1}
K78 L7 L8 {k1}
K13 L1 L3 {k2}
K24 L2 L4 {k2}
K35 L3 L5 {k2}
K46 L4 L6 {k2}
K57 L5 L7 {k2}
K68 L6 L8 {k2}
K14 L1 L4 {k3}
K25 L2 L5 {k3}
K36 L3 L6 {k3}
K47 L4 L7 {k3}
K58 L5 L8 {k3}
K15 L1 L5 {k4}
K26 L2 L6 {k4}
K37 L3 L7 {k4}
K48 L4 L8 {k4}
K16 L1 L6 {k5}
K27 L2 L7 {k5}
K38 L3 L8 {k5}
K17 L1 L7 {k6}
K28 L2 L8 {k6}
K18 L1 L8 {k7}
.ends bondwire8
