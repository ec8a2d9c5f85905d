import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
RUNS = ROOT / "build" / "tests" / "benches"
BUILD = ROOT / "build" / "pa2g45"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)

pytestmark = pytest.mark.built_netlist


def limit(name):
    config = tomllib.loads((ROOT / "signoff" / "pa2g45.toml").read_text())
    for row in config["spec"]:
        if row["name"] == name:
            return row["max"] if "max" in row else row["min"]
    raise KeyError(f"no row {name} in signoff/pa2g45.toml")


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def parts():
    text = (BUILD / "parts.tcl").read_text()
    return {key: float(value) for key, value in
            re.findall(r"^\s+(\w+) ([-+0-9.eE]+)(?: \\)?$", text, re.MULTILINE)}


def ngspice(folder, text, files=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


def hand_deck(deck, replace=()):
    for path in (BUILD / "pa2g45_main.spice", BUILD / "pa2g45_parts.spice", SPICEINIT):
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make first")
    text = (ROOT / deck).read_text()
    text = re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}",
                  text, flags=re.MULTILINE)
    for old, new in replace:
        assert old in text, f"{deck} has no '{old}'"
        text = text.replace(old, new)
    return text


def control_block(deck, start="", stop=".endc"):
    text = (ROOT / deck).read_text()
    begin = text.index(start) if start else text.index(".control") + len(".control\n")
    return text[begin:text.index(stop, begin)]


@pytest.fixture(scope="module")
def main_run():
    folder = RUNS / "main_tt"
    status, log = ngspice(folder, hand_deck("benches/main.sp"))
    assert status == 0, log[-2000:]
    return folder, figures(log)


def test_main_post_agrees(main_run):
    folder, deck = main_run
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "main_post.py"), str(folder)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    post = figures(result.stdout)
    assert post["main_pout_fft_err_db"] <= limit("main_pout_fft_err")
    assert post["main_pae_int_err_pct"] <= limit("main_pae_int_err")
    assert abs(post["main_pdc_int_mw"] - deck["main_pdc_mw"]) < 0.01 * deck["main_pdc_mw"]
    assert abs(post["main_pgate_int_mw"] - deck["main_pgate_mw"]) < 0.01 * deck["main_pgate_mw"]


def waves(path, names):
    raw = RawRead(str(path), verbose=False)
    found = {"time": np.abs(raw.get_trace("time").get_wave())}
    found.update({name: raw.get_trace(name).get_wave() for name in names})
    return found


