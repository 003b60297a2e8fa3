* tx: TX mode at 14 dBm delivered, 900 MHz transient

.include spice/antsw.spice
.include spice/match.spice
.param pavail=15.4
.param vpeak={sqrt(8*50*1e-3*pow(10, pavail/10))}

* STEADY STATE
* Gates and bodies return through 10 kOhm and the stack ends through 20 kOhm,
* so their RF levels take tens of ns to form. We measure the last four periods
* of 108 (116 to 120 ns), after these nodes have settled.
.param period={1/900meg}
.param window={104*period}

* On the drawn macro the junction figures still moved by 6.5 mV from reltol
* 1e-3 to 1e-4, by a numerical DC drift of the deep n-wells.
.options reltol=1e-5

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vtxg tx_gate 0 {vdd}
vtxb tx_bias 0 0
vrxg rx_gate 0 0
vrxb rx_bias 0 {vdd}
vshg sh_gate 0 {vdd}
vshb sh_bias 0 0

* PORTS
* 15.4 dBm available from 50 Ohm, so 1.4 dB of loss still delivers 14 dBm
vs src 0 dc 0 sin(0 {vpeak} 900meg)
rs src tx 50
rant ant 0 50
xmatch ant 0 match_inductor
rrx rx 0 50

xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd antsw

* Breakpoints every 2 ps over the measured periods, while the settling part
* runs at the 4 ps limit of the tran line. Coarser settling steps drift the
* bodies by a numerical DC current.
vpace pace 0 pulse(0 1 {window - 20p} 2p 2p 2p 8p 600)
rpace pace 0 1k

.save v(ant) v(rx)
+ v(xdut.xtx.n1) v(xdut.xtx.n2) v(xdut.xtx.n3) v(xdut.xtx.n4) v(xdut.tx_b1) v(xdut.tx_b2) v(xdut.tx_b3) v(xdut.tx_dnw)
+ v(xdut.xrx.n1) v(xdut.xrx.n2) v(xdut.xrx.n3) v(xdut.xrx.n4) v(xdut.rx_b1) v(xdut.rx_b2) v(xdut.rx_b3) v(xdut.rx_dnw)
+ v(xdut.xsh.n1) v(xdut.xsh.n2) v(xdut.xsh.n3) v(xdut.xsh.n4) v(xdut.sh_b1) v(xdut.sh_b2) v(xdut.sh_b3) v(xdut.sh_dnw)
+ v(vdd) v(xdut.txg_drive) v(xdut.txb) v(xdut.rxg_drive) v(xdut.rxb_drive) v(xdut.shg_drive) v(xdut.shb) v(xdut.bias_low)

.control
* the record starts just before the measured window
tran 4p 120n 115.5n 4p

* MODE
* TX series and RX shunt conduct, RX series is off
let on_tx = 1
let on_rx = 0
let on_sh = 1

* JUNCTIONS
* Every drain and source to its p-well, each p-well to the deep n-well and the
* deep n-well to substrate, as reverse bias. The off stack gives its least
* reverse bias, the on stacks their largest forward voltage, and all of them
* together the least reverse bias of any junction.
let junction_margin = 100
let off_margin = 100
let on_forward = -100
set cathodes = ( n1 n2 n2 n3 n3 n4 dnw dnw dnw dnw )
set anodes = ( b1 b1 b2 b2 b3 b3 b1 b2 b3 substrate )
foreach stack tx rx sh
  let n1 = v(xdut.x{$stack}.n1)
  let n2 = v(xdut.x{$stack}.n2)
  let n3 = v(xdut.x{$stack}.n3)
  let n4 = v(xdut.x{$stack}.n4)
  let b1 = v(xdut.{$stack}_b1)
  let b2 = v(xdut.{$stack}_b2)
  let b3 = v(xdut.{$stack}_b3)
  let dnw = v(xdut.{$stack}_dnw)
  let substrate = 0 * dnw
  let on = on_{$stack}
  foreach junction 1 2 3 4 5 6 7 8 9 10
    let least = vecmin($cathodes[$junction] - $anodes[$junction])
    if least lt junction_margin
      let junction_margin = least
    end
    if on gt 0
      if -least gt on_forward
        let on_forward = -least
      end
    else
      if least lt off_margin
        let off_margin = least
      end
    end
  end
end
echo "junction_margin_v = $&junction_margin"
echo "off_margin_v = $&off_margin"
echo "on_forward_v = $&on_forward"

* DRIVER OUTPUTS
* Each line's output PMOS drain to its n-well at vdd and output NMOS drain to
* the substrate, as reverse bias. The low bias line carries the drains of the
* sink and the keep-alive, so it counts the same two junctions.
let driver_margin = 100
foreach line txg_drive txb rxg_drive rxb_drive shg_drive shb bias_low
  let level = v(xdut.{$line})
  let least = vecmin(v(vdd) - level)
  if least lt driver_margin
    let driver_margin = least
    set driver_at = "{$line} to vdd"
  end
  let least = vecmin(level)
  if least lt driver_margin
    let driver_margin = least
    set driver_at = "{$line} to substrate"
  end
end
echo "worst driver junction: $driver_at"
echo "driver_margin_v = $&driver_margin"

* RECORD FOR THE HARMONIC MEASUREMENT
set wr_singlescale
set wr_vecnames
wrdata tx.txt v(ant) v(rx)
.endc
.end
