* rx: RX mode insertion loss at 900 MHz, small signal

.include spice/antsw.spice
.include spice/match.spice

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vtxg tx_gate 0 0
vtxb tx_bias 0 {vdd}
vrxg rx_gate 0 {vdd}
vrxb rx_bias 0 0
vshg sh_gate 0 0
vshb sh_bias 0 {vdd}

* PORTS
vs src 0 dc 0 ac 1
rs src ant 50
rtx tx 0 50
rrx rx 0 50
xmatch ant 0 match_inductor

xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd antsw

.control
ac lin 1 0.9e9 0.9e9
let il = -db(2*v(rx))
echo "il_db = $&il"
.endc
.end
