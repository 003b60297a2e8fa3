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

def jittered_time(periods, seed=7, points=100):
    rng = np.random.default_rng(seed)
    nominal = PERIOD / points
    steps = nominal * rng.uniform(0.3, 1.0, size=int(periods * points / 0.3) + 10)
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

    assert list(figures) == ["il_db", "pout_dbm", "hd3_dbc", "hd2_dbm", "hd3_dbm",
                             "harmonic_dbm", "iso_db"]
    assert figures["pout_dbm"] == pytest.approx(dbm(1.5), abs=0.05)
    assert figures["hd2_dbm"] == pytest.approx(dbm(1.5) - 30.0, abs=0.05)
    assert figures["hd3_dbm"] == pytest.approx(dbm(1.5) - 45.0, abs=0.05)
    assert figures["harmonic_dbm"] == figures["hd2_dbm"]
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


def reactive_load_record(path, amplitude, resistance, inductance, harmonics=()):
    """ANT voltage across a series R and L carrying a current with harmonics.

    The record has about 600 points a period, as the stress benches' 2 ps
    steps give: a reactance many times the resistance makes the real part of
    V I* sensitive to the resampling of coarser records.
    """
    time = jittered_time(8, points=400)
    omega = 2 * np.pi * F0
    current = np.zeros_like(time)
    voltage = np.zeros_like(time)
    for order, dbc, phase in [(1, 0.0, 0.4)] + list(harmonics):
        peak = amplitude * 10 ** (dbc / 20)
        angle = order * omega * time + phase
        current += peak * np.sin(angle)
        voltage += peak * (resistance * np.sin(angle)
                           + order * omega * inductance * np.cos(angle))
    return write_record(path, time, {"v(ant)": voltage, "i(vload)": current})


def test_reactive_load_counts_its_resistance_alone(tmp_path):
    """Into 5 Ohm plus 40 Ohm of reactance, the delivered power is I^2 R / 2."""
    path = reactive_load_record(tmp_path / "load.txt", 0.2, 5.0, 40.0 / (2 * np.pi * F0),
                                [(2, -40, 1.0), (3, -50, 2.0)])
    figures = dict(rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)",
                                     current="i(vload)"))
    watts = 0.2 ** 2 * 5.0 / 2
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(watts / 1e-3), abs=0.05)
    assert figures["hd2_dbm"] == pytest.approx(figures["pout_dbm"] - 40.0, abs=0.05)
    assert figures["hd3_dbm"] == pytest.approx(figures["pout_dbm"] - 50.0, abs=0.05)
    # the voltage alone, read as 50 Ohm, would be far off
    plain = dict(rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)"))
    assert abs(plain["pout_dbm"] - figures["pout_dbm"]) > 3.0


def test_current_flowing_out_fails(tmp_path):
    path = reactive_load_record(tmp_path / "load.txt", 0.2, 5.0, 1e-9)
    text = path.read_text().replace("i(vload)", "i(vsrc)  ")
    names, data = rfmeasure.load_record(str(path))
    lines = [text.splitlines()[0]]
    for row in data:
        row = row.copy()
        row[2] = -row[2]
        lines.append(" " + "  ".join(f"{value:.8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rfmeasure.MeasureError, match="delivered power"):
        rfmeasure.measure(str(path), F0, AVAIL_DBM, out="v(ant)", current="i(vsrc)")


def test_several_records_give_the_worst_harmonic(tmp_path):
    first = reactive_load_record(tmp_path / "stress_0.txt", 0.2, 5.0, 1e-9,
                                 [(2, -40, 1.0), (3, -60, 0.3)])
    second = reactive_load_record(tmp_path / "stress_90.txt", 0.2, 5.0, 1e-9,
                                  [(2, -60, 0.2), (3, -35, 1.0)])
    figures = dict(rfmeasure.measure_records([str(first), str(second)], F0, AVAIL_DBM,
                                             out="v(ant)", current="i(vload)"))
    assert figures["harmonic_dbm"] == figures["stress_90_hd3_dbm"]
    assert figures["stress_0_harmonic_dbm"] == figures["stress_0_hd2_dbm"]
    assert figures["harmonic_dbm"] > figures["stress_0_harmonic_dbm"]
    assert list(figures)[-1] == "harmonic_dbm"


def test_several_records_need_their_own_names(tmp_path):
    path = reactive_load_record(tmp_path / "a.txt", 0.2, 5.0, 1e-9)
    with pytest.raises(rfmeasure.MeasureError, match="share"):
        rfmeasure.measure_records([str(path), str(path)], F0, AVAIL_DBM, out="v(ant)")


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
    assert list(figures) == ["tx_il_db", "tx_pout_dbm", "tx_hd3_dbc", "tx_hd2_dbm",
                             "tx_hd3_dbm", "tx_harmonic_dbm", "tx_iso_db"]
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
