#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

POINTS_PER_PERIOD = 256

# Linear resampling of a sine whose steps reach a 32nd of a period leaves a
# spurious harmonic near -73 dBc and 0.015 dB of fundamental error. Coarser
# records are refused rather than measured.
MAX_STEP_PER_PERIOD = 1.0 / 32

# wrdata always writes an exponent, and requiring it catches a row cut off
# inside a number
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)[eE][+-]?\d\d+")
PREFIX = re.compile(r"[A-Za-z0-9_]*")


class MeasureError(Exception):
    pass


# LOADER

def load_record(path):
    """Return the column names and a (rows, columns) array, time first."""
    try:
        with open(path, "r", encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    if not names or any(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}: first line is not a row of column names")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        # Without wr_singlescale, wrdata repeats the time column per vector.
        raise MeasureError(f"{path}: repeated column names (is wr_singlescale set?)")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds a header and no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value out of range")
        rows.append(values)

    data = np.array(rows, dtype=float)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{row}: time does not increase")
    return names, data


def column(names, data, name):
    if name not in names:
        raise MeasureError(f"no column {name!r} (have {' '.join(names[1:])})")
    return data[:, names.index(name)]


# RESAMPLER

def resample_periods(time, values, f0, periods, end=None):
    """Uniform samples over whole periods ending at end (default: the last time)."""
    period = 1.0 / f0
    if end is None:
        end = time[-1]
    if not time[0] < end <= time[-1]:
        raise MeasureError(f"window end {end:.6g} s lies outside the record")
    start = end - periods * period

    # Allow rounding when the record spans exactly the periods asked for
    if start < time[0] - 1e-9 * period:
        span = (time[-1] - time[0]) / period
        raise MeasureError(
            f"record spans {span:.3f} periods, {periods} asked for")

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, end, side="left"))
    largest_step = np.max(np.diff(time[first:last + 1]))
    if largest_step > MAX_STEP_PER_PERIOD * period:
        raise MeasureError(
            f"time step reaches {largest_step:.4g} s in the window, "
            f"more than {MAX_STEP_PER_PERIOD * period:.4g} s")

    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    return np.interp(grid, time, values)


# HARMONICS

def harmonic_phasor(samples, periods, harmonic):
    """Complex peak phasor of one harmonic from samples covering whole periods."""
    count = len(samples)
    phase = 2.0 * np.pi * harmonic * periods * np.arange(count) / count
    return 2.0 * np.dot(samples, np.exp(-1j * phase)) / count


def harmonic_amplitude(samples, periods, harmonic):
    """Peak amplitude of one harmonic from samples covering whole periods."""
    return abs(harmonic_phasor(samples, periods, harmonic))


def power_dbm(amplitude, load_ohm):
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load_ohm) / 1e-3)


def delivered_dbm(voltage, current, load_ohm, label):
    """Power into the load at one harmonic, from peak phasors.

    With the load current it is Re(V I*)/2, which counts only the load's
    resistive part whatever its reactance; without it the load is load_ohm.
    Across a reactive load the real part is a small difference of large
    terms, so a deck records the voltage across the load's resistor, which is
    in phase with the current.
    """
    if current is None:
        watts = abs(voltage) ** 2 / (2.0 * load_ohm)
    else:
        watts = (voltage * np.conj(current)).real / 2.0
    if not math.isfinite(watts) or watts <= 0.0:
        raise MeasureError(f"{label}: delivered power is {watts} W")
    return 10.0 * math.log10(watts / 1e-3)


def fundamental(samples, periods, label):
    amplitude = harmonic_amplitude(samples, periods, 1)
    if not math.isfinite(amplitude) or amplitude <= 0.0:
        raise MeasureError(f"{label}: no fundamental ({amplitude})")
    return amplitude


# MEASUREMENT

