#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rfmeasure  # noqa: E402

F0 = 900e6
AVAIL_DBM = 15.4
Z0 = 50.0

# One block-run instance for each stack in each state, with its own drivers
STACKS = {"tx": ("tx_stack", "tx_wells", "lowbias"),
          "rx": ("rx_stack", "rx_wells", "vss"),
          "sh": ("shunt_stack", "sh_wells", "lowbias")}
STATES = ("off", "on")
PORT_NODES = ("a", "b", "gate", "bias", "b1", "b2", "b3", "dnw")
INNER_NODES = ("n1", "n2", "n3", "n4", "g1", "g2", "g3")
NODES = ("a", "b", "n1", "n2", "n3", "n4", "g1", "g2", "g3",
         "b1", "b2", "b3", "dnw", "gate", "bias")

# Every branch that the model names, as node pairs (None is ground). Any other
# pair of nodes that the block run couples is kept as a coupling.
KINDS = (
    ("channel", (("n1", "n2"), ("n2", "n3"), ("n3", "n4"))),
    ("block", (("a", "n1"), ("n4", "b"))),
    ("plate", (("a", None), ("b", None))),
    ("gate_drain", (("g1", "n1"), ("g2", "n2"), ("g3", "n3"))),
    ("gate_source", (("g1", "n2"), ("g2", "n3"), ("g3", "n4"))),
    ("junction_drain", (("b1", "n1"), ("b2", "n2"), ("b3", "n3"))),
    ("junction_source", (("b1", "n2"), ("b2", "n3"), ("b3", "n4"))),
    ("gate_body", (("g1", "b1"), ("g2", "b2"), ("g3", "b3"))),
    ("gate_resistor", (("g1", "gate"), ("g2", "gate"), ("g3", "gate"))),
    ("body_resistor", (("b1", None), ("b2", None), ("b3", None))),
    ("bias_resistor", (("n1", "bias"), ("n2", "bias"), ("n3", "bias"), ("n4", "bias"))),
    ("node", (("n1", None), ("n2", None), ("n3", None), ("n4", None))),
    ("well", (("b1", "dnw"), ("b2", "dnw"), ("b3", "dnw"))),
    ("deep_well", (("dnw", None),)),
    ("gate_line", (("gate", None),)),
    ("bias_line", (("bias", None),)),
)

# Couplings under 1e-8 S (about 2 aF at 900 MHz) are left out and their sum printed
COUPLING_FLOOR = 1e-8

# Junctions as (cathode, anode); the substrate is ground
JUNCTIONS = (("n1", "b1"), ("n2", "b1"), ("n2", "b2"), ("n3", "b2"), ("n3", "b3"),
             ("n4", "b3"), ("dnw", "b1"), ("dnw", "b2"), ("dnw", "b3"), ("dnw", None))

# The DC paths of the blocked ports in the block run
PORT_DC_OHM = 1e9

# Top assembly wiring that the model rebuilds, as its resistor names and nodes
WIRING = {"tx_a": ("tx", "tx_a"), "tx_b": ("ant", "ant_t"), "rx_a": ("ant", "ant_r"),
          "rx_b": ("rx", "rx_a"), "sh_a": ("rx", "rx_s"), "sh_b": ("sh_b", "vss")}
INSTANCES = {"tx": ("tx_a", "ant_t"), "rx": ("ant_r", "rx_a"), "sh": ("rx_s", "sh_b")}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=15
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(Exception):
    pass


