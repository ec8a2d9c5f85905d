supply steps of the am-am error, values set by the test
V1 a 0 dc 1
R1 a 0 1k
.control
op
let levels = vector(5)
let levels[0] = 1.0
let levels[1] = 0.562
let levels[2] = 0.316
let levels[3] = 0.178
let levels[4] = 0
let pouts = vector(5)
let pouts[0] = POUT0
let pouts[1] = POUT1
let pouts[2] = POUT2
let pouts[3] = POUT3
let pouts[4] = POUT4
ERROR_BLOCK
.endc
.end
