* idle: static supply current in one mode with the clock running

.include spice/antsw.spice
.include spice/match.spice
.include build/seq/antsw_seq_routed.spice

* MODE
* mode comes from the row (0 sleep, 1 isolate, 2 RX, 3 TX). The run leaves
* reset into that mode and measures it once every count has ended.
.csparam mode={mode}
.param tx_level={mode == 3 ? vdd : 0}
.param rx_level={mode == 2 ? vdd : 0}
.param sleep_level={mode == 0 ? vdd : 0}

vdd vdd 0 {vdd}

* CLOCK, RESET AND ENABLES
vclk clk_src 0 pulse(0 {vdd} 7n 1n 1n 18.23n 38.46n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 100
vtxen tx_en_src 0 {tx_level}
rtxen tx_en_src tx_en 100
vrxen rx_en_src 0 {rx_level}
rrxen rx_en_src rx_en 100
vsleep sleep_src 0 {sleep_level}
rsleep sleep_src sleep 100

xseq clk rst_n tx_en rx_en sleep tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en ready vdd 0 antsw_seq
xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en antsw
cready ready 0 10f

* PORTS
rtx tx 0 50
rant ant 0 50
xmatch ant 0 match_inductor
rrx rx 0 50

.save i(vdd) v(vdd) v(xseq.gated_clk) v(ready) v(xdut.bias_low)
+ v(tx_gate) v(tx_bias) v(rx_gate) v(rx_bias) v(sh_gate) v(sh_bias)

.control
* A wake into a mode ends its count about 5.2 us after reset, and sleep has
* none. The stop time is kept as a string, because tran makes a new plot.
* Each clock cycle of the sequencer's cells costs about 3 s of one core while
* a count runs. A step limit of 5 ns rather than 1 ns cuts that by a sixth;
* a looser trtol cut it further but let the gated flops miscount.
if mode gt 0
  set stop = 5.85e-6
else
  set stop = 1.2e-6
end
tran 1n $stop 0 5n
let period = 38.46e-9

* WINDOW
* 13 clock periods, opening one period after the gated clock's last rising
* edge. In sleep the gated clock never runs, and the window opens once the
* low bias line has settled at VSS, and not before reset is released.
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
if vecmax(v(xseq.gated_clk)) gt half
  meas tran last_edge when v(xseq.gated_clk)=$&half rise=last > /dev/null
else
  let last_edge = vecmax(time * (v(xdut.bias_low) gt 0.01))
  if last_edge lt 0.2e-6
    let last_edge = 0.2e-6
  end
end
let start = last_edge + period
let finish = start + 13 * period
let quiet = 1
if finish gt $stop
  echo "idle: the window ends after the run"
  let quiet = 0
end
let window = (time ge start) * (time le finish)

* Nothing switches inside the window
let gated_moves = vecmax(v(xseq.gated_clk) * window) - vecmin(v(xseq.gated_clk) + supply * (1 - window))
if gated_moves gt 0.1
  echo "idle: the gated clock moved inside the window"
  let quiet = 0
end
foreach line tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias
  let line_moves = vecmax(v($line) * window) - vecmin(v($line) + supply * (1 - window))
  if line_moves gt 0.1
    echo "idle: $line moved inside the window"
    let quiet = 0
  end
end

* The sequencer must hold the mode asked for, or the figure means nothing
let reached = 1
meas tran tx_gate_level find v(tx_gate) at=$&finish > /dev/null
meas tran rx_gate_level find v(rx_gate) at=$&finish > /dev/null
meas tran sh_gate_level find v(sh_gate) at=$&finish > /dev/null
meas tran ready_level find v(ready) at=$&finish > /dev/null
* gates coded as 4 tx + 2 rx + shunt: sleep 0, isolate 1, RX 2, TX 5
let got = (tx_gate_level gt 0.5 * supply) * 4 + (rx_gate_level gt 0.5 * supply) * 2 + (sh_gate_level gt 0.5 * supply)
compose expected values 0 1 2 5
if got ne expected[mode]
  echo "idle: the sequencer did not reach mode $&mode"
  let reached = 0
end
if (ready_level gt 0.5 * supply) ne (mode gt 0)
  echo "idle: ready is not as the mode requires"
  let reached = 0
end
if mode eq 0
  meas tran line_level max v(xdut.bias_low) from=$&start to=$&finish > /dev/null
  if line_level gt 0.01
    echo "idle: the low bias line is not at VSS in sleep"
    let reached = 0
  end
end

* SUPPLY CURRENT
meas tran supply_i avg i(vdd) from=$&start to=$&finish > /dev/null
let idd_ua = -supply_i * 1e6
let start_us = start * 1e6
echo "window from $&start_us us"
if reached gt 0 and quiet gt 0
  echo "idd_ua = $&idd_ua"
else
  echo "idle: no current is reported"
end
.endc
.end
