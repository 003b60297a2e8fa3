#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/convergence")
FIGURES = ["il_db", "hd3_dbc", "hd2_dbm", "harmonic_dbm", "iso_db", "off_margin_v",
           "on_forward_v", "junction_margin_v", "driver_margin_v"]
# "tx tt: il_db=..." or, with parameters, "idle tt mode=3.0: idd_ua=..."
SUMMARY = re.compile(r"^(\w+) (\w+)(?: [\w.=]+)*: (.*)$")

TRAN = re.compile(r"^( *)tran (\d+)p 120n 115\.5n \2p$", re.M)
PACE = re.compile(r"^vpace pace 0 pulse\(0 1 \{window - 20p\} 2p 2p 2p 8p 600\)$", re.M)
WINDOW = re.compile(r"^\.param window=\{104\*period\}$", re.M)


class VariantError(Exception):
    pass


# VARIANTS
# Each rerun changes one setting of the bench deck. The deck's own lines are
# matched exactly, so a changed bench stops this run instead of being half edited.

def replace(pattern, new, text):
    result, count = pattern.subn(new, text)
    if count != 1:
        raise VariantError(f"the bench deck: {pattern.pattern!r} found {count} times")
    return result


def half_step(deck):
    deck = replace(TRAN, lambda match: f"{match[1]}tran {int(match[2]) / 2:g}p 120n 115.5n {int(match[2]) / 2:g}p", deck)
    return replace(PACE, "vpace pace 0 pulse(0 1 {window - 20p} 1p 1p 1p 4p 1200)", deck)


def tight_reltol(deck):
    return deck.replace("\n.control\n", "\n.options reltol=1e-4\n\n.control\n", 1)


RELTOL = re.compile(r"^\.options reltol=1e-5$", re.M)


def tighter_reltol(deck):
    return replace(RELTOL, ".options reltol=1e-6", deck)


def late_window(deck):
    deck = replace(WINDOW, ".param window={212*period}", deck)
    return replace(TRAN, lambda match: f"{match[1]}tran {match[2]}p 240n 235.5n {match[2]}p", deck)


WAKE_PACE = re.compile(r"^vpace_wake pace_wake 0 pulse\(0 1 \{wakeburst - 0\.1n\} 4p 4p 4p 16p 7240\)$", re.M)
END_PACE = re.compile(r"^vpace_end pace_end 0 pulse\((.*\}) 2p 2p 2p 8p 570\)$", re.M)
BURST = re.compile(r"^\.param burstperiods=108$", re.M)


def wake_half_step(deck):
    deck = replace(WAKE_PACE, "vpace_wake pace_wake 0 pulse(0 1 {wakeburst - 0.1n} 2p 2p 2p 8p 14480)", deck)
    return replace(END_PACE, r"vpace_end pace_end 0 pulse(\1 1p 1p 1p 4p 1140)", deck)


def wake_long_burst(deck):
    deck = replace(BURST, ".param burstperiods=216", deck)
    return replace(WAKE_PACE, "vpace_wake pace_wake 0 pulse(0 1 {wakeburst - 0.1n} 4p 4p 4p 16p 14480)", deck)


def gear(deck):
    return deck.replace("\n.control\n", "\n.options method=gear\n\n.control\n", 1)


# The RF steady-state benches: the bench, half its step, a tenfold tighter
# reltol and a window 120 ns later
def steady_state(bench, step, half):
    return [(bench, None, f"bench: 116 to 120 ns, {step}, 2 ps in the window, reltol 1e-5"),
            (f"{bench}_half", half_step, f"half step: {half}, 1 ps in the window"),
            (f"{bench}_reltol", tighter_reltol, "reltol 1e-6"),
            (f"{bench}_late", late_window, "late window: 236 to 240 ns")]


# Each bench: its variants, the figures compared, the record its deck writes
# and whether a variant runs the bench's post command from signoff/antsw.toml
BENCHES = {
    "tx": {
        "variants": steady_state("tx", "4 ps", "2 ps"),
        "figures": FIGURES,
        "record": "tx.txt",
        "post": True,
    },
    "stress": {
        "variants": steady_state("stress", "10 ps", "5 ps"),
        "figures": ["vds_v", "vgate_v", "junction_margin_v", "off_margin_v", "driver_margin_v",
                    "harmonic_dbm"],
        "record": "wrdata stress_",
        "post": True,
    },
    "stress10": {
        "variants": steady_state("stress10", "10 ps", "5 ps"),
        "figures": ["vds_v", "vgate_v", "junction_margin_v", "pout_dbm", "harmonic_dbm"],
        "record": "stress10.txt",
        "post": True,
    },
    "chip": {
        "variants": [
            ("chip", None, "bench: wake burst of 108 periods, 4 ps, 2 ps in its last 4, reltol 1e-3"),
            ("chip_half", wake_half_step, "half step in the wake burst: 2 ps, 1 ps in its last 4"),
            ("chip_reltol", tight_reltol, "reltol 1e-4"),
            ("chip_long", wake_long_burst, "wake burst of 216 periods"),
        ],
        "figures": ["wake_junction_margin_v", "settle_us", "ready_margin_ns"],
        "record": "chip.txt",
        "post": False,
    },
    "idle": {
        "variants": [
            ("idle", None, "bench: trapezoidal, reltol 1e-3"),
            ("idle_reltol", tight_reltol, "reltol 1e-4"),
            ("idle_gear", gear, "gear integration"),
        ],
        "figures": ["idd_ua"],
        "record": "idd_ua",
        "post": False,
    },
}


