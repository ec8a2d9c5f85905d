import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "sweep_benches"
DEVICE = ROOT / "build" / "pa2g45" / "device.tcl"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)

pytestmark = pytest.mark.built_netlist

# the committed point, and two with VBC raised and the drive lowered, where the
# thin device's drain, not its gate, should set the stress
VARIANTS = {
    "point": "",
    "high_vbc": "dict set point vbc 2.1\ndict set point gate_peak 1.3\n",
    "higher_vbc": "dict set point vbc 2.3\ndict set point gate_peak 1.2\n",
    "cgate_1_feed_10k": "dict set point cgate_ratio 1\ndict set point cgate_feed_r 10e3\n",
    "cgate_1": "dict set point cgate_ratio 1\ndict unset point cgate_feed_r\n",
    "point_feed_10k": "dict set point cgate_feed_r 10e3\n",
}
STRESS = ("point", "high_vbc", "higher_vbc")

PREPARE = r"""
lappend auto_path [file join {root} lib talload]
package require talload::sweep
set design [talload::core::read [file join {root} designs pa2g45.tcl]]
set device [talload::core::read {device}]
set point [talload::sweep::read_point [file join {root} designs pa2g45.point.tcl] designs/pa2g45.tcl]
{change}
set candidate [talload::sweep::candidate $design $device $point]
puts "cgate_ratio = [dict get $candidate values cgate_ratio]"
puts "cgate_feed_r = [dict get $candidate sizes cgate_feed_r]"
puts "cgate_f = [dict get $candidate sizes cgate]"
puts "f0 = [dict get $candidate network f0]"
puts "vbc = [dict get $candidate values vbc]"
talload::sweep::prepare {folder} [dict create candidate $candidate] {run} ihp-sg13g2
"""


def numbers(text):
    found = {}
    for key, value in FIGURE.findall(text):
        try:
            found[key] = float(value)
        except ValueError:
            pass
    return found


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def bench_step():
    found = re.findall(r"^\.param .*\btstep=([0-9.]+)([fpn])\b", (ROOT / "benches" / "main.sp").read_text(),
                       re.MULTILINE)
    assert len(found) == 1, "benches/main.sp sets no single tstep"
    return float(found[0][0]) * SCALE[found[0][1]]


def run_point(name, run):
    if not DEVICE.is_file():
        pytest.fail(f"{DEVICE} is missing, run make first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = RUNS / f"{name}_{run}"
    if folder.exists():
        shutil.rmtree(folder)
    script = PREPARE.format(root=ROOT, device=DEVICE, change=VARIANTS[name], folder=folder, run=run)
    prepared = subprocess.run(["tclsh"], input=script, text=True, check=True, timeout=120,
                              capture_output=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    seconds = time.monotonic() - start
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = numbers(result.stdout)
    figures["run_s"] = seconds
    raw = RawRead(str(folder / "main_stack.raw"), verbose=False)
    waves = {name.lower(): np.asarray(raw.get_trace(name).get_wave(0), dtype=float)
             for name in raw.get_trace_names()}
    return figures, waves, numbers(prepared.stdout)


def largest(wave):
    return max(wave.max(), -wave.min())


@pytest.fixture(scope="module", params=STRESS)
def stack(request):
    figures, waves, _ = run_point(request.param, "main_tt_1.1")
    return request.param, figures, waves


# On point 2.1181 the thin drain at VBC 2.1 V reached only 0.037 V over the 1.3 V gate,
# so high_vbc was a listed miss there; on the point of attempt 4 it passes.
MISSES = {}


def test_thin_oxide_stress(stack, request):
    name, figures, waves = stack
    if name in MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISSES[name]))
    vss = waves["v(vss)"]
    mid = waves["v(xdut.mid)"] - vss
    gate = waves["v(main_gate)"] - vss
    expected = max(largest(mid), largest(gate), largest(gate - mid))
    assert figures["main_lv_stress_v"] == pytest.approx(expected, abs=1e-3)
    if name != "point":
        # the drain of the thin device sets it, so a gate-only figure would be caught
        assert largest(mid) > largest(gate) + 0.05
        assert figures["main_lv_stress_v"] > largest(gate) + 0.05


