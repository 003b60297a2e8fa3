* chip: switch, drivers and sequencer RTL through every mode change and wake

.include spice/antsw.spice
.include spice/match.spice
.include benches/seq_cosim.inc
.param pavail=15.4 prx=-10
.param vpeak={sqrt(8*50*1e-3*pow(10, pavail/10))}
.param vrx={sqrt(8*50*1e-3*pow(10, prx/10))}

* RF windows are 12 periods ending 50 ns before the next mode change: TX at
* the end of the first TX segment, ANT to RX in RX and in isolate. Loss is
* taken from the last 4 periods. It settles within a few periods, while the
* junction levels need about 100 ns, so these bursts stay short.
.param period={1/900meg}
.param txwin={19u - 50n - 12*period}
.param rxwin={26u - 50n - 12*period}
.param isowin={40u - 50n - 12*period}

* The PA starts on ready after the wake into TX, and its burst of 108 periods
* (120 ns) reaches the RF steady state of the tx bench. ready comes a fixed
* count after the sequencer's first bias edge, so its time is known; the
* control section fails the run if the burst does not start within one clock
* period after ready.
.param wakeburst=87.01u
.param burstperiods=108

vdd vdd 0 {vdd}

* CLOCK, RESET AND ENABLES
* Reset is held for 5 us, so that every node starts from its reset level.
* Mode changes at 5 us (reset released into isolate), then every 7 us:
* isolate to TX, TX to RX, RX to TX (rx_en stays high), TX to isolate, isolate
* to RX, RX to sleep, wake into isolate, isolate to sleep, wake into RX, RX to
* sleep, wake into TX. The enables of each wake are set while asleep.
vclk clk_src 0 pulse(0 {vdd} 7n 1n 1n 18.23n 38.46n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5u 0 5.001u {vdd})
rrst rst_src rst_n 100
vtxen tx_en_src 0 pwl(0 0 12u 0 12.001u {vdd} 19u {vdd} 19.001u 0 26u 0 26.001u {vdd} 33u {vdd} 33.001u 0 79u 0 79.001u {vdd})
rtxen tx_en_src tx_en 100
vrxen rx_en_src 0 pwl(0 0 19u 0 19.001u {vdd} 33u {vdd} 33.001u 0 40u 0 40.001u {vdd} 50u {vdd} 50.001u 0 65u 0 65.001u {vdd} 78u {vdd} 78.001u 0)
rrxen rx_en_src rx_en 100
vsleep sleep_src 0 pwl(0 0 47u 0 47.001u {vdd} 54u {vdd} 54.001u 0 61u 0 61.001u {vdd} 68u {vdd} 68.001u 0 75u 0 75.001u {vdd} 82u {vdd} 82.001u 0)
rsleep sleep_src sleep 100

xseq clk rst_n tx_en rx_en sleep tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en ready vdd 0 antsw_seq_cosim
xdut ant tx rx vdd 0 tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en antsw
cready ready 0 10f

* RF PORTS
* Each burst is a sine cancelled by an equal one a whole number of periods later.
vtx1 tx_s1 0 sin(0 {vpeak} 900meg {txwin})
vtx2 tx_s2 tx_s1 sin(0 {-vpeak} 900meg {txwin + 12*period})
vtx3 tx_s3 tx_s2 sin(0 {vpeak} 900meg {wakeburst})
vtx4 tx_s tx_s3 sin(0 {-vpeak} 900meg {wakeburst + burstperiods*period})
rtx tx_s tx 50
vant1 ant_s1 0 sin(0 {vrx} 900meg {rxwin})
vant2 ant_s2 ant_s1 sin(0 {-vrx} 900meg {rxwin + 12*period})
vant3 ant_s3 ant_s2 sin(0 {vrx} 900meg {isowin})
vant4 ant_s ant_s3 sin(0 {-vrx} 900meg {isowin + 12*period})
rant ant_s ant 50
xmatch ant 0 match_inductor
rrx rx 0 50

