import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "guard_ring.py"
BUILT = ROOT / "build" / "pa2g45" / "gds" / "pa2g45_switch.gds"

sys.path.insert(0, str(ROOT / "tests" / "cases" / "guard_ring"))
import make_cases  # noqa: E402

ENCLOSED = "not enclosed by a closed p+ ring"


def run(gds, top=make_cases.TOP):
    command = [sys.executable, str(SCRIPT), str(gds)]
    if top:
        command += ["--top", top]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout + result.stderr
    return result.returncode, lines[0]


def case(tmp_path, **options):
    return run(make_cases.build(tmp_path / "case.gds", **options))


def assert_fail(outcome, text):
    code, line = outcome
    assert code != 0, line
    assert line.startswith("guard ring: FAIL "), line
    assert text in line, line


def assert_pass(outcome):
    code, line = outcome
    assert code == 0, line
    assert line.startswith("guard ring: pass "), line


# passing layouts

def test_ring_around_both_groups_passes(tmp_path):
    code, line = case(tmp_path)
    assert_pass((code, line))
    assert "4 transistor regions in ring_test" in line


def test_transistors_in_subcell_pass(tmp_path):
    assert_pass(case(tmp_path, hierarchical=True))


@pytest.mark.parametrize("datatype", [0, 2, 25])
def test_label_on_any_metal1_datatype_passes(tmp_path, datatype):
    assert_pass(case(tmp_path, label_datatype=datatype))


def test_label_on_metal2_through_via1_passes(tmp_path):
    assert_pass(case(tmp_path, via_tie=True))


def test_upper_case_label_passes(tmp_path):
    assert_pass(case(tmp_path, label="VSS"))


# ring shape

def test_deleted_ring_fails(tmp_path):
    assert_fail(case(tmp_path, ring=False), f"4 of 4 transistor regions {ENCLOSED}")


def test_gap_of_one_grid_step_fails(tmp_path):
    assert_fail(case(tmp_path, gap=0.005), ENCLOSED)


def test_ring_without_psd_fails(tmp_path):
    assert_fail(case(tmp_path, pplus=False), ENCLOSED)


def test_ring_in_nwell_fails(tmp_path):
    assert_fail(case(tmp_path, nwell=True), ENCLOSED)


@pytest.mark.parametrize("inside, outside, location", [
    ("left", "right", "(15.200, 2.500) um"),
    ("right", "left", "(3.200, 2.500) um"),
])
def test_ring_around_one_group_fails(tmp_path, inside, outside, location):
    code, line = case(tmp_path, ring_around=(inside,))
    assert_fail((code, line), f"2 of 4 transistor regions {ENCLOSED}, first at {location}")


# ring width

def test_ring_at_minimum_width_passes(tmp_path):
    assert_pass(case(tmp_path, ring_width=0.300))


def test_ring_one_step_below_minimum_width_fails(tmp_path):
    assert_fail(case(tmp_path, ring_width=0.295), "narrower than 0.30 um")


def test_ring_with_one_narrow_side_fails(tmp_path):
    assert_fail(case(tmp_path, left_width=0.295), "narrower than 0.30 um")


# tie to vss

def test_ring_without_contacts_fails(tmp_path):
    assert_fail(case(tmp_path, contacts=False), "not tied to vss (no Cont on the ring)")


def test_ring_without_metal1_fails(tmp_path):
    assert_fail(case(tmp_path, metal=False), "not tied to vss (no Metal1 on its Cont)")


def test_ring_labelled_otherwise_fails(tmp_path):
    assert_fail(case(tmp_path, label="gnd"), "not tied to vss (its metal net is labelled gnd)")


def test_label_on_metal2_without_via1_fails(tmp_path):
    assert_fail(case(tmp_path, via_tie=True, via=False),
                "not tied to vss (its metal net carries no label)")


def test_ring_without_label_fails(tmp_path):
    assert_fail(case(tmp_path, label=None), "not tied to vss (its metal net carries no label)")


# inputs that stop the check

def test_missing_gds_fails(tmp_path):
    assert_fail(run(tmp_path / "absent.gds"), "no GDS file")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(os.urandom(4096))
    assert_fail(run(garbled), "cannot read GDS")


def test_truncated_gds_fails(tmp_path):
    whole = make_cases.build(tmp_path / "whole.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    assert_fail(run(truncated), "cannot read GDS")


def test_no_transistors_fails(tmp_path):
    assert_fail(case(tmp_path, transistors=False), "no transistors")


def test_missing_top_cell_fails(tmp_path):
    gds = make_cases.build(tmp_path / "case.gds")
    assert_fail(run(gds, top="no_such_cell"), "top cell no_such_cell not in GDS")


def test_several_top_cells_without_top_option_fail(tmp_path):
    gds = make_cases.build(tmp_path / "case.gds", extra_top=True)
    assert_fail(run(gds, top=None), "several top cells")


# built cell, run by make pytest after make layout

@pytest.mark.built_cell
def test_built_switch_cell_passes():
    assert BUILT.is_file(), f"{BUILT.relative_to(ROOT)} is missing, run make layout first"
    assert_pass(run(BUILT, top="pa2g45_switch"))
