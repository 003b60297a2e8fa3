* lowbias_loop: loop gain of the low bias at rest in TX, isolate and RX

.include spice/antsw.spice

* One copy of the low bias for each mode, each with its own bias lines and
* stacks as load. The loop is broken at the sense pin by an inductor that
* passes DC and a capacitor that injects AC.
.subckt load_case low vdd txb_in shb_in
xdrv_txb txb_in txb vdd 0 low driver
xdrv_shb shb_in shb vdd 0 low driver
xtx tx_a ant_t txg txb vdd 0 tx_b1 tx_b2 tx_b3 tx_dnw tx_stack
xsh rx_s sh_b shg shb vdd 0 sh_b1 sh_b2 sh_b3 sh_dnw shunt_stack
vtxg txg 0 {vdd}
vshg shg 0 {vdd}
rtx tx_a 0 50
rant ant_t 0 50
rrx rx_s 0 50
rsh sh_b 0 0.18
xwell_tx tx_b1 tx_b2 tx_b3 tx_dnw 0 tx_wells
xwell_sh sh_b1 sh_b2 sh_b3 sh_dnw 0 sh_wells
.ends load_case

vdd vdd 0 {vdd}

* TX: both lines low
xbias_tx vdd 0 low_tx sense_tx vdd lowbias
xload_tx low_tx vdd 0 0 load_case
lbreak_tx low_tx sense_tx 1g
cbreak_tx sense_tx inj_tx 1
vinj_tx inj_tx 0 dc 0 ac 1

* ISOLATE: shunt line low
xbias_iso vdd 0 low_iso sense_iso vdd lowbias
xload_iso low_iso vdd vdd 0 load_case
lbreak_iso low_iso sense_iso 1g
cbreak_iso sense_iso inj_iso 1
vinj_iso inj_iso 0 dc 0 ac 1

* RX: no line low
xbias_rx vdd 0 low_rx sense_rx vdd lowbias
xload_rx low_rx vdd vdd vdd load_case
lbreak_rx low_rx sense_rx 1g
cbreak_rx sense_rx inj_rx 1
vinj_rx inj_rx 0 dc 0 ac 1

.control
op
let level_mv = v(low_tx) * 1000
echo "level_mv = $&level_mv"
ac dec 50 1k 1g
let margin = 180
foreach mode tx iso rx
  let gain = -v(low_$mode) / v(sense_$mode)
  let gain_db = db(gain)
  let phase = 180 * cph(gain) / pi
  meas ac unity_$mode when gain_db=0 fall=1
  meas ac phase_$mode find phase when gain_db=0 fall=1
  let pm = 180 + phase_$mode
  let unity = unity_$mode
  echo "phase margin $mode $&pm at $&unity Hz"
  if pm lt margin
    let margin = pm
  end
end
echo "pm_deg = $&margin"
.endc
.end