def post_of(bench):
    config = tomllib.loads((ROOT / "signoff/antsw.toml").read_text())
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            return entry.get("post")
    raise VariantError(f"signoff/antsw.toml has no bench {bench}")


def write_variants(bench):
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    deck = (ROOT / f"benches/{bench}.sp").read_text()
    post = post_of(bench) if BENCHES[bench]["post"] else None
    lines = ['include = "signoff/antsw.toml"', ""]
    for name, change, _ in BENCHES[bench]["variants"]:
        if change is None:
            continue
        if BENCHES[bench]["record"] not in deck or ".control" not in deck:
            raise VariantError(f"benches/{bench}.sp has no record or control section")
        (ROOT / FOLDER / f"{name}.sp").write_text(change(deck))
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{FOLDER}/{name}.sp"']
        if post:
            lines.append(f"post = {json.dumps(post)}")
        lines += ["minutes = 60", ""]
    config = ROOT / FOLDER / f"{bench}.toml"
    config.write_text("\n".join(lines))
    return config


# RUNS
# Each run has a folder of its own, so runs of one bench can go side by side.

def start(name, config, corner, bench, at):
    config_arg = "signoff/antsw.toml" if name == bench else str(config.relative_to(ROOT))
    log = open(ROOT / FOLDER / f"{name}.log", "w")
    command = ["signoff", "sim", config_arg, name, "--corner", corner, "--samples", "0",
               "--out", str(FOLDER / "runs" / name)]
    for setting in at or []:
        command += ["--at", setting]
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return process, log


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures_of(name, corner):
    """Figures of one run as its deck and post command printed them.

    signoff's summary line shortens a long list ("and 1 more"), so the run
    folder's logs are read; the summary line only names the run."""
    text = (ROOT / FOLDER / f"{name}.log").read_text()
    if not any((match := SUMMARY.match(line)) and match[1] == name and match[2] == corner
               for line in text.splitlines()):
        return {}
    figures = {}
    for folder in sorted((ROOT / FOLDER / "runs" / name / "spec" / name).glob(f"{corner}*")):
        for log in (folder / "run.log", folder / "post.log"):
            if log.is_file():
                for line in log.read_text().splitlines():
                    match = FIGURE.match(line)
                    if match:
                        figures[match[1]] = match[2]
    return figures


def run_all(config, corner, jobs, bench, at):
    waiting = [name for name, _, _ in BENCHES[bench]["variants"]]
    running = {}
    results = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            running[name] = start(name, config, corner, bench, at)
        pid, status, usage = os.wait4(-1, 0)
        for name, (process, log) in list(running.items()):
            if process.pid == pid:
                log.close()
                process.returncode = os.waitstatus_to_exitcode(status)
                results[name] = (process.returncode,
                                 usage.ru_utime + usage.ru_stime)
                del running[name]
    return results


# TABLE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Rerun a bench with other steps, tolerances, windows or integration.")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="tx")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append",
                        help="a parameter of the runs, as signoff sim takes it (mode=3); may repeat")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    bench = BENCHES[args.bench]

    try:
        config = write_variants(args.bench)
    except VariantError as error:
        print(f"convergence: error: {error}", file=sys.stderr)
        return 1

    began = time.time()
    results = run_all(config, args.corner, args.jobs, args.bench, args.at)
    wall = time.time() - began

    table = ["| Run | " + " | ".join(bench["figures"]) + " | CPU s |",
             "|---|" + "---|" * (len(bench["figures"]) + 1)]
    failed = False
    reference = figures_of(args.bench, args.corner)
    for name, _, about in bench["variants"]:
        figures = figures_of(name, args.corner)
        returncode, cpu = results[name]
        missing = [figure for figure in bench["figures"] if figure not in figures]
        if missing:
            failed = True
            print(f"convergence: {name} printed no {' '.join(missing)}"
                  f" (exit {returncode}, see {FOLDER}/{name}.log)", file=sys.stderr)
        cells = []
        for figure in bench["figures"]:
            value = figures.get(figure, "none")
            if name != args.bench and figure in figures and figure in reference:
                shift = float(figures[figure]) - float(reference[figure])
                value = f"{value} ({shift:+.4f})"
            cells.append(value)
        table.append(f"| {about} | " + " | ".join(cells) + f" | {cpu:.0f} |")

    text = "\n".join(table)
    print(text)
    where = ", ".join([args.corner] + (args.at or []))
    print(f"\n{where}, wall {wall:.0f} s; each shift is against the bench's own figure")
    point = "_".join([args.bench, args.corner] + [setting.replace("=", "") for setting in args.at or []])
    (ROOT / FOLDER / f"{point}_table.md").write_text(text + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
