* fujord-antsw top assembly: three stacks, six drivers, estimated RF wiring

.subckt antsw ant tx rx vdd vss tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias

* DRIVERS
* Bias lines of the stacks that carry the TX swing return to a low level of
* about 0.2 V, so the on stacks' junctions stay reverse-biased. The level is
* sensed at the instance; the sense pin is separate for the loop-gain bench.
xlow vdd vss bias_low bias_low lowbias
xdrv_txg tx_gate txg vdd vss vss driver
xdrv_txb tx_bias txb vdd vss bias_low driver
xdrv_rxg rx_gate rxg vdd vss vss driver
xdrv_rxb rx_bias rxb vdd vss vss driver
xdrv_shg sh_gate shg vdd vss vss driver
xdrv_shb sh_bias shb vdd vss bias_low driver

* STACKS
xtx tx_a ant_t txg txb vdd vss tx_b1 tx_b2 tx_b3 tx_dnw tx_stack
xrx ant_r rx_a rxg rxb vdd vss rx_b1 rx_b2 rx_b3 rx_dnw rx_stack
xsh rx_s sh_b shg shb vdd vss sh_b1 sh_b2 sh_b3 sh_dnw shunt_stack

* WELL DIODES
* The device model has no well junctions and LVS has no device for these
* diodes, so they sit here at each stack's drawn p-well and deep n-well areas.
xd_tx1 tx_b1 tx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=801 perim=196
xd_tx2 tx_b2 tx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=801 perim=196
xd_tx3 tx_b3 tx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=801 perim=196
xd_txw vss tx_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=3705 perim=268
xd_rx1 rx_b1 rx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=414 perim=110
xd_rx2 rx_b2 rx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=414 perim=110
xd_rx3 rx_b3 rx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=414 perim=110
xd_rxw vss rx_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=2028 perim=182
xd_sh1 sh_b1 sh_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=288 perim=82
xd_sh2 sh_b2 sh_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=288 perim=82
xd_sh3 sh_b3 sh_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=288 perim=82
xd_shw vss sh_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=1482 perim=154

* ESTIMATED RF WIRING RESISTANCE
* Metal and via resistance of each stack end (met4 strap about 6 squares, the
* capacitor plate and the finger straps), 0.55 Ohm an end until the core is drawn.
* Extraction is capacitance only, so these stay after layout.
rw_tx_a tx tx_a 0.55
rw_tx_b ant ant_t 0.55
rw_rx_a ant ant_r 0.55
rw_rx_b rx rx_a 0.55
rw_sh_a rx rx_s 0.55
rw_sh_b sh_b vss 0.55

.ends antsw
