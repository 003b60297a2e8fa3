#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from convergence import VariantError, half_step, replace  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/power_sweep")
RECORD = Path("doc/power_sweep.md")
COMMAND = "make power-sweep"
BENCH_PAVAIL = 15.4

PAVAIL = re.compile(r"^\.param pavail=15\.4$", re.M)
LEAST = re.compile(r"^(    let least = vecmin\(\$cathodes\[\$junction\] - \$anodes\[\$junction\]\)\n)", re.M)
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
JUNCTION = re.compile(r"^junction_(tx|rx|sh)_[a-z0-9]+_[a-z0-9]+$")
STOPPED = re.compile(r"Timestep too small; time = (\S+),.*trouble with node \"([^\"]+)\"")
FIGURES = ["il_db", "pout_dbm", "hd3_dbc", "junction_margin_v", "off_margin_v", "on_forward_v"]

GROWTH_DB = 0.1        # loss growth against the 14 dBm point
DEEP_FORWARD_V = -0.1  # junction margin also reported at 0.1 V forward
START_DBM = 14.0       # delivered power of the first point
GRID_DB = 0.5
FINE_DB = 0.1
MAX_POINTS = 21        # grid points at each corner, up to about 24 dBm delivered
STOPS_TO_END = 2       # consecutive stopped runs that end the grid


class SweepError(Exception):
    pass


# VARIANTS
# Each point is the tx deck with its available power changed and every
# junction's least reverse bias printed, so the record can name the junction
# that sets the limit. The post measures against the point's own power.


def deck_for(pavail, half):
    deck = (ROOT / "benches/tx.sp").read_text()
    deck = replace(PAVAIL, f".param pavail={pavail:.2f}", deck)
    name = '"junction_{$stack}_{$cathodes[$junction]}_{$anodes[$junction]} = $&least"'
    deck = replace(LEAST, r"\1" + f"    echo {name}\n", deck)
    if half:
        deck = half_step(deck)
    return deck


def bench_name(pavail, half):
    return f"tx_{'h' if half else 'p'}{round(pavail * 100):04d}"


def post_for(pavail):
    return (f"python3 benches/rfmeasure.py tx.txt --f0 900e6 --avail-dbm {pavail:.2f} "
            "--out 'v(ant)' --iso 'v(rx)'")


class Sweep:
    def __init__(self, jobs):
        self.jobs = jobs
        self.benches = {}
        self.batch = 0
        self.cpu = 0.0
        (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
        self.config = ROOT / FOLDER / "sweep.toml"

    def write_config(self):
        lines = ['include = "signoff/antsw.toml"', ""]
        for name, (pavail, half) in sorted(self.benches.items()):
            deck = FOLDER / f"{name}.sp"
            (ROOT / deck).write_text(deck_for(pavail, half))
            lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"',
                      f'post = "{post_for(pavail)}"', "minutes = 60", ""]
        self.config.write_text("\n".join(lines))

    # RUNS
    # One signoff sim call for each batch, with as many runs at once as jobs.
    def run(self, corner, points):
        names = []
        for pavail, half in points:
            name = bench_name(pavail, half)
            self.benches[name] = (pavail, half)
            names.append(name)
        self.write_config()
        self.batch += 1
        out = FOLDER / corner / f"batch{self.batch:02d}"
        log_path = ROOT / FOLDER / corner / f"batch{self.batch:02d}.log"
        log_path.parent.mkdir(parents=True, exist_ok=True)
        command = ["signoff", "sim", str(self.config.relative_to(ROOT)), *names,
                   "--corner", corner, "-j", str(min(self.jobs, len(names))),
                   "--out", str(out)]
        with open(log_path, "w") as log:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        self.cpu += usage.ru_utime + usage.ru_stime
        text = log_path.read_text()

        results = []
        for (pavail, half), name in zip(points, names):
            summary = ""
            for line in text.splitlines():
                match = SUMMARY.match(line)
                if match and match[1] == name and match[2] == corner:
                    summary = match[3]
            folder = ROOT / out / "spec" / name / corner
            result = read_point(pavail, summary, read(folder / "run.log"), read(folder / "post.log"))
            result.update(half=half, name=name)
            results.append(result)
        return results


def read(path):
    return path.read_text() if path.exists() else ""


def read_point(pavail, summary, run_text, post_text):
    """Figures of one run. signoff's summary line is cut short, so they come from its logs."""
    result = {"pavail": pavail}
    junctions = {}
    for line in run_text.splitlines() + post_text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            continue
        if JUNCTION.match(found[1]):
            stack, cathode, anode = found[1].split("_")[1:]
            junctions[f"{stack} {cathode}-{anode}"] = value
        else:
            result[found[1]] = value
    if junctions:
        result["worst"] = min(junctions, key=junctions.get)

    # A stopped run still prints the placeholders of its junction loop, so its figures are dropped.
    stop = STOPPED.search(run_text)
    missing = [figure for figure in FIGURES if figure not in result]
    if stop:
        result["status"] = f"stopped at {float(stop[1]) * 1e9:.1f} ns ({stop[2]})"
    elif missing:
        result["status"] = f"no {' '.join(missing)}"
    elif not summary or summary.startswith("ngspice"):
        result["status"] = f"failed ({summary[:60] or 'no summary line'})"
    else:
        result["status"] = "ok"
        # Loss against the point's own available power
        result["il_db"] = pavail - result["pout_dbm"]
    return result