def measure(path, f0, avail_dbm, load_ohm=50.0, periods=4,
            out=None, iso=None, prefix="", loss_only=False, end=None,
            current=None):
    """Return the figures as an ordered list of (name, value).

    out is the delivered port's voltage. current, if given, is the current
    into the load at that port, and the delivered powers are then V times I;
    otherwise the load is load_ohm. Unless loss_only, the second and third
    harmonics delivered are given in dBm, and harmonic_dbm is the larger.
    """
    if out is None and iso is None:
        raise MeasureError("nothing to measure (give --out or --iso)")
    if current is not None and out is None:
        raise MeasureError("a load current needs the port voltage (--out)")
    if not PREFIX.fullmatch(prefix):
        raise MeasureError(f"prefix {prefix!r} is not a plain name")
    for label, value in (("f0", f0), ("avail-dbm", avail_dbm),
                         ("load-ohm", load_ohm)):
        if not math.isfinite(value):
            raise MeasureError(f"{label} is not finite")
    if f0 <= 0.0 or load_ohm <= 0.0 or periods < 1:
        raise MeasureError("f0, load-ohm and periods must be positive")

    names, data = load_record(path)
    time = data[:, 0]
    figures = []

    if out is not None:
        samples = resample_periods(time, column(names, data, out), f0, periods, end)
        first = fundamental(samples, periods, out)
        flows = None
        if current is not None:
            flows = resample_periods(time, column(names, data, current), f0, periods, end)

        def delivered(harmonic):
            voltage = harmonic_phasor(samples, periods, harmonic)
            amps = None if flows is None else harmonic_phasor(flows, periods, harmonic)
            return delivered_dbm(voltage, amps, load_ohm, f"{out} harmonic {harmonic}")

        pout = delivered(1)
        figures.append((prefix + "il_db", avail_dbm - pout))
        if not loss_only:
            third = harmonic_amplitude(samples, periods, 3)
            if not math.isfinite(third) or third <= 0.0:
                raise MeasureError(f"{out}: third harmonic is {third}")
            hd2, hd3 = delivered(2), delivered(3)
            figures.append((prefix + "pout_dbm", pout))
            figures.append((prefix + "hd3_dbc", 20.0 * math.log10(third / first)))
            figures.append((prefix + "hd2_dbm", hd2))
            figures.append((prefix + "hd3_dbm", hd3))
            figures.append((prefix + "harmonic_dbm", max(hd2, hd3)))

    if iso is not None:
        samples = resample_periods(time, column(names, data, iso), f0, periods, end)
        leak = fundamental(samples, periods, iso)
        figures.append((prefix + "iso_db", avail_dbm - power_dbm(leak, load_ohm)))

    return figures


def measure_records(paths, f0, avail_dbm, load_ohm=50.0, periods=4,
                    out=None, iso=None, prefix="", loss_only=False, end=None,
                    current=None):
    """Figures of one record, or of several, each under its file's stem.

    Several records (one a load, say) also give the largest harmonic of all
    of them as prefix + harmonic_dbm.
    """
    if len(paths) == 1:
        return measure(paths[0], f0, avail_dbm, load_ohm, periods, out, iso,
                       prefix, loss_only, end, current)
    figures = []
    worst = None
    stems = [os.path.splitext(os.path.basename(path))[0] for path in paths]
    if len(set(stems)) != len(stems):
        raise MeasureError(f"records share a name: {' '.join(stems)}")
    for path, stem in zip(paths, stems):
        if not PREFIX.fullmatch(stem):
            raise MeasureError(f"record name {stem!r} is not a plain name")
        own = measure(path, f0, avail_dbm, load_ohm, periods, out, iso,
                      f"{prefix}{stem}_", loss_only, end, current)
        figures += own
        for name, value in own:
            if name == f"{prefix}{stem}_harmonic_dbm":
                worst = value if worst is None else max(worst, value)
    if worst is not None:
        figures.append((prefix + "harmonic_dbm", worst))
    return figures


def resolve(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure RF loss, isolation and harmonics from wrdata records.")
    parser.add_argument("wavefile", nargs="+",
                        help="one record, or several measured alike (one a load, say)")
    parser.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
    parser.add_argument("--avail-dbm", type=float, required=True,
                        help="power available from the 50 Ohm source, dBm")
    parser.add_argument("--load-ohm", type=float, default=50.0)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--out", metavar="COLUMN", help="delivered port voltage")
    parser.add_argument("--current", metavar="COLUMN",
                        help="current into the load at the delivered port")
    parser.add_argument("--iso", metavar="COLUMN", help="isolated port voltage")
    parser.add_argument("--prefix", default="", metavar="NAME_")
    parser.add_argument("--loss-only", action="store_true")
    parser.add_argument("--end", type=float, metavar="SECONDS",
                        help="end of the measured window (default: end of record)")
    args = parser.parse_args(argv)

    try:
        figures = measure_records([resolve(path) for path in args.wavefile],
                                  args.f0, args.avail_dbm, args.load_ohm,
                                  args.periods, args.out, args.iso, args.prefix,
                                  args.loss_only, args.end, args.current)
    except MeasureError as error:
        print(f"rfmeasure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
