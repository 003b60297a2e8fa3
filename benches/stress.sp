* stress: TX mode at full drive into VSWR 3, four load phases

.include spice/antsw.spice
.include spice/match.spice
.param pavail=15.4
.param vpeak={sqrt(8*50*1e-3*pow(10, pavail/10))}

* LOAD
* Gamma 0.5 at 0, 90, 180 and 270 degrees is 150, 30+j40, 16.7 and 30-j40 Ohm.
* The series L or C that a phase does not use is set to a negligible value.
.param rload=150 lload=1p cload=1u

* STEADY STATE
* Gates and bodies return through 10 kOhm and the stack ends through 20 kOhm,
* so their RF levels take tens of ns to form. Each phase measures the last four
* periods of 108 (116 to 120 ns).
.param period={1/900meg}
.param window={104*period}

* At reltol 1e-3 a numerical DC current drifts the deep n-wells and bodies,
* and the junction figures at 1.62 V read up to 0.11 V low. From 1e-5 on they
* hold within a millivolt.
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
* vload senses the load current for the harmonics delivered into the load
vs src 0 dc 0 sin(0 {vpeak} 900meg)
rs src tx 50
vload ant load_r 0
rload load_r load_l {rload}
lload load_l load_c {lload}
cload load_c 0 {cload}
xmatch ant 0 match_inductor
rrx rx 0 50

xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd antsw

* Breakpoints every 2 ps over the measured periods. At reltol 1e-5 the
* settling part may step 10 ps.
vpace pace 0 pulse(0 1 {window - 20p} 2p 2p 2p 8p 600)
rpace pace 0 1k

.save v(load_r) v(load_l) i(vload)
+ v(xdut.xtx.n1) v(xdut.xtx.n2) v(xdut.xtx.n3) v(xdut.xtx.n4) v(xdut.xtx.g1) v(xdut.xtx.g2) v(xdut.xtx.g3) v(xdut.tx_b1) v(xdut.tx_b2) v(xdut.tx_b3) v(xdut.tx_dnw)
+ v(xdut.xrx.n1) v(xdut.xrx.n2) v(xdut.xrx.n3) v(xdut.xrx.n4) v(xdut.xrx.g1) v(xdut.xrx.g2) v(xdut.xrx.g3) v(xdut.rx_b1) v(xdut.rx_b2) v(xdut.rx_b3) v(xdut.rx_dnw)
+ v(xdut.xsh.n1) v(xdut.xsh.n2) v(xdut.xsh.n3) v(xdut.xsh.n4) v(xdut.xsh.g1) v(xdut.xsh.g2) v(xdut.xsh.g3) v(xdut.sh_b1) v(xdut.sh_b2) v(xdut.sh_b3) v(xdut.sh_dnw)
+ v(vdd) v(xdut.txg_drive) v(xdut.txb) v(xdut.rxg_drive) v(xdut.rxb_drive) v(xdut.shg_drive) v(xdut.shb) v(xdut.bias_low)

.control
let vds = 0
let vgate = 0
let junction_margin = 100
let off_margin = 100
let on_forward = -100
let driver_margin = 100
foreach phase 0 90 180 270
  if $phase = 0
    alterparam rload=150
    alterparam lload=1p
    alterparam cload=1u
  end
  if $phase = 90
    alterparam rload=30
    alterparam lload=7.0736n
    alterparam cload=1u
  end
  if $phase = 180
    alterparam rload=16.667
    alterparam lload=1p
    alterparam cload=1u
  end
  if $phase = 270
    alterparam rload=30
    alterparam lload=1p
    alterparam cload=4.4210p
  end
  reset
  tran 10p 120n 115.5n 10p

  * DEVICE VOLTAGES
  * Drain to source of each device, and its gate to either terminal
  set drains = ( n1 n2 n3 g1 g1 g2 g2 g3 g3 )
  set sources = ( n2 n3 n4 n1 n2 n2 n3 n3 n4 )
  foreach stack tx rx sh
    let n1 = v(xdut.x{$stack}.n1)
    let n2 = v(xdut.x{$stack}.n2)
    let n3 = v(xdut.x{$stack}.n3)
    let n4 = v(xdut.x{$stack}.n4)
    let g1 = v(xdut.x{$stack}.g1)
    let g2 = v(xdut.x{$stack}.g2)
    let g3 = v(xdut.x{$stack}.g3)
    foreach pair 1 2 3 4 5 6 7 8 9
      let peak = vecmax(abs($drains[$pair] - $sources[$pair]))
      if $pair le 3
        if peak gt vds
          let vds = peak
        end
      else
        if peak gt vgate
          let vgate = peak
        end
      end
    end
  end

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
  * DRIVER OUTPUTS
  * Each line's output PMOS drain to its n-well at vdd and output NMOS drain to
  * the substrate, as reverse bias. The low bias line carries the drains of the
  * sink and the keep-alive, so it counts the same two junctions.
  foreach line txg_drive txb rxg_drive rxb_drive shg_drive shb bias_low
    let level = v(xdut.{$line})
    let least = vecmin(v(vdd) - level)
    if least lt driver_margin
      let driver_margin = least
      set driver_at = "{$line} to vdd at {$phase} degrees"
    end
    let least = vecmin(level)
    if least lt driver_margin
      let driver_margin = least
      set driver_at = "{$line} to substrate at {$phase} degrees"
    end
  end

  * RECORD FOR THE HARMONICS DELIVERED
  * The load resistor's voltage is in phase with its current (see rfmeasure.py)
  let vr = v(load_r) - v(load_l)
  set wr_singlescale
  set wr_vecnames
  wrdata stress_{$phase}.txt vr i(vload)
  destroy all
end

echo "vds_v = $&vds"
echo "vgate_v = $&vgate"
echo "junction_margin_v = $&junction_margin"
echo "off_margin_v = $&off_margin"
echo "on_forward_v = $&on_forward"
echo "worst driver junction: $driver_at"
echo "driver_margin_v = $&driver_margin"
.endc
.end
