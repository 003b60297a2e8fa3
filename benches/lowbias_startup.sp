* lowbias_startup: low bias level after a supply ramp, switch held in isolate

.include spice/antsw.spice
.include spice/match.spice
.param ramp=10u

* The supply rises from 0 in 10 us; the sequencer's outputs follow it in
* isolate, with the shunt's bias line low so that its nodes load the level.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
etxg tx_gate 0 vdd 0 0
etxb tx_bias 0 vdd 0 1
erxg rx_gate 0 vdd 0 0
erxb rx_bias 0 vdd 0 1
eshg sh_gate 0 vdd 0 1
eshb sh_bias 0 vdd 0 0

rtx tx 0 50
rant ant 0 50
xmatch ant 0 match_inductor
rrx rx 0 50

xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd antsw

.save v(vdd) v(xdut.bias_low) v(xdut.xsh.n1) v(xdut.xsh.n4)

.control
tran 20n 80u uic
meas tran final find v(xdut.bias_low) at=80u
meas tran peak max v(xdut.bias_low)
echo "peak level $&peak V"
let late = vecmax(time * (abs(v(xdut.bias_low) - final) gt 0.01))
let startup_us = late * 1e6
let node_late = vecmax(time * (abs(v(xdut.xsh.n1) - final) gt 0.01))
let node_us = node_late * 1e6
echo "final level $&final V, shunt node settled at $&node_us us"
if final gt 0.1 and final lt 0.3 and late lt 79e-6
  echo "startup_us = $&startup_us"
else
  echo "lowbias_startup: the level did not reach 0.1 to 0.3 V and hold, so no figure is printed"
end
.endc
.end