# SPICE NUMBERS AND PROJECT FILES

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_match(path):
    """lmatch and qmatch of the off-core inductor."""
    text = Path(path).read_text()
    values = {}
    for name in ("lmatch", "qmatch"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise BenchError(f"{path}: expected one .param {name}, found {len(found)}")
        values[name] = spice_number(found[0])
    if values["lmatch"] <= 0 or values["qmatch"] <= 0:
        raise BenchError(f"{path}: inductor values must be positive")
    return values["lmatch"], values["qmatch"]


def read_wiring(path):
    """RF wiring resistances of the top assembly, checked against its nodes."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt antsw .*?^\.ends", text, re.M | re.S)
    if not body:
        raise BenchError(f"{path}: no antsw subcircuit")
    found = {}
    for name, first, second, value in re.findall(
            r"^rw_(\w+)\s+(\w+)\s+(\w+)\s+(\S+)\s*$", body.group(0), re.M):
        found[name] = ((first, second), spice_number(value))
    if set(found) != set(WIRING):
        raise BenchError(f"{path}: wiring resistors {sorted(found)}, expected {sorted(WIRING)}")
    for name, (nodes, value) in found.items():
        if nodes != WIRING[name] or value <= 0:
            raise BenchError(f"{path}: rw_{name} joins {nodes} with {value}, expected {WIRING[name]}")
    for stack, (port_a, port_b) in INSTANCES.items():
        cell = STACKS[stack][0]
        if not re.search(rf"^x{stack}\s+{port_a}\s+{port_b}\s+.*\b{cell}\s*$", body.group(0), re.M):
            raise BenchError(f"{path}: x{stack} is not {cell} between {port_a} and {port_b}")
    return {name: value for name, (_, value) in found.items()}


def middle_device(netlist, cell):
    """Instance name of the device whose gate is g2, for its threshold."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{netlist}: no subcircuit {cell}")
    names = re.findall(r"^(x\w+)\s+\w+\s+g2\s+\w+\s+\w+\s+sky130_fd_pr__nfet_01v8\b",
                       body.group(0), re.M | re.I)
    if len(names) != 1:
        raise BenchError(f"{netlist}: {cell} has {len(names)} devices on g2, expected 1")
    return names[0].lower()


# BLOCK RUNS

def node_name(instance, node):
    if node in INNER_NODES:
        return f"x{instance}.{node}"
    return f"{instance}_{node}"


def block_deck(header, netlist, devices, frequencies=(F0,)):
    """ngspice deck of the six stack instances with a current source on every node."""
    lines = ["* model: block runs of the three stacks, off and on",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice/antsw.spice'}", "",
             "vdd vdd 0 {vdd}"]
    probes = []
    for stack, (cell, wells, low_rail) in STACKS.items():
        for state in STATES:
            instance = f"{stack}_{state}"
            gate_in, bias_in = ("{vdd}", "0") if state == "on" else ("0", "{vdd}")
            low = "0"
            if low_rail == "lowbias":
                low = f"{instance}_low"
                lines.append(f"x{instance}_low vdd 0 {low} {low} vdd lowbias")
            lines += [
                f"v{instance}_gin {instance}_gin 0 {gate_in}",
                f"v{instance}_bin {instance}_bin 0 {bias_in}",
                f"x{instance}_dg {instance}_gin {instance}_gate vdd 0 0 driver",
                f"x{instance}_db {instance}_bin {instance}_bias vdd 0 {low} driver",
                f"x{instance} {instance}_a {instance}_b {instance}_gate {instance}_bias vdd 0 "
                f"{instance}_b1 {instance}_b2 {instance}_b3 {instance}_dnw {cell}",
                f"x{instance}_wells {instance}_b1 {instance}_b2 {instance}_b3 {instance}_dnw 0 {wells}",
                f"r{instance}_adc {instance}_a 0 {PORT_DC_OHM:g}",
                f"r{instance}_bdc {instance}_b 0 {PORT_DC_OHM:g}",
            ]
            for node in NODES:
                lines.append(f"i{instance}_{node} 0 {node_name(instance, node)} dc 0 ac 0")
            probes += [f"v({node_name(instance, node)})" for node in NODES]
    thresholds = [f"@m.x{stack}_on.{devices[stack]}.msky130_fd_pr__nfet_01v8[vth]"
                  for stack in STACKS]
    sweep = (f"ac lin 1 {frequencies[0]:g} {frequencies[0]:g}" if len(frequencies) == 1
             else f"ac lin {len(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}")
    lines += ["", ".control", "op", "echo BEGIN OP"]
    lines += [f"print {probe}" for probe in probes + thresholds]
    lines.append("echo END OP")
    for node in NODES:
        sources = [f"i{stack}_{state}_{node}" for stack in STACKS for state in STATES]
        lines += [f"alter {source} acmag=1" for source in sources]
        lines += [sweep, f"echo BEGIN AC {node}"]
        lines += [f"print {probe}" for probe in probes]
        lines += [f"echo END AC {node}"]
        lines += [f"alter {source} acmag=0" for source in sources]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_section(text, begin, end):
    match = re.search(rf"^{re.escape(begin)}$(.*?)^{re.escape(end)}$", text, re.M | re.S)
    if not match:
        raise BenchError(f"block run log has no section {begin!r}")
    values = {}
    for name, real, imag in re.findall(
            rf"^(\S+) = ({NUMBER})(?:,({NUMBER}))?\s*$", match.group(1), re.M):
        value = complex(float(real), float(imag)) if imag else float(real)
        if not np.isfinite(value):
            raise BenchError(f"{begin}: {name} is not finite")
        values[name.lower()] = value
    return values