def test_main_second_calculation(main_run):
    folder, deck = main_run
    wave = waves(folder / "main.raw", ("v(rf_out)", "v(vss)", "v(main_gate)", "v(main_drain)"))
    time = wave["time"]
    vds = wave["v(main_drain)"] - wave["v(vss)"]
    vgs = wave["v(main_gate)"] - wave["v(vss)"]

    # inner nodes of the cascode, written by the same transient
    stack = waves(folder / "main_stack.raw", ("v(xdut.mid)", "v(xdut.cg_gate)", "v(vss)"))
    assert np.array_equal(stack["time"], time)
    mid = stack["v(xdut.mid)"] - stack["v(vss)"]
    cg_gate = stack["v(xdut.cg_gate)"] - stack["v(vss)"]

    # peaks on the simulator's samples, the thick-oxide ones of the common-gate device
    hv_vds = (vds - mid).max()
    hv_vgs = np.abs(cg_gate - mid).max()
    hv_vgd = np.abs(cg_gate - vds).max()
    assert deck["main_vds_peak_v"] == pytest.approx(vds.max(), abs=1e-3)
    assert deck["main_hv_vds_v"] == pytest.approx(hv_vds, abs=1e-3)
    assert deck["main_hv_vgs_v"] == pytest.approx(hv_vgs, abs=1e-3)
    assert deck["main_hv_vgd_v"] == pytest.approx(hv_vgd, abs=1e-3)
    lv_stress = max(np.abs(mid).max(), np.abs(vgs).max(), np.abs(vgs - mid).max())
    assert deck["main_lv_stress_v"] == pytest.approx(lv_stress, abs=1e-3)

    # figures of the switch's own nodes would be caught
    assert abs(hv_vds - vds.max()) > 0.01
    assert abs(hv_vgs - np.abs(vgs).max()) > 0.005
    assert abs(hv_vgd - np.abs(vgs - vds).max()) > 0.01
    assert abs(hv_vgs - hv_vgd) > 0.01

    # mean of the common-gate node off VBC
    start, stop = deck["main_window_start_s"], deck["main_window_stop_s"]
    # meas avg takes the samples inside the window over their own span, with no end interpolated
    inside = (time >= start) & (time <= stop)
    window, node = time[inside], cg_gate[inside]
    mean = np.sum((node[1:] + node[:-1]) * np.diff(window)) / 2 / (window[-1] - window[0])
    assert deck["main_cg_settle_mv"] == pytest.approx(1e3 * (mean - parts()["vbc"]), abs=0.01)

    # duty of the ideal drive above the threshold, by hand
    values = parts()
    angle = np.linspace(0, 2 * math.pi, 200000, endpoint=False)
    drive = values["vb1"] + values["drive_a"] * (np.sin(angle) / 2 - 2 * np.cos(2 * angle) / (3 * math.pi))
    assert deck["main_duty_pct"] == pytest.approx(100 * np.mean(drive > values["vth"]), abs=0.2)

    # drain voltage where the gate first rises through the threshold
    rising = np.nonzero((vgs[:-1] < values["vth"]) & (vgs[1:] >= values["vth"]))[0][0]
    share = (values["vth"] - vgs[rising]) / (vgs[rising + 1] - vgs[rising])
    turnon = vds[rising] + share * (vds[rising + 1] - vds[rising])
    assert deck["main_vds_turnon_v"] == pytest.approx(turnon, abs=0.01)


# meas integ interpolates at both window edges, meas avg takes the samples inside the
# window over their own span
def window_integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return np.trapezoid(np.concatenate(([edges[0]], values[inside], [edges[1]])),
                        np.concatenate(([start], time[inside], [stop])))


def sample_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# in the printed units, far below the 20 points of a halved efficiency
EFFICIENCY_TOLERANCE = {
    "main_pout_dbm": 0.005,
    "main_pdc_mw": 0.01,
    "main_pgate_mw": 0.001,
    "main_de_pct": 0.02,
    "main_pae_pct": 0.02,
}


def efficiency_misses(folder, deck):
    wave = waves(folder / "main.raw", ("v(rf_out)", "v(vss)", "v(vdd1)", "i(vdd1)", "v(main_gate)", "i(vdrive)"))
    time = wave["time"]
    start, stop = deck["main_window_start_s"], deck["main_window_stop_s"]
    phase = 2 * math.pi * deck["main_f0_hz"] * time
    load = wave["v(rf_out)"] - wave["v(vss)"]
    fundamental = 2 * abs(window_integral(time, load * np.cos(phase), start, stop)
                          + 1j * window_integral(time, load * np.sin(phase), start, stop)) / (stop - start)
    pout = fundamental ** 2 / (2 * deck["main_load_ohm"])
    pdc = sample_mean(time, -wave["v(vdd1)"] * wave["i(vdd1)"], start, stop)
    drive = wave["v(main_gate)"] - wave["v(vss)"]
    pgate = sample_mean(time, -drive * wave["i(vdrive)"], start, stop)
    hand = {
        "main_pout_dbm": 10 * math.log10(pout / 1e-3),
        "main_pdc_mw": 1e3 * pdc,
        "main_pgate_mw": 1e3 * pgate,
        "main_de_pct": 100 * pout / pdc,
        "main_pae_pct": 100 * (pout - pgate) / pdc,
    }
    return {name: (deck[name], value) for name, value in hand.items()
            if abs(deck[name] - value) > EFFICIENCY_TOLERANCE[name]}


def test_main_efficiency_second_calculation(main_run):
    folder, deck = main_run
    assert efficiency_misses(folder, deck) == {}


