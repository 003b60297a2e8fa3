#!/usr/bin/env python3
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/load_pull")
LIMITS = Path("signoff/antsw.limits.toml")
CELLS = ("tx_stack", "rx_stack", "shunt_stack", "driver", "lowbias", "line_filters")
CONFIG = f"""include = "signoff/antsw.toml"

[[bench]]
name = "load_pull"
command = "python3 benches/model.py load-pull"
cell = {json.dumps(list(CELLS))}
"""

STRESS10_PHASES = tuple(range(0, 360, 45))
STRESS10_FIGURES = ("pout_dbm", "vds_v", "vgate_v", "junction_margin_v")
POINT_FIGURES = ("vswr", "degrees", "delivered_dbm", "hd3_dbc", "peak_ant_v", "vds_v", "vgate_v",
                 "junction_margin_v")
SUMMARY = re.compile(r"^stress10 (\S+) ((?:\w+=\S+ ?)+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
ROW = re.compile(r"^row (\w+), (met|missed): ")
NETLIST_SOURCE = re.compile(r"^\* (\w+), (.+)$", re.M)

# Model figure, stress10 figure, column, words, unit, unit of the difference, places
COMPARED = (("delivered_dbm", "pout_dbm", "Delivered", "delivered power", "dBm", "dB", 2),
            ("vds_v", "vds_v", "Peak V_DS", "peak V_DS", "V", "V", 3),
            ("vgate_v", "vgate_v", "Peak gate", "peak gate to drain or source", "V", "V", 3),
            ("junction_margin_v", "junction_margin_v", "Junction margin", "least junction reverse bias",
             "V", "V", 3))


class LoadPullError(Exception):
    pass


# CORNERS AND NETLISTS

def corner_supplies(path):
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoadPullError(f"cannot read the corners of {path}: {error}")
    supplies = {corner.get("name"): corner.get("vdd") for corner in limits.get("corner", [])}
    if not supplies or None in supplies or None in supplies.values():
        raise LoadPullError(f"{path} has no corners with a name and a vdd")
    return supplies


def netlist_sources(texts, cells):
    sources = {}
    for text in texts:
        for name, source in NETLIST_SOURCE.findall(text):
            if name in cells and sources.setdefault(name, source) != source:
                raise LoadPullError(f"{name} comes from {sources[name]} and from {source}")
    missing = [name for name in cells if name not in sources]
    if missing:
        raise LoadPullError(f"no netlist source for {', '.join(missing)}")
    return {name: sources[name] for name in cells}


def spoken_sources(sources):
    groups = {}
    for name, source in sources.items():
        groups.setdefault(source, []).append(name)
    parts = [f"of {spoken_list(names)} as {source}" for source, names in groups.items()]
    return "the netlists " + spoken_list(parts)


def spoken_list(words):
    if len(words) == 1:
        return words[0]
    return ", ".join(words[:-1]) + " and " + words[-1]


# MODEL RUNS
# One signoff run a corner; each empties its folder, so its record is copied out.

def model_command(corner):
    return ["signoff", "sim", str(FOLDER / "load_pull.toml"), "load_pull", "--corner", corner]


def run_corner(corner):
    command = model_command(corner)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / FOLDER / f"{corner}.log").write_text(result.stdout + result.stderr)
    run = ROOT / "build/signoff/load_pull.sim.load_pull"
    record = run / "spec/load_pull" / corner / "load_pull.json"
    if result.returncode != 0 or not record.is_file():
        raise LoadPullError(f"load-pull at {corner} failed, see {FOLDER / (corner + '.log')}")
    shutil.copy(record, ROOT / FOLDER / f"{corner}.json")
    summary = json.loads(record.read_text())
    summary["command"] = " ".join(command)
    netlists = sorted(run.glob("netlists/*.spice"))
    summary["netlists"] = netlist_sources([path.read_text() for path in netlists], CELLS)
    return summary


# TRANSISTOR RUNS
# stress10 at the corner's own supply, one run a phase, two at a time

def stress10_command(corner, vdd):
    phases = ",".join(str(phase) for phase in STRESS10_PHASES)
    return ["signoff", "sim", "signoff/antsw.toml", "stress10", "--corner", corner,
            "--at", f"vdd={vdd:g}", "--at", f"phase={phases}", "-j", "2",
            "--out", str(FOLDER / f"stress10_{corner}")]


