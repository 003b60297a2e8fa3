import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("power_sweep", BENCHES / "power_sweep.py")
power_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_sweep)


# HELPERS

def point(pavail, delivered, il, margin, status="ok"):
    return {"pavail": pavail, "pout_dbm": delivered, "il_db": il,
            "junction_margin_v": margin, "status": status}


def run_log(margins, stopped=False):
    lines = ["No. of Data Rows : 9931"]
    if stopped:
        lines.insert(0, 'doAnalyses: TRAN:  Timestep too small; time = 4.13388e-09, '
                        'timestep = 5e-24: trouble with node "xdut.xtx.g3"')
    for name, value in margins.items():
        lines.append(f"junction_{name} = {value}")
    least = min(margins.values())
    lines += [f"junction_margin_v = {least}", "off_margin_v = 1.2", f"on_forward_v = {-least}"]
    return "\n".join(lines) + "\n"


POST = "il_db = 0.6569\npout_dbm = 14.7431\nhd3_dbc = -73.3019\niso_db = 44.1987\n"


# CROSSINGS

def test_junction_crossing_interpolates_between_points():
    points = [point(14.7, 14.0, 0.66, 0.20), point(15.7, 15.0, 0.66, 0.10),
              point(16.7, 16.0, 0.66, -0.10)]
    delivered, first = power_sweep.crossing(points, "junction_margin_v", 0.0, True)
    assert delivered == pytest.approx(15.5)
    assert first["pavail"] == 16.7


def test_loss_growth_crossing_rises():
    points = [point(14.7, 14.0, 0.66, 0.2), point(15.7, 15.0, 0.70, 0.2),
              point(16.7, 16.0, 0.84, 0.2)]
    found = power_sweep.criteria(points, 0.66)
    delivered, _ = found["loss"]
    # growth 0.04 then 0.18: 0.1 dB is three sevenths of the way
    assert delivered == pytest.approx(15.0 + 0.06 / 0.14)
    assert found["junction"] == (None, None)


def test_stopped_run_ends_the_search():
    points = [point(14.7, 14.0, 0.66, 0.2), point(15.7, 15.0, 0.66, 0.1),
              {"pavail": 16.7, "status": "stopped at 1.0 ns (tx)"}]
    delivered, first = power_sweep.crossing(points, "junction_margin_v", 0.0, True)
    assert delivered is None
    assert first["pavail"] == 16.7


# LIMIT

def test_limit_takes_the_earlier_criterion_in_both_orders():
    junction_first = [point(14.7, 14.0, 0.66, 0.2), point(15.7, 15.0, 0.70, -0.2),
                      point(16.7, 16.0, 0.84, -0.4)]
    found = power_sweep.criteria(junction_first, 0.66)
    limit = power_sweep.limit_of(junction_first, found)
    assert limit["criterion"] == "the first junction going forward"
    assert limit["delivered"] == pytest.approx(14.5)

    loss_first = [point(14.7, 14.0, 0.66, 0.2), point(15.7, 15.0, 0.86, 0.1),
                  point(16.7, 16.0, 0.90, -0.1)]
    found = power_sweep.criteria(loss_first, 0.66)
    limit = power_sweep.limit_of(loss_first, found)
    assert limit["criterion"].startswith("the loss growing")
    assert limit["delivered"] == pytest.approx(14.5)


def test_limit_before_runs_stop():
    points = [point(14.7, 14.0, 0.66, 0.2), point(15.7, 15.0, 0.66, 0.1),
              {"pavail": 16.7, "status": "stopped at 1.0 ns (tx)"}]
    found = power_sweep.criteria(points, 0.66)
    limit = power_sweep.limit_of(points, found)
    assert limit["delivered"] == 15.0
    assert "stopping" in limit["criterion"]


# RUN LOGS

def test_worst_junction_in_both_orders():
    margins = {"tx_n1_b1": 0.16, "tx_dnw_substrate": 0.05, "rx_n1_b1": 1.2}
    for order in (list(margins.items()), list(reversed(margins.items()))):
        result = power_sweep.read_point(15.4, "junction_tx_n1_b1=0.16", run_log(dict(order)), POST)
        assert result["status"] == "ok"
        assert result["worst"] == "tx dnw-substrate"
        assert result["junction_margin_v"] == pytest.approx(0.05)


def test_loss_is_taken_against_the_point_power():
    result = power_sweep.read_point(18.0, "il_db=0.6569", run_log({"tx_n1_b1": 0.1}), POST)
    # the post measured against 15.4 dBm, the point is at 18 dBm
    assert result["il_db"] == pytest.approx(18.0 - 14.7431)


def test_stopped_run_keeps_no_figures():
    text = run_log({"tx_n1_b1": 100}, stopped=True)
    result = power_sweep.read_point(21.0, "ngspice: doAnalyses: TRAN:  Timestep too small", text, "")
    assert result["status"] == "stopped at 4.1 ns (xdut.xtx.g3)"
    assert power_sweep.cell(result, "junction_margin_v", "{:.3f}") == ""


def test_missing_or_garbled_figures_fail():
    garbled = POST.replace("pout_dbm = 14.7431", "pout_dbm = 14.7.431")
    result = power_sweep.read_point(15.4, "il_db=0.6569", run_log({"tx_n1_b1": 0.1}), garbled)
    assert result["status"] == "no pout_dbm"
    result = power_sweep.read_point(15.4, "il_db=0.6569", "", POST)
    assert result["status"].startswith("no ")
    result = power_sweep.read_point(15.4, "", run_log({"tx_n1_b1": 0.1}), POST)
    assert result["status"].startswith("failed")


def test_variant_deck_changes_power_and_prints_junctions():
    deck = power_sweep.deck_for(18.25, False)
    assert ".param pavail=18.25\n" in deck
    assert ".param pavail=15.4\n" not in deck
    assert deck.count("echo \"junction_{$stack}") == 1
    half = power_sweep.deck_for(18.25, True)
    assert "tran 2p 120n 115.5n 2p" in half
    assert power_sweep.bench_name(18.25, True) == "tx_h1825"
