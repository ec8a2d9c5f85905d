import os
import re
import shutil
import subprocess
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
}

PREPARE = r"""
lappend auto_path [file join {root} lib talload]
package require talload::sweep
set design [talload::core::read [file join {root} designs pa2g45.tcl]]
set device [talload::core::read {device}]
set point [talload::sweep::read_point [file join {root} designs pa2g45.point.tcl] designs/pa2g45.tcl]
{change}
set candidate [talload::sweep::candidate $design $device $point]
talload::sweep::prepare {folder} [dict create candidate $candidate] main_tt_1.1 ihp-sg13g2
"""


def run_point(name):
    if not DEVICE.is_file():
        pytest.fail(f"{DEVICE} is missing, run make first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    script = PREPARE.format(root=ROOT, device=DEVICE, change=VARIANTS[name], folder=folder)
    subprocess.run(["tclsh"], input=script, text=True, check=True, timeout=120)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = {}
    for key, value in FIGURE.findall(result.stdout):
        try:
            figures[key] = float(value)
        except ValueError:
            pass
    raw = RawRead(str(folder / "main_stack.raw"), verbose=False)
    waves = {name.lower(): np.asarray(raw.get_trace(name).get_wave(0), dtype=float)
             for name in raw.get_trace_names()}
    return figures, waves


def largest(wave):
    return max(wave.max(), -wave.min())


@pytest.fixture(scope="module", params=list(VARIANTS))
def stack(request):
    return request.param, *run_point(request.param)


# listed miss: on point 2.1181 the thin drain at VBC 2.1 V reaches only 0.037 V over the
# 1.3 V gate, so high_vbc no longer tells a gate-only figure apart; higher_vbc does
MISSES = {"high_vbc": "the thin drain lies only 0.037 V above the gate on point 2.1181"}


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