* Breakpoints every 2 ps through each burst, the step of the tx bench's
* measured window, and every 4 ps through the wake burst but for its last
* four periods, as the tx bench steps, while the rest of the run takes 2 ns
* steps. A pulse needs a
* non-zero width, or ngspice sets no breakpoints for it.
vpace_tx pace_tx 0 pulse(0 1 {txwin - 0.1n} 2p 2p 2p 8p 1700)
rpace_tx pace_tx 0 1k
vpace_rx pace_rx 0 pulse(0 1 {rxwin - 0.1n} 2p 2p 2p 8p 1700)
rpace_rx pace_rx 0 1k
vpace_iso pace_iso 0 pulse(0 1 {isowin - 0.1n} 2p 2p 2p 8p 1700)
rpace_iso pace_iso 0 1k
vpace_wake pace_wake 0 pulse(0 1 {wakeburst - 0.1n} 4p 4p 4p 16p 7240)
rpace_wake pace_wake 0 1k
vpace_end pace_end 0 pulse(0 1 {wakeburst + (burstperiods - 4)*period - 0.1n} 2p 2p 2p 8p 570)
rpace_end pace_end 0 1k

.csparam wakeburst={wakeburst}
.csparam burstend={wakeburst + burstperiods*period}

.save v(ant) v(rx) v(tx_gate) v(rx_gate) v(sh_gate) v(ready) v(vdd) v(tx_en) v(rx_en) v(sleep) v(low_en)
+ v(xdut.xtx.g1) v(xdut.xtx.g2) v(xdut.xtx.g3) v(xdut.xtx.n1) v(xdut.xtx.n2) v(xdut.xtx.n3) v(xdut.xtx.n4)
+ v(xdut.xrx.g1) v(xdut.xrx.g2) v(xdut.xrx.g3) v(xdut.xrx.n1) v(xdut.xrx.n2) v(xdut.xrx.n3) v(xdut.xrx.n4)
+ v(xdut.xsh.g1) v(xdut.xsh.g2) v(xdut.xsh.g3) v(xdut.xsh.n1) v(xdut.xsh.n2) v(xdut.xsh.n3) v(xdut.xsh.n4)
+ v(xdut.tx_b1) v(xdut.tx_b2) v(xdut.tx_b3) v(xdut.tx_dnw)
+ v(xdut.rx_b1) v(xdut.rx_b2) v(xdut.rx_b3) v(xdut.rx_dnw)
+ v(xdut.sh_b1) v(xdut.sh_b2) v(xdut.sh_b3) v(xdut.sh_dnw) v(xdut.bias_low)

.control
tran 2n 94u 0 2n

* CONDUCTION
* A stack conducts while any device has V_GS above 0.3 V, its source being the
* lower of its two terminals.
let c_tx = (((v(xdut.xtx.g1) - (v(xdut.xtx.n1)+v(xdut.xtx.n2)-abs(v(xdut.xtx.n1)-v(xdut.xtx.n2)))/2) gt 0.3) + ((v(xdut.xtx.g2) - (v(xdut.xtx.n2)+v(xdut.xtx.n3)-abs(v(xdut.xtx.n2)-v(xdut.xtx.n3)))/2) gt 0.3) + ((v(xdut.xtx.g3) - (v(xdut.xtx.n3)+v(xdut.xtx.n4)-abs(v(xdut.xtx.n3)-v(xdut.xtx.n4)))/2) gt 0.3)) gt 0
let c_rx = (((v(xdut.xrx.g1) - (v(xdut.xrx.n1)+v(xdut.xrx.n2)-abs(v(xdut.xrx.n1)-v(xdut.xrx.n2)))/2) gt 0.3) + ((v(xdut.xrx.g2) - (v(xdut.xrx.n2)+v(xdut.xrx.n3)-abs(v(xdut.xrx.n2)-v(xdut.xrx.n3)))/2) gt 0.3) + ((v(xdut.xrx.g3) - (v(xdut.xrx.n3)+v(xdut.xrx.n4)-abs(v(xdut.xrx.n3)-v(xdut.xrx.n4)))/2) gt 0.3)) gt 0
let c_sh = (((v(xdut.xsh.g1) - (v(xdut.xsh.n1)+v(xdut.xsh.n2)-abs(v(xdut.xsh.n1)-v(xdut.xsh.n2)))/2) gt 0.3) + ((v(xdut.xsh.g2) - (v(xdut.xsh.n2)+v(xdut.xsh.n3)-abs(v(xdut.xsh.n2)-v(xdut.xsh.n3)))/2) gt 0.3) + ((v(xdut.xsh.g3) - (v(xdut.xsh.n3)+v(xdut.xsh.n4)-abs(v(xdut.xsh.n3)-v(xdut.xsh.n4)))/2) gt 0.3)) gt 0
let awake = time ge 0.1e-6
let high = v(ready) gt 0.5 * v(vdd)

