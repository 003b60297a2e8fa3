* stack_ron_rx: on-resistance of the RX stack at 900 MHz

* SUPPLY AND ON-STATE BIAS
vdd vdd 0 {vdd}
rgate vdd gate 100
rbias bias 0 100

* PORTS
vsa srca 0 dc 0 ac 1
rsa srca a 50
vsb srcb 0 dc 0 ac 0
rsb srcb b 50

xdut a b gate bias vdd 0 b1 b2 b3 dnw rx_stack

* The series resistance is the real part of -1/Y21 from one run driven from each port,
* so the plate capacitance at a and b does not appear as resistance.
.control
ac lin 1 0.9e9 0.9e9
let va1 = v(a)
let vb1 = v(b)
alter @vsa[acmag] = 0
alter @vsb[acmag] = 1
ac lin 1 0.9e9 0.9e9
let ron = real(50 * (ac1.va1 * v(b) - v(a) * ac1.vb1) / ac1.vb1)
echo "ron_ohm = $&ron"
.endc
.end
