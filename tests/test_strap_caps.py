import pytest

from layout import strap_caps

MACRO = """* flat macro
C1 ant vss 100f
C2 ant rx_stack_0.n1 0.2p
C3 tx vss 60f
C4 rx vss 90e-15
C5 rx vdd 10f
"""
TX = "C1 a vss 10f\nC2 b vss 20f\n"
RX = "C1 a vss 30f\nC2 b vss 40f\n"
SHUNT = "C1 a vss 5f\nC2 b vss 1f\n"


def leaves():
    return {name: strap_caps.net_totals(text) for name, text in
            (("tx_stack", TX), ("rx_stack", RX), ("shunt_stack", SHUNT))}


def test_known_totals():
    straps = strap_caps.strap_caps(strap_caps.net_totals(MACRO), leaves())
    assert straps["tx"] == pytest.approx(50.0)
    assert straps["ant"] == pytest.approx(300.0 - 20.0 - 30.0)
    assert straps["rx"] == pytest.approx(100.0 - 40.0 - 5.0)


def test_units():
    assert strap_caps.femtofarads("0.4p") == pytest.approx(400.0)
    assert strap_caps.femtofarads("500a") == pytest.approx(0.5)
    assert strap_caps.femtofarads("2e-15") == pytest.approx(2.0)


def test_missing_net_fails():
    with pytest.raises(strap_caps.CapError):
        strap_caps.strap_caps(strap_caps.net_totals(MACRO.replace("ant", "antenna")), leaves())


def test_missing_port_fails():
    parts = leaves()
    parts["rx_stack"] = strap_caps.net_totals("C1 b vss 40f\n")
    with pytest.raises(strap_caps.CapError):
        strap_caps.strap_caps(strap_caps.net_totals(MACRO), parts)


def test_garbled_value_fails():
    with pytest.raises(strap_caps.CapError):
        strap_caps.net_totals("C1 ant vss 1x0f\n")


def test_netlist_without_capacitors_fails():
    with pytest.raises(strap_caps.CapError):
        strap_caps.net_totals("* nothing\nX1 a b res\n")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(OSError):
        strap_caps.main([str(tmp_path / "none")])
