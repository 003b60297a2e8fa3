* driver_rout: output resistance of the driver, pulling up to vdd and down to low

* SUPPLY AND LOW LEVEL
* low sits at about 0.2 V on the TX and shunt bias lines (the low bias gives
* 0.18 to 0.23 V over the corners)
vdd vdd 0 {vdd}
vlow low 0 0.2

* The two inverters make a buffer: in high pulls out up to vdd, in low pulls it down to low.

* PULL-UP: in high, out held at vdd
vinu inu 0 {vdd}
voutu outu 0 {vdd} ac 1
xup inu outu vdd 0 low driver

* PULL-DOWN: in low, out held at low
vind ind 0 0
voutd outd 0 0.2 ac 1
xdown ind outd vdd 0 low driver

* Each output is held at the level it rests at, so no DC current flows, and
* the AC test voltage at 1 kHz, where the cell's capacitance draws nothing,
* gives the output resistance at rest.
.control
ac lin 1 1e3 1e3
let rup = real(-1 / i(voutu))
let rdown = real(-1 / i(voutd))
let rworst = rup
if rdown gt rup
  let rworst = rdown
end
echo "rout_up_ohm = $&rup"
echo "rout_down_ohm = $&rdown"
echo "rout_ohm = $&rworst"
.endc
.end