def patched(source, patch, copy):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["patch", "--quiet", f"--output={copy}", str(source), str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_main_efficiency_catches_half_de():
    copy = patched(ROOT / "benches" / "main.sp", CASES / "main_de_half.patch", RUNS / "main_de_half.sp")
    folder = RUNS / "main_de_half"
    status, log = ngspice(folder, hand_deck(copy))
    assert status == 0, log[-2000:]
    misses = efficiency_misses(folder, figures(log))
    assert list(misses) == ["main_de_pct"], misses
    printed, hand = misses["main_de_pct"]
    assert printed == pytest.approx(hand / 2, abs=EFFICIENCY_TOLERANCE["main_de_pct"])


# the raw starts two steps before the window, so the bench's 2 f0 integrals begin
# at the window start and not at the first sample after it
def test_main_hd2_second_calculation(main_run):
    folder, deck = main_run
    wave = waves(folder / "main.raw", ("v(rf_out)", "v(vss)"))
    start, stop, f0 = deck["main_window_start_s"], deck["main_window_stop_s"], deck["main_f0_hz"]
    periods = round((stop - start) * f0)
    grid = np.linspace(start, stop, periods * 128, endpoint=False)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, wave["time"], wave["v(rf_out)"] - wave["v(vss)"])))
    hd2 = 20 * math.log10(spectrum[2 * periods] / spectrum[periods])
    assert deck["main_hd2_dbc"] == pytest.approx(hd2, abs=0.3)


def test_main_cascode_cell_prints_stack_figures(main_run):
    folder, deck = main_run
    assert parts()["cascode"] == 1
    for name in ("main_pout_dbm", "main_lv_stress_v", "main_cg_settle_mv"):
        assert name in deck
    assert (folder / "main_stack.raw").is_file()


def test_main_missing_parts_fails():
    text = hand_deck("benches/main.sp", [(str(BUILD / "pa2g45_parts.spice"), str(RUNS / "no_such_parts.spice"))])
    status, log = ngspice(RUNS / "main_no_parts", text)
    assert status != 0 or "main_pout_dbm" not in figures(log)


def amam_error(pouts, block=None):
    if block is None:
        block = control_block("benches/main_amam.sp", "* largest deviation")
    text = (CASES / "amam_error.sp").read_text().replace("ERROR_BLOCK", block)
    for index, value in enumerate(pouts):
        text = text.replace(f"POUT{index}", repr(value))
    status, log = ngspice(RUNS / "amam_error", text)
    assert status == 0, log[-2000:]
    return figures(log)


AMAM_LEVELS = (1.0, 0.562, 0.316, 0.178)


def amam_errors(pouts):
    return [abs(pouts[k] - pouts[0] - 20 * math.log10(AMAM_LEVELS[k])) for k in (1, 2, 3)]


def amam_hand(pouts):
    return max(amam_errors(pouts))


# ids give the worst step, then the order of the other two
AMAM_PICKS = {
    "worst_562_then_316": (13.0, 6.0, 2.0, -2.5, -20.0),
    "worst_562_then_178": (13.0, 6.0, 3.0, -2.0, -20.0),
    "worst_316_then_562": (13.0, 9.0, 5.0, -1.5, -20.0),
    "worst_316_then_178": (13.0, 8.2, 0.0, -3.0, -20.0),
    "worst_178_then_562": (13.0, 8.5, 3.0, 1.0, -20.0),
    "worst_178_then_562_316_below": (13.0, 9.2, 2.4, 2.5, -20.0),
    "worst_178_then_562_178_below": (13.0, 10.0, 3.0, -5.0, -20.0),
    "worst_178_then_316": (13.0, 8.0, 4.0, 1.0, -20.0),
}


def amam_past_limit(step, margin):
    pouts = [13.0 + 20 * math.log10(level) for level in AMAM_LEVELS] + [-20.0]
    pouts[step] += limit("main_amam") + margin
    return pouts


