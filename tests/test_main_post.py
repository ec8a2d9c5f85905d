import math
import os
import random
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
SCRIPT = ROOT / "benches" / "main_post.py"
DECKS = ROOT / "tests" / "cases" / "post"
RUNS = ROOT / "build" / "tests" / "post"

F0 = 2.45e9
PERIOD = 1 / F0
START = 3 * PERIOD
STOP = 7 * PERIOD

# hand deck: 1 V sine into 50 ohm, 1.2 V at 25 mA plus a 100 mA pulse of 10 ps mean width each
# period, 0.4 V + 0.6 V sine into 200 ohm, with vss swinging 0.5 V at f0 against ground. The pulse
# edges crowd the time steps, so a plain sample mean misses P_DC by about 3 mW.
HAND = {
    "main_pout_fft_dbm": 10.0,
    "main_pdc_int_mw": 1.2 * (25.0 + 100.0 * 10e-12 * F0),
    "main_pgate_int_mw": (0.4 ** 2 + 0.6 ** 2 / 2) / 200 * 1e3,
}
HAND["main_pae_int_pct"] = (10.0 - HAND["main_pgate_int_mw"]) / HAND["main_pdc_int_mw"] * 100
HAND_TOLERANCE = {
    "main_pout_fft_dbm": 0.01,
    "main_pdc_int_mw": 0.05,
    "main_pgate_int_mw": 0.02,
    "main_pae_int_pct": 0.1,
}
FIGURES = list(HAND) + ["main_pout_fft_err_db", "main_pae_int_err_pct"]


def row_limit(name, default):
    config = tomllib.loads((ROOT / "signoff" / "pa2g45.toml").read_text())
    for row in config.get("spec", []):
        if row.get("name") == name:
            return row["max"]
    return default


# the rows come with the main bench, until then the agreed 0.2 dB and 1 % point hold
POUT_LIMIT = row_limit("main_pout_fft_err", 0.2)
PAE_LIMIT = row_limit("main_pae_int_err", 1.0)


@pytest.fixture
def folder(request):
    path = RUNS / re.sub(r"[^\w.-]+", "_", request.node.name)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def simulate(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(DECKS / deck)], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "main.raw").is_file(), result.stdout + result.stderr
    return folder


def write_log(folder, pout_dbm=HAND["main_pout_fft_dbm"], pae_pct=HAND["main_pae_int_pct"],
              start=START, stop=STOP, leave_out=(), replace=None, before="", after=""):
    figures = {
        "main_f0_hz": F0,
        "main_window_start_s": start,
        "main_window_stop_s": stop,
        "main_load_ohm": 50,
        "main_pout_dbm": pout_dbm,
        "main_pae_pct": pae_pct,
    }
    lines = ["Circuit: main-stage bench", before,
             "main_pout_dbm_peak = 99", "main_de_pct = 80.5"]
    for name, value in figures.items():
        if name in leave_out:
            continue
        text = (replace or {}).get(name, f"{value:.6e}")
        lines.append(f"{name:<20}=  {text}")
    lines += ["main_hd2_dbc = -31.2", after, "Note: run done"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def post(folder=None, signoff_dir=None, script=SCRIPT):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, str(script)] + ([str(folder)] if folder is not None else [])
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert list(figures) == FIGURES, result.stdout
    return figures


def assert_refused(result, *texts):
    assert result.returncode != 0, result.stdout
    assert result.stdout == "", result.stdout
    assert result.stderr.startswith("main_post: "), result.stderr
    for text in texts:
        assert text in result.stderr, result.stderr


def hand_case(folder, **log):
    simulate("hand.sp", folder)
    write_log(folder, **log)
    return post(folder)


def read_waves(folder):
    raw = RawRead(folder / "main.raw", traces_to_read="*", dialect="ngspice", verbose=False)
    return raw.get_axis(), {name: raw.get_wave(name) for name in raw.get_trace_names()}


def first_sample(folder):
    return float(read_waves(folder)[0][0])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    assert match, f"cannot read the value {text}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_values(deck, element):
    for line in (DECKS / deck).read_text().splitlines():
        fields = line.replace("(", " ").replace(")", " ").split()
        if fields and fields[0].lower() == element.lower():
            return [spice_value(field) for field in fields[3:] if field.lower() not in ("dc", "pulse", "pwl")]
    pytest.fail(f"{deck} has no {element}")


def pae_of(pdc_mw):
    return (10 ** (HAND["main_pout_fft_dbm"] / 10) - HAND["main_pgate_int_mw"]) / pdc_mw * 100


# hand case

def assert_hand_values(figures):
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, abs=HAND_TOLERANCE[name]), name


def test_hand_case_matches_hand_values(folder):
    assert_hand_values(figures_of(hand_case(folder)))


