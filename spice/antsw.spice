* fujord-antsw top assembly: three stacks, six drivers, estimated RF wiring

.subckt antsw ant tx rx vdd vss tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias

* DRIVERS
xdrv_txg tx_gate txg vdd vss driver
xdrv_txb tx_bias txb vdd vss driver
xdrv_rxg rx_gate rxg vdd vss driver
xdrv_rxb rx_bias rxb vdd vss driver
xdrv_shg sh_gate shg vdd vss driver
xdrv_shb sh_bias shb vdd vss driver

* STACKS
xtx tx_a ant_t txg txb vdd vss tx_stack
xrx ant_r rx_a rxg rxb vdd vss rx_stack
xsh rx_s sh_b shg shb vdd vss shunt_stack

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
