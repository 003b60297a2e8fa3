* stack_ron_tx: on-resistance of the TX stack at 900 MHz

* SUPPLY AND ON-STATE BIAS
vdd vdd 0 {vdd}
rgate vdd gate 100
rbias bias 0 100

* PORTS
vs src 0 dc 0 ac 1
rs src a 50
rload b 0 50

xdut a b gate bias vdd 0 b1 b2 b3 dnw tx_stack

.control
ac lin 1 0.9e9 0.9e9
let ron = real((v(a) - v(b)) / (v(b) / 50))
echo "ron_ohm = $&ron"
.endc
.end