def test_matching_log_passes_both_rows(folder):
    figures = figures_of(hand_case(folder))
    assert figures["main_pout_fft_err_db"] < POUT_LIMIT / 10
    assert figures["main_pae_int_err_pct"] < PAE_LIMIT / 10


def test_signoff_dir_names_the_folder(folder):
    simulate("hand.sp", folder)
    write_log(folder)
    assert figures_of(post(signoff_dir=folder)) == figures_of(post(folder))


def test_ascii_raw_with_branch_names_matches_binary(folder):
    binary = figures_of(hand_case(folder))
    simulate("hand_ascii.sp", folder)
    raw = folder / "main.raw"
    text = raw.read_text()
    assert text.startswith("Title:")
    text = text.replace("\ti(vdd1)\t", "\tvdd1#branch\t").replace("\ti(vdrive)\t", "\tvdrive#branch\t")
    raw.write_text(text)
    ascii_figures = figures_of(post(folder))
    for name in FIGURES:
        assert ascii_figures[name] == pytest.approx(binary[name], rel=1e-6, abs=1e-9), name


# supply behind a series resistance

def ripple_hand():
    deck = "supply_ripple.sp"
    supply, = deck_values(deck, "Vdd1")
    resistance, = deck_values(deck, "Rsupply")
    steady, = deck_values(deck, "Iload")
    low, high, delay, rise, fall, width, period = deck_values(deck, "Ipulse")
    assert (low, delay) == (0, 0) and period == pytest.approx(PERIOD, rel=1e-12)

    # the window holds whole pulses, and v(vdd1) = supply - resistance * current at every instant
    pulse = high * (rise / 2 + width + fall / 2) / period
    pulse_square = high ** 2 * (rise / 3 + width + fall / 3) / period
    current = steady + pulse
    current_square = steady ** 2 + 2 * steady * pulse + pulse_square
    return {
        "ripple_v": resistance * high,
        "integral_mw": (supply * current - resistance * current_square) * 1e3,
        "product_mw": (supply - resistance * current) * current * 1e3,
    }


def test_supply_ripple_pdc_is_power_integral(folder):
    hand = ripple_hand()
    assert abs(pae_of(hand["product_mw"]) - pae_of(hand["integral_mw"])) > PAE_LIMIT

    simulate("supply_ripple.sp", folder)
    time, waves = read_waves(folder)
    inside = (time >= START) & (time <= STOP)
    assert np.ptp(waves["v(vdd1)"][inside]) == pytest.approx(hand["ripple_v"], rel=1e-3)

    write_log(folder, pae_pct=pae_of(hand["integral_mw"]))
    figures = figures_of(post(folder))
    assert figures["main_pdc_int_mw"] == pytest.approx(hand["integral_mw"], abs=HAND_TOLERANCE["main_pdc_int_mw"])
    assert figures["main_pae_int_pct"] == pytest.approx(pae_of(hand["integral_mw"]),
                                                         abs=HAND_TOLERANCE["main_pae_int_pct"])
    assert figures["main_pae_int_err_pct"] < PAE_LIMIT / 10


def test_supply_ripple_product_of_means_misses_pae_row(folder):
    hand = ripple_hand()
    simulate("supply_ripple.sp", folder)
    write_log(folder, pae_pct=pae_of(hand["product_mw"]))
    figures = figures_of(post(folder))
    gap = abs(pae_of(hand["product_mw"]) - pae_of(hand["integral_mw"]))
    assert figures["main_pae_int_err_pct"] == pytest.approx(gap, abs=HAND_TOLERANCE["main_pae_int_pct"])
    assert figures["main_pae_int_err_pct"] > PAE_LIMIT


# faults in the raw