@pytest.mark.parametrize("case", AMAM_PICKS)
def test_amam_error_picks_largest(case):
    pouts = AMAM_PICKS[case]
    errors = dict(zip(("562", "316", "178"), amam_errors(pouts)))
    order = sorted(errors, key=errors.get, reverse=True)
    assert case.startswith(f"worst_{order[0]}_then_{order[1]}"), errors

    found = amam_error(pouts)
    assert found["main_amam_err_db"] == pytest.approx(amam_hand(pouts), abs=1e-4)
    assert found["main_feedthrough_dbm"] == pytest.approx(pouts[4], abs=1e-6)


@pytest.mark.parametrize("margin", [0.01, -0.01], ids=["past", "inside"])
@pytest.mark.parametrize("step", [1, 2, 3], ids=["at_562", "at_316", "at_178"])
def test_amam_error_just_past_limit(step, margin):
    # one step off the straight line by the limit and the margin, the others on it
    found = amam_error(amam_past_limit(step, margin))["main_amam_err_db"]
    assert found == pytest.approx(limit("main_amam") + margin, abs=1e-4)
    assert (found > limit("main_amam")) == (margin > 0)


@pytest.mark.parametrize("keep, condition", [
    ("last_step", "if 1"),
    ("first_step", "if k eq 1"),
], ids=["last_step_only", "first_step_only"])
def test_amam_cases_catch_wrong_pick(keep, condition):
    # deliberate test bug in a copy of the error block: the if keeps only one step
    block = control_block("benches/main_amam.sp", "* largest deviation")
    assert "if error > main_amam_err_db" in block
    block = block.replace("if error > main_amam_err_db", condition)

    cases = list(AMAM_PICKS.values())
    cases += [amam_past_limit(step, 0.01) for step in (1, 2, 3)]
    misses = [pouts for pouts in cases
              if abs(amam_error(pouts, block)["main_amam_err_db"] - amam_hand(pouts)) > 1e-3]
    assert misses, f"every case passes with only the {keep.replace('_', ' ')} kept"


@pytest.fixture(scope="module")
def amam_run():
    status, log = ngspice(RUNS / "amam_tt", hand_deck("benches/main_amam.sp"))
    assert status == 0, log[-2000:]
    return log


def test_amam_bench_levels(amam_run):
    found = figures(amam_run)
    pouts = [found[f"main_amam_pout_{name}_dbm"] for name in ("full", "562", "316", "178")]
    assert found["main_amam_err_db"] == pytest.approx(amam_hand(pouts + [0.0]), abs=1e-3)


def test_amam_cascode_cell_prints_settle_figure(amam_run):
    found = figures(amam_run)
    assert "main_amam_err_db" in found
    assert "main_amam_cg_settle_mv" in found
    assert amam_run.count("cg_gate_mean") == 5


MAIN_INSTANCE = "Xdut main_gate main_bias main_drain vss pa2g45_main\n"


# single switch: a stand-in switch cell on the switch's instance, the built parts with
# cascode=0, and the thick-oxide figures from main_gate and main_drain
def switch_run(name, deck):
    parts = (BUILD / "pa2g45_parts.spice").read_text()
    assert parts.count(" cascode=1\n") == 1, "the built parts file sets no cascode=1"
    stage = (ROOT / "benches" / "main_stage.cir").read_text()
    assert stage.count(MAIN_INSTANCE) == 1, "benches/main_stage.cir has no cascode cell instance"
    text = hand_deck(deck, [
        (str(BUILD / "pa2g45_main.spice"), str(CASES / "switch_cell.spice")),
        (str(BUILD / "pa2g45_parts.spice"), "parts.spice"),
        (str(ROOT / "benches" / "main_stage.cir"), "stage.cir"),
    ])
    files = {
        "parts.spice": parts.replace(" cascode=1\n", " cascode=0\n"),
        "stage.cir": stage.replace(MAIN_INSTANCE, "Xdut main_gate main_drain vss pa2g45_switch\n"),
    }
    return ngspice(RUNS / name, text, files)


