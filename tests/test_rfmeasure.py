import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "rfmeasure.py"
spec = importlib.util.spec_from_file_location("rfmeasure", SCRIPT)
rfmeasure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rfmeasure)

F0 = 900e6
PERIOD = 1.0 / F0
AVAIL_DBM = 15.4
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# SIGNAL HELPERS

def jittered_time(periods, seed=7):
    rng = np.random.default_rng(seed)
    nominal = PERIOD / 100
    steps = nominal * rng.uniform(0.3, 1.0, size=int(periods * 100 / 0.3) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods * PERIOD]


def tone(time, amplitude, harmonics=(), offset=0.0):
    """harmonics: (order, dBc, phase) triples on top of the fundamental."""
    omega = 2 * np.pi * F0
    wave = offset + amplitude * np.sin(omega * time + 0.4)
    for order, dbc, phase in harmonics:
        wave += amplitude * 10 ** (dbc / 20) * np.sin(order * omega * time + phase)
    return wave


def write_record(path, time, columns):
    names = ["time"] + list(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row, instant in enumerate(time):
        values = [instant] + [columns[name][row] for name in columns]
        lines.append(" " + "  ".join(f"{value:.8e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def dbm(amplitude, load_ohm=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def settling_record(path, out_harmonics, periods=10):
    """ANT and RX tones whose first half is at half amplitude, as if settling."""
    time = jittered_time(periods)
    envelope = np.where(time < periods * PERIOD / 2, 0.5, 1.0)
    columns = {
        "v(ant)": envelope * tone(time, 1.5, out_harmonics, offset=0.2),
        "v(rx)": envelope * tone(time, 0.05, [(3, -20, 1.0)]),
    }
    return write_record(path, time, columns)


# KNOWN ANSWERS

def test_known_tone(tmp_path):
    path = settling_record(tmp_path / "tone.txt", [(2, -30, 1.1), (3, -45, -0.7)])
    figures = dict(rfmeasure.measure(str(path), F0, AVAIL_DBM,
                                     out="v(ant)", iso="v(rx)"))

    assert list(figures) == ["il_db", "pout_dbm", "hd3_dbc", "iso_db"]
    assert figures["pout_dbm"] == pytest.approx(dbm(1.5), abs=0.05)
    assert figures["il_db"] == pytest.approx(AVAIL_DBM - dbm(1.5), abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["iso_db"] == pytest.approx(AVAIL_DBM - dbm(0.05), abs=0.05)


@pytest.mark.parametrize("second, third", [(-30.0, -50.0), (-50.0, -30.0)])
def test_hd3_is_third_not_largest(tmp_path, second, third):
    harmonics = [(2, second, 0.5), (3, third, 2.0)]
    path = settling_record(tmp_path / "unequal.txt", harmonics)
    figures = dict(rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)"))
    assert figures["hd3_dbc"] == pytest.approx(third, abs=0.05)


def test_load_and_periods(tmp_path):
    path = settling_record(tmp_path / "tone.txt", [(3, -45, 0.0)])
    figures = dict(rfmeasure.measure(str(path), F0, AVAIL_DBM, load_ohm=25.0,
                                     periods=2, out="v(ant)", prefix="tx_",
                                     loss_only=True))
    assert list(figures) == ["tx_il_db"]
    assert figures["tx_il_db"] == pytest.approx(AVAIL_DBM - dbm(1.5, 25.0), abs=0.05)


def test_window_inside_record(tmp_path):
    """Two tones in turn; each window end picks its own, in either order."""
    time = jittered_time(20)
    first_half = time < 10 * PERIOD
    wave = np.where(first_half, tone(time, 1.0), tone(time, 0.25))
    path = write_record(tmp_path / "windows.txt", time, {"v(ant)": wave})
    for end, amplitude in ((10 * PERIOD, 1.0), (time[-1], 0.25),
                           (9 * PERIOD, 1.0)):
        figures = dict(rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)",
                                         loss_only=True, end=end))
        assert figures["il_db"] == pytest.approx(AVAIL_DBM - dbm(amplitude), abs=0.05)


def test_window_outside_record_fails(tmp_path):
    path = settling_record(tmp_path / "tone.txt", [])
    with pytest.raises(rfmeasure.MeasureError):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)", end=1.0)
    with pytest.raises(rfmeasure.MeasureError):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)", end=2 * PERIOD)