# CRITERIA

def crossing(points, key, threshold, falling):
    """Delivered power where key first passes threshold, by linear interpolation."""
    previous = None
    for point in points:
        if point["status"] != "ok":
            return None, point
        value = point[key]
        failed = value < threshold if falling else value > threshold
        if failed:
            if previous is None:
                return point["pout_dbm"], point
            span = value - previous[key]
            fraction = (threshold - previous[key]) / span if span else 1.0
            delivered = previous["pout_dbm"] + fraction * (point["pout_dbm"] - previous["pout_dbm"])
            return delivered, point
        previous = point
    return None, None


def criteria(points, reference):
    for point in points:
        if point["status"] == "ok":
            point["growth_db"] = point["il_db"] - reference
    return {
        "loss": crossing(points, "growth_db", GROWTH_DB, False),
        "junction": crossing(points, "junction_margin_v", 0.0, True),
        "deep": crossing(points, "junction_margin_v", DEEP_FORWARD_V, True),
    }


def first_stop(points):
    for point in points:
        if point["status"] != "ok":
            return point
    return None


def ordered(points):
    return sorted(points, key=lambda point: point["pavail"])


def sweep_corner(sweep, corner):
    # GRID
    base = sweep.run(corner, [(BENCH_PAVAIL, False)])[0]
    if base["status"] != "ok":
        raise SweepError(f"{corner}: the bench point at {BENCH_PAVAIL} dBm did not run: {base['status']}")
    offset = base["il_db"]
    grid = [round(START_DBM + offset + GRID_DB * k, 2) for k in range(MAX_POINTS)]
    points = []
    stops = 0
    while grid:
        batch, grid = grid[:sweep.jobs], grid[sweep.jobs:]
        results = sweep.run(corner, [(pavail, False) for pavail in batch])
        points += results
        for result in results:
            stops = stops + 1 if result["status"] != "ok" else 0
        found = criteria(ordered(points), points[0]["il_db"])
        if stops >= STOPS_TO_END or all(value[0] is not None for value in found.values()):
            break
    points = ordered(points)
    reference = points[0]
    if reference["status"] != "ok":
        raise SweepError(f"{corner}: the 14 dBm point did not run: {reference['status']}")

    # FINE STEPS
    # Below the first grid point that fails a criterion or stops, in 0.1 dB steps.
    found = criteria(points, reference["il_db"])
    failing = [value[1] for value in found.values() if value[1] is not None]
    stop = first_stop(points)
    if stop is not None:
        failing.append(stop)
    fine = []
    if failing:
        first = min(failing, key=lambda point: point["pavail"])
        below = [point["pavail"] for point in points if point["pavail"] < first["pavail"]]
        if below:
            start = max(below)
            steps = round((first["pavail"] - start) / FINE_DB)
            fine = [round(start + FINE_DB * k, 2) for k in range(1, steps)]
    for index in range(0, len(fine), sweep.jobs):
        points += sweep.run(corner, [(pavail, False) for pavail in fine[index:index + sweep.jobs]])
    points = ordered(points)
    found = criteria(points, reference["il_db"])

    # HALF STEP AT THE LIMIT
    # The completed point nearest the limit is rerun with half the step.
    limit = limit_of(points, found)
    completed = [point for point in points if point["status"] == "ok"]
    nearest = min(completed, key=lambda point: abs(point["pout_dbm"] - limit["delivered"]))
    check = sweep.run(corner, [(nearest["pavail"], True)])[0]
    if check["status"] == "ok":
        check["growth_db"] = check["il_db"] - reference["il_db"]
    return {"base": base, "points": points, "found": found, "limit": limit,
            "nearest": nearest, "check": check}


def limit_of(points, found):
    """The criterion met first, or the last completed point before runs stop."""
    candidates = []
    for key, about in (("loss", f"the loss growing by {GROWTH_DB} dB"),
                       ("junction", "the first junction going forward")):
        delivered, point = found[key]
        if delivered is not None:
            candidates.append({"delivered": delivered, "criterion": about, "point": point})
    stop = first_stop(points)
    if stop is not None:
        completed = [point for point in points if point["status"] == "ok" and point["pavail"] < stop["pavail"]]
        if completed:
            candidates.append({"delivered": completed[-1]["pout_dbm"], "point": stop,
                               "criterion": f"the runs stopping above this point ({stop['status']})"})
    if not candidates:
        last = points[-1]
        return {"delivered": last["pout_dbm"], "point": last, "open": True,
                "criterion": "no criterion met up to the last point"}
    return min(candidates, key=lambda candidate: candidate["delivered"])


# RECORD

def cell(point, key, form):
    return form.format(point[key]) if point.get("status") == "ok" and key in point else ""


