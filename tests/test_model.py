import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

OMEGA = 2 * math.pi * model.F0
DEVICES = {"tx": "xm2", "rx": "xm1", "sh": "xm1"}


# SYNTHETIC STACK
# A nodal matrix from known branch values, written out as ngspice prints it.

def known_branches(state, scale=1.0):
    values = {}
    for kind, pairs in model.KINDS:
        for k, pair in enumerate(pairs):
            g, c = 1e-5 * (k + 1), 1e-13 * (k + 2)
            if kind == "channel":
                g, c = (0.9 * scale, -3e-14) if state == "on" else (-1e-5, 3e-13 * scale)
            if kind == "block":
                g, c = 0.0, 31e-12
            if kind == "bias_resistor":
                g = 5e-5
            values[pair] = complex(g, OMEGA * c)
    values[("n1", "dnw")] = complex(0.0, OMEGA * 2e-15)
    return values


def nodal_matrix(branches):
    size = len(model.NODES)
    matrix = np.zeros((size, size), complex)
    for (first, second), y in branches.items():
        i = model.NODES.index(first)
        matrix[i, i] += y
        if second is not None:
            j = model.NODES.index(second)
            matrix[j, j] += y
            matrix[i, j] -= y
            matrix[j, i] -= y
    return matrix


def block_log(scale=1.0):
    impedances = {}
    lines = ["BEGIN OP"]
    for stack in model.STACKS:
        for state in model.STATES:
            matrix = nodal_matrix(known_branches(state, scale))
            for port in ("a", "b"):
                index = model.NODES.index(port)
                matrix[index, index] += 1 / model.PORT_DC_OHM
            impedances[(stack, state)] = np.linalg.inv(matrix)
            for node in model.NODES:
                level = 1.8 if (state == "off" and node.startswith("n")) else 0.0
                lines.append(f"v({model.node_name(f'{stack}_{state}', node)}) = {level:.15e}")
    for stack, device in DEVICES.items():
        lines.append(f"@m.x{stack}_on.{device}.msky130_fd_pr__nfet_01v8[vth] = 7.0e-01")
    lines.append("END OP")
    for column, injected in enumerate(model.NODES):
        lines.append(f"BEGIN AC {injected}")
        for (stack, state), impedance in impedances.items():
            for row, node in enumerate(model.NODES):
                value = impedance[row, column]
                lines.append(f"v({model.node_name(f'{stack}_{state}', node)}) = "
                             f"{value.real:.15e},{value.imag:.15e}")
        lines.append(f"END AC {injected}")
    return "\n".join(lines) + "\n"


# BLOCK RUNS

def test_elements_come_back_from_the_printed_matrix():
    blocks = model.parse_block_log(block_log(), DEVICES)
    named, couplings, dropped = model.elements(blocks[("tx", "on")]["admittance"])
    assert named["channel"][0][0] == pytest.approx(0.9, rel=1e-6)
    assert named["block"][1][1] == pytest.approx(31e-12, rel=1e-6)
    assert named["bias_resistor"][3][0] == pytest.approx(5e-5, rel=1e-6)
    assert named["gate_resistor"][2][0] == pytest.approx(3e-5, rel=1e-6)
    assert len(couplings) == 1 and couplings[0][:2] == ("n1", "dnw")
    assert couplings[0][2:] == pytest.approx((0.0, 2e-15), abs=1e-16)
    assert blocks[("rx", "off")]["levels"]["n3"] == pytest.approx(1.8)
    assert blocks[("sh", "on")]["threshold"] == pytest.approx(0.7)


def test_stack_figures_in_series():
    blocks = model.parse_block_log(block_log(scale=2.0), DEVICES)
    on, _, _ = model.elements(blocks[("tx", "on")]["admittance"])
    off, _, _ = model.elements(blocks[("tx", "off")]["admittance"])
    # three 1.8 S channels are 1.667 Ohm; three 600 fF are 200 fF less their leak
    assert model.series(on["channel"], "on") == pytest.approx(3 / 1.8, rel=1e-3)
    assert model.series(off["channel"], "off") == pytest.approx(200e-15, rel=1e-2)


