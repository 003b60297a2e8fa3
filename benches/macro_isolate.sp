* macro_isolate: the drawn macro held in reset, ANT to RX and ANT to TX at 900 MHz

.include spice/match.spice

vdd vdd 0 {vdd}

* RESET HELD, CLOCK STOPPED
* rst_n low turns every stack off without a clock, the shunt too, so RX is
* isolated by the off RX stack alone.
vlow quiet 0 0
rclk quiet clk 50
rrst quiet rst_n 100
rtxen quiet tx_en 100
rrxen quiet rx_en 100
rsleep quiet sleep 100

* PORTS
vs src 0 dc 0 ac 1
rs src ant 50
rtx tx 0 50
rrx rx 0 50
xmatch ant 0 match_inductor

xdut tx ant rx vdd 0 clk rst_n tx_en rx_en sleep ready antsw_macro
cready ready 0 10f

.control
op
let supply_ua = -i(vdd) * 1e6
echo "reset supply current $&supply_ua uA"
ac lin 1 0.9e9 0.9e9
let rx_iso = -db(2*v(rx))
let tx_iso = -db(2*v(tx))
echo "tx_iso_db = $&tx_iso"
echo "iso_db = $&rx_iso"
.endc
.end
