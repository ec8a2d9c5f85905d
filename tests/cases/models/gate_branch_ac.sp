* gate capacitance with its L4 branch to an ac ground
.include %models%/bondwire.spice

I1 0 g dc 0 ac 1
C1 g 0 %cgg%
X1 g m bondwire%count% l=%l% r=%r% %couplings%
C2 m 0 %series_c%
* dc path for the operating point
R1 m 0 1e9

.control
ac lin 6001 %start% %stop%
* the series resonance of the branch is the first zero, falling
let admittance = imag(1/v(g))
meas ac f_parallel when admittance=0 rise=1
.endc
.end
