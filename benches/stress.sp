* stress: TX mode at full drive into VSWR 3, four load phases

.include spice/antsw.spice
.param lant=40n pavail=15.4
.param vpeak={sqrt(8*50*1e-3*pow(10, pavail/10))}

* LOAD
* Gamma 0.5 at 0, 90, 180 and 270 degrees is 150, 30+j40, 16.7 and 30-j40 Ohm.
* The series L or C that a phase does not use is set to a negligible value.
.param rload=150 lload=1p cload=1u

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vtxg tx_gate 0 {vdd}
vtxb tx_bias 0 0
vrxg rx_gate 0 0
vrxb rx_bias 0 {vdd}
vshg sh_gate 0 {vdd}
vshb sh_bias 0 0

* PORTS
vs src 0 dc 0 sin(0 {vpeak} 900meg)
rs src tx 50
rload ant load_l {rload}
lload load_l load_c {lload}
cload load_c 0 {cload}
lant ant lant_r {lant}
rlant lant_r 0 {2*3.14159265*0.9e9*lant/30}
rrx rx 0 50

xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias antsw

.save v(xdut.xtx.n1) v(xdut.xtx.n2) v(xdut.xtx.n3) v(xdut.xtx.n4) v(xdut.xtx.g1) v(xdut.xtx.g2) v(xdut.xtx.g3) v(xdut.tx_b1) v(xdut.tx_b2) v(xdut.tx_b3) v(xdut.tx_dnw)
+ v(xdut.xrx.n1) v(xdut.xrx.n2) v(xdut.xrx.n3) v(xdut.xrx.n4) v(xdut.xrx.g1) v(xdut.xrx.g2) v(xdut.xrx.g3) v(xdut.rx_b1) v(xdut.rx_b2) v(xdut.rx_b3) v(xdut.rx_dnw)
+ v(xdut.xsh.n1) v(xdut.xsh.n2) v(xdut.xsh.n3) v(xdut.xsh.n4) v(xdut.xsh.g1) v(xdut.xsh.g2) v(xdut.xsh.g3) v(xdut.sh_b1) v(xdut.sh_b2) v(xdut.sh_b3) v(xdut.sh_dnw)

.control
let vds = 0
let vgate = 0
let off_margin = 100
let on_forward = -100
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
  tran 4p 13.3333n 8.5n 4p

  * DEVICE VOLTAGES
  let peak = vecmax(abs(v(xdut.xtx.n1)-v(xdut.xtx.n2)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xtx.g1)-v(xdut.xtx.n1)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xtx.g1)-v(xdut.xtx.n2)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xtx.n2)-v(xdut.xtx.n3)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xtx.g2)-v(xdut.xtx.n2)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xtx.g2)-v(xdut.xtx.n3)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xtx.n3)-v(xdut.xtx.n4)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xtx.g3)-v(xdut.xtx.n3)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xtx.g3)-v(xdut.xtx.n4)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.n1)-v(xdut.xrx.n2)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.g1)-v(xdut.xrx.n1)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.g1)-v(xdut.xrx.n2)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.n2)-v(xdut.xrx.n3)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.g2)-v(xdut.xrx.n2)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.g2)-v(xdut.xrx.n3)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.n3)-v(xdut.xrx.n4)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.g3)-v(xdut.xrx.n3)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xrx.g3)-v(xdut.xrx.n4)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.n1)-v(xdut.xsh.n2)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.g1)-v(xdut.xsh.n1)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.g1)-v(xdut.xsh.n2)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.n2)-v(xdut.xsh.n3)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.g2)-v(xdut.xsh.n2)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.g2)-v(xdut.xsh.n3)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.n3)-v(xdut.xsh.n4)))
  if peak gt vds
    let vds = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.g3)-v(xdut.xsh.n3)))
  if peak gt vgate
    let vgate = peak
  end
  let peak = vecmax(abs(v(xdut.xsh.g3)-v(xdut.xsh.n4)))
  if peak gt vgate
    let vgate = peak
  end

  * JUNCTIONS
  let least = vecmin(v(xdut.xrx.n1)-v(xdut.rx_b1))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.xrx.n2)-v(xdut.rx_b1))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.xrx.n2)-v(xdut.rx_b2))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.xrx.n3)-v(xdut.rx_b2))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.xrx.n3)-v(xdut.rx_b3))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.xrx.n4)-v(xdut.rx_b3))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.rx_dnw)-v(xdut.rx_b1))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.rx_dnw)-v(xdut.rx_b2))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.rx_dnw)-v(xdut.rx_b3))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.rx_dnw))
  if least lt off_margin
    let off_margin = least
  end
  let least = vecmin(v(xdut.xtx.n1)-v(xdut.tx_b1))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xtx.n2)-v(xdut.tx_b1))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xtx.n2)-v(xdut.tx_b2))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xtx.n3)-v(xdut.tx_b2))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xtx.n3)-v(xdut.tx_b3))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xtx.n4)-v(xdut.tx_b3))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.tx_dnw)-v(xdut.tx_b1))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.tx_dnw)-v(xdut.tx_b2))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.tx_dnw)-v(xdut.tx_b3))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.tx_dnw))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xsh.n1)-v(xdut.sh_b1))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xsh.n2)-v(xdut.sh_b1))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xsh.n2)-v(xdut.sh_b2))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xsh.n3)-v(xdut.sh_b2))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xsh.n3)-v(xdut.sh_b3))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.xsh.n4)-v(xdut.sh_b3))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.sh_dnw)-v(xdut.sh_b1))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.sh_dnw)-v(xdut.sh_b2))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.sh_dnw)-v(xdut.sh_b3))
  if -least gt on_forward
    let on_forward = -least
  end
  let least = vecmin(v(xdut.sh_dnw))
  if -least gt on_forward
    let on_forward = -least
  end
  destroy all
end

echo "vds_v = $&vds"
echo "vgate_v = $&vgate"
echo "off_margin_v = $&off_margin"
echo "on_forward_v = $&on_forward"
.endc
.end