def parse_stress10(text, corner, vdd):
    """Figures of each phase from the summary lines that signoff sim prints."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith("stress10 "):
            continue
        match = SUMMARY.match(line)
        if not match:
            raise LoadPullError(f"cannot read the stress10 line {line!r}")
        if match.group(1) != corner:
            raise LoadPullError(f"stress10 line at {match.group(1)}, expected {corner}: {line!r}")
        parameters = dict(FIGURE.match(word).groups() for word in match.group(2).split())
        figures = {}
        for part in match.group(3).split(", "):
            figure = FIGURE.match(part.strip())
            if not figure:
                raise LoadPullError(f"cannot read {part!r} in the stress10 line {line!r}")
            try:
                value = float(figure.group(2))
            except ValueError:
                raise LoadPullError(f"{figure.group(1)} is not a number in the stress10 line {line!r}")
            if not math.isfinite(value):
                raise LoadPullError(f"{figure.group(1)} is {value} in the stress10 line {line!r}")
            figures[figure.group(1)] = value
        try:
            phase = float(parameters["phase"])
            supply = float(parameters["vdd"])
        except (KeyError, ValueError):
            raise LoadPullError(f"stress10 line without a phase and a vdd: {line!r}")
        if abs(supply - vdd) > 1e-9:
            raise LoadPullError(f"stress10 line at vdd={supply:g}, expected {vdd:g}: {line!r}")
        degrees = round(phase)
        if abs(phase - degrees) > 1e-9 or degrees not in STRESS10_PHASES:
            raise LoadPullError(f"stress10 line at phase {phase:g}, which is not one of the phases run")
        if degrees in runs:
            raise LoadPullError(f"two stress10 lines at phase {degrees}")
        missing = [name for name in STRESS10_FIGURES if name not in figures]
        if missing:
            raise LoadPullError(f"stress10 at phase {degrees} printed no {', '.join(missing)}")
        runs[degrees] = figures
    missing = [str(phase) for phase in STRESS10_PHASES if phase not in runs]
    if missing:
        raise LoadPullError(f"stress10 at {corner} has no line for phase {', '.join(missing)}")
    return runs


def missed_rows(text):
    """Rows that signoff sim reports missed; any line it should not print is an error."""
    missed = []
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            if row.group(2) == "missed" and row.group(1) not in missed:
                missed.append(row.group(1))
        elif line.strip() and not line.startswith(("stress10 ", "Not a sign-off.")):
            raise LoadPullError(f"unexpected line from signoff sim: {line!r}")
    return missed


def run_stress10(corner, vdd):
    command = stress10_command(corner, vdd)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = FOLDER / f"stress10_{corner}.log"
    output = result.stdout + "\n" + result.stderr
    (ROOT / log).write_text(output)

    # A missed row also ends signoff sim with exit 1, and its figures are still wanted
    try:
        missed = missed_rows(output)
    except LoadPullError as error:
        raise LoadPullError(f"stress10 at {corner}: {error}, see {log}")
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        raise LoadPullError(f"stress10 at {corner} failed (exit {result.returncode}), see {log}")
    phases = parse_stress10(output, corner, vdd)
    cells = sorted((ROOT / FOLDER / f"stress10_{corner}/spec/stress10").glob("*/cells.spice"))
    if len(cells) != len(STRESS10_PHASES):
        raise LoadPullError(f"stress10 at {corner} left {len(cells)} cell netlists for "
                            f"{len(STRESS10_PHASES)} runs, see {log}")
    transistors = {"command": " ".join(command), "phases": phases, "missed": missed,
                   "netlists": netlist_sources([path.read_text() for path in cells], CELLS)}
    (ROOT / FOLDER / f"stress10_{corner}.json").write_text(json.dumps(transistors, indent=1))
    return transistors


# RECORD

def is_figure(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def fmt(value, places, sign=""):
    if not is_figure(value):
        raise LoadPullError(f"{value!r} is not a figure")
    return f"{round(value, places) + 0.0:{sign}.{places}f}"


def corner_section(summary, transistors):
    points = summary["points"]
    for key in ("corner", "vdd", "avail_dbm", "v_limit_v", "p_limit_dbm", "command", "netlists"):
        if key not in summary:
            raise LoadPullError(f"load-pull record has no {key}")
    lines = [f"## {summary['corner']}, {summary['vdd']:g} V", "",
             f"The model figures come from `{summary['command']}`. The model takes its parameters from "
             f"block runs on {spoken_sources(summary['netlists'])}.", "",
             f"The power limit is {summary['v_limit_v']:.3f} V peak at ANT, which is "
             f"{summary['p_limit_dbm']:.2f} dBm into a matched load.", "",
             "| VSWR | Phase (deg) | Delivered (dBm) | HD3 (dBc) | Peak ANT (V) | Peak V_DS (V) "
             "| Peak gate (V) | Junction margin (V) | Failures |",
             "|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        for key in POINT_FIGURES:
            if not is_figure(point.get(key)):
                raise LoadPullError(f"model at {summary['corner']}, VSWR {point.get('vswr')}, "
                                    f"{point.get('degrees')} degrees: {key} is {point.get(key)!r}")
        failures = ", ".join(point["failures"]) if point["failures"] else "none"
        lines.append(f"| {point['vswr']:g} | {point['degrees']} | {fmt(point['delivered_dbm'], 2)} "
                     f"| {fmt(point['hd3_dbc'], 1)} | {fmt(point['peak_ant_v'], 3)} | {fmt(point['vds_v'], 3)} "
                     f"| {fmt(point['vgate_v'], 3)} | {fmt(point['junction_margin_v'], 3)} | {failures} |")
    failed = [point for point in points if point["failures"]]
    lines += ["", f"{len(failed)} of {len(points)} points fail." if failed else
              f"None of the {len(points)} points fails.", ""]
    return lines + comparison_section(summary, transistors)


# VSWR 10 BESIDE THE TRANSISTORS

def comparison_rows(summary, transistors):
    """Model and stress10 figures of each phase, with model less transistors."""
    vswr10 = {point["degrees"]: point for point in summary["points"] if point["vswr"] == 10.0}
    rows = []
    for phase in STRESS10_PHASES:
        if phase not in vswr10:
            raise LoadPullError(f"load-pull record at {summary['corner']} has no VSWR 10 point at {phase} degrees")
        if phase not in transistors["phases"]:
            raise LoadPullError(f"stress10 at {summary['corner']} has no run at {phase} degrees")
        row = {"phase": phase}
        for model_key, transistor_key, *_ in COMPARED:
            model = vswr10[phase].get(model_key)
            transistor = transistors["phases"][phase].get(transistor_key)
            for value, source in ((model, "model"), (transistor, "stress10")):
                if not is_figure(value):
                    raise LoadPullError(f"{source} at {summary['corner']}, {phase} degrees: "
                                        f"{model_key if source == 'model' else transistor_key} is {value!r}")
            row[model_key] = (model, transistor, model - transistor)
        rows.append(row)
    return rows


def largest_differences(rows):
    parts = []
    for key, _, _, words, _, unit, places in COMPARED:
        row = max(rows, key=lambda row: abs(row[key][2]))
        parts.append(f"{fmt(row[key][2], places, '+')} {unit} in {words} at {row['phase']} degrees")
    return f"The largest differences, model less transistors, are {spoken_list(parts)}."


def understated(rows):
    counts = [sum(1 for row in rows if row["vds_v"][2] < 0),
              sum(1 for row in rows if row["vgate_v"][2] < 0),
              sum(1 for row in rows if row["junction_margin_v"][2] > 0)]
    return (f"The model puts peak V_DS below the transistors' at {counts[0]} of {len(rows)} phases, "
            f"the gate peak below at {counts[1]} and the junction reverse bias above at {counts[2]}.")


def forward_junctions(rows, missed):
    forward = [row for row in rows if row["junction_margin_v"][1] < 0]
    sentences = []
    if forward:
        phases = spoken_list([str(row["phase"]) for row in forward])
        model = spoken_list([fmt(row["junction_margin_v"][0], 3) for row in forward])
        least = min(row["junction_margin_v"][1] for row in forward)
        sentences.append(f"In the transistor runs a junction loses its reverse bias at {phases} degrees "
                         f"(down to {fmt(least, 3)} V), where the model gives {model} V.")
    if missed:
        sentences.append(f"The stress10 runs report the row{'s' if len(missed) > 1 else ''} "
                         f"{spoken_list(missed)} as missed.")
    return " ".join(sentences)


def comparison_section(summary, transistors):
    for key in ("command", "phases", "missed", "netlists"):
        if key not in transistors:
            raise LoadPullError(f"stress10 record at {summary['corner']} has no {key}")
    rows = comparison_rows(summary, transistors)
    header = ["Phase (deg)"]
    for _, _, column, _, unit, difference_unit, _ in COMPARED:
        header += [f"{column}, model ({unit})", f"Transistors ({unit})", f"Difference ({difference_unit})"]
    lines = ["### VSWR 10, model against transistors", "",
             f"The transistor figures come from `{transistors['command']}`, which runs benches/stress10.sp "
             f"on {spoken_sources(transistors['netlists'])}.", "",
             "| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    for row in rows:
        cells = [str(row["phase"])]
        for key, *_, places in COMPARED:
            model, transistor, difference = row[key]
            cells += [fmt(model, places), fmt(transistor, places), fmt(difference, places, "+")]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"{largest_differences(rows)} {understated(rows)}", ""]
    caveat = forward_junctions(rows, transistors["missed"])
    if caveat:
        lines += [caveat, ""]
    return lines


def record_text(summaries, transistors):
    lines = ["# Load-pull on the model", "",
             "Generated by benches/load_pull.py (`make load-pull`) from the model and stress10 runs that it "
             "makes at each corner; do not edit.", "",
             "We drive TX from 50 Ohm with 15.4 dBm available and put the ANT load at VSWR 3, 5 and 10, "
             "every 15 degrees of phase. The model gives the delivered power and the third harmonic of the "
             "ANT voltage, and its carrier network gives the peak voltages of every device and the least "
             "reverse bias of every junction at the same drive.", "",
             "A point fails when the ANT peak reaches the power limit (the first junction of any stack at "
             "zero bias in TX mode), when HD3 exceeds -40 dBc, when a drain-source peak exceeds 1.4 V, when a "
             "gate to drain or source peak exceeds 2.6 V, or when a junction loses its reverse bias. "
             "The device voltages and junction margins are linear estimates, the DC level plus the carrier swing "
             "with no harmonics, and the transistor stress bench stays the reference for the stress rows. "
             "The stress limits of the specification hold at 1.98 V, while these runs are at the corner's supply.", "",
             "At VSWR 10 the model is set beside the transistor stress bench (benches/stress10.sp) at eight "
             "phases from 0 to 315 degrees, at the same corner and supply. Both give the load as its "
             "reflection at ANT referred to 50 Ohm, with the matching inductor from ANT to ground in place, "
             "and both count the phase the same way (an inductive load from 0 to 180 degrees), so the phases "
             "are compared without conversion. Delivered power is the carrier power into the load in both. "
             "The transistor peaks and junction biases are read from the full waveforms, harmonics included.", ""]
    for summary in summaries:
        if summary.get("corner") not in transistors:
            raise LoadPullError(f"no stress10 runs at {summary.get('corner')}")
        lines += corner_section(summary, transistors[summary["corner"]])
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Load-pull on the model, with stress10 beside it at VSWR 10.")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow"])
    parser.add_argument("--out", default="doc/load_pull.md")
    args = parser.parse_args(argv)
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / FOLDER / "load_pull.toml").write_text(CONFIG)
    try:
        supplies = corner_supplies(ROOT / LIMITS)
        unknown = [corner for corner in args.corners if corner not in supplies]
        if unknown:
            raise LoadPullError(f"{LIMITS} has no corner {', '.join(unknown)}")
        summaries = []
        transistors = {}
        for corner in args.corners:
            summary = run_corner(corner)
            if not is_figure(summary.get("vdd")) or abs(summary["vdd"] - supplies[corner]) > 1e-9:
                raise LoadPullError(f"the model ran {corner} at {summary.get('vdd')} V, "
                                    f"{LIMITS} gives {supplies[corner]:g} V")
            summaries.append(summary)
            transistors[corner] = run_stress10(corner, supplies[corner])
        text = record_text(summaries, transistors)
    except (LoadPullError, KeyError, ValueError, OSError) as error:
        print(f"load_pull: error: {error}", file=sys.stderr)
        return 1
    (ROOT / args.out).write_text(text)
    print(f"load_pull: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
