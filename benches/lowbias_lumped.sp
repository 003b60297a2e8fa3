* lowbias_lumped: loop gain of the low bias alone at rest, into a lumped load for both bias lines and into none

* One copy of the low bias for each load, the loop broken at the sense pin by
* an inductor that passes DC and a capacitor that injects AC.
.subckt broken_loop vdd low sense
xbias vdd 0 low sense vdd lowbias
lbreak low sense 1g
cbreak sense inj 1
vinj inj 0 dc 0 ac 1
.ends broken_loop

vdd vdd 0 {vdd}

* TX: the TX and shunt bias lines seen from the low line through the drivers'
* pull-downs, eight 20 kOhm resistors to the stacks' nodes. 2.7 kOhm in series
* with 154 pF, from an .ac run of the lowbias_loop bench's TX load at tt.
xloop_tx vdd low_tx sense_tx broken_loop
rline low_tx line 2.7k
cline line 0 154p

* RX: no bias line on the low line
xloop_rx vdd low_rx sense_rx broken_loop

.control
op
let level_mv = v(low_tx) * 1000
echo "level_mv = $&level_mv"
ac dec 50 1k 1g
let margin = 180
foreach load tx rx
  let gain = -v(low_$load) / v(sense_$load)
  let gain_db = db(gain)
  let phase = 180 * cph(gain) / pi
  meas ac unity_$load when gain_db=0 fall=1
  meas ac phase_$load find phase when gain_db=0 fall=1
  let pm = 180 + phase_$load
  let unity = unity_$load
  echo "phase margin $load $&pm at $&unity Hz"
  if pm lt margin
    let margin = pm
  end
end
echo "pm_deg = $&margin"
.endc
.end