* SEGMENTS
* Each segment must end in its mode, or no figure is printed: a missing vvp
* file leaves every sequencer output at 0 without an error. The wake into TX
* is checked after its burst.
let reached = 1
compose changes values 5e-6 12e-6 19e-6 26e-6 33e-6 40e-6 47e-6 54e-6 61e-6 68e-6 75e-6 82e-6
compose ends values 11.92e-6 18.92e-6 25.92e-6 32.92e-6 39.92e-6 46.92e-6 53.92e-6 60.92e-6 67.92e-6 74.92e-6 81.92e-6 93.9e-6
compose want_tx values 0 1 0 1 0 0 0 0 0 0 0 1
compose want_rx values 0 0 1 0 0 1 0 0 0 1 0 0
compose want_sh values 1 1 0 1 1 0 0 1 0 0 0 1
compose asleep values 0 0 0 0 0 0 1 0 1 0 1 0
foreach segment 0 1 2 3 4 5 6 7 8 9 10 11
  let at_time = ends[$segment]
  meas tran got_tx find c_tx at=$&at_time > /dev/null
  meas tran got_rx find c_rx at=$&at_time > /dev/null
  meas tran got_sh find c_sh at=$&at_time > /dev/null
  if got_tx ne want_tx[$segment] or got_rx ne want_rx[$segment] or got_sh ne want_sh[$segment]
    echo "chip: segment $segment did not end in its mode"
    let reached = 0
  end
end

* In isolate the RX port must stay at least 25 dB below its level in RX mode
let rx_window = (time ge 25.9e-6) * (time le 25.95e-6)
let iso_window = (time ge 39.9e-6) * (time le 39.95e-6)
let rx_peak = vecmax(abs(v(rx)) * rx_window)
let iso_peak = vecmax(abs(v(rx)) * iso_window)
if iso_peak gt rx_peak / 17.8
  echo "chip: RX is not isolated in isolate mode"
  let reached = 0
end

* DEAD TIME
* TX to RX at 19 us and RX to TX at 26 us; any overlap at all counts against it
let win = (time ge 19e-6) * (time lt 26e-6)
let leave = vecmax(time * c_tx * win)
let enter = vecmin(time + 1 * ((c_rx * win) le 0))
let dead = enter - leave
let win = (time ge 26e-6) * (time lt 33e-6)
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
* The shunt must conduct before TX starts, the wake into TX too, and until
* after TX stops
let shunt = 1
foreach start 12e-6 26e-6 82e-6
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
foreach start 19e-6 33e-6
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

