* tx: TX mode at 14 dBm delivered, 900 MHz transient

.include spice/antsw.spice
.param lant=40n pavail=15.4
.param vpeak={sqrt(8*50*1e-3*pow(10, pavail/10))}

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
lant ant lant_r {lant}
rlant lant_r 0 {2*3.14159265*0.9e9*lant/30}
rrx rx 0 50

xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias antsw

.save v(ant) v(rx) v(tx)
+ v(xdut.xtx.n1) v(xdut.xtx.n2) v(xdut.xtx.n3) v(xdut.xtx.n4) v(xdut.tx_b1) v(xdut.tx_b2) v(xdut.tx_b3) v(xdut.tx_dnw)
+ v(xdut.xrx.n1) v(xdut.xrx.n2) v(xdut.xrx.n3) v(xdut.xrx.n4) v(xdut.rx_b1) v(xdut.rx_b2) v(xdut.rx_b3) v(xdut.rx_dnw)
+ v(xdut.xsh.n1) v(xdut.xsh.n2) v(xdut.xsh.n3) v(xdut.xsh.n4) v(xdut.sh_b1) v(xdut.sh_b2) v(xdut.sh_b3) v(xdut.sh_dnw)

.control
* eight periods to settle from the operating point; the record keeps the last four and a bit
tran 4p 13.3333n 8.5n 4p

* JUNCTIONS
* Reverse bias of every n+ to p-well, p-well to deep n-well and deep n-well to
* substrate junction. The off stack reports its least reverse bias, the on
* stacks their largest forward voltage.
let off_margin = 100
let on_forward = -100
* xrx
let r = vecmin(v(xdut.xrx.n1)-v(xdut.rx_b1))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.xrx.n2)-v(xdut.rx_b1))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.xrx.n2)-v(xdut.rx_b2))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.xrx.n3)-v(xdut.rx_b2))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.xrx.n3)-v(xdut.rx_b3))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.xrx.n4)-v(xdut.rx_b3))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.rx_dnw)-v(xdut.rx_b1))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.rx_dnw)-v(xdut.rx_b2))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.rx_dnw)-v(xdut.rx_b3))
if r lt off_margin
  let off_margin = r
end
let r = vecmin(v(xdut.rx_dnw))
if r lt off_margin
  let off_margin = r
end
* xtx
let r = vecmin(v(xdut.xtx.n1)-v(xdut.tx_b1))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xtx.n2)-v(xdut.tx_b1))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xtx.n2)-v(xdut.tx_b2))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xtx.n3)-v(xdut.tx_b2))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xtx.n3)-v(xdut.tx_b3))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xtx.n4)-v(xdut.tx_b3))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.tx_dnw)-v(xdut.tx_b1))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.tx_dnw)-v(xdut.tx_b2))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.tx_dnw)-v(xdut.tx_b3))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.tx_dnw))
if -r gt on_forward
  let on_forward = -r
end
* xsh
let r = vecmin(v(xdut.xsh.n1)-v(xdut.sh_b1))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xsh.n2)-v(xdut.sh_b1))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xsh.n2)-v(xdut.sh_b2))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xsh.n3)-v(xdut.sh_b2))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xsh.n3)-v(xdut.sh_b3))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.xsh.n4)-v(xdut.sh_b3))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.sh_dnw)-v(xdut.sh_b1))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.sh_dnw)-v(xdut.sh_b2))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.sh_dnw)-v(xdut.sh_b3))
if -r gt on_forward
  let on_forward = -r
end
let r = vecmin(v(xdut.sh_dnw))
if -r gt on_forward
  let on_forward = -r
end
echo "off_margin_v = $&off_margin"
echo "on_forward_v = $&on_forward"

* RECORD FOR THE HARMONIC MEASUREMENT
set wr_singlescale
set wr_vecnames
wrdata tx.txt v(ant) v(rx)
.endc
.end