def test_main_switch_cell_figures():
    status, log = switch_run("main_switch", "benches/main.sp")
    assert status == 0, log[-2000:]
    deck = figures(log)
    folder = RUNS / "main_switch"
    wave = waves(folder / "main.raw", ("v(vss)", "v(main_gate)", "v(main_drain)"))
    vds = wave["v(main_drain)"] - wave["v(vss)"]
    vgs = wave["v(main_gate)"] - wave["v(vss)"]
    vgd = wave["v(main_gate)"] - wave["v(main_drain)"]
    assert deck["main_vds_peak_v"] == pytest.approx(vds.max(), abs=1e-3)
    assert deck["main_hv_vds_v"] == pytest.approx(vds.max(), abs=1e-3)
    assert deck["main_hv_vgs_v"] == pytest.approx(np.abs(vgs).max(), abs=1e-3)
    assert deck["main_hv_vgd_v"] == pytest.approx(np.abs(vgd).max(), abs=1e-3)
    assert abs(np.abs(vgs).max() - np.abs(vgd).max()) > 0.01

    # V_GS peaks on its positive side and V_GD on its negative side, so the pick of the
    # larger magnitude is taken in both orders
    assert vgs.max() > -vgs.min() + 0.1
    assert -vgd.min() > vgd.max() + 0.1

    # no inner node, so no stack figure and no settling figure
    assert "main_pout_dbm" in deck
    assert "lv_stress" not in log
    assert "cg_settle" not in log
    assert not (folder / "main_stack.raw").exists()


def test_amam_switch_cell_has_no_settle_figure():
    status, log = switch_run("amam_switch", "benches/main_amam.sp")
    assert status == 0, log[-2000:]
    assert "main_amam_err_db" in figures(log)
    assert "cg_settle" not in log
    assert "cg_gate_mean" not in log


# stand-in cascode cells in place of the built one, on the built parts, with the
# common-gate node's offset in mV at each supply step
SETTLE_STEPS = ("full", "562", "316", "178", "0")


def cascode_run(name, deck, cell, offsets, drop="", extra=""):
    parts = (BUILD / "pa2g45_parts.spice").read_text()
    assert parts.count(" cascode=1\n") == 1, "the built parts file sets no cascode=1"
    if drop:
        parts, count = re.subn(drop, "", parts)
        assert count == 1, f"the built parts file has no match of {drop}"
    stage = (ROOT / "benches" / "main_stage.cir").read_text()
    assert stage.count(MAIN_INSTANCE) == 1, "benches/main_stage.cir has no cascode cell instance"
    values = " ".join(f"offset_{step}_mv={value!r}" for step, value in zip(SETTLE_STEPS, offsets))
    text = hand_deck(deck, [
        (str(BUILD / "pa2g45_main.spice"), str(CASES / cell)),
        (str(BUILD / "pa2g45_parts.spice"), "parts.spice"),
        (".param vdd=1.0\n", f".param vdd=1.0\n.param {values}{extra}\n"),
    ])
    return ngspice(RUNS / name, text, {"parts.spice": parts})


# a swapped sign or a lost mV scale fails the first two, the others sit 0.1 mV either
# side of the 10 mV that tests/test_sweep_benches.py holds the cascode point to
@pytest.mark.parametrize("offset", [23.0, -23.0, 10.1, 9.9, -10.1],
                         ids=["above", "below", "past_limit", "inside_limit", "past_limit_below"])
def test_main_cg_settle_hand(offset):
    status, log = cascode_run(f"settle_{offset:g}", "benches/main.sp", "cascode_offset.spice",
                              [offset] * 5)
    assert status == 0, log[-2000:]
    found = figures(log)["main_cg_settle_mv"]
    assert found == pytest.approx(offset, abs=0.05)
    assert (abs(found) > 10) == (abs(offset) > 10)


