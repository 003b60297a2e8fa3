#!/usr/bin/env python3
import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STYLE = {"tt": "-", "slow": "--", "fast": ":"}
SIZE = (6.0, 3.6)
DPI = 80


class RecordError(Exception):
    pass


# RECORDS

def read_columns(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: one header line, then numbers."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not names or not rows or any(len(row) != len(names) for row in rows):
        raise RecordError(f"{path}: not a wrdata record with one header line")
    data = np.array(rows, dtype=float)
    return {name: data[:, column] for column, name in enumerate(names)}


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RecordError(f"{path}: empty")
    return rows


# FREQUENCY

def plot_frequency(run, out):
    figure, (loss, isolation) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        folder = Path(run) / "spec" / "match" / corner
        tx = read_columns(folder / "freq_tx.txt")
        rx = read_columns(folder / "freq_rx.txt")
        loss.plot(tx["frequency"] / 1e9, tx["tx_loss_db"], "C0" + STYLE[corner],
                  label=f"TX {corner}")
        loss.plot(rx["frequency"] / 1e9, rx["rx_loss_db"], "C1" + STYLE[corner],
                  label=f"RX {corner}")
        isolation.plot(tx["frequency"] / 1e9, tx["tx_iso_db"], "C2" + STYLE[corner],
                       label=corner)
    loss.set_xlabel("frequency (GHz)")
    loss.set_ylabel("insertion loss (dB)")
    loss.legend(fontsize=6, ncol=2)
    loss.grid(alpha=0.3)
    isolation.set_xlabel("frequency (GHz)")
    isolation.set_ylabel("TX-to-RX isolation, TX mode (dB)")
    isolation.legend(fontsize=6)
    isolation.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# MODE CHANGE

def plot_mode_change(run, out):
    record = read_columns(Path(run) / "spec" / "chip" / "tt" / "chip_mode.txt")
    time = record["time"] * 1e6
    window = (time > 73.0) & (time < 88.5)
    supply = record["v(ready)"].max()
    figure, (logic, nodes) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [4, 3]})
    lines = ("sleep", "tx_en", "rx_en", "low_en", "tx_gate", "rx_gate", "sh_gate", "ready")
    for offset, name in enumerate(lines):
        level = len(lines) - 1 - offset
        logic.plot(time[window], record[f"v({name})"][window] / supply * 0.8 + level,
                   linewidth=1)
    logic.set_yticks([len(lines) - 1 - k + 0.4 for k in range(len(lines))], lines, fontsize=7)
    logic.grid(alpha=0.3)
    for name, label in (("xdut.xtx.g1", "TX gate g1"), ("xdut.xtx.n1", "TX node n1"),
                        ("xdut.xrx.n1", "RX node n1"), ("xdut.xsh.g1", "shunt gate g1"),
                        ("xdut.xsh.n1", "shunt node n1"), ("xdut.bias_low", "low bias line")):
        nodes.plot(time[window], record[f"v({name})"][window], label=label, linewidth=1)
    nodes.set_xlabel("time (us); RX to sleep at 75 us, wake into TX at 82 us, PA burst on ready")
    nodes.set_ylabel("V")
    nodes.legend(fontsize=6, ncol=3)
    nodes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# POWER

def sweep_points(path, corner):
    """(available, delivered, HD3) of the runs that finished, from the power sweep's record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    points, inside = [], False
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            inside = line[3:].strip() == corner
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if inside and len(cells) == 9 and cells[-1] == "ok":
            try:
                points.append((float(cells[0]), float(cells[1]), float(cells[4])))
            except ValueError:
                raise RecordError(f"{path}: cannot read '{line}'") from None
    if len(points) < 2:
        raise RecordError(f"{path}: fewer than two finished runs at {corner}")
    return points


def plot_power(run, sweep, out):
    figure, (power, harmonic) = plt.subplots(1, 2, figsize=SIZE)
    for corner in ("tt", "slow"):
        model = read_csv(Path(run) / "spec" / "comp" / corner / "comp_sweep.csv")
        avail = np.array([float(row["avail_dbm"]) for row in model])
        power.plot(avail, [float(row["pout_dbm"]) for row in model], "C0" + STYLE[corner],
                   label=f"model {corner}")
        harmonic.plot(avail, [float(row["hd3_dbc"]) for row in model], "C0" + STYLE[corner],
                      label=f"model {corner}")
        transistor = sweep_points(sweep, corner)
        avail = [row[0] for row in transistor]
        power.plot(avail, [row[1] for row in transistor], "C3o", markersize=2,
                   label=f"transistors {corner}" if corner == "tt" else None)
        harmonic.plot(avail, [row[2] for row in transistor], "C3" + STYLE[corner],
                      marker="o", markersize=2, label=f"transistors {corner}")
    power.set_xlim(10, 30)
    power.set_ylim(8, 30)
    power.set_xlabel("available power at TX (dBm)")
    power.set_ylabel("delivered to ANT (dBm)")
    power.legend(fontsize=6)
    power.grid(alpha=0.3)
    harmonic.set_xlim(10, 30)
    harmonic.set_ylim(-90, -30)
    harmonic.set_xlabel("available power at TX (dBm)")
    harmonic.set_ylabel("HD3 at ANT (dBc)")
    harmonic.legend(fontsize=6)
    harmonic.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# LOAD-PULL

def plot_load_pull(folder, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ("tt", "slow"):
        path = Path(folder) / f"{corner}.json"
        if not path.is_file():
            raise RecordError(f"{path}: no such record")
        points = json.loads(path.read_text())["points"]
        for vswr, colour in ((3.0, "C0"), (5.0, "C1"), (10.0, "C3")):
            chosen = [point for point in points if point["vswr"] == vswr]
            if not chosen:
                raise RecordError(f"{path}: no points at VSWR {vswr:g}")
            axes.plot([point["degrees"] for point in chosen], [point["hd3_dbc"] for point in chosen],
                      colour + STYLE[corner], marker=".", label=f"VSWR {vswr:g}, {corner}")
    axes.set_xlabel("load phase at ANT (deg)")
    axes.set_ylabel("HD3 at ANT (dBc)")
    axes.set_xticks(range(0, 361, 45))
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a run's records.")
    parser.add_argument("--run", default="build/signoff/antsw",
                        help="folder of a signoff run of signoff/antsw.toml")
    parser.add_argument("--sweep", default="doc/power_sweep.md",
                        help="record of the transistor power sweep")
    parser.add_argument("--load-pull", default="build/load_pull",
                        help="folder of the model load-pull records")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    out = Path(args.out)
    plots = [
        (plot_frequency, [args.run], out / "loss_freq.png"),
        (plot_mode_change, [args.run], out / "mode_change.png"),
        (plot_power, [args.run, args.sweep], out / "power.png"),
        (plot_load_pull, [args.load_pull], out / "load_pull.png"),
    ]
    try:
        for plot, sources, target in plots:
            plot(*sources, target)
            print(f"plots: wrote {target}")
    except RecordError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
