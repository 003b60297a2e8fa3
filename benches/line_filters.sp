* line_filters: RF at each line as seen at its driver's drain, 900 MHz

* DRIVERS
* Each drive port returns to AC ground through 180 Ohm, the bound of
* driver_rout
vdd vdd 0 {vdd}
rtxg txg_in 0 180
rrxg rxg_in 0 180
rshg shg_in 0 180
rrxb rxb_in 0 180

* RF INTO THE LINES
* 1 mA into one line at a time, so each drive port reads in Ohm per mA
itxg 0 txg dc 0 ac 0
irxg 0 rxg dc 0 ac 0
ishg 0 shg dc 0 ac 0
irxb 0 rxb dc 0 ac 0

xdut rxb_in rxb txg_in txg rxg_in rxg shg_in shg 0 line_filters

.control
let gate = 0
foreach line txg rxg shg
  alter i{$line} acmag=1e-3
  ac lin 1 900e6 900e6
  let transfer = abs(v({$line}_in)) / 1e-3
  echo "{$line}_transfer_ohm = $&transfer"
  if transfer gt gate
    let gate = transfer
  end
  alter i{$line} acmag=0
end
alter irxb acmag=1e-3
ac lin 1 900e6 900e6
let bias = abs(v(rxb_in)) / 1e-3
echo "gate_transfer_ohm = $&gate"
echo "bias_transfer_ohm = $&bias"
.endc
.end