# offsets in mV at the full, 562, 316, 178 and 0 steps; ids name the step furthest off VBC,
# and in the negative cases a signed maximum would take the positive runner-up
AMAM_SETTLES = {
    "full_then_178": (30.0, 10.0, -5.0, 20.0, 2.0),
    "178_then_full": (20.0, 10.0, -5.0, 30.0, 2.0),
    "178_over_negative": (10.0, -25.0, 5.0, 30.0, 2.0),
    "negative_full": (-30.0, 20.0, 10.0, 5.0, 2.0),
    "negative_316": (20.0, 10.0, -30.0, 5.0, 2.0),
    "negative_0": (5.0, -10.0, 15.0, 20.0, -25.0),
}


def settle_hand(offsets):
    return max(offsets, key=abs)


@pytest.mark.parametrize("case", AMAM_SETTLES)
def test_amam_cg_settle_picks_largest(case):
    offsets = AMAM_SETTLES[case]
    magnitudes = sorted(abs(value) for value in offsets)
    assert magnitudes[-1] > magnitudes[-2]
    status, log = cascode_run(f"amam_settle_{case}", "benches/main_amam.sp", "cascode_offset.spice",
                              offsets)
    assert status == 0, log[-2000:]
    assert log.count("cg_gate_mean") == 5
    assert figures(log)["main_amam_cg_settle_mv"] == pytest.approx(settle_hand(offsets), abs=0.05)


def settle_pick(offsets, block):
    text = (CASES / "amam_settle_pick.sp").read_text().replace("PICK_BLOCK", block)
    for index, value in enumerate(offsets):
        text = text.replace(f"SETTLE{index}", repr(value))
    status, log = ngspice(RUNS / "amam_settle_pick", text)
    assert status == 0, log[-2000:]
    return figures(log)["main_amam_cg_settle_mv"]


@pytest.mark.parametrize("old, new", [
    ("if abs(settles[k]) > abs(main_amam_cg_settle_mv)", "if settles[k] > main_amam_cg_settle_mv"),
    ("if abs(settles[k]) > abs(main_amam_cg_settle_mv)", "if 1"),
], ids=["signed_largest", "last_step_only"])
def test_amam_settle_cases_catch_wrong_pick(old, new):
    block = control_block("benches/main_amam.sp", "* common-gate node, the step furthest")
    for offsets in AMAM_SETTLES.values():
        assert settle_pick(offsets, block) == pytest.approx(settle_hand(offsets), abs=1e-3)

    # deliberate test bug in a copy of the pick block: the comparison is replaced
    assert old in block
    block = block.replace(old, new)
    misses = [offsets for offsets in AMAM_SETTLES.values()
              if abs(settle_pick(offsets, block) - settle_hand(offsets)) > 1e-3]
    assert misses, f"every case passes with '{new}'"


@pytest.mark.parametrize("deck", ["benches/main.sp", "benches/main_amam.sp"], ids=["main", "amam"])
def test_missing_cg_gate_fails(deck):
    name = Path(deck).stem
    status, log = cascode_run(f"{name}_no_cg_gate", deck, "cascode_no_cg_gate.spice", [23.0] * 5)
    assert status != 0
    assert "error: no data of xdut." in log
    assert "error: the transient" not in log
    assert "cg_settle_mv =" not in log
    assert "_dbm =" not in log


@pytest.mark.parametrize("deck", ["benches/main.sp", "benches/main_amam.sp"], ids=["main", "amam"])
def test_parts_without_vbc_fails(deck):
    name = Path(deck).stem
    status, log = cascode_run(f"{name}_no_vbc", deck, "cascode_offset.spice", [23.0] * 5,
                              drop=r" vbc=\S+")
    assert status != 0
    assert "Undefined parameter [vbc]" in log
    assert "cg_settle_mv =" not in log


# stand-in cascode cell whose transient aborts at stop_time while VDD1 is at stop_vdd,
# and a stop_time of 1 s lets it run to its end
def stopped_run(name, deck, stop_time, stop_vdd=1.0):
    return cascode_run(name, deck, "cascode_stops.spice", [0.0] * 5,
                       extra=f" stop_time={stop_time!r} stop_vdd={stop_vdd!r}")