def parse_block_log(text, devices):
    """DC levels, thresholds and each instance's admittance matrix at F0."""
    op = parse_section(text, "BEGIN OP", "END OP")
    results = {}
    for stack in STACKS:
        key = f"@m.x{stack}_on.{devices[stack]}.msky130_fd_pr__nfet_01v8[vth]"
        if key not in op:
            raise BenchError(f"block run log has no threshold of the {stack} stack")
        for state in STATES:
            instance = f"{stack}_{state}"
            levels = {}
            for node in NODES:
                probe = f"v({node_name(instance, node)})"
                if probe not in op:
                    raise BenchError(f"block run log has no DC level {probe}")
                levels[node] = float(np.real(op[probe]))
            results[(stack, state)] = {"levels": levels, "threshold": float(op[key])}

    impedance = {key: np.zeros((len(NODES), len(NODES)), complex) for key in results}
    for column, injected in enumerate(NODES):
        section = parse_section(text, f"BEGIN AC {injected}", f"END AC {injected}")
        for key in results:
            instance = f"{key[0]}_{key[1]}"
            for row, node in enumerate(NODES):
                probe = f"v({node_name(instance, node)})"
                if probe not in section or not isinstance(section[probe], complex):
                    raise BenchError(f"AC {injected}: no complex value of {probe}")
                impedance[key][row, column] = section[probe]
    for key, matrix in impedance.items():
        admittance = np.linalg.inv(matrix)
        for port in ("a", "b"):
            index = NODES.index(port)
            admittance[index, index] -= 1.0 / PORT_DC_OHM
        results[key]["admittance"] = admittance
    return results


# ELEMENTS

def branch(admittance, first, second):
    """Admittance of the branch between two nodes, or from one node to ground."""
    i = NODES.index(first)
    if second is None:
        return complex(admittance[i].sum())
    j = NODES.index(second)
    return complex(-(admittance[i, j] + admittance[j, i]) / 2)


def elements(admittance, frequency=F0):
    """Named branches and couplings as (g in S, c in F), from a nodal matrix."""
    omega = 2 * math.pi * frequency
    named = {}
    used = set()
    for kind, pairs in KINDS:
        values = []
        for first, second in pairs:
            y = branch(admittance, first, second)
            values.append((y.real, y.imag / omega))
            if second is not None:
                used.add(frozenset((first, second)))
        named[kind] = values
    couplings = []
    dropped = 0.0
    for i, first in enumerate(NODES):
        for second in NODES[i + 1:]:
            if frozenset((first, second)) in used:
                continue
            y = branch(admittance, first, second)
            if abs(y) >= COUPLING_FLOOR:
                couplings.append((first, second, y.real, y.imag / omega))
            else:
                dropped += abs(y)
    return named, couplings, dropped


def stack_figures(named):
    """R_on or C_off of the whole stack and the resistor values, for the log."""
    channel = [complex(g, 2 * math.pi * F0 * c) for g, c in named["channel"]]
    series = sum(1 / y for y in channel)
    return {
        "r_series_ohm": series.real,
        "c_series_f": -1 / (2 * math.pi * F0 * series.imag) if series.imag < 0 else float("inf"),
        "r_gate_ohm": [1 / g for g, _ in named["gate_resistor"]],
        "r_body_ohm": [1 / g for g, _ in named["body_resistor"]],
        "r_bias_ohm": [1 / g for g, _ in named["bias_resistor"]],
        "r_well_ohm": 1 / named["deep_well"][0][0],
        "c_block_f": [c for _, c in named["block"]],
    }


# MODEL PARAMETERS

