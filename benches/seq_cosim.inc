* d_cosim opens the vvp file from the working directory and ngspice lowercases
* the name, so make seq-cosim writes its full path as antsw_seq_vvp into the file
* below, which ngspice finds beside this one wherever the deck runs.
.include ../build/seq/antsw_seq_vvp.inc

.subckt antsw_seq_cosim clk rst_n tx_en rx_en sleep tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en ready vdd vss

* INPUTS
* The threshold follows half the supply and draws no current from it.
ehalf half vss vdd vss 0.5
ain [%vd(clk half) %vd(rst_n half) %vd(tx_en half) %vd(rx_en half) %vd(sleep half)]
+ [dclk drst_n dtx_en drx_en dsleep] antsw_seq_in

* RTL
* The output vector follows the module's port order.
aseq [dclk drst_n dtx_en drx_en dsleep]
+ [dtx_gate dtx_bias drx_gate drx_bias dsh_gate dsh_bias dlow_en dready] antsw_seq_rtl

* OUTPUTS
* The bridges give 0 to 1 V, scaled to the supply here.
aout [dtx_gate dtx_bias drx_gate drx_bias dsh_gate dsh_bias dlow_en dready]
+ [utx_gate utx_bias urx_gate urx_bias ush_gate ush_bias ulow_en uready] antsw_seq_out
btx_gate tx_gate vss v = v(utx_gate) * v(vdd, vss)
btx_bias tx_bias vss v = v(utx_bias) * v(vdd, vss)
brx_gate rx_gate vss v = v(urx_gate) * v(vdd, vss)
brx_bias rx_bias vss v = v(urx_bias) * v(vdd, vss)
bsh_gate sh_gate vss v = v(ush_gate) * v(vdd, vss)
bsh_bias sh_bias vss v = v(ush_bias) * v(vdd, vss)
blow_en low_en vss v = v(ulow_en) * v(vdd, vss)
bready ready vss v = v(uready) * v(vdd, vss)

.model antsw_seq_in adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
.model antsw_seq_rtl d_cosim simulation="ivlng" sim_args=[{antsw_seq_vvp}] delay=1n
.model antsw_seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
.ends antsw_seq_cosim