def test_a_missing_injection_fails():
    text = block_log()
    start = text.index("BEGIN AC g2")
    end = text.index("END AC g2") + len("END AC g2")
    with pytest.raises(model.BenchError, match="AC g2"):
        model.parse_block_log(text[:start] + text[end:], DEVICES)


def test_a_garbled_value_fails():
    text = block_log().replace("v(xtx_on.n3) = ", "v(xtx_on.n3) = 1.2.3e", 1)
    with pytest.raises(model.BenchError):
        model.parse_block_log(text, DEVICES)


def test_a_missing_threshold_fails():
    text = block_log().replace("@m.xrx_on.xm1", "@m.xrx_on.xm9")
    with pytest.raises(model.BenchError, match="threshold"):
        model.parse_block_log(text, DEVICES)


# PROJECT FILES

def test_spice_numbers():
    assert model.spice_number("16n") == pytest.approx(16e-9)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("0.19") == pytest.approx(0.19)
    assert model.spice_number("30") == 30
    with pytest.raises(model.BenchError):
        model.spice_number("sixteen")


def test_inductor_from_the_match_file(tmp_path):
    path = tmp_path / "match.spice"
    path.write_text(".param lmatch=22n\n.param qmatch=25\n")
    assert model.read_match(path) == (pytest.approx(22e-9), 25)
    path.write_text(".param lmatch=22n\n")
    with pytest.raises(model.BenchError, match="qmatch"):
        model.read_match(path)


def test_the_project_match_file_reads():
    lmatch, qmatch = model.read_match(ROOT / "spice/match.spice")
    assert 1e-9 < lmatch < 100e-9 and qmatch > 1


WIRING = """.subckt antsw ant tx rx vdd vss tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias low_en
xtx tx_a ant_t txg txb vdd vss tx_b1 tx_b2 tx_b3 tx_dnw tx_stack
xrx ant_r rx_a rxg rxb vdd vss rx_b1 rx_b2 rx_b3 rx_dnw rx_stack
xsh rx_s sh_b shg shb vdd vss sh_b1 sh_b2 sh_b3 sh_dnw shunt_stack
rw_tx_a tx tx_a 0.19
rw_tx_b ant ant_t 0.29
rw_rx_a ant ant_r 0.18
rw_rx_b rx rx_a 0.17
rw_sh_a rx rx_s 0.20
rw_sh_b sh_b vss 0.18
.ends antsw
"""


def test_wiring_of_the_assembly(tmp_path):
    path = tmp_path / "antsw.spice"
    path.write_text(WIRING)
    wiring = model.read_wiring(path)
    assert wiring["tx_b"] == pytest.approx(0.29)
    assert wiring["sh_b"] == pytest.approx(0.18)


def test_wiring_with_swapped_nodes_fails(tmp_path):
    path = tmp_path / "antsw.spice"
    path.write_text(WIRING.replace("rw_rx_b rx rx_a", "rw_rx_b rx_a rx"))
    with pytest.raises(model.BenchError, match="rw_rx_b"):
        model.read_wiring(path)


def test_wiring_with_a_missing_resistor_fails(tmp_path):
    path = tmp_path / "antsw.spice"
    path.write_text(WIRING.replace("rw_sh_a rx rx_s 0.20\n", ""))
    with pytest.raises(model.BenchError, match="wiring resistors"):
        model.read_wiring(path)


def test_the_project_assembly_reads():
    assert set(model.read_wiring(ROOT / "spice/antsw.spice")) == set(model.WIRING)


