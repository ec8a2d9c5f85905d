common-gate node of the am-am steps, values set by the test
V1 a 0 dc 1
R1 a 0 1k
.control
op
let cascode = 1
let settles = vector(5)
let settles[0] = SETTLE0
let settles[1] = SETTLE1
let settles[2] = SETTLE2
let settles[3] = SETTLE3
let settles[4] = SETTLE4
PICK_BLOCK
.endc
.end