STOPPED = re.compile(r"^error: the transient (?:at VDD1 = (\S+) V )?stopped at (\S+) s, "
                     r"short of its stop time (\S+) s$", re.MULTILINE)


def rf_timing(deck="benches/main.sp"):
    found = re.findall(r"^\.param settle_periods=(\d+) measure_periods=(\d+) tstep=([0-9.]+)p$",
                       (ROOT / deck).read_text(), re.MULTILINE)
    assert len(found) == 1, f"{deck} has no single '.param settle_periods=... tstep=...p' line"
    settle, measure, step = found[0]
    return (int(settle) + int(measure)) / parts()["f0"], float(step) * 1e-12


def idle_step():
    found = re.findall(r"^tran ([0-9.]+)p \$&tstop 0 \1p$", (ROOT / "benches" / "idle.sp").read_text(),
                       re.MULTILINE)
    assert len(found) == 1, "benches/idle.sp has no single 'tran STEPp $&tstop 0 STEPp' line"
    return float(found[0]) * 1e-12


def bench_timing(deck):
    if deck == "benches/idle.sp":
        return idle_timing()[1][1], idle_step()
    return rf_timing(deck)


FIGURE_OF = {
    "benches/main.sp": "main_pout_dbm",
    "benches/main_amam.sp": "main_amam_err_db",
    "benches/idle.sp": "idle_decay",
}
BENCHES = list(FIGURE_OF)
BENCH_IDS = ["main", "amam", "idle"]


def assert_stopped(status, log, stop_time, stop, supply=None):
    assert status != 0
    found = STOPPED.findall(log)
    assert len(found) == 1, log[-2000:]
    level, last, named_stop = found[0]
    assert float(last) == pytest.approx(stop_time, abs=1e-12)
    assert float(named_stop) == pytest.approx(stop, rel=1e-5)
    if supply is not None:
        assert float(level) == pytest.approx(supply, abs=1e-6)
    assert not re.search(r"^(main|idle)_\w+ = ", log, re.MULTILINE), "a figure is printed"


@pytest.mark.parametrize("deck", BENCHES, ids=BENCH_IDS)
def test_stand_in_runs_to_end_passes(deck):
    status, log = stopped_run(f"{Path(deck).stem}_to_end", deck, 1.0)
    assert status == 0, log[-2000:]
    assert "error:" not in log
    assert FIGURE_OF[deck] in figures(log)


# mid-run, and 1.5 steps before the stop time, where the last point misses it by more than a step
@pytest.mark.parametrize("deck", ["benches/main.sp", "benches/idle.sp"], ids=["main", "idle"])
@pytest.mark.parametrize("where", ["mid_run", "past_limit"])
def test_stopped_transient_fails(deck, where):
    stop, step = bench_timing(deck)
    stop_time = stop / 2 if where == "mid_run" else stop - 1.5 * step
    status, log = stopped_run(f"{Path(deck).stem}_stopped_{where}", deck, stop_time)
    assert_stopped(status, log, stop_time, stop)
    assert "no data of xdut." not in log
    folder = RUNS / f"{Path(deck).stem}_stopped_{where}"
    assert not list(folder.glob("*.raw"))


# half a step before the stop time the check lets the figures through, and ngspice itself
# then exits with status 1 because its only transient was aborted
@pytest.mark.parametrize("deck", ["benches/main.sp", "benches/idle.sp"], ids=["main", "idle"])
def test_stopped_within_step_passes_check(deck):
    stop, step = bench_timing(deck)
    status, log = stopped_run(f"{Path(deck).stem}_stopped_inside", deck, stop - 0.5 * step)
    assert "Timestep too small" in log
    assert not STOPPED.search(log)
    assert FIGURE_OF[deck] in figures(log)
    assert status == 1


# every supply step has its own transient and its own check
AMAM_SUPPLIES = (1.0, 0.562, 0.316, 0.178, 0.0)
AMAM_STOPS = {f"{name}_mid_run": (level, "mid_run") for name, level in zip(SETTLE_STEPS, AMAM_SUPPLIES)}
AMAM_STOPS["0_past_limit"] = (0.0, "past_limit")


