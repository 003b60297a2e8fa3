* chip: switch, drivers and sequencer RTL through every mode change

.include spice/antsw.spice
.include spice/match.spice
.include benches/seq_cosim.inc
.param pavail=15.4 prx=-10
.param vpeak={sqrt(8*50*1e-3*pow(10, pavail/10))}
.param vrx={sqrt(8*50*1e-3*pow(10, prx/10))}

* RF windows are 12 periods ending 50 ns before the next mode change: TX at
* the end of the first TX segment, ANT to RX in RX and in isolate. Loss is
* taken from the last 4 periods. It settles within a few periods, while the
* junction levels need about 100 ns, so the bursts stay short.
.param period={1/900meg}
.param txwin={8u - 50n - 12*period}
.param rxwin={15u - 50n - 12*period}
.param isowin={29u - 50n - 12*period}

vdd vdd 0 {vdd}

* CLOCK, RESET AND ENABLES
* Mode changes at 1, 8, 15, 22, 29 and 36 us: isolate to TX, TX to RX, RX to TX
* (rx_en stays high), TX to isolate, isolate to RX, RX to isolate by sleep.
vclk clk_src 0 pulse(0 {vdd} 7n 1n 1n 18.23n 38.46n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 100
vtxen tx_en_src 0 pwl(0 0 1u 0 1.001u {vdd} 8u {vdd} 8.001u 0 15u 0 15.001u {vdd} 22u {vdd} 22.001u 0)
rtxen tx_en_src tx_en 100
vrxen rx_en_src 0 pwl(0 0 8u 0 8.001u {vdd} 22u {vdd} 22.001u 0 29u 0 29.001u {vdd})
rrxen rx_en_src rx_en 100
vsleep sleep_src 0 pwl(0 0 36u 0 36.001u {vdd})
rsleep sleep_src sleep 100

xseq clk rst_n tx_en rx_en sleep tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd 0 antsw_seq_cosim
xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias vdd antsw

* RF PORTS
* Each burst is a sine cancelled by an equal one 12 periods later.
vtx1 tx_s1 0 sin(0 {vpeak} 900meg {txwin})
vtx2 tx_s tx_s1 sin(0 {-vpeak} 900meg {txwin + 12*period})
rtx tx_s tx 50
vant1 ant_s1 0 sin(0 {vrx} 900meg {rxwin})
vant2 ant_s2 ant_s1 sin(0 {-vrx} 900meg {rxwin + 12*period})
vant3 ant_s3 ant_s2 sin(0 {vrx} 900meg {isowin})
vant4 ant_s ant_s3 sin(0 {-vrx} 900meg {isowin + 12*period})
rant ant_s ant 50
xmatch ant 0 match_inductor
rrx rx 0 50

* Breakpoints every 2 ps through each burst, the step of the tx bench's
* measured window, while the rest of the run takes 2 ns steps. A pulse needs a
* non-zero width, or ngspice sets no breakpoints for it.
vpace_tx pace_tx 0 pulse(0 1 {txwin - 0.1n} 2p 2p 2p 8p 1700)
rpace_tx pace_tx 0 1k
vpace_rx pace_rx 0 pulse(0 1 {rxwin - 0.1n} 2p 2p 2p 8p 1700)
rpace_rx pace_rx 0 1k
vpace_iso pace_iso 0 pulse(0 1 {isowin - 0.1n} 2p 2p 2p 8p 1700)
rpace_iso pace_iso 0 1k

.save v(ant) v(rx) v(tx_gate) v(rx_gate) v(sh_gate)
+ v(xdut.xtx.g1) v(xdut.xtx.g2) v(xdut.xtx.g3) v(xdut.xtx.n1) v(xdut.xtx.n2) v(xdut.xtx.n3) v(xdut.xtx.n4)
+ v(xdut.xrx.g1) v(xdut.xrx.g2) v(xdut.xrx.g3) v(xdut.xrx.n1) v(xdut.xrx.n2) v(xdut.xrx.n3) v(xdut.xrx.n4)
+ v(xdut.xsh.g1) v(xdut.xsh.g2) v(xdut.xsh.g3) v(xdut.xsh.n1) v(xdut.xsh.n2) v(xdut.xsh.n3) v(xdut.xsh.n4)

.control
tran 2n 43u 0 2n

* CONDUCTION
* A stack conducts while any device has V_GS above 0.3 V, its source being the
* lower of its two terminals.
let c_tx = (((v(xdut.xtx.g1) - (v(xdut.xtx.n1)+v(xdut.xtx.n2)-abs(v(xdut.xtx.n1)-v(xdut.xtx.n2)))/2) gt 0.3) + ((v(xdut.xtx.g2) - (v(xdut.xtx.n2)+v(xdut.xtx.n3)-abs(v(xdut.xtx.n2)-v(xdut.xtx.n3)))/2) gt 0.3) + ((v(xdut.xtx.g3) - (v(xdut.xtx.n3)+v(xdut.xtx.n4)-abs(v(xdut.xtx.n3)-v(xdut.xtx.n4)))/2) gt 0.3)) gt 0
let c_rx = (((v(xdut.xrx.g1) - (v(xdut.xrx.n1)+v(xdut.xrx.n2)-abs(v(xdut.xrx.n1)-v(xdut.xrx.n2)))/2) gt 0.3) + ((v(xdut.xrx.g2) - (v(xdut.xrx.n2)+v(xdut.xrx.n3)-abs(v(xdut.xrx.n2)-v(xdut.xrx.n3)))/2) gt 0.3) + ((v(xdut.xrx.g3) - (v(xdut.xrx.n3)+v(xdut.xrx.n4)-abs(v(xdut.xrx.n3)-v(xdut.xrx.n4)))/2) gt 0.3)) gt 0
let c_sh = (((v(xdut.xsh.g1) - (v(xdut.xsh.n1)+v(xdut.xsh.n2)-abs(v(xdut.xsh.n1)-v(xdut.xsh.n2)))/2) gt 0.3) + ((v(xdut.xsh.g2) - (v(xdut.xsh.n2)+v(xdut.xsh.n3)-abs(v(xdut.xsh.n2)-v(xdut.xsh.n3)))/2) gt 0.3) + ((v(xdut.xsh.g3) - (v(xdut.xsh.n3)+v(xdut.xsh.n4)-abs(v(xdut.xsh.n3)-v(xdut.xsh.n4)))/2) gt 0.3)) gt 0
let awake = time ge 0.5e-6

* MODES REACHED
* Each segment must end in its mode, or no figure is printed: a missing vvp
* file leaves every sequencer output at 0 without an error.
let reached = 1
compose ends values 7.92e-6 14.92e-6 21.99e-6 28.92e-6 35.99e-6 42.99e-6
compose want_tx values 1 0 1 0 0 0
compose want_rx values 0 1 0 0 1 0
compose want_sh values 1 0 1 1 0 1
foreach segment 0 1 2 3 4 5
  let at_time = ends[$segment]
  meas tran got_tx find c_tx at=$&at_time > /dev/null
  meas tran got_rx find c_rx at=$&at_time > /dev/null
  meas tran got_sh find c_sh at=$&at_time > /dev/null
  if got_tx ne want_tx[$segment] or got_rx ne want_rx[$segment] or got_sh ne want_sh[$segment]
    let reached = 0
  end
end

* In isolate the RX port must stay at least 25 dB below its level in RX mode
let rx_window = (time ge 14.9e-6) * (time le 14.95e-6)
let iso_window = (time ge 28.9e-6) * (time le 28.95e-6)
let rx_peak = vecmax(abs(v(rx)) * rx_window)
let iso_peak = vecmax(abs(v(rx)) * iso_window)
if iso_peak gt rx_peak / 17.8
  echo "chip: RX is not isolated in isolate mode"
  let reached = 0
end

* DEAD TIME
* TX to RX at 8 us and RX to TX at 15 us; any overlap at all counts against it
let win = (time ge 8e-6) * (time lt 15e-6)
let leave = vecmax(time * c_tx * win)
let enter = vecmin(time + 1 * ((c_rx * win) le 0))
let dead = enter - leave
let win = (time ge 15e-6) * (time lt 22e-6)
let leave = vecmax(time * c_rx * win)
let enter = vecmin(time + 1 * ((c_tx * win) le 0))
if enter - leave lt dead
  let dead = enter - leave
end
let overlap = integ(c_tx * c_rx * awake)
if overlap[length(overlap) - 1] gt 0
  let dead = -overlap[length(overlap) - 1]
end
let dead_ns = dead * 1e9
if reached gt 0
  echo "dead_ns = $&dead_ns"
end

* SHUNT LEAD AND LAG
* The shunt must conduct before TX starts and until after TX stops
let shunt = 1
foreach start 1e-6 15e-6
  let win = (time ge $start) * (time lt $start + 7e-6)
  let tx_on = vecmin(time + 1 * ((c_tx * win) le 0))
  let shunt_off = vecmax(time * (c_sh le 0) * win * (time lt tx_on))
  if shunt_off lt $start
    let shunt_off = $start
  end
  if tx_on - shunt_off lt shunt
    let shunt = tx_on - shunt_off
  end
end
foreach start 8e-6 22e-6
  let win = (time ge $start) * (time lt $start + 7e-6)
  let tx_off = vecmax(time * c_tx * win)
  let shunt_stop = vecmin(time + 1 * ((win * (time gt tx_off) * (c_sh le 0)) le 0))
  if shunt_stop gt $start + 7e-6
    let shunt_stop = $start + 7e-6
  end
  if shunt_stop - tx_off lt shunt
    let shunt = shunt_stop - tx_off
  end
end
let unshunted = integ(c_tx * (c_sh le 0) * awake)
if unshunted[length(unshunted) - 1] gt 0
  let shunt = -unshunted[length(unshunted) - 1]
end
let shunt_ns = shunt * 1e9
if reached gt 0
  echo "shunt_ns = $&shunt_ns"
end

* SETTLING
* Every gate and drain-source node within 10 mV of its value at the end of the
* segment, timed from the enable edge. The RF windows are left out.
compose changes values 1e-6 8e-6 15e-6 22e-6 29e-6 36e-6
let settle = 0
foreach segment 0 1 2 3 4 5
  let change = changes[$segment]
  let final_time = ends[$segment]
  let win = (time ge change) * (time le final_time)
  foreach node xdut.xtx.g1 xdut.xtx.g2 xdut.xtx.g3 xdut.xtx.n1 xdut.xtx.n2 xdut.xtx.n3 xdut.xtx.n4 xdut.xrx.g1 xdut.xrx.g2 xdut.xrx.g3 xdut.xrx.n1 xdut.xrx.n2 xdut.xrx.n3 xdut.xrx.n4 xdut.xsh.g1 xdut.xsh.g2 xdut.xsh.g3 xdut.xsh.n1 xdut.xsh.n2 xdut.xsh.n3 xdut.xsh.n4
    meas tran final find v($node) at=$&final_time > /dev/null
    let late = vecmax(time * win * (abs(v($node) - final) gt 0.01))
    if late - change gt settle
      let settle = late - change
    end
  end
end
let settle_us = settle * 1e6
if reached gt 0
  echo "settle_us = $&settle_us"
else
  echo "chip: a mode or isolation check failed, so no figure is printed"
end

* RECORD FOR THE RF WINDOWS
set wr_singlescale
set wr_vecnames
wrdata chip.txt v(ant) v(rx)

* RECORD OF THE MODE CHANGES
* on the tran line's 2 ns grid, for the datasheet's plot
linearize v(tx_gate) v(rx_gate) v(sh_gate) v(xdut.xtx.g1) v(xdut.xtx.n1) v(xdut.xrx.g1) v(xdut.xrx.n1) v(xdut.xsh.g1) v(xdut.xsh.n1)
wrdata chip_mode.txt v(tx_gate) v(rx_gate) v(sh_gate) v(xdut.xtx.g1) v(xdut.xtx.n1) v(xdut.xrx.g1) v(xdut.xrx.n1) v(xdut.xsh.g1) v(xdut.xsh.n1)
.endc
.end