def sv_number(value):
    if not math.isfinite(value):
        raise BenchError(f"parameter {value} is not finite")
    return f"{value:.9e}"


def parameter_file(source, corner, vdd, blocks, wiring, lmatch, qmatch, a3):
    """SystemVerilog include of the model's parameters at one corner."""
    lines = [f"// Generated by benches/model.py from {source}; do not edit",
             f'corner("{corner}", {sv_number(F0)}, {sv_number(vdd)});',
             f"inductor({sv_number(lmatch)}, {sv_number(qmatch)});",
             f"cubic_term({sv_number(a3)});"]
    for name, ohm in wiring.items():
        lines.append(f"wiring(WIRE_{name.upper()}, {sv_number(ohm)});")
    for stack in STACKS:
        lines += ["", f"// {STACKS[stack][0].upper().replace('_', ' ')}",
                  f"conduction_onset({stack.upper()}, {sv_number(blocks[(stack, 'on')]['threshold'])});"]
        for state in STATES:
            block = blocks[(stack, state)]
            named, couplings, _ = elements(block["admittance"])
            lines.append(f"// {state}")
            for node in NODES:
                lines.append(f"dc_level({stack.upper()}, {state.upper()}, {node.upper()}, "
                             f"{sv_number(block['levels'][node])});")
            for kind, values in named.items():
                for k, (g, c) in enumerate(values, start=1):
                    lines.append(f"element({stack.upper()}, {state.upper()}, {kind.upper()}, {k}, "
                                 f"{sv_number(g)}, {sv_number(c)});")
            for first, second, g, c in couplings:
                lines.append(f"coupling({stack.upper()}, {state.upper()}, {first.upper()}, {second.upper()}, "
                             f"{sv_number(g)}, {sv_number(c)});")
    return "\n".join(lines) + "\n"


# CUBIC TERM
# a3 comes from a transient block run of the two nonlinear parts that hang on
# ANT in TX mode: the on TX stack between 50 Ohm ports, and the RX side (off RX
# stack, on shunt stack, 50 Ohm RX load) driven at ANT from 25 Ohm, the two
# 50 Ohm ports in parallel. Each part's third harmonic is read as a3 v^3 on
# its own fundamental, and the two are added.

def cubic_deck(header, netlist):
    vpeak = math.sqrt(8 * Z0 * 1e-3 * 10 ** (AVAIL_DBM / 10))
    vant = math.sqrt(2 * Z0 * 1e-3 * 10 ** (14.0 / 10))
    return f"""* model: third harmonic of the TX stack and of the RX side, block runs
.include {header}
.include {netlist}
.include {ROOT / 'spice/antsw.spice'}
.param period={{1/{F0:g}}}
.param window={{104*period}}

vdd vdd 0 {{vdd}}
xlow vdd 0 low low vdd lowbias

* ON TX STACK BETWEEN 50 OHM PORTS
vtg tg_in 0 {{vdd}}
vtb tb_in 0 0
xtdg tg_in t_gate vdd 0 0 driver
xtdb tb_in t_bias vdd 0 low driver
vts t_src 0 dc 0 sin(0 {vpeak:.6g} {F0:g})
rts t_src t_a 50
xtx t_a t_b t_gate t_bias vdd 0 t_b1 t_b2 t_b3 t_dnw tx_stack
xtw t_b1 t_b2 t_b3 t_dnw 0 tx_wells
rtl t_b 0 50

* RX SIDE DRIVEN AT ANT
vrg rg_in 0 0
vrb rb_in 0 {{vdd}}
xrdg rg_in r_gate vdd 0 0 driver
xrdb rb_in r_bias vdd 0 0 driver
vsg sg_in 0 {{vdd}}
vsb sb_in 0 0
xsdg sg_in s_gate vdd 0 0 driver
xsdb sb_in s_bias vdd 0 low driver
vrs r_src 0 dc 0 sin(0 {vant:.6g} {F0:g})
rrs r_src r_ant 25
xrx r_ant r_rx r_gate r_bias vdd 0 r_b1 r_b2 r_b3 r_dnw rx_stack
xrw r_b1 r_b2 r_b3 r_dnw 0 rx_wells
xsh r_rx 0 s_gate s_bias vdd 0 s_b1 s_b2 s_b3 s_dnw shunt_stack
xsw s_b1 s_b2 s_b3 s_dnw 0 sh_wells
rrl r_rx 0 50

* Breakpoints every 2 ps over the measured periods, as in the tx bench
vpace pace 0 pulse(0 1 {{window - 20p}} 2p 2p 2p 8p 600)
rpace pace 0 1k

.save v(t_b) v(r_ant)
.control
tran 4p 120n 115.5n 4p
set wr_singlescale
set wr_vecnames
wrdata cubic.txt v(t_b) v(r_ant)
.endc
.end
"""


