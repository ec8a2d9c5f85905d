* inductor of stated q at f0 with its self-resonance at srf

.subckt inductor_q a b l=1n q=12 f0=2.45e9 srf=9.8e9
* ngspice parameter expressions have no pi
.param two_pi = 6.283185307179586
L1 a n1 {l}
R1 n1 b {two_pi*f0*l/q}
C1 a b {1/((two_pi*srf)**2*l)}
.ends inductor_q