def test_doubled_load_voltage_misses_pout_row(folder):
    simulate("doubled.sp", folder)
    write_log(folder)
    figures = figures_of(post(folder))
    assert figures["main_pout_fft_err_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["main_pout_fft_err_db"] > POUT_LIMIT


def test_reversed_supply_current_refused_as_negative_pdc(folder):
    simulate("supply_reversed.sp", folder)
    write_log(folder)
    result = post(folder)
    assert_refused(result, "main.raw", "mW is not positive")
    pdc = re.search(r"P_DC = (\S+) mW", result.stderr)
    assert float(pdc.group(1)) == pytest.approx(-HAND["main_pdc_int_mw"], abs=0.05)


# limits of the rows

@pytest.mark.parametrize("figure", ["pout", "pae"])
@pytest.mark.parametrize("deck_side", [1, -1], ids=["deck_above", "deck_below"])
@pytest.mark.parametrize("margin_side", [1, -1], ids=["past", "inside"])
def test_deck_figure_near_limit(folder, figure, deck_side, margin_side):
    own = figures_of(hand_case(folder))
    pout = own["main_pout_fft_dbm"]
    pae = own["main_pae_int_pct"]
    if figure == "pout":
        limit, margin = POUT_LIMIT, 0.01
        pout += deck_side * (limit + margin_side * margin)
        error = "main_pout_fft_err_db"
        other, other_limit = "main_pae_int_err_pct", PAE_LIMIT
    else:
        limit, margin = PAE_LIMIT, 0.05
        pae += deck_side * (limit + margin_side * margin)
        error = "main_pae_int_err_pct"
        other, other_limit = "main_pout_fft_err_db", POUT_LIMIT

    write_log(folder, pout_dbm=pout, pae_pct=pae)
    figures = figures_of(post(folder))
    assert figures[error] == pytest.approx(limit + margin_side * margin, abs=margin / 10)
    assert (figures[error] <= limit) == (margin_side < 0)
    assert figures[other] < other_limit / 10


@pytest.mark.parametrize("order", ["wrong_then_right", "right_then_wrong"])
def test_last_printed_figure_counts(folder, order):
    wrong = "main_pout_dbm = 13.0"
    if order == "wrong_then_right":
        figures = figures_of(hand_case(folder, before=wrong))
        assert figures["main_pout_fft_err_db"] < POUT_LIMIT
    else:
        figures = figures_of(hand_case(folder, after=wrong))
        assert figures["main_pout_fft_err_db"] == pytest.approx(3.0, abs=0.01)


# window

@pytest.mark.parametrize("offset, whole", [(0.0009, True), (0.0011, False)])
def test_window_near_whole_periods(folder, offset, whole):
    result = hand_case(folder, stop=STOP + offset * PERIOD)
    if whole:
        figures_of(result)
    else:
        assert_refused(result, "run.log", "periods is not a whole number of periods")


def test_half_period_window_refused(folder):
    assert_refused(hand_case(folder, stop=STOP - PERIOD / 2),
                   "run.log", "3.5000 periods is not a whole number of periods")


def test_one_period_window_refused(folder):
    assert_refused(hand_case(folder, stop=START + PERIOD), "run.log", "shorter than 2 periods")


@pytest.mark.parametrize("gap, covered", [(0.009, True), (0.011, False)])
def test_window_start_near_first_sample(folder, gap, covered):
    simulate("hand.sp", folder)
    start = first_sample(folder) - gap * PERIOD
    write_log(folder, start=start, stop=start + 4 * PERIOD)
    result = post(folder)
    if covered:
        assert_hand_values(figures_of(result))
    else:
        assert_refused(result, "main.raw", "0.011 periods after the window start")


def test_window_before_raw_refused(folder):
    assert_refused(hand_case(folder, start=START - PERIOD, stop=STOP - PERIOD),
                   "main.raw", "periods after the window start")


def test_window_past_raw_refused(folder):
    assert_refused(hand_case(folder, start=START + PERIOD, stop=STOP + PERIOD),
                   "main.raw", "periods before the window stop")


# coarse raw, its first sample on the window start

def coarse_case(folder, gap, script=SCRIPT):
    simulate("coarse.sp", folder)
    time = read_waves(folder)[0]
    assert time[1] - time[0] > 0.05 * PERIOD, "coarse.sp no longer writes coarse samples"
    start = time[0] - gap * PERIOD
    write_log(folder, start=start, stop=start + 4 * PERIOD)
    return float(time[0]), post(folder, script=script)


@pytest.mark.parametrize("gap", [0.0, 0.009], ids=["on_first_sample", "just_inside"])
def test_coarse_raw_covers_window(folder, gap):
    supply, = deck_values("coarse.sp", "Vdd1")
    steady, = deck_values("coarse.sp", "Iload")
    figures = figures_of(coarse_case(folder, gap)[1])
    assert figures["main_pdc_int_mw"] == pytest.approx(supply * steady * 1e3, abs=HAND_TOLERANCE["main_pdc_int_mw"])
    assert figures["main_pgate_int_mw"] == pytest.approx(HAND["main_pgate_int_mw"],
                                                          abs=HAND_TOLERANCE["main_pgate_int_mw"])


def test_coarse_raw_early_window_names_first_sample(folder):
    first, result = coarse_case(folder, 0.011)
    assert_refused(result, "main.raw", f"first sample at {first:.6g} s is 0.011 periods after the window start")


def test_coarse_raw_catches_second_sample_mutant(folder):
    # deliberate test bug in a copy of the script: check_cover reads time[1] for time[0]
    source = SCRIPT.read_text()
    cover = source[source.index("def check_cover"):source.index("def window_mean")]
    assert "time[0]" in cover
    mutant = folder / "main_post_second_sample.py"
    mutant.write_text(source.replace(cover, cover.replace("time[0]", "time[1]")))

    figures_of(coarse_case(folder, 0.0)[1])
    assert_refused(coarse_case(folder, 0.0, script=mutant)[1], "main.raw", "periods after the window start")
    first, result = coarse_case(folder, 0.011, script=mutant)
    assert_refused(result, "main.raw", "periods after the window start")
    assert f"first sample at {first:.6g} s" not in result.stderr


# supply current ramping across the window, the window start a tenth of a sample
# after one, so the two edges differ in power and in their gap to the samples inside

def patched(source, patch, copy):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    result = subprocess.run(["patch", "--quiet", f"--output={copy}", str(source), str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def ramp_case(folder, script=SCRIPT):
    simulate("supply_ramp.sp", folder)
    time, waves = read_waves(folder)
    step = time[1] - time[0]
    start = START + 0.1 * step
    stop = start + 4 * PERIOD
    power = -waves["v(vdd1)"] * waves["i(vdd1)"]
    gaps = (time[time > start][0] - start, stop - time[time < stop][-1])
    assert gaps[0] > 0.8 * step and gaps[1] < 0.2 * step, gaps
    assert np.interp(stop, time, power) - np.interp(start, time, power) > 0.1, "supply_ramp.sp no longer ramps"
    write_log(folder, start=start, stop=stop)
    return start, post(folder, script=script)


def ramp_hand(start):
    supply, = deck_values("supply_ramp.sp", "Vdd1")
    begin, low, end, high = deck_values("supply_ramp.sp", "Iload")
    assert begin == 0
    # a straight line has its window mean at the middle of the window
    return supply * (low + (high - low) * (start + 2 * PERIOD) / end) * 1e3


RAMP_TOLERANCE = 0.01


def test_supply_ramp_pdc_edges_in_order(folder):
    start, result = ramp_case(folder)
    assert figures_of(result)["main_pdc_int_mw"] == pytest.approx(ramp_hand(start), abs=RAMP_TOLERANCE)


def test_supply_ramp_catches_reversed_edges(folder):
    mutant = patched(SCRIPT, DECKS / "edges_reversed.patch", folder / "main_post_edges_reversed.py")
    start, result = ramp_case(folder, script=mutant)
    assert abs(figures_of(result)["main_pdc_int_mw"] - ramp_hand(start)) > RAMP_TOLERANCE


# missing or garbled inputs

def test_reader_missing_refused(folder):
    simulate("hand.sp", folder)
    write_log(folder)
    (folder / "spicelib.py").write_text("raise ImportError('spicelib hidden by the test')\n")
    environment = dict(os.environ, PYTHONPATH=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert_refused(result, "cannot import the raw reader", "spicelib hidden by the test")


def test_no_folder_refused():
    assert_refused(post(), "no run folder")


def test_absent_folder_refused(folder):
    assert_refused(post(folder / "absent"), "absent: no such run folder")


def test_missing_raw_refused(folder):
    write_log(folder)
    assert_refused(post(folder), "main.raw: no such file")


def test_random_bytes_raw_refused(folder):
    write_log(folder)
    (folder / "main.raw").write_bytes(random.Random(1).randbytes(4096))
    assert_refused(post(folder), "main.raw: cannot read raw file")


@pytest.mark.parametrize("deck, keep", [
    ("hand.sp", 0.5),
    ("hand.sp", 0.01),
    ("hand_ascii.sp", 0.5),
])
def test_truncated_raw_refused(folder, deck, keep):
    simulate(deck, folder)
    write_log(folder)
    raw = folder / "main.raw"
    whole = raw.read_bytes()
    raw.write_bytes(whole[: int(len(whole) * keep)])
    assert_refused(post(folder), "main.raw: cannot read raw file")


def test_missing_vector_refused(folder):
    simulate("no_drive_current.sp", folder)
    write_log(folder)
    assert_refused(post(folder), "main.raw: vector i(vdrive) missing")


def test_missing_log_refused(folder):
    simulate("hand.sp", folder)
    assert_refused(post(folder), "run.log: no such file")


@pytest.mark.parametrize("name", [
    "main_f0_hz", "main_window_start_s", "main_window_stop_s",
    "main_load_ohm", "main_pout_dbm", "main_pae_pct",
])
def test_missing_log_figure_refused(folder, name):
    assert_refused(hand_case(folder, leave_out=(name,)), "run.log", f"{name} is not printed")


@pytest.mark.parametrize("text", ["failed", "nan", ""])
def test_garbled_log_figure_refused(folder, text):
    result = hand_case(folder, replace={"main_pae_pct": text})
    if text:
        assert_refused(result, "run.log", f"main_pae_pct = {text} is not a finite number")
    else:
        assert_refused(result, "run.log", "main_pae_pct is not printed")
