import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "cells_to_spice.py"
spec = importlib.util.spec_from_file_location("cells_to_spice", SCRIPT)
cells_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells_to_spice)

PORTS = ["clk", "rst_n", "tx_en", "rx_en", "sleep",
         "tx_gate", "tx_bias", "rx_gate", "rx_bias", "sh_gate", "sh_bias", "low_en", "ready"]
LIBRARY = """* kit cells
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 VGND A a_75_212# VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR
+ GCLK
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
X0 Q CLK_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
+ ad=0 as=0
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=590000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""
SPEF = """*SPEF "ieee 1481-1999"
*T_UNIT 1 NS
*C_UNIT 1 PF

*NAME_MAP
*1 clk
*2 clk_free
*3 gated_clk
*4 tx_sync\\[0\\]

*PORTS
clk I

*D_NET *1 0.0047
*CONN
*END

*D_NET *2 0.0062
*END

*D_NET *3 0.018
*END

*D_NET *4 0.0011
*END
"""
COMPONENTS = [
    ("clkbuf_free", "sky130_fd_sc_hd__clkbuf_1"),
    ("clock_gate", "sky130_fd_sc_hd__dlclkp_1"),
    ("tx_sync\\[0\\]$_DFF_NN0_", "sky130_fd_sc_hd__dfrtn_1"),
    ("tx_gate_reg", "sky130_fd_sc_hd__dfrtn_1"),
    ("TAP_TAPCELL_ROW_0_0", "sky130_fd_sc_hd__tapvpwrvgnd_1"),
    ("DECAP_0", "sky130_fd_sc_hd__decap_3"),
    ("FILLER_0_0", "sky130_fd_sc_hd__fill_1"),
]


# FLOW RESULTS OF A SMALL SEQUENCER

def cell(kind, directions, connections):
    return {"hide_name": 0, "type": kind, "port_directions": directions, "connections": connections}


def design():
    ports = {name: {"direction": "input" if index < 5 else "output", "bits": [index + 2]}
             for index, name in enumerate(PORTS)}
    netnames = {name: {"hide_name": 0, "bits": [index + 2]} for index, name in enumerate(PORTS)}
    netnames.update({"clk_free": {"hide_name": 0, "bits": [20]},
                     "gated_clk": {"hide_name": 0, "bits": [21]},
                     "tx_sync[0]": {"hide_name": 0, "bits": [22]}})
    flop = {"CLK_N": "input", "D": "input", "RESET_B": "input", "Q": "output"}
    cells = {
        "clkbuf_free": cell("sky130_fd_sc_hd__clkbuf_1", {"A": "input", "X": "output"},
                            {"A": [2], "X": [20]}),
        "clock_gate": cell("sky130_fd_sc_hd__dlclkp_1",
                           {"CLK": "input", "GATE": "input", "GCLK": "output"},
                           {"CLK": [20], "GATE": [6], "GCLK": [21]}),
        "tx_sync[0]$_DFF_NN0_": cell("sky130_fd_sc_hd__dfrtn_1", flop,
                                     {"CLK_N": [20], "D": [4], "RESET_B": [3], "Q": [22]}),
        "tx_gate_reg": cell("sky130_fd_sc_hd__dfrtn_1", flop,
                            {"CLK_N": [21], "D": [22], "RESET_B": [3], "Q": [7]}),
    }
    return {"modules": {"antsw_seq": {"ports": ports, "netnames": netnames, "cells": cells}}}


def component_lines(components):
    body = "".join(f"    - {name} {kind} + PLACED ( 0 0 ) N ;\n" for name, kind in components)
    return f"DESIGN antsw_seq ;\nCOMPONENTS {len(components)} ;\n{body}END COMPONENTS\nEND DESIGN\n"


def write_inputs(folder, netlist=None, library=LIBRARY, spef=SPEF, layout=None):
    paths = {name: folder / name for name in ("routed.json", "cells.spice", "6_final.def", "6_final.spef")}
    paths["routed.json"].write_text(json.dumps(design() if netlist is None else netlist))
    paths["cells.spice"].write_text(library)
    paths["6_final.def"].write_text(component_lines(COMPONENTS) if layout is None else layout)
    paths["6_final.spef"].write_text(spef)
    return paths


def run(folder, paths, fill=("sky130_fd_sc_hd__fill_*",)):
    output = folder / "routed.spice"
    argv = [str(paths["routed.json"]), str(paths["cells.spice"]), str(output),
            "--def", str(paths["6_final.def"]), "--spef", str(paths["6_final.spef"])]
    for pattern in fill:
        argv += ["--fill", pattern]
    cells_to_spice.main(argv)
    return [line for line in output.read_text().splitlines() if not line.startswith("*")]


# KNOWN ANSWER

def test_routed_netlist_with_taps_decaps_and_clock_capacitance(tmp_path):
    lines = run(tmp_path, write_inputs(tmp_path))
    assert lines == [
        ".subckt antsw_seq " + " ".join(PORTS) + " vdd vss",
        "xclkbuf_free clk vss vss vdd vdd clk_free sky130_fd_sc_hd__clkbuf_1",
        "xclock_gate clk_free sleep vss vss vdd vdd gated_clk sky130_fd_sc_hd__dlclkp_1",
        "xtx_gate_reg gated_clk tx_sync_0 rst_n vss vss vdd vdd tx_gate sky130_fd_sc_hd__dfrtn_1",
        "xtx_sync_0___DFF_NN0 clk_free tx_en rst_n vss vss vdd vdd tx_sync_0 sky130_fd_sc_hd__dfrtn_1",
        "xDECAP_0 vss vss vdd vdd sky130_fd_sc_hd__decap_3",
        "xTAP_TAPCELL_ROW_0_0 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1",
        "cclk clk vss 4.7000f",
        "cclk_free clk_free vss 6.2000f",
        "cgated_clk gated_clk vss 18.0000f",
        ".ends antsw_seq",
    ]


def test_net_named_by_digits_is_not_ground(tmp_path):
    netlist = design()
    netlist["modules"]["antsw_seq"]["netnames"]["_000_"] = netlist["modules"]["antsw_seq"]["netnames"].pop("tx_sync[0]")
    lines = run(tmp_path, write_inputs(tmp_path, netlist=netlist))
    assert "xtx_gate_reg gated_clk n000 rst_n vss vss vdd vdd tx_gate sky130_fd_sc_hd__dfrtn_1" in lines


# MISSING AND GARBLED INPUTS

def test_missing_spef_fails(tmp_path):
    paths = write_inputs(tmp_path)
    paths["6_final.spef"].unlink()
    with pytest.raises(SystemExit, match="cannot read"):
        run(tmp_path, paths)


def test_missing_def_fails(tmp_path):
    paths = write_inputs(tmp_path)
    paths["6_final.def"].unlink()
    with pytest.raises(SystemExit, match="cannot read"):
        run(tmp_path, paths)


def test_garbled_netlist_fails(tmp_path):
    paths = write_inputs(tmp_path)
    paths["routed.json"].write_text('{"modules": {"antsw_seq": ')
    with pytest.raises(SystemExit, match="cannot read"):
        run(tmp_path, paths)


def test_garbled_capacitance_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        run(tmp_path, write_inputs(tmp_path, spef=SPEF.replace("*D_NET *2 0.0062", "*D_NET *2 6.2fF")))


def test_spef_without_unit_fails(tmp_path):
    with pytest.raises(SystemExit, match="C_UNIT"):
        run(tmp_path, write_inputs(tmp_path, spef=SPEF.replace("*C_UNIT 1 PF\n", "")))


def test_clock_net_missing_from_spef_fails(tmp_path):
    spef = SPEF.replace("*D_NET *3 0.018\n*END\n", "")
    with pytest.raises(SystemExit, match="gated_clk has no"):
        run(tmp_path, write_inputs(tmp_path, spef=spef))


def test_cut_component_list_fails(tmp_path):
    layout = component_lines(COMPONENTS).replace("COMPONENTS 7 ;", "COMPONENTS 8 ;")
    with pytest.raises(SystemExit, match="declares 8"):
        run(tmp_path, write_inputs(tmp_path, layout=layout))


def test_cell_missing_from_layout_fails(tmp_path):
    layout = component_lines([entry for entry in COMPONENTS if entry[0] != "clock_gate"])
    with pytest.raises(SystemExit, match="clock_gate"):
        run(tmp_path, write_inputs(tmp_path, layout=layout))


def test_fill_with_devices_fails(tmp_path):
    with pytest.raises(SystemExit, match="holds 1 devices"):
        run(tmp_path, write_inputs(tmp_path), fill=("sky130_fd_sc_hd__fill_*", "sky130_fd_sc_hd__decap_*"))


def test_clock_into_logic_fails(tmp_path):
    netlist = design()
    netlist["modules"]["antsw_seq"]["cells"]["_050_"] = cell(
        "sky130_fd_sc_hd__nand2_1", {"A": "input", "B": "input", "Y": "output"},
        {"A": [20], "B": [5], "Y": [23]})
    layout = component_lines(COMPONENTS + [("_050_", "sky130_fd_sc_hd__nand2_1")])
    with pytest.raises(SystemExit, match="pin A of _050_"):
        run(tmp_path, write_inputs(tmp_path, netlist=netlist, layout=layout))
