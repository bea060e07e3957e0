one measure of a resistor's current
vb b 0 dc 0.5
r1 b 0 1k
.control
dc vb 0 1 0.01
let current = -i(vb)
meas dc level when current={target}
.endc
.end
