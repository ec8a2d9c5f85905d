#!/usr/bin/env python3
import logging
import math
import os
import re
import sys
from pathlib import Path

# one thread, as every simulation of the project; openblas would start one per core
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ[variable] = "1"

try:
    import numpy as np
    from spicelib import RawRead
except ImportError as error:
    sys.exit(f"ideal_check: {sys.executable} cannot import the raw reader ({error})")

USAGE = ("usage: ideal_check.py RAW NETWORK, with RAW the raw file of the ideal-switch deck and NETWORK "
         "the network.tcl of talload size, read for pout_design, vdd1, f0 and rl")

VDS_LIMIT = 0.05
POUT_LIMIT = 0.03

NETWORK_KEYS = ("pout_design", "vdd1", "f0", "rl")
VECTORS = ("v(drain)", "v(control)", "v(rf_out)")

# a window edge that the raw misses by up to this many periods takes the nearest sample
EDGE_TOLERANCE = 0.01

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class Refusal(Exception):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}" if path else reason)


def read_network(path):
    if not path.is_file():
        raise Refusal(path, "no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != "dict create \\":
        raise Refusal(path, "does not start with 'dict create \\'")

    # the layout of talload::core::write, one key a line and a backslash on all but the last
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        last = number == len(lines)
        found = re.fullmatch(r"    (\w+) (\S+)" + ("" if last else r" \\"), line)
        if not found:
            raise Refusal(path, f"line {number} is not a key and a value: {line!r}")
        key, value = found.groups()
        if key in values:
            raise Refusal(path, f"key {key} is given twice")
        values[key] = value

    network = {}
    for key in NETWORK_KEYS:
        if key not in values:
            raise Refusal(path, f"key {key} is missing")
        value = values[key]
        if not NUMBER.fullmatch(value):
            raise Refusal(path, f"{key} is not a number (got {value!r})")
        value = float(value)
        if not math.isfinite(value) or value <= 0:
            raise Refusal(path, f"{key} must be finite and above zero (got {value})")
        network[key] = value
    return network


def read_raw(path):
    if not path.is_file():
        raise Refusal(path, "no such file")

    # spicelib logs its own complaints; the refusal below carries the reason
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise Refusal(path, f"cannot be read as a raw file ({type(error).__name__}: {error})") from None
    if len(raw.plots) != 1:
        raise Refusal(path, f"holds {len(raw.plots)} plots, not one transient plot")
    plot = raw.plots[0]
    if plot.get_plot_name().lower() != "transient analysis":
        raise Refusal(path, f"plot is {plot.get_plot_name()}, not a transient analysis")
    names = {name.lower(): name for name in plot.get_trace_names()}
    try:
        declared = int(plot.get_raw_property("No. Points"))
    except Exception as error:
        raise Refusal(path, f"has no point count in its header ({error})") from None

    waves = {}
    for name in ("time",) + VECTORS:
        if name not in names:
            raise Refusal(path, f"has no vector {name}")
        try:
            wave = np.asarray(plot.get_wave(names[name]), dtype=float)
        except Exception as error:
            raise Refusal(path, f"vector {name} cannot be read ({type(error).__name__}: {error})") from None
        if len(wave) != declared:
            raise Refusal(path, f"vector {name} holds {len(wave)} points of the {declared} declared")
        if not np.all(np.isfinite(wave)):
            raise Refusal(path, f"vector {name} holds values that are not finite")
        waves[name] = wave

    # ngspice writes the first time point with its sign flipped in some raw files
    time = np.abs(waves.pop("time"))
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise Refusal(path, "time does not rise through at least three points")
    return time, waves


def window(time, f0):
    span = (time[-1] - time[0]) * f0
    periods = math.floor(span + EDGE_TOLERANCE)
    if periods < 1:
        raise Refusal(None, f"the raw covers {span:.3f} periods of f0, less than a whole one")
    stop = time[-1]
    start = max(stop - periods / f0, time[0])
    return start, stop, periods


def cut(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, wave)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], wave[inside], [edges[1]])))


def fundamental_power(time, load, start, stop, f0, rl):
    t, v = cut(time, load, start, stop)
    omega = 2 * math.pi * f0
    span = stop - start
    real = 2 / span * np.trapezoid(v * np.cos(omega * t), t)
    imaginary = 2 / span * np.trapezoid(v * np.sin(omega * t), t)
    return (real ** 2 + imaginary ** 2) / (2 * rl)


def turnon_voltage(time, drain, control, start, stop):
    t, c = cut(time, control, start, stop)
    _, d = cut(time, drain, start, stop)
    low, high = c.min(), c.max()
    if not high - low > 0:
        raise Refusal(None, "the switch control does not move in the measured window")
    threshold = (low + high) / 2

    # rising crossings of the mid level, the largest drain voltage among them
    rising = np.nonzero((c[:-1] < threshold) & (c[1:] >= threshold))[0]
    if not len(rising):
        raise Refusal(None, "the switch control does not turn on in the measured window")
    share = (threshold - c[rising]) / (c[rising + 1] - c[rising])
    voltages = d[rising] + share * (d[rising + 1] - d[rising])
    return voltages[np.argmax(np.abs(voltages))]


def main(argv):
    if len(argv) != 3:
        raise Refusal(None, USAGE)
    raw_path, network_path = Path(argv[1]), Path(argv[2])
    network = read_network(network_path)
    time, waves = read_raw(raw_path)

    f0, vdd1 = network["f0"], network["vdd1"]
    start, stop, periods = window(time, f0)
    vds = turnon_voltage(time, waves["v(drain)"], waves["v(control)"], start, stop)
    pout = fundamental_power(time, waves["v(rf_out)"], start, stop, f0, network["rl"])
    error = pout / network["pout_design"] - 1

    print(f"ideal_periods = {periods}")
    print(f"ideal_vds_turnon_v = {vds:.6g}")
    print(f"ideal_pout_w = {pout:.6g}")
    print(f"ideal_pout_design_w = {network['pout_design']:.6g}")
    print(f"ideal_pout_err_pct = {100 * error:.4f}")

    misses = []
    if not abs(vds) < VDS_LIMIT * vdd1:
        misses.append(f"V_DS at turn-on {vds:.4g} V is not within {100 * VDS_LIMIT:g} % of VDD1 ({vdd1:g} V)")
    if not abs(error) < POUT_LIMIT:
        misses.append(f"Pout {pout:.4g} W is {100 * error:+.3f} % from Pout_design, "
                      f"not within {100 * POUT_LIMIT:g} %")
    return misses


if __name__ == "__main__":
    try:
        misses = main(sys.argv)
    except Refusal as refusal:
        sys.exit(f"ideal_check: {refusal}")
    for miss in misses:
        print(f"ideal_check: {miss}", file=sys.stderr)
    sys.exit(1 if misses else 0)