# COMMAND LINE

def run_cli(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, env=environment,
                          cwd=SCRIPT.parents[1], timeout=120)


def test_cli_prints_figures(tmp_path):
    settling_record(tmp_path / "tran.txt", [(2, -30, 1.1), (3, -45, -0.7)])
    result = run_cli(tmp_path, "tran.txt", "--f0", "900e6", "--avail-dbm", "15.4",
                     "--out", "v(ant)", "--iso", "v(rx)", "--prefix", "tx_")
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines)
    figures = {FIGURE.match(line)[1]: float(FIGURE.match(line)[2]) for line in lines}
    assert list(figures) == ["tx_il_db", "tx_pout_dbm", "tx_hd3_dbc", "tx_iso_db"]
    assert figures["tx_hd3_dbc"] == pytest.approx(-45.0, abs=0.05)


def test_cli_missing_column_fails(tmp_path):
    settling_record(tmp_path / "tran.txt", [(3, -45, 0.0)])
    result = run_cli(tmp_path, "tran.txt", "--f0", "900e6", "--avail-dbm", "15.4",
                     "--out", "v(ant)", "--iso", "v(lna)")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "v(lna)" in result.stderr


def test_cli_missing_file_fails(tmp_path):
    result = run_cli(tmp_path, "absent.txt", "--f0", "900e6", "--avail-dbm", "15.4",
                     "--out", "v(ant)")
    assert result.returncode != 0
    assert result.stdout == ""


# BAD INPUT

def good_lines(tmp_path):
    path = settling_record(tmp_path / "good.txt", [(3, -45, 0.0)])
    return path.read_text().splitlines()


def corrupt(tmp_path, lines):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def truncated_last(lines):
    return lines[:-1] + [lines[-1].rstrip()[:-6]]


def missing_field(lines):
    return lines[:-1] + ["  ".join(lines[-1].split()[:2])]


def garbled_middle(lines):
    fields = lines[400].split()
    fields[1] = "1.2e-0x"
    return lines[:400] + ["  ".join(fields)] + lines[401:]


def not_a_number(lines):
    fields = lines[-5].split()
    fields[2] = "nan"
    return lines[:-5] + ["  ".join(fields)] + lines[-4:]


def numeric_header(lines):
    return lines[1:]


def repeated_time(lines):
    return lines[:300] + [lines[299]] + lines[300:]


def repeated_names(lines):
    return [" time v(ant) time v(rx)"] + lines[1:]


def blank_line(lines):
    return lines[:200] + [""] + lines[200:]


@pytest.mark.parametrize("damage", [truncated_last, missing_field, garbled_middle, not_a_number,
                                    numeric_header, repeated_time, repeated_names,
                                    blank_line])
def test_damaged_record_fails(tmp_path, damage):
    path = corrupt(tmp_path, damage(good_lines(tmp_path)))
    with pytest.raises(rfmeasure.MeasureError):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)", iso="v(rx)")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(rfmeasure.MeasureError):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)")


def test_header_only_fails(tmp_path):
    path = corrupt(tmp_path, good_lines(tmp_path)[:1])
    with pytest.raises(rfmeasure.MeasureError):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)")


def test_short_record_fails(tmp_path):
    time = jittered_time(3.9)
    path = write_record(tmp_path / "short.txt", time, {"v(ant)": tone(time, 1.5)})
    rfmeasure.measure(str(path), F0, AVAIL_DBM, periods=3, out="v(ant)")
    with pytest.raises(rfmeasure.MeasureError, match="periods"):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, periods=4, out="v(ant)")


def test_coarse_step_fails(tmp_path):
    time = np.arange(0.0, 8 * PERIOD, PERIOD / 20)
    path = write_record(tmp_path / "coarse.txt", time, {"v(ant)": tone(time, 1.5)})
    with pytest.raises(rfmeasure.MeasureError, match="step"):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)")


def test_zero_fundamental_fails(tmp_path):
    time = jittered_time(6)
    columns = {"v(ant)": tone(time, 1.5), "v(rx)": np.zeros_like(time)}
    path = write_record(tmp_path / "dead.txt", time, columns)
    with pytest.raises(rfmeasure.MeasureError, match="fundamental"):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)", iso="v(rx)")