def harmonic_phasor(samples, periods, harmonic):
    count = len(samples)
    phase = 2.0 * np.pi * harmonic * periods * np.arange(count) / count
    return 2.0 * np.dot(samples, np.exp(-1j * phase)) / count


def cubic_of(time, values, periods=4):
    """a3 in 1/V^2 such that v + a3 v^3 gives the record's third harmonic."""
    samples = rfmeasure.resample_periods(time, values, F0, periods)
    first = harmonic_phasor(samples, periods, 1)
    third = harmonic_phasor(samples, periods, 3)
    amplitude = abs(first)
    if not amplitude > 0:
        raise BenchError("cubic record has no fundamental")
    sign = math.copysign(1.0, (third * (amplitude / first) ** 3).real)
    # The record's fundamental carries the cubic's own 3/4 a3 A^3, so the
    # linear amplitude A is found again after each estimate.
    linear = amplitude
    for _ in range(4):
        a3 = sign * 4 * abs(third) / linear ** 3
        linear = amplitude / (1 + 0.75 * a3 * linear ** 2)
    return a3


# RUNS

def corner_inputs():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {' '.join(missing)} unset")
    inputs = {name[8:].lower(): os.environ[name] for name in names}
    for name in ("header", "netlist"):
        if not Path(inputs[name]).is_file():
            raise BenchError(f"{inputs[name]} is missing")
    inputs["vdd"] = float(inputs["vdd"])
    inputs["dir"] = Path(inputs["dir"])
    return inputs


def run_ngspice(folder, name, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {result.returncode}"
        raise BenchError(f"ngspice {name} failed: {first} (see {folder / (name + '.log')})")
    return text


def block_runs(inputs):
    devices = {stack: middle_device(inputs["netlist"], cell) for stack, (cell, _, _) in STACKS.items()}
    text = run_ngspice(inputs["dir"], "blocks", block_deck(inputs["header"], inputs["netlist"], devices))
    return parse_block_log(text, devices)


def cubic_run(inputs):
    run_ngspice(inputs["dir"], "cubic", cubic_deck(inputs["header"], inputs["netlist"]))
    names, data = rfmeasure.load_record(inputs["dir"] / "cubic.txt")
    parts = {column: cubic_of(data[:, 0], rfmeasure.column(names, data, column))
             for column in ("v(t_b)", "v(r_ant)")}
    return sum(parts.values()), parts


def tx_path_deck(header, netlist):
    """benches/tx.sp with the corner's models and cells, as signoff runs it."""
    deck = (ROOT / "benches/tx.sp").read_text()
    for name in ("antsw", "match"):
        line = f".include spice/{name}.spice"
        if deck.count(line + "\n") != 1:
            raise BenchError(f"benches/tx.sp: expected one line {line!r}")
        deck = deck.replace(line + "\n", f".include {ROOT / 'spice' / (name + '.spice')}\n")
    if "wrdata tx.txt v(ant) v(rx)" not in deck:
        raise BenchError("benches/tx.sp no longer writes tx.txt with v(ant) and v(rx)")
    title, rest = deck.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def tx_path_run(inputs):
    run_ngspice(inputs["dir"], "tx_path", tx_path_deck(inputs["header"], inputs["netlist"]))
    figures = rfmeasure.measure(inputs["dir"] / "tx.txt", F0, AVAIL_DBM, out="v(ant)", iso="v(rx)")
    return dict(figures)


def build_model(folder, parameters):
    path = folder / "antsw_model_params.svh"
    path.write_text(parameters)
    vvp = folder / "antsw_model_tone.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", f'-DANTSW_MODEL_PARAMS="{path}"', "-o", str(vvp),
         str(ROOT / "rtl/antsw_model.sv"), str(ROOT / "tb/antsw_model_tone_tb.sv")],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return vvp