def test_thick_oxide_figures(stack):
    name, figures, waves = stack
    vss = waves["v(vss)"]
    drain = waves["v(main_drain)"] - vss
    mid = waves["v(xdut.mid)"] - vss
    cg_gate = waves["v(xdut.cg_gate)"] - vss
    vds = (drain - mid).max()
    vgs = largest(cg_gate - mid)
    vgd = largest(cg_gate - drain)
    assert figures["main_hv_vds_v"] == pytest.approx(vds, abs=1e-3)
    assert figures["main_hv_vgs_v"] == pytest.approx(vgs, abs=1e-3)
    assert figures["main_hv_vgd_v"] == pytest.approx(vgd, abs=1e-3)
    # the common-gate device's own V_DS, not the stack's
    assert figures["main_vds_peak_v"] == pytest.approx(drain.max(), abs=1e-3)
    assert figures["main_vds_peak_v"] > figures["main_hv_vds_v"] + 0.3
    # V_GS and V_GD differ enough that swapped nodes would fail
    assert abs(vgs - vgd) > 5e-3


# common-gate node at main_tt_1.0, and whether it is expected still settling after the
# bench's settling periods: 1 C_GG behind 10 kohm, 1 C_GG on the three-period feed, the
# committed point on its three-period feed, and the committed point behind 10 kohm (point
# 4.3614 reads -24.8 mV after 10 settling periods)
SETTLING = {"cgate_1_feed_10k": True, "cgate_1": False, "point": False, "point_feed_10k": True}
# listed miss: the expectation for cgate_1 was made with 15 settling periods
SETTLE_MISSES = {
    "cgate_1": "1 C_GG on the three-period feed reads main_cg_settle_mv -10.07 at main_tt_1.0 (-24.02 "
               "with 5 settling periods); the bench measures 10 to 20 periods after the start, where the "
               "1 C_GG gate on its three-period feed has not settled within 10 mV",
}


@pytest.fixture(scope="module", params=list(SETTLING))
def settle(request):
    return request.param, *run_point(request.param, "main_tt_1.0")


def test_cg_settle_feed(settle):
    name, figures, waves, sizes = settle
    periods = sizes["cgate_feed_r"] * sizes["cgate_f"] * sizes["f0"]
    print(f"{name}: {sizes['cgate_ratio']:g} C_GG, {1e12 * sizes['cgate_f']:.4g} pF behind "
          f"{sizes['cgate_feed_r']:.4g} ohm ({periods:.4g} periods), "
          f"main_cg_settle_mv {figures['main_cg_settle_mv']:.4g}, ngspice {figures['run_s']:.1f} s")
    committed = re.search(r"^\s+cgate_ratio (\S+) \\$", (ROOT / "designs" / "pa2g45.point.tcl").read_text(), re.MULTILINE)
    assert committed, "designs/pa2g45.point.tcl has no cgate_ratio"
    assert sizes["cgate_ratio"] == (1 if name.startswith("cgate_1") else float(committed.group(1)))
    if name in ("cgate_1", "point"):
        assert periods == pytest.approx(3.0, rel=1e-3)
    else:
        assert sizes["cgate_feed_r"] == pytest.approx(10e3)


def test_cg_settle_against_raw(settle):
    name, figures, waves, sizes = settle
    time = np.abs(waves["time"])
    gate = waves["v(xdut.cg_gate)"] - waves["v(vss)"]
    # the raw starts two steps before the window, which the log gives to six figures
    start, stop = figures["main_window_start_s"], figures["main_window_stop_s"]
    assert bench_step() <= start - time[0] <= 2 * bench_step() + 1e-14
    assert time[-1] == pytest.approx(stop, abs=1e-15)
    # meas avg takes the samples inside the window over their own span, with no end interpolated
    inside = (time >= start) & (time <= stop)
    window, node = time[inside], gate[inside]
    mean = np.sum((node[1:] + node[:-1]) * np.diff(window)) / 2 / (window[-1] - window[0])
    assert figures["main_cg_settle_mv"] == pytest.approx(1e3 * (mean - sizes["vbc"]), abs=0.01)


def test_cg_settle_limit(settle, request):
    name, figures, waves, sizes = settle
    if name in SETTLE_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=SETTLE_MISSES[name]))
    assert (abs(figures["main_cg_settle_mv"]) > 10) == SETTLING[name]