@pytest.mark.parametrize("case", AMAM_STOPS)
def test_amam_stopped_step_fails(case):
    level, where = AMAM_STOPS[case]
    stop, step = rf_timing("benches/main_amam.sp")
    stop_time = stop / 2 if where == "mid_run" else stop - 1.5 * step
    status, log = stopped_run(f"amam_stopped_{case}", "benches/main_amam.sp", stop_time, level)
    assert_stopped(status, log, stop_time, stop, level)
    assert log.count("cg_gate_mean") == AMAM_SUPPLIES.index(level)


# the operating point has no solution, so the transient leaves no point at all
@pytest.mark.parametrize("deck", BENCHES, ids=BENCH_IDS)
def test_transient_without_points_fails(deck):
    stop, step = bench_timing(deck)
    status, log = stopped_run(f"{Path(deck).stem}_no_points", deck, -1e-9)
    assert_stopped(status, log, 0.0, stop, 1.0 if deck == "benches/main_amam.sp" else None)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def idle_timing():
    found = re.findall(r"^\.param tkick=(\S+) tstop=(\S+)$", (ROOT / "benches" / "idle.sp").read_text(), re.MULTILINE)
    assert len(found) == 1, "benches/idle.sp has no single '.param tkick=... tstop=...' line"
    times = []
    for text in found[0]:
        match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text)
        assert match, f"benches/idle.sp: '{text}' is not a time"
        times.append(float(match[1]) * SCALE.get(match[2], 1.0))
    return found[0], times


def idle_synthetic(tau):
    block = control_block("benches/idle.sp")
    (kick, stop), _ = idle_timing()
    text = (CASES / "idle_synthetic.sp").read_text()
    for old, new in (("MEASURE_BLOCK", block), ("TKICK", kick), ("TSTOP", stop), ("tau=10n", f"tau={tau!r}")):
        assert text.count(old) == 1, f"idle_synthetic.sp has no single {old}"
        text = text.replace(old, new)
    status, log = ngspice(RUNS / f"idle_{tau:g}", text)
    assert status == 0, log[-2000:]
    return figures(log)


def idle_hand(tau, amplitude=10e-3, ring=5.4e9, drift=2e6):
    kick = idle_timing()[1][0]

    def ringing(start, stop):
        time = np.linspace(kick + start, kick + stop, 200001)
        gate = 0.5 + drift * time + amplitude * np.exp(-(time - kick) / tau) * np.sin(2 * math.pi * ring * (time - kick))
        return np.ptp(gate - np.polyval(np.polyfit(time - time.mean(), gate, 1), time - time.mean()))
    return ringing(20e-9, 25e-9) / ringing(1e-9, 3e-9)


@pytest.mark.parametrize("tau", [8.0e-9, 9.0e-9], ids=["decays", "past_limit"])
def test_idle_decay_against_hand(tau):
    found = idle_synthetic(tau)
    expected = idle_hand(tau)
    assert found["idle_decay"] == pytest.approx(expected, rel=0.03)
    assert (found["idle_decay"] > limit("idle_decay")) == (expected > limit("idle_decay"))
    assert found["idle_current_ma"] == pytest.approx(1.0, rel=1e-3)


def test_idle_bench_catches_gain():
    # vb1 above threshold gives the idle stage gm, and the stage rings on instead of settling
    text = hand_deck("benches/idle.sp", [(".param vdd=1.0\n", ".param vdd=1.0\n.param vb1=1.1\n")])
    status, log = ngspice(RUNS / "idle_vb1_high", text)
    assert status == 0, log[-2000:]
    found = figures(log)
    assert found["idle_current_ma"] > 10
    assert found["idle_decay"] > limit("idle_decay")


def test_idle_bench_settles():
    status, log = ngspice(RUNS / "idle_tt", hand_deck("benches/idle.sp"))
    assert status == 0, log[-2000:]
    found = figures(log)
    assert found["idle_decay"] < limit("idle_decay")
    assert found["idle_ringing_early_mv"] > 1