MODEL_LINE = re.compile(rf"^model (\w+) = ({NUMBER}(?: {NUMBER})*)$")
STRESS_LINE = re.compile(rf"^stress (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$")


def run_model(folder, vvp, mode, points, name="tone"):
    """Runs the tone bench over (port, amplitude, |gamma|, degrees, periods, record) points."""
    listing = folder / f"{name}_points.txt"
    listing.write_text("".join(f"{port} {amplitude:.9e} {magnitude:.6f} {degrees:.3f} {periods} {record}\n"
                               for port, amplitude, magnitude, degrees, periods, record in points))
    result = subprocess.run(["vvp", "-n", str(vvp), f"+mode={mode}", f"+points={listing.name}"],
                            cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or f"tone_tb points = {len(points)}" not in text:
        raise BenchError(f"model run {name} failed (see {folder / (name + '.log')})")
    report = {}
    stress = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line)
        if match:
            values = [float(value) for value in match.group(2).split()]
            report[match.group(1)] = values if len(values) > 1 else values[0]
        match = STRESS_LINE.match(line)
        if match:
            stress[match.group(1)] = dict(zip(("peak_ant_v", "v_limit_v", "vds_v", "vgate_v", "junction_margin_v"),
                                              (float(match.group(k)) for k in range(2, 7))))
    for key in ("v_limit_v", "p_limit_dbm", "tau_bias_us", "tau_gate_ns") + tuple(
            f"budget_{name}_db" for name in BUDGET_LINES):
        if key not in report:
            raise BenchError(f"model run {name} printed no {key}")
    return report, stress


def incident_amplitude(avail_dbm):
    """Peak incident wave of a 50 Ohm source with this available power."""
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** (avail_dbm / 10))


# BENCHES

def series(values, state):
    """R in Ohm (on) or C in F (off) of the three channel branches in series."""
    impedance = sum(1 / complex(g, 2 * math.pi * F0 * c) for g, c in values)
    if state == "on":
        return impedance.real
    if impedance.imag >= 0:
        raise BenchError("off stack channel is not capacitive")
    return -1 / (2 * math.pi * F0 * impedance.imag)


def model_parameters(inputs, bench):
    blocks = block_runs(inputs)
    a3, parts = cubic_run(inputs)
    lmatch, qmatch = read_match(ROOT / "spice/match.spice")
    wiring = read_wiring(ROOT / "spice/antsw.spice")
    source = f"the block runs of the {bench} bench at {inputs['corner']}"
    text = parameter_file(source, inputs["corner"], inputs["vdd"], blocks, wiring, lmatch, qmatch, a3)
    print(f"log: a3 {a3:.4e} 1/V^2 (TX stack {parts['v(t_b)']:.4e}, RX side {parts['v(r_ant)']:.4e}),"
          f" inductor {lmatch * 1e9:.3f} nH Q {qmatch:g}")
    return blocks, text


def parameter_figures(blocks, report):
    figures = []
    for stack in STACKS:
        on, _, _ = elements(blocks[(stack, "on")]["admittance"])
        off, _, _ = elements(blocks[(stack, "off")]["admittance"])
        figures.append((f"r_on_{stack}_ohm", series(on["channel"], "on")))
        figures.append((f"c_off_{stack}_ff", series(off["channel"], "off") * 1e15))
    on, _, _ = elements(blocks[("tx", "on")]["admittance"])
    figures += [
        ("c_block_pf", np.mean([c for _, c in on["block"]]) * 1e12),
        ("r_gate_kohm", np.mean([1 / g for g, _ in on["gate_resistor"]]) / 1e3),
        ("r_body_kohm", np.mean([1 / g for g, _ in on["body_resistor"]]) / 1e3),
        ("r_bias_kohm", np.mean([1 / g for g, _ in on["bias_resistor"]]) / 1e3),
        ("r_well_kohm", 1 / on["deep_well"][0][0] / 1e3),
        ("tau_bias_us", max(report["tau_bias_us"])),
        ("tau_gate_ns", max(report["tau_gate_ns"])),
        ("v_limit_v", report["v_limit_v"][1]),
        ("p_limit_dbm", report["p_limit_dbm"]),
    ]
    return figures


