* idle: static supply current in sleep, TX and RX with the clock running

.include spice/antsw.spice
.include spice/match.spice
.include build/seq/antsw_seq_routed.spice

vdd vdd 0 {vdd}

* CLOCK, RESET AND ENABLES
* Sleep until 6 us, TX from 6 us, RX from 12 us. Each mode is measured over the
* 13 clock periods (500 ns) before the next change, after 5.5 us of settling.
vclk clk_src 0 pulse(0 {vdd} 7n 1n 1n 18.23n 38.46n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 100
vsleep sleep_src 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
rsleep sleep_src sleep 100
vtxen tx_en_src 0 pwl(0 0 6u 0 6.001u {vdd} 12u {vdd} 12.001u 0)
rtxen tx_en_src tx_en 100
vrxen rx_en_src 0 pwl(0 0 12u 0 12.001u {vdd})
rrxen rx_en_src rx_en 100

xseq clk rst_n tx_en rx_en sleep tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd 0 antsw_seq
xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd antsw

* PORTS
rtx tx 0 50
rant ant 0 50
xmatch ant 0 match_inductor
rrx rx 0 50

.save i(vdd) v(vdd) v(tx_gate) v(rx_gate) v(sh_gate) v(tx_bias) v(rx_bias) v(sh_bias)

.control
tran 1n 18u 0 1n

* SUPPLY CURRENT
meas tran sleep_i avg i(vdd) from=5.5u to=6u > /dev/null
meas tran tx_i avg i(vdd) from=11.5u to=12u > /dev/null
meas tran rx_i avg i(vdd) from=17.5u to=18u > /dev/null

* The sequencer must have reached each mode, or the figure means nothing
meas tran sleep_gates avg v(sh_gate) from=5.5u to=6u > /dev/null
meas tran tx_gates avg v(tx_gate) from=11.5u to=12u > /dev/null
meas tran rx_gates avg v(rx_gate) from=17.5u to=18u > /dev/null
meas tran supply find v(vdd) at=17u > /dev/null
let reached = (sleep_gates gt 0.9 * supply) * (tx_gates gt 0.9 * supply) * (rx_gates gt 0.9 * supply)
let idd = -sleep_i
if -tx_i gt idd
  let idd = -tx_i
end
if -rx_i gt idd
  let idd = -rx_i
end
let idd_ua = idd * 1e6
if reached gt 0
  echo "idd_ua = $&idd_ua"
else
  echo "idle: the sequencer did not reach every mode, so no current is reported"
end
.endc
.end
