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
    sys.exit(f"main_post: {sys.executable} cannot import the raw reader ({error})")

RAW = "main.raw"
LOG = "run.log"

# uniform grid of the FFT, in points per period of f0
GRID_PER_PERIOD = 64

# in periods of f0. A window edge that the raw misses by up to EDGE_TOLERANCE takes the value
# of the nearest sample, both in the integrals and on the FFT grid.
EDGE_TOLERANCE = 0.01
WHOLE_TOLERANCE = 1e-3

LOG_FIGURES = (
    "main_f0_hz",
    "main_window_start_s",
    "main_window_stop_s",
    "main_load_ohm",
    "main_pout_dbm",
    "main_pae_pct",
)

VECTORS = {
    "v(rf_out)": ("v(rf_out)",),
    "v(vss)": ("v(vss)",),
    "v(vdd1)": ("v(vdd1)",),
    "i(vdd1)": ("i(vdd1)", "vdd1#branch"),
    "v(main_gate)": ("v(main_gate)",),
    "i(vdrive)": ("i(vdrive)", "vdrive#branch"),
}


class Refusal(Exception):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}" if path else reason)


def run_folder(argv):
    if len(argv) > 2:
        raise Refusal(None, "takes one run folder at most")
    if len(argv) == 2:
        folder = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise Refusal(None, "no run folder (give it as the argument or in SIGNOFF_DIR)")
    folder = Path(folder)
    if not folder.is_dir():
        raise Refusal(folder, "no such run folder")
    return folder


def read_log(path):
    if not path.is_file():
        raise Refusal(path, "no such file")
    text = path.read_text(errors="replace")

    figures = {}
    for name in LOG_FIGURES:
        found = re.findall(rf"^[ \t]*{name}[ \t]*=[ \t]*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise Refusal(path, f"{name} is not printed")
        try:
            value = float(found[-1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Refusal(path, f"{name} = {found[-1]} is not a finite number")
        figures[name] = value
    return figures


def window_of(path, figures):
    f0 = figures["main_f0_hz"]
    start = figures["main_window_start_s"]
    stop = figures["main_window_stop_s"]
    if f0 <= 0:
        raise Refusal(path, f"main_f0_hz = {f0:g} is not positive")
    if figures["main_load_ohm"] <= 0:
        raise Refusal(path, f"main_load_ohm = {figures['main_load_ohm']:g} is not positive")
    if stop <= start:
        raise Refusal(path, f"window stop {stop:g} s is not after its start {start:g} s")

    periods = (stop - start) * f0
    whole = round(periods)
    if abs(periods - whole) > WHOLE_TOLERANCE:
        raise Refusal(path, f"window of {periods:.4f} periods is not a whole number of periods")
    if whole < 2:
        raise Refusal(path, f"window of {whole} period is shorter than 2 periods")
    return start, stop, whole


def read_raw(path):
    if not path.is_file():
        raise Refusal(path, "no such file")
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise Refusal(path, f"cannot read raw file ({error})") from None

    if not raw.plots:
        raise Refusal(path, "cannot read raw file (no complete plot)")
    if len(raw.plots) > 1:
        raise Refusal(path, f"holds {len(raw.plots)} plots, not one transient plot")
    plot = raw.plots[0]
    if plot.get_plot_name().lower() != "transient analysis":
        raise Refusal(path, f"plot is {plot.get_plot_name()}, not a transient analysis")

    names = {name.casefold(): name for name in plot.get_trace_names()}
    missing = [wanted for wanted, spellings in VECTORS.items()
               if not any(spelling in names for spelling in spellings)]
    if "time" not in names:
        missing.insert(0, "time")
    if missing:
        raise Refusal(path, f"vector {', '.join(missing)} missing (holds {', '.join(names.values())})")

    waves = {}
    try:
        waves["time"] = np.asarray(plot.get_wave(names["time"]), dtype=float)
        for wanted, spellings in VECTORS.items():
            stored = next(names[spelling] for spelling in spellings if spelling in names)
            waves[wanted] = np.asarray(plot.get_wave(stored), dtype=float)
    except Exception as error:
        raise Refusal(path, f"cannot read raw file ({error})") from None

    for name, wave in waves.items():
        if len(wave) != len(waves["time"]) or len(wave) < 2:
            raise Refusal(path, f"vector {name} has {len(wave)} points")
        if not np.all(np.isfinite(wave)):
            raise Refusal(path, f"vector {name} holds a value that is not finite")
    if np.any(np.diff(waves["time"]) < 0):
        raise Refusal(path, "time does not increase")
    return waves


def check_cover(path, time, start, stop, period):
    tolerance = EDGE_TOLERANCE * period
    if time[0] > start + tolerance:
        raise Refusal(path, f"first sample at {time[0]:.6g} s is {(time[0] - start) / period:.3f} periods "
                            f"after the window start {start:.6g} s")
    if time[-1] < stop - tolerance:
        raise Refusal(path, f"last sample at {time[-1]:.6g} s is {(stop - time[-1]) / period:.3f} periods "
                            f"before the window stop {stop:.6g} s")


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edge_values = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([edge_values[0]], values[inside], [edge_values[1]]))
    return np.trapezoid(y, t) / (stop - start)


def fundamental(time, values, start, stop, periods):
    points = GRID_PER_PERIOD * periods
    grid = start + (stop - start) * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, time, values))
    return 2 * abs(spectrum[periods]) / points


def figures_of(folder):
    log_path = folder / LOG
    raw_path = folder / RAW
    log = read_log(log_path)
    start, stop, periods = window_of(log_path, log)
    waves = read_raw(raw_path)
    time = waves["time"]
    check_cover(raw_path, time, start, stop, 1 / log["main_f0_hz"])

    # output power
    load = waves["v(rf_out)"] - waves["v(vss)"]
    amplitude = fundamental(time, load, start, stop, periods)
    pout = amplitude ** 2 / (2 * log["main_load_ohm"])
    if pout <= 0:
        raise Refusal(raw_path, "load voltage has no fundamental")
    pout_dbm = 10 * math.log10(pout / 1e-3)

    # supply and gate power
    pdc = window_mean(time, -waves["v(vdd1)"] * waves["i(vdd1)"], start, stop)
    if pdc <= 0:
        raise Refusal(raw_path, f"P_DC = {pdc * 1e3:.6g} mW is not positive (Vdd1 must deliver power, "
                                "so i(vdd1) must be negative)")
    drive = waves["v(main_gate)"] - waves["v(vss)"]
    pgate = window_mean(time, -drive * waves["i(vdrive)"], start, stop)
    pae = (pout - pgate) / pdc * 100

    return {
        "main_pout_fft_dbm": pout_dbm,
        "main_pdc_int_mw": pdc * 1e3,
        "main_pgate_int_mw": pgate * 1e3,
        "main_pae_int_pct": pae,
        "main_pout_fft_err_db": abs(pout_dbm - log["main_pout_dbm"]),
        "main_pae_int_err_pct": abs(pae - log["main_pae_pct"]),
    }


def main(argv):
    try:
        figures = figures_of(run_folder(argv))
    except Refusal as refusal:
        print(f"main_post: {refusal}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