def bench_model(inputs):
    folder = inputs["dir"]
    blocks, parameters = model_parameters(inputs, "model")
    vvp = build_model(folder, parameters)
    point = ("tx", incident_amplitude(AVAIL_DBM), 0.0, 0.0, 4, "model_tx.txt")
    mismatched = ("tx", incident_amplitude(AVAIL_DBM), reflection(3.0), 0.0, 4, "model_vswr3.txt")
    report, stress = run_model(folder, vvp, "tx", [point, mismatched])
    if "model_vswr3.txt" not in stress:
        raise BenchError("model printed no stress at VSWR 3")
    model = dict(rfmeasure.measure(folder / "model_tx.txt", F0, AVAIL_DBM, out="v(ant)", iso="rx_b"))
    transistor = tx_path_run(inputs)
    figures = [("il_error_db", abs(model["il_db"] - transistor["il_db"])),
               ("model_il_db", model["il_db"]),
               ("transistor_il_db", transistor["il_db"]),
               ("model_iso_db", model["iso_db"]),
               ("transistor_iso_db", transistor["iso_db"]),
               ("model_hd3_dbc", model["hd3_dbc"]),
               ("transistor_hd3_dbc", transistor["hd3_dbc"]),
               ("model_vds_vswr3_v", stress["model_vswr3.txt"]["vds_v"]),
               ("model_vgate_vswr3_v", stress["model_vswr3.txt"]["vgate_v"])]
    budget = [(f"budget_{name}_db", report[f"budget_{name}_db"]) for name in BUDGET_LINES]
    return figures + parameter_figures(blocks, report) + budget


# TX loss lines of the model's network, each against the network with that group ideal
BUDGET_LINES = ("total", "ron", "off_capacitance", "junction_well", "blocking", "inductor",
                "resistors", "wiring")


def compression_point(avail_dbm, pout_dbm, drop_db=0.1):
    """Output power at which the gain has fallen drop_db below its small-signal value."""
    avail = np.asarray(avail_dbm, float)
    pout = np.asarray(pout_dbm, float)
    if len(avail) < 3 or len(avail) != len(pout) or np.any(np.diff(avail) <= 0):
        raise BenchError("compression sweep needs three or more rising input powers")
    gain = pout - avail
    target = gain[0] - drop_db
    below = np.nonzero(gain < target)[0]
    if len(below) == 0:
        raise BenchError(f"gain fell by at most {gain[0] - gain.min():.3f} dB over the sweep")
    k = below[0]
    if k == 0:
        raise BenchError("sweep starts above the compression point")
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return pout[k - 1] + share * (pout[k] - pout[k - 1])


COMP_SWEEP_DBM = np.arange(0.0, 34.01, 0.25)


def bench_comp(inputs):
    folder = inputs["dir"]
    blocks, parameters = model_parameters(inputs, "comp")
    vvp = build_model(folder, parameters)
    points = [("tx", incident_amplitude(avail), 0.0, 0.0, 4, f"comp_{k:03d}.txt")
              for k, avail in enumerate(COMP_SWEEP_DBM)]
    report, _ = run_model(folder, vvp, "tx", points, name="comp")
    measured = [dict(rfmeasure.measure(folder / record, F0, avail, out="v(ant)", loss_only=False))
                for (_, _, _, _, _, record), avail in zip(points, COMP_SWEEP_DBM)]
    pout = [figures["pout_dbm"] for figures in measured]
    p01db = compression_point(COMP_SWEEP_DBM, pout)

    # record of the sweep for the datasheet's plot
    with (folder / "comp_sweep.csv").open("w") as record:
        record.write("avail_dbm,pout_dbm,hd3_dbc\n")
        for avail, figures in zip(COMP_SWEEP_DBM, measured):
            record.write(f"{avail:.2f},{figures['pout_dbm']:.4f},{figures['hd3_dbc']:.2f}\n")
    return [("p01db_dbm", p01db), ("p_limit_dbm", report["p_limit_dbm"]),
            ("v_limit_v", report["v_limit_v"][1]), ("small_signal_il_db", COMP_SWEEP_DBM[0] - pout[0])]