def table(points):
    rows = ["| Available (dBm) | Delivered (dBm) | IL (dB) | Growth (dB) | HD3 (dBc) | "
            "junction_margin_v | off_margin_v | Worst junction | Run |",
            "|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        rows.append("| " + " | ".join([
            f"{point['pavail']:.2f}", cell(point, "pout_dbm", "{:.2f}"),
            cell(point, "il_db", "{:.3f}"), cell(point, "growth_db", "{:+.3f}"),
            cell(point, "hd3_dbc", "{:.1f}"), cell(point, "junction_margin_v", "{:.3f}"),
            cell(point, "off_margin_v", "{:.3f}"),
            point.get("worst", "") if point["status"] == "ok" else "",
            point["status"]]) + " |")
    return rows


STACKS = {"tx": "TX stack", "rx": "RX stack", "sh": "shunt stack"}
NODES = {"dnw": "deep n-well", "substrate": "substrate"}


def spoken(junction):
    stack, pair = junction.split(" ")
    cathode, anode = (NODES.get(node, node) for node in pair.split("-"))
    return f"{STACKS[stack]}, {cathode} to {anode}"


def describe(found, key):
    delivered, point = found[key]
    if delivered is None:
        if point is not None:
            return f"not reached before the runs stopped ({point['pavail']:.2f} dBm available)"
        return "not reached in the sweep"
    return f"{delivered:.2f} dBm delivered"


def sweep_runs(results):
    return sum(len(result["points"]) + 2 for result in results.values())


def record(results, corners, wall, cpu):
    lines = ["# Transistor power sweep", "",
             f"Generated by benches/power_sweep.py (`{COMMAND}`). Do not edit by hand.", "",
             "The tx bench runs on the extracted stacks with merged fingers, the extracted drivers and "
             "low bias and the macro's straps, at reltol 1e-5, at each corner, with the available power stepped from 14 dBm "
             f"delivered in {GRID_DB} dB steps and in {FINE_DB} dB steps below the first point that "
             "fails. The limit is the delivered power at which the loss has grown by "
             f"{GROWTH_DB} dB against the 14 dBm point, or a junction first goes forward "
             "(junction_margin_v below 0 V), whichever comes first, found by linear interpolation "
             "between the points around it. A run that stops is listed as stopped. "
             "The worst junction is the one with the least reverse bias over the measured periods, "
             "given as stack and cathode-anode. n1 to n4 are a "
             "stack's drain and source nodes from its a end (TX for the TX stack, ANT for the RX "
             "stack), b1 to b3 its bodies and dnw its deep n-well. off_margin_v belongs to the off "
             "RX stack.", ""]
    for corner in corners:
        result = results[corner]
        limit = result["limit"]
        found = result["found"]
        points = result["points"]
        reference = points[0]
        lines += [f"## {corner}", ""]
        lines += table(points)
        lines += [""]
        lines += [f"- Reference: {reference['il_db']:.3f} dB at {reference['pout_dbm']:.2f} dBm delivered.",
                  f"- Loss grown by {GROWTH_DB} dB: {describe(found, 'loss')}.",
                  f"- First junction forward (0 V): {describe(found, 'junction')}.",
                  f"- Junction 0.1 V forward: {describe(found, 'deep')}."]
        worst = limit["point"].get("worst")
        lines += [f"- Limit: {limit['delivered']:.2f} dBm delivered, set by {limit['criterion']}"
                  + (f" ({spoken(worst)})." if worst else ".")]
        check, nearest = result["check"], result["nearest"]
        if check["status"] == "ok":
            lines += [f"- One rerun with half the step (2 ps, 1 ps in the window) at {nearest['pavail']:.2f} dBm available: "
                      f"IL {check['il_db']:.3f} dB ({check['il_db'] - nearest['il_db']:+.4f}), "
                      f"HD3 {check['hd3_dbc']:.1f} dBc ({check['hd3_dbc'] - nearest['hd3_dbc']:+.2f}), "
                      f"junction_margin_v {check['junction_margin_v']:.4f} "
                      f"({check['junction_margin_v'] - nearest['junction_margin_v']:+.4f})."]
        else:
            lines += [f"- One rerun with half the step at {nearest['pavail']:.2f} dBm available: {check['status']}."]
        lines += [""]
    lines += [f"The sweep took {wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} minutes of "
              f"CPU time over {sweep_runs(results)} runs, one ngspice thread each.", ""]
    (ROOT / RECORD).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sweep the tx bench over available power and record the power limit.")
    parser.add_argument("--corners", default="tt,slow")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    sweep = Sweep(args.jobs)
    began = time.time()
    results = {}
    try:
        for corner in corners:
            results[corner] = sweep_corner(sweep, corner)
            limit = results[corner]["limit"]
            print(f"{corner}: limit {limit['delivered']:.2f} dBm delivered, {limit['criterion']}")
    except (VariantError, SweepError) as error:
        print(f"power_sweep: error: {error}", file=sys.stderr)
        return 1
    record(results, corners, time.time() - began, sweep.cpu)
    print(f"wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
