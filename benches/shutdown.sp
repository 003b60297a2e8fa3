* shutdown: supply current in sleep with the clock stopped

.include spice/antsw.spice
.include spice/match.spice
.include build/seq/antsw_seq_routed.spice

vdd vdd 0 {vdd}

* CLOCK, RESET AND ENABLES
* Reset released into isolate, sleep raised with the clock running during the
* ready count, then the clock stopped low as the radio stops its reference.
vclk clk_src 0 pulse(0 {vdd} 7n 1n 1n 18.23n 38.46n 20)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 100
vsleep sleep_src 0 pwl(0 0 500n 0 501n {vdd})
rsleep sleep_src sleep 100
rtxen 0 tx_en 100
rrxen 0 rx_en 100

xseq clk rst_n tx_en rx_en sleep tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en ready vdd 0 antsw_seq
xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en antsw
cready ready 0 10f

* PORTS
rtx tx 0 50
rant ant 0 50
xmatch ant 0 match_inductor
rrx rx 0 50

.save i(vdd) v(vdd) v(clk) v(ready) v(low_en) v(xdut.bias_low)
+ v(tx_gate) v(tx_bias) v(rx_gate) v(rx_bias) v(sh_gate) v(sh_bias)
+ v(xdut.xtx.n1) v(xdut.xrx.n1) v(xdut.xsh.n1) v(xdut.xsh.n4)

.control
* The stack nodes recharge to VDD through 20 kOhm and 33.5 pF within about
* 5 us, so the current is read from 10 to 12 us.
tran 1n 12u 0 20n

* STATE
* Every stack off with its drains and sources at VDD, the low bias off with
* its line at VSS, the clock stopped and ready low, or no figure is printed
let supply = v(vdd)[length(time) - 1]
let asleep = 1
foreach line tx_gate rx_gate sh_gate ready low_en clk
  meas tran level max v($line) from=10u to=12u > /dev/null
  if level gt 0.1
    echo "shutdown: $line is not low"
    let asleep = 0
  end
end
foreach line tx_bias rx_bias sh_bias xdut.xtx.n1 xdut.xrx.n1 xdut.xsh.n1 xdut.xsh.n4
  meas tran level min v($line) from=10u to=12u > /dev/null
  if level lt supply - 0.01
    echo "shutdown: $line is not at VDD"
    let asleep = 0
  end
end
meas tran line_level max v(xdut.bias_low) from=10u to=12u > /dev/null
if line_level gt 0.01
  echo "shutdown: the low bias line is not at VSS"
  let asleep = 0
end

* SUPPLY CURRENT
* The two halves of the window must agree, so the figure is the settled one
meas tran first_half avg i(vdd) from=10u to=11u > /dev/null
meas tran second_half avg i(vdd) from=11u to=12u > /dev/null
let idd_ua = -second_half * 1e6
let drift_ua = (second_half - first_half) * 1e6
echo "drift over the window $&drift_ua uA"
if abs(drift_ua) gt 0.005
  echo "shutdown: the current is still moving"
  let asleep = 0
end
if asleep gt 0
  echo "idd_ua = $&idd_ua"
else
  echo "shutdown: no current is reported"
end
.endc
.end