# LOAD-PULL
# TX at 15.4 dBm available into ANT loads of VSWR 3, 5 and 10, every 15 degrees

LOAD_PULL_VSWR = (3.0, 5.0, 10.0)
LOAD_PULL_DEGREES = tuple(range(0, 360, 15))
HD3_LIMIT_DBC = -40.0
VDS_LIMIT_V = 1.4
VGATE_LIMIT_V = 2.6


def reflection(vswr):
    return (vswr - 1) / (vswr + 1)


def load_pull_point(record, magnitude, stress):
    """Delivered power, HD3 and stress of one load-pull record, with its failures."""
    names, data = rfmeasure.load_record(record)
    time = data[:, 0]
    wave = rfmeasure.resample_periods(time, rfmeasure.column(names, data, "ant_b"), F0, 4)
    voltage = rfmeasure.resample_periods(time, rfmeasure.column(names, data, "v(ant)"), F0, 4)
    emerging = rfmeasure.fundamental(wave, 4, "ant_b")
    first = rfmeasure.fundamental(voltage, 4, "v(ant)")
    third = rfmeasure.harmonic_amplitude(voltage, 4, 3)
    delivered = emerging ** 2 * (1 - magnitude ** 2) / (2 * Z0)
    point = {"delivered_dbm": 10 * math.log10(delivered / 1e-3),
             "hd3_dbc": 20 * math.log10(third / first) if third > 0 else -300.0,
             "peak_ant_v": float(np.max(np.abs(rfmeasure.column(names, data, "v(ant)"))))}
    point.update(stress)
    failures = []
    if point["peak_ant_v"] >= stress["v_limit_v"] * (1 - 1e-9):
        failures.append("power limit")
    if point["hd3_dbc"] > HD3_LIMIT_DBC:
        failures.append("hd3")
    if stress["vds_v"] > VDS_LIMIT_V:
        failures.append("vds")
    if stress["vgate_v"] > VGATE_LIMIT_V:
        failures.append("vgate")
    if stress["junction_margin_v"] < 0:
        failures.append("junction")
    point["failures"] = failures
    return point


def bench_load_pull(inputs):
    folder = inputs["dir"]
    _, parameters = model_parameters(inputs, "load-pull")
    vvp = build_model(folder, parameters)
    amplitude = incident_amplitude(AVAIL_DBM)
    points = []
    for vswr in LOAD_PULL_VSWR:
        for degrees in LOAD_PULL_DEGREES:
            points.append(("tx", amplitude, reflection(vswr), degrees, 4,
                           f"pull_{vswr:g}_{degrees:03d}.txt"))
    report, stress = run_model(folder, vvp, "tx", points, name="load_pull")
    results = []
    for (_, _, magnitude, degrees, _, record), vswr in zip(points, np.repeat(LOAD_PULL_VSWR, len(LOAD_PULL_DEGREES))):
        if record not in stress:
            raise BenchError(f"model printed no stress for {record}")
        point = load_pull_point(folder / record, magnitude, stress[record])
        point.update({"vswr": float(vswr), "degrees": degrees})
        results.append(point)
    summary = {"corner": inputs["corner"], "vdd": inputs["vdd"], "avail_dbm": AVAIL_DBM,
               "v_limit_v": report["v_limit_v"][1], "p_limit_dbm": report["p_limit_dbm"],
               "points": results}
    (folder / "load_pull.json").write_text(json.dumps(summary, indent=1))
    vswr3 = [point for point in results if point["vswr"] == 3.0]
    return [("worst_hd3_vswr3_dbc", max(point["hd3_dbc"] for point in vswr3)),
            ("least_delivered_vswr3_dbm", min(point["delivered_dbm"] for point in vswr3)),
            ("load_pull_failures", float(sum(1 for point in results if point["failures"])))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model, compression and load-pull benches of fujord-antsw.")
    parser.add_argument("bench", choices=("model", "comp", "load-pull"))
    args = parser.parse_args(argv)
    benches = {"model": bench_model, "comp": bench_comp, "load-pull": bench_load_pull}
    try:
        inputs = corner_inputs()
        figures = benches[args.bench](inputs)
    except (BenchError, rfmeasure.MeasureError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"log: {children.ru_utime + children.ru_stime:.1f} s of CPU in ngspice, iverilog and vvp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
