* match: capacitance at ANT and return loss at the three ports, 900 MHz, small signal

.include spice/antsw.spice
.include spice/match.spice

* SUPPLY AND MODE
vdd vdd 0 {vdd}
etxg tx_gate 0 vdd 0 1
etxb tx_bias 0 vdd 0 0
erxg rx_gate 0 vdd 0 0
erxb rx_bias 0 vdd 0 1
eshg sh_gate 0 vdd 0 1
eshb sh_bias 0 vdd 0 0

* PORTS
* Each port is a 50 Ohm source whose ac drive is switched on in turn
vtx tx_src 0 dc 0 ac 0
rtx tx_src tx 50
vant ant_src 0 dc 0 ac 0
rant ant_src ant 50
vrx rx_src 0 dc 0 ac 0
rrx rx_src rx 50
xmatch ant_l 0 match_inductor
rmatch ant_l ant 1m

xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd antsw

.control
let omega = 2*pi*0.9e9

* CAPACITANCE AT ANT
* ANT driven stiffly with the inductor off, so the current is the switch's own
alter rant = 1m
alter rmatch = 1e12
alter @vant[acmag] = 1
ac lin 1 0.9e9 0.9e9
let c_ant = imag(-i(vant) / v(ant)) / omega
let c_ant_pf = c_ant * 1e12
echo "c_ant_pf = $&c_ant_pf"
let l_resonant = 1 / (omega * omega * c_ant)
let l_resonant_nh = l_resonant * 1e9
echo "l_resonant_nh = $&l_resonant_nh"

* RETURN LOSS, TX MODE
alter rant = 50
alter rmatch = 1m
ac lin 1 0.9e9 0.9e9
let rl_ant_tx = -db(2 * v(ant) - 1)
echo "rl_ant_tx_db = $&rl_ant_tx"
set worst = "$&rl_ant_tx"
alter @vant[acmag] = 0
alter @vtx[acmag] = 1
ac lin 1 0.9e9 0.9e9
let rl_tx = -db(2 * v(tx) - 1)
echo "rl_tx_db = $&rl_tx"
if rl_tx lt $worst
  set worst = "$&rl_tx"
end
let tx_il = -db(2 * v(ant))
echo "tx_il_ss_db = $&tx_il"

* RECORD, TX MODE
ac lin 61 0.6e9 1.2e9
let tx_loss_db = -db(2 * v(ant))
let tx_iso_db = -db(2 * v(rx))
set wr_singlescale
set wr_vecnames
wrdata freq_tx.txt tx_loss_db tx_iso_db

* RETURN LOSS, RX MODE
alter @etxg[gain] = 0
alter @etxb[gain] = 1
alter @erxg[gain] = 1
alter @erxb[gain] = 0
alter @eshg[gain] = 0
alter @eshb[gain] = 1
alter @vtx[acmag] = 0
alter @vrx[acmag] = 1
ac lin 1 0.9e9 0.9e9
let rl_rx = -db(2 * v(rx) - 1)
echo "rl_rx_db = $&rl_rx"
if rl_rx lt $worst
  set worst = "$&rl_rx"
end
alter @vrx[acmag] = 0
alter @vant[acmag] = 1
ac lin 1 0.9e9 0.9e9
let rl_ant_rx = -db(2 * v(ant) - 1)
echo "rl_ant_rx_db = $&rl_ant_rx"
let rx_il = -db(2 * v(rx))
echo "rx_il_ss_db = $&rx_il"

* LEAST RETURN LOSS
* Each ac run is a plot of its own, so the figures travel as variables.
if rl_ant_rx lt $worst
  set worst = "$&rl_ant_rx"
end
echo "rl_worst_db = $worst"

* RECORD, RX MODE
ac lin 61 0.6e9 1.2e9
let rx_loss_db = -db(2 * v(rx))
let rx_leak_db = -db(2 * v(tx))
wrdata freq_rx.txt rx_loss_db rx_leak_db
.endc
.end
