import pytest

from layout import merge_fingers

NETLIST = """* extracted by Magic
.subckt stack a b vss b1 dnw
X0 n1 g1 n2 b1 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=1.6 ps=10.6 w=5 l=0.15
X1 n2 g1 n1 b1 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.4 ps=2.6
+ w=5 l=0.15
X2 n1 a sky130_fd_pr__cap_mim_m3_1 l=61.15 w=61.15
Cw0 b1 dnw 1.1e-13
Cw1 dnw vss 4.5e-13
Cw2 n1 vss 4.2e-14
.ends stack
"""


def run(tmp_path, text):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    merged = tmp_path / "merged.spice"
    merge_fingers.main([str(source), str(merged)])
    return merged.read_text()


def test_fingers_in_both_orientations(tmp_path):
    text = run(tmp_path, NETLIST)
    device = [line for line in text.splitlines() if line.startswith("XM")]
    assert device == [
        "XM0 n1 g1 n2 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.2 pd=7.9 as=2.4 ps=15.9 nrd=0.029 nrs=0.029"
    ]


def test_well_capacitance_left_out_and_rest_kept(tmp_path):
    text = run(tmp_path, NETLIST)
    live = [line for line in text.splitlines() if not line.startswith("*")]
    assert "Cw2 n1 vss 4.2e-14" in live
    assert not any(line.startswith(("Cw0", "Cw1")) for line in live)
    assert "X2 n1 a sky130_fd_pr__cap_mim_m3_1 l=61.15 w=61.15" in live


def test_netlist_without_devices_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, ".subckt empty a\nCw0 a vss 1e-15\n.ends empty\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
