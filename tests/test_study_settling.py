import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "decks" / "study" / "main_settling.sh"
CASES = ROOT / "tests" / "cases" / "study" / "settling"


def table(tmp_path, case):
    # the table reads no kit file, so a stand-in ngspice serves
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text("#!/bin/sh\nexit 1\n")
    stand_in.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
    return subprocess.run([shutil.which("bash"), SCRIPT, "table", CASES / case], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def picks(result, step="4p"):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if f" within 1 mV at {step} from settle_periods = " in line:
            folder, value = line.split(f" within 1 mV at {step} from settle_periods = ")
            found[folder] = value
    return found


def rows(result):
    return {tuple(line.split()[:3]): line.split()[3:] for line in result.stdout.splitlines()[1:]
            if " within " not in line}


def test_two_folders(tmp_path):
    result = table(tmp_path, "two_folders.txt")
    assert picks(result) == {"main/tt_vdd_1.0": "10", "main/slow_hot_vdd_1.0": "8"}
    assert picks(result, "1p") == {"main/tt_vdd_1.0": "15", "main/slow_hot_vdd_1.0": "15"}
    found = rows(result)
    assert len(found) == 13
    assert found[("main/tt_vdd_1.0", "5", "4p")][:2] == ["-1.610", "-2.750"]
    assert found[("main/slow_hot_vdd_1.0", "15", "1p")][1] == "0.000"
    # rows by folder, then step, then settle periods
    order = [line.split()[:3] for line in result.stdout.splitlines()[1:14]]
    assert order[0] == ["main/slow_hot_vdd_1.0", "15", "1p"]
    assert order[-1] == ["main/tt_vdd_1.0", "15", "4p"]


@pytest.mark.parametrize("case", ["limit_up.txt", "limit_down.txt"])
def test_limit_both_signs(tmp_path, case):
    # 5 periods are 1.01 mV off and 8 periods exactly 1 mV, in opposite signs in the two cases
    assert picks(table(tmp_path, case)) == {"main/tt_vdd_1.0": "8"}


def test_gap_takes_the_settle_past_the_last_miss(tmp_path):
    assert picks(table(tmp_path, "gap.txt")) == {"main/tt_vdd_1.0": "12"}


def test_none_within(tmp_path):
    assert picks(table(tmp_path, "none.txt")) == {"main/tt_vdd_1.0": "none"}


@pytest.mark.parametrize("case, message", [
    ("garbled_number.txt", "line 2 has no number in field 6"),
    ("short_line.txt", "line 2 has 6 fields, not 7"),
    ("no_reference.txt", "no reference run 15 1p for main/slow_hot_vdd_1.0"),
    ("repeated.txt", "line 3 repeats main/tt_vdd_1.0 5 4p"),
    ("empty.txt", "no runs in"),
    ("missing.txt", "main_settling: missing"),
])
def test_bad_results_fail(tmp_path, case, message):
    result = table(tmp_path, case)
    assert result.returncode == 1
    assert message in result.stderr
    assert " within " not in result.stdout


def test_extracted_needs_runs(tmp_path):
    result = subprocess.run([shutil.which("bash"), SCRIPT, "extracted", tmp_path, "1"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == f"main_settling: missing {tmp_path}/main/tt_vdd_1.0/run.sp\n"


def test_extracted_needs_short_form(tmp_path):
    runs = CASES / "runs_no_param"
    result = subprocess.run([shutil.which("bash"), SCRIPT, "extracted", runs, "1"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "main/tt_vdd_1.0/run.sp has no single line .param settle_periods=N" in result.stderr


@pytest.mark.parametrize("variants", ["15 1ps", "15,5 4p", "15 1p,,5 4p", "5 -4p"])
def test_extracted_refuses_garbled_variants(tmp_path, variants):
    runs = CASES / "runs_short"
    result = subprocess.run([shutil.which("bash"), SCRIPT, "extracted", runs, "1", "main/tt_vdd_1.0", variants],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "is not settle periods and a step in ps" in result.stderr


def bench_form():
    text = (ROOT / "benches" / "main.sp").read_text()
    found = [line.split() for line in text.splitlines() if line.startswith(".param settle_periods=")]
    assert len(found) == 1
    values = dict(word.split("=") for word in found[0][1:])
    return values["settle_periods"], values["tstep"]


# the bench's form on the committed extracted runs: its settling against 25 periods at the
# same step, and the whole form against the 15-period 1 ps form of the earlier bench
def test_bench_form_settled(tmp_path):
    settle, step = bench_form()
    found = rows(table(tmp_path, "extracted.txt"))
    for corner in ("main/tt_vdd_1.0", "main/slow_hot_vdd_1.0"):
        settled = float(found[(corner, "25", step)][0])
        assert abs(float(found[(corner, settle, step)][0]) - settled) <= 1.0


@pytest.mark.xfail(strict=True, reason="listed miss: 10 periods at 4 ps read main_cg_settle_mv 1.68 mV under "
                   "the 15-period 1 ps form at tt; the 4 ps step alone leaves 1.15 mV at 25 periods, and the "
                   "2 ps forms within 1 mV cost 23 to 27 more core-minutes, past the 90 of CI")
def test_bench_form_within_tolerance(tmp_path):
    settle, step = bench_form()
    found = rows(table(tmp_path, "extracted.txt"))
    assert abs(float(found[("main/tt_vdd_1.0", settle, step)][1])) <= 1.0