* SETTLING AND READY
* Every gate, drain-source, body and deep n-well node and the low bias line
* within 10 mV of its value at the end of the segment, timed from the input
* edge. The RF windows are left out, and so is the PA's burst after the wake
* into TX, whose nodes are judged against their level after it.
* ready must be low 20 ns after each input edge and stay low in sleep; after
* every other change it must rise once every node has settled.
let settle = 0
let margin = 1
let latency = 0
foreach segment 0 1 2 3 4 5 6 7 8 9 10 11
  let change = changes[$segment]
  let final_time = ends[$segment]
  let stop = final_time
  if $segment eq 11
    let stop = wakeburst
  end
  let win = (time ge change) * (time le stop)
  let late = change
  foreach node xdut.xtx.g1 xdut.xtx.g2 xdut.xtx.g3 xdut.xtx.n1 xdut.xtx.n2 xdut.xtx.n3 xdut.xtx.n4 xdut.tx_b1 xdut.tx_b2 xdut.tx_b3 xdut.tx_dnw xdut.xrx.g1 xdut.xrx.g2 xdut.xrx.g3 xdut.xrx.n1 xdut.xrx.n2 xdut.xrx.n3 xdut.xrx.n4 xdut.rx_b1 xdut.rx_b2 xdut.rx_b3 xdut.rx_dnw xdut.xsh.g1 xdut.xsh.g2 xdut.xsh.g3 xdut.xsh.n1 xdut.xsh.n2 xdut.xsh.n3 xdut.xsh.n4 xdut.sh_b1 xdut.sh_b2 xdut.sh_b3 xdut.sh_dnw xdut.bias_low
    meas tran final find v($node) at=$&final_time > /dev/null
    let node_late = vecmax(time * win * (abs(v($node) - final) gt 0.01))
    if node_late gt late
      let late = node_late
    end
  end
  if late - change gt settle
    let settle = late - change
  end

  let check_time = change + 20e-9
  meas tran stale find high at=$&check_time > /dev/null
  if stale gt 0
    echo "chip: ready still high 20 ns after the input edge of segment $segment"
    let reached = 0
  end
  let seg_win = (time ge check_time) * (time le final_time)
  if asleep[$segment] gt 0
    if vecmax(high * seg_win) gt 0
      echo "chip: ready high in sleep in segment $segment"
      let reached = 0
    end
  else
    let ready_at = vecmin(time + 1 * ((high * seg_win) le 0))
    if ready_at gt final_time
      echo "chip: no ready in segment $segment"
      let reached = 0
    else
      let seg_latency = ready_at - change
      let seg_margin = ready_at - late
      let seg_latency_us = seg_latency * 1e6
      let seg_margin_ns = seg_margin * 1e9
      let late_us = (late - change) * 1e6
      echo "segment $segment: settled $&late_us us, ready $&seg_latency_us us, margin $&seg_margin_ns ns"
      if seg_latency gt latency
        let latency = seg_latency
      end
      if seg_margin lt margin
        let margin = seg_margin
      end
      if $segment eq 11
        let wake_ready = ready_at
      end
    end
  end
end

* The PA's burst after the wake must start on ready, within one clock period
if reached gt 0
  if wakeburst lt wake_ready or wakeburst gt wake_ready + 38.46e-9
    let wake_ready_us = wake_ready * 1e6
    echo "chip: the wake burst does not start on ready, which rose at $&wake_ready_us us"
    let reached = 0
  end
end

let settle_us = settle * 1e6
let ready_margin_ns = margin * 1e9
let ready_latency_us = latency * 1e6
if reached gt 0
  echo "settle_us = $&settle_us"
  echo "ready_margin_ns = $&ready_margin_ns"
  echo "ready_latency_us = $&ready_latency_us"
else
  echo "chip: a mode, ready or isolation check failed, so no figure is printed"
end

* JUNCTIONS IN THE BURST AFTER THE WAKE
* Every drain and source to its p-well, each p-well to the deep n-well and the
* deep n-well to substrate, as reverse bias, over the whole burst
let burst = (time ge wakeburst) * (time le burstend)
let wake_margin = 100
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
  foreach junction 1 2 3 4 5 6 7 8 9 10
    let least = vecmin(($cathodes[$junction] - $anodes[$junction]) + 100 * (1 - burst))
    if least lt wake_margin
      let wake_margin = least
    end
  end
end
if reached gt 0
  echo "wake_junction_margin_v = $&wake_margin"
end

* RECORD FOR THE RF WINDOWS
set wr_singlescale
set wr_vecnames
wrdata chip.txt v(ant) v(rx)

* RECORD OF THE MODE CHANGES
* on the tran line's 2 ns grid, for the datasheet's plot
linearize v(tx_en) v(rx_en) v(sleep) v(low_en) v(ready) v(tx_gate) v(rx_gate) v(sh_gate) v(xdut.xtx.g1) v(xdut.xtx.n1) v(xdut.xrx.g1) v(xdut.xrx.n1) v(xdut.xsh.g1) v(xdut.xsh.n1) v(xdut.bias_low)
wrdata chip_mode.txt v(tx_en) v(rx_en) v(sleep) v(low_en) v(ready) v(tx_gate) v(rx_gate) v(sh_gate) v(xdut.xtx.g1) v(xdut.xtx.n1) v(xdut.xrx.g1) v(xdut.xrx.n1) v(xdut.xsh.g1) v(xdut.xsh.n1) v(xdut.bias_low)
.endc
.end
