* fujord-antsw top assembly: three stacks, six drivers, low bias, well diodes, RF wiring

* P-WELL DIODE MODEL
* The kit's pw2dn card scales its series resistance to about 1 pOhm in
* ngspice, which collapses the time step at every RF peak and leaves the body
* levels with numerical noise. We use the kit's own noresistor variant
* (signoff/antsw.toml includes it) with its capacitance tied to the corner's
* p-well to deep n-well parameters, so it matches the combined card but for rs.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult={sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}

.subckt antsw ant tx rx vdd vss tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en

* DRIVERS
* Bias lines of the stacks that carry the TX swing return to a low level of
* about 0.2 V, so the on stacks' junctions stay reverse-biased. The level is
* sensed at the instance; the sense pin is separate for the loop-gain bench.
* low_en low (sleep) turns the low bias off and holds bias_low at vss.
xlow vdd vss bias_low bias_low low_en lowbias
xdrv_txg tx_gate txg_drive vdd vss vss driver
xdrv_txb tx_bias txb vdd vss bias_low driver
xdrv_rxg rx_gate rxg_drive vdd vss vss driver
xdrv_rxb rx_bias rxb_drive vdd vss vss driver
xdrv_shg sh_gate shg_drive vdd vss vss driver
xdrv_shb sh_bias shb vdd vss bias_low driver

* LINE FILTERS
* The lines that rest at a rail in TX carry RF from the stacks, and a driver
* holding a rail has its output drain junction at zero bias. Each reaches its
* driver through a series resistor with a capacitor to vss on the line side.
* The TX and shunt bias lines rest on the low bias and need none.
xfilt rxb_drive rxb txg_drive txg rxg_drive rxg shg_drive shg vss line_filters

* STACKS
xtx tx_a ant_t txg txb vdd vss tx_b1 tx_b2 tx_b3 tx_dnw tx_stack
xrx ant_r rx_a rxg rxb vdd vss rx_b1 rx_b2 rx_b3 rx_dnw rx_stack
xsh rx_s sh_b shg shb vdd vss sh_b1 sh_b2 sh_b3 sh_dnw shunt_stack

* WELL DIODES
xwell_tx tx_b1 tx_b2 tx_b3 tx_dnw vss tx_wells
xwell_rx rx_b1 rx_b2 rx_b3 rx_dnw vss rx_wells
xwell_sh sh_b1 sh_b2 sh_b3 sh_dnw vss sh_wells

* RF WIRING
* Extraction is capacitance only, so each stack end carries its strap
* resistance from the drawn geometry: met4 strap squares at 0.047 Ohm, via3
* cuts at 3.41 Ohm in parallel and the capacitor plates feeding from one edge
* (about 0.03 Ohm). TX ends: 1.0 square, 512 cuts. RX ends: 0.65 and 0.46
* squares, 296 cuts. Shunt ends: 0.87 and 0.61 squares, 216 cuts. The macro's
* met3 joins (layout/macro.tcl, 0.047 Ohm a square) add 1.08 squares from the
* TX pin to the TX stack, 0.85 from the ANT pin to the TX stack and 0.13 to the
* RX stack, 0.16 from the RX pin to the RX stack, 1.15 from the RX pin across
* the RX stack's sheet and the channel to the shunt, and 0.05 from the shunt
* to the VSS pin above it.
rw_tx_a tx tx_a 0.14
rw_tx_b ant ant_t 0.12
rw_rx_a ant ant_r 0.08
rw_rx_b rx rx_a 0.07
rw_sh_a rx rx_s 0.14
rw_sh_b sh_b vss 0.08

* Capacitance of the macro's RF straps, from Magic's flat extraction of the
* macro less that of its stacks (make strap-caps)
cw_tx tx vss 46.5f
cw_ant ant vss 64.7f
cw_rx rx vss 86.2f

.ends antsw

* WELL DIODES
* The device model has no well junctions and LVS has no device for these
* diodes, so they sit here at each stack's drawn p-well and deep n-well areas
* (layout/stacks.tcl). The simulated stack netlists leave out Magic's linear
* well capacitance, so each well is counted once.

.subckt tx_wells b1 b2 b3 dnw vss
d1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=901.8 pj=120.96
d2 b2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=901.8 pj=120.96
d3 b3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=901.8 pj=120.96
xdw vss dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=3559.7 perim=305.2
.ends tx_wells

.subckt rx_wells b1 b2 b3 dnw vss
d1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=528.6 pj=98.88
d2 b2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=528.6 pj=98.88
d3 b3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=528.6 pj=98.88
xdw vss dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=1916.2 perim=251.9
.ends rx_wells

.subckt sh_wells b1 b2 b3 dnw vss
d1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=398.8 pj=91.2
d2 b2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=398.8 pj=91.2
d3 b3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=398.8 pj=91.2
xdw vss dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=1500.5 perim=244.2
.ends sh_wells
