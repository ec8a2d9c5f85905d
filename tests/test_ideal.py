import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ideal_check.py"
CASES = ROOT / "tests" / "cases" / "ideal"
RUNS = ROOT / "build" / "tests" / "ideal"
BUILD = ROOT / "build" / "pa2g45"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
VECTORS = "v(drain) v(control) v(rf_out)"

# case network: 40 mW design power into 50 ohm is a 2 V fundamental, and 5 % of 1.2 V is 60 mV
CASE_NETWORK = CASES / "network.tcl"
DESIGN_AMPLITUDE = 2.0
VDS_EDGE = 0.06

pytestmark = pytest.mark.built_netlist


def folder_for(case):
    folder = RUNS / case
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def ngspice(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (folder / "ideal.raw").is_file(), result.stdout[-2000:]
    return folder / "ideal.raw"


def check(raw, network=CASE_NETWORK):
    result = subprocess.run([sys.executable, str(SCRIPT), str(raw), str(network)],
                            capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stderr


def built_deck():
    deck = BUILD / "ideal.spice"
    for path in (deck, BUILD / "network.tcl"):
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make netlist first")
    return deck.read_text()


def synthetic(case, vturnon=0.0, amplitude=DESIGN_AMPLITUDE, start=2, stop=12, vectors=VECTORS, ascii=False):
    text = (CASES / "synthetic.sp").read_text()
    for old, new in (("VTURNON", repr(vturnon)), ("AMPLITUDE", repr(amplitude)), ("START", str(start)),
                     ("STOP", str(stop)), ("VECTORS", vectors),
                     ("FILETYPE", "set filetype=ascii" if ascii else "set filetype=binary")):
        assert old in text, f"synthetic.sp has no {old}"
        text = text.replace(old, new)
    return ngspice(folder_for(case), text)


def scaled(factor):
    return DESIGN_AMPLITUDE * math.sqrt(factor)


# closed form and its faults

@pytest.fixture(scope="module")
def closed_form():
    text = built_deck()
    return ngspice(folder_for("closed_form"), text)


def test_deck_form():
    lines = built_deck().splitlines()
    assert not lines[0].startswith(("*", ".")), "the title is not the first line"
    assert "set num_threads=1" in lines
    assert not re.search(r"^\.(lib|include)", "\n".join(lines), re.MULTILINE)


def test_closed_form_passes(closed_form):
    status, figures, messages = check(closed_form, BUILD / "network.tcl")
    assert status == 0, messages
    assert abs(figures["ideal_vds_turnon_v"]) < 0.05
    assert abs(figures["ideal_pout_err_pct"]) < 3


def test_cds_doubled_fails():
    text, count = re.subn(r"^(Cds drain 0 )(\S+)$", lambda match: f"{match[1]}{2 * float(match[2])!r}",
                          built_deck(), flags=re.MULTILINE)
    assert count == 1
    raw = ngspice(folder_for("cds_doubled"), text)
    status, figures, messages = check(raw, BUILD / "network.tcl")
    assert status != 0
    assert "V_DS at turn-on" in messages, messages
    assert abs(figures["ideal_vds_turnon_v"]) >= 0.05


def test_eq4_four_pi_fails():
    folder = folder_for("eq4_four_pi")
    copy = folder / "project"
    for part in ("lib", "bin", "templates", "designs", "decks", "models"):
        shutil.copytree(ROOT / part, copy / part)
    with open(ROOT / "tests" / "faults" / "eq4_four_pi.patch") as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    for step in ("size", "device", "netlist"):
        result = subprocess.run(["tclsh", "bin/talload", step], cwd=copy, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
        assert result.returncode == 0, f"talload {step}: {result.stdout}{result.stderr}"

    # the patched L2 is twice the product's
    def l2(path):
        return float(re.search(r"^\s+l2 (\S+)", path.read_text(), re.MULTILINE)[1])
    assert l2(copy / "build" / "pa2g45" / "network.tcl") == pytest.approx(2 * l2(BUILD / "network.tcl"), rel=1e-9)

    raw = ngspice(folder, (copy / "build" / "pa2g45" / "ideal.spice").read_text())
    status, figures, messages = check(raw, copy / "build" / "pa2g45" / "network.tcl")
    assert status != 0
    assert "V_DS at turn-on" in messages or "from Pout_design" in messages, messages


# unreadable inputs

def test_missing_raw_fails():
    status, figures, messages = check(folder_for("missing_raw") / "ideal.raw")
    assert status != 0 and "no such file" in messages
    assert not figures


def test_garbled_raw_fails():
    raw = folder_for("garbled_raw") / "ideal.raw"
    raw.write_text("Title: not a raw file\nVariables: time\n0 1 2 3\n")
    status, figures, messages = check(raw)
    assert status != 0 and "ideal_check:" in messages
    assert not figures


def test_garbled_ascii_values_fail():
    raw = synthetic("garbled_values", ascii=True)
    text = raw.read_text()
    values = text.index("Values:")
    tail = text[values:]
    number = re.search(r"\t(-?\d\.\d+e[-+]\d+)", tail[len(tail) // 2:])
    start = values + len(tail) // 2 + number.start(1)
    raw.write_text(text[:start] + "garbage" + text[start + len(number[1]):])
    status, figures, messages = check(raw)
    assert status != 0 and "ideal_check:" in messages
    assert not figures


def test_truncated_binary_raw_fails(closed_form):
    raw = folder_for("truncated_binary") / "ideal.raw"
    data = closed_form.read_bytes()
    raw.write_bytes(data[:len(data) * 2 // 3])
    status, figures, messages = check(raw, BUILD / "network.tcl")
    assert status != 0 and "ideal_check:" in messages
    assert not figures


def test_truncated_ascii_raw_fails():
    raw = synthetic("truncated_ascii", ascii=True)
    text = raw.read_text()
    raw.write_text(text[:len(text) * 2 // 3])
    status, figures, messages = check(raw)
    assert status != 0 and "ideal_check:" in messages
    assert not figures


def test_missing_vector_fails():
    raw = synthetic("missing_vector", vectors="v(drain) v(rf_out)")
    status, figures, messages = check(raw)
    assert status != 0 and "has no vector v(control)" in messages


def test_less_than_a_period_fails():
    raw = synthetic("part_period", start=2, stop=2.6)
    status, figures, messages = check(raw)
    assert status != 0 and "less than a whole one" in messages


@pytest.mark.parametrize("change", ["missing_key", "garbled_value", "missing_file"])
def test_bad_network_fails(change):
    folder = folder_for(f"network_{change}")
    raw = synthetic(f"network_{change}_raw")
    network = folder / "network.tcl"
    text = CASE_NETWORK.read_text()
    if change == "missing_key":
        network.write_text(text.replace("    pout_design 0.04 \\\n", ""))
    elif change == "garbled_value":
        network.write_text(text.replace("vdd1 1.2", "vdd1 1.2x"))
    status, figures, messages = check(raw, network)
    assert status != 0 and "network.tcl" in messages
    assert not figures


# limits

@pytest.mark.parametrize("vturnon, passes", [
    (VDS_EDGE + 0.001, False),
    (-VDS_EDGE - 0.001, False),
    (VDS_EDGE - 0.001, True),
    (-VDS_EDGE + 0.001, True),
])
def test_vds_limit(vturnon, passes):
    raw = synthetic(f"vds_{vturnon:+.3f}", vturnon=vturnon)
    status, figures, messages = check(raw)
    assert figures["ideal_vds_turnon_v"] == pytest.approx(vturnon, abs=2e-4)
    assert (status == 0) == passes, messages
    if not passes:
        assert "V_DS at turn-on" in messages


@pytest.mark.parametrize("ratio, passes", [
    (1.031, False),
    (0.969, False),
    (1.029, True),
    (0.971, True),
])
def test_pout_limit(ratio, passes):
    raw = synthetic(f"pout_{ratio:.3f}", amplitude=scaled(ratio))
    status, figures, messages = check(raw)
    assert figures["ideal_pout_err_pct"] == pytest.approx(100 * (ratio - 1), abs=0.02)
    assert (status == 0) == passes, messages
    if not passes:
        assert "from Pout_design" in messages


def test_hand_calculation():
    # 1.5 V into 50 ohm is 22.5 mW, and the drain reads 2 V higher at the turn-off edge
    raw = synthetic("hand", vturnon=0.02, amplitude=1.5)
    status, figures, messages = check(raw)
    assert figures["ideal_pout_w"] == pytest.approx(1.5 ** 2 / 2 / 50, rel=1e-3)
    assert figures["ideal_vds_turnon_v"] == pytest.approx(0.02, abs=1e-3)
    assert figures["ideal_periods"] == 10
    assert status != 0 and "from Pout_design" in messages
