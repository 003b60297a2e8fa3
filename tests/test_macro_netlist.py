import pytest

from layout import macro_netlist

ASSEMBLY = """* top assembly
.subckt antsw ant tx rx vdd vss tx_gate rx_gate low_en
xlow vdd vss low low_en bias
xdrv_tx tx_gate txg vdd vss vss driver
xdrv_rx rx_gate rxg vdd vss vss driver
xtx tx_a ant_t txg vdd vss b1 stack
xrx ant_r rx_a rxg vdd vss b2 stack
xwell b1 b2 vss wells
rw_tx_a tx tx_a 0.19
rw_tx_b ant_t ant 0.19
rw_rx_a ant ant_r 0.18
rw_rx_b rx rx_a 0.17
cstrap ant vss 80f
.ends antsw

.subckt wells b1 b2 vss
d1 b1 vss diode_model area=1
.ends wells
"""

SEQUENCER = """* routed
.subckt antsw_seq clk rst_n tx_en rx_en sleep tx_gate rx_gate low_en ready VPWR VGND
xcell1 clk tx_en tx_gate VPWR VGND sky130_fd_sc_hd__and2_1
+ 
xcell2 rx_en rx_gate VPWR VGND sky130_fd_sc_hd__buf_1
cclk clk VGND 12f
.ends antsw_seq
"""

DRIVER = ".subckt driver in out vdd vss low\nXM1 out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15\n.ends\n.end\n"
STACK = ".subckt stack a b gate vdd vss body\nXM1 a gate b body sky130_fd_pr__nfet_01v8 W=5 L=0.15\n.ends\n"
BIAS = ".subckt bias vdd vss low en\nXM1 low en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n"


def build(assembly=ASSEMBLY, sequencer=SEQUENCER, leaves=None):
    leaves = leaves or [("driver.spice", DRIVER), ("stack.spice", STACK), ("bias.spice", BIAS)]
    return macro_netlist.build(assembly, sequencer, leaves)


def macro(lines):
    start = lines.index(next(line for line in lines if line.startswith(".subckt antsw_macro")))
    return lines[start:]


def test_wiring_resistors_shorted_to_the_ports():
    body = macro(build())
    assert "xtx tx ant txg vdd vss b1 stack" in body
    assert "xrx ant rx rxg vdd vss b2 stack" in body


def test_well_diodes_and_strap_capacitors_left_out():
    lines = build()
    assert not any(line.startswith(("xwell", "cstrap")) for line in lines)
    assert not any("wells" in line for line in lines)


def test_sequencer_on_the_supplies_without_its_wire_capacitance():
    lines = build()
    body = macro(lines)
    assert body[0] == ".subckt antsw_macro tx ant rx vdd vss clk rst_n tx_en rx_en sleep ready"
    assert body[1] == "xseq clk rst_n tx_en rx_en sleep tx_gate rx_gate low_en ready vdd vss antsw_seq"
    assert not any(line.startswith("cclk") for line in lines)
    assert "xcell1 clk tx_en tx_gate VPWR VGND sky130_fd_sc_hd__and2_1" in lines


def test_low_bias_enable_from_the_sequencer():
    body = macro(build())
    assert "xlow vdd vss low low_en bias" in body
    assert body[0].split()[2:] == ["tx", "ant", "rx", "vdd", "vss", "clk", "rst_n", "tx_en", "rx_en", "sleep", "ready"]


def test_assembly_port_without_a_sequencer_port_fails():
    with pytest.raises(macro_netlist.NetlistError):
        build(sequencer=SEQUENCER.replace("rx_gate low_en ready VPWR", "rx_gate ready VPWR"))


def test_leaf_definitions_kept_without_end_card():
    lines = build()
    assert ".subckt driver in out vdd vss low" in lines
    assert ".end" not in lines


def test_unknown_element_fails():
    with pytest.raises(macro_netlist.NetlistError):
        build(ASSEMBLY.replace("cstrap ant vss 80f", "lstrap ant vss 1n"))


def test_instance_of_unknown_cell_fails():
    with pytest.raises(macro_netlist.NetlistError):
        build(ASSEMBLY.replace("vss vss driver\nxdrv_rx", "vss vss inverter\nxdrv_rx"))


def test_resistor_between_two_ports_fails():
    with pytest.raises(macro_netlist.NetlistError):
        build(ASSEMBLY.replace("rw_rx_b rx rx_a 0.17", "rw_rx_b rx ant 0.17"))


def test_sequencer_port_without_a_net_fails():
    with pytest.raises(macro_netlist.NetlistError):
        build(sequencer=SEQUENCER.replace("ready VPWR", "ready spare VPWR"))


def test_sequencer_without_ready_fails():
    with pytest.raises(macro_netlist.NetlistError):
        build(sequencer=SEQUENCER.replace("ready VPWR", "VPWR"))


def test_missing_assembly_fails():
    with pytest.raises(macro_netlist.NetlistError):
        build(assembly=ASSEMBLY.replace(".ends antsw\n", ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        macro_netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "seq.spice"), str(tmp_path / "out.spice"),
                            str(tmp_path / "leaf.spice")])