def test_tx_path_deck_takes_the_corner_files():
    deck = model.tx_path_deck("/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* tx:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'spice/match.spice'}" in lines
    assert ".include spice/antsw.spice" not in lines


# CUBIC TERM

def cubic_record(path, a3, amplitude=1.6, phase=0.7, periods=6):
    time = np.arange(periods * 100 + 1) / (100 * model.F0)
    tone = amplitude * np.cos(2 * np.pi * model.F0 * time + phase)
    return time, tone + a3 * tone ** 3


@pytest.mark.parametrize("a3", [-4e-4, 2.5e-3])
def test_cubic_term_known_answer(tmp_path, a3):
    time, values = cubic_record(tmp_path, a3)
    assert model.cubic_of(time, values) == pytest.approx(a3, rel=0.01)


def test_cubic_term_needs_a_tone():
    time = np.arange(601) / (100 * model.F0)
    with pytest.raises(model.BenchError):
        model.cubic_of(time, np.zeros_like(time))


# COMPRESSION

def test_compression_point_known_answer():
    avail = np.arange(0.0, 30.0, 0.5)
    gain = -0.65 - 0.01 * np.maximum(avail - 20.0, 0.0) ** 2
    # gain is 0.1 dB down at 23.162 dBm available
    expected = 20 + math.sqrt(10) - 0.65 - 0.1
    assert model.compression_point(avail, avail + gain) == pytest.approx(expected, abs=0.02)


def test_compression_point_needs_compression():
    avail = np.arange(0.0, 10.0, 1.0)
    with pytest.raises(model.BenchError, match="gain fell"):
        model.compression_point(avail, avail - 0.65)


def test_compression_point_needs_rising_powers():
    with pytest.raises(model.BenchError):
        model.compression_point([0.0, 2.0, 1.0], [-0.6, 1.4, 0.4])


def test_incident_wave_of_the_tx_drive():
    # 15.4 dBm available is 3.724 V peak open circuit, so 1.862 V incident
    assert model.incident_amplitude(15.4) == pytest.approx(1.8621, rel=1e-4)


# PARAMETERS

def test_parameter_file_names_every_branch():
    blocks = model.parse_block_log(block_log(), DEVICES)
    wiring = model.read_wiring(ROOT / "spice/antsw.spice")
    text = model.parameter_file("a test", "tt", 1.8, blocks, wiring, 16e-9, 30, -4e-4)
    assert text.startswith("// Generated by benches/model.py from a test")
    assert "element(TX, ON, CHANNEL, 1, 9.000000000e-01, -3.000000000e-14);" in text
    assert "coupling(SH, OFF, N1, DNW, " in text
    assert "wiring(WIRE_RX_B, 7.000000000e-02);" in text
    assert text.count("element(") == 6 * sum(len(pairs) for _, pairs in model.KINDS)


def test_parameter_file_refuses_nan():
    blocks = model.parse_block_log(block_log(), DEVICES)
    wiring = model.read_wiring(ROOT / "spice/antsw.spice")
    with pytest.raises(model.BenchError):
        model.parameter_file("a test", "tt", 1.8, blocks, wiring, 16e-9, 30, float("nan"))


# LOAD-PULL POINT

def test_load_pull_point_known_answer(tmp_path):
    time = np.arange(4 * 256 + 1) / (256 * model.F0)
    emerging = 1.0 * np.sin(2 * np.pi * model.F0 * time)
    voltage = 1.5 * emerging + 1.5e-3 * np.sin(3 * 2 * np.pi * model.F0 * time)
    lines = ["time v(ant) ant_b tx_b rx_b"]
    lines += [f"{t:.12e} {v:.12e} {b:.12e} {0.0:.12e} {0.0:.12e}" for t, v, b in zip(time, voltage, emerging)]
    record = tmp_path / "pull.txt"
    record.write_text("\n".join(lines) + "\n")
    stress = {"peak_ant_v": 1.5, "v_limit_v": 4.0, "vds_v": 1.5, "vgate_v": 2.0, "junction_margin_v": 0.1}
    point = model.load_pull_point(record, 0.5, stress)
    # 1 V emerging into a load of gamma 0.5 delivers 7.5 mW
    assert point["delivered_dbm"] == pytest.approx(10 * math.log10(7.5), abs=0.01)
    assert point["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert point["failures"] == ["vds"]
