import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "guard_ring.py"
BUILT = ROOT / "build" / "pa2g45" / "gds" / "pa2g45_main.gds"
BUILT_SIZES = ROOT / "build" / "pa2g45" / "main_cell.tcl"
LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

sys.path.insert(0, str(ROOT / "tests" / "cases" / "guard_ring"))
sys.path.insert(0, str(ROOT / "rules"))
import guard_ring  # noqa: E402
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


def pair(tmp_path, **options):
    return run(make_cases.build_pair(tmp_path / "pair.gds", **options))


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
    assert "4 transistor regions in ring_test (4 thin-oxide) inside 1 closed p+ ring " in line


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
    assert_fail((code, line), f"2 of 4 transistor regions {ENCLOSED} (2 thin-oxide), first at {location}")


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


# two arrays, each in its own ring

def test_two_rings_pass(tmp_path):
    code, line = pair(tmp_path)
    assert_pass((code, line))
    assert "4 transistor regions in ring_test (2 thin-oxide, 2 thick-oxide) inside 2 closed p+ rings " in line


@pytest.mark.parametrize("deleted, kind, location", [
    ("thin_ring", "2 thin-oxide", "(3.200, 2.500) um"),
    ("thick_ring", "2 thick-oxide", "(15.200, 2.500) um"),
])
def test_either_ring_deleted_fails(tmp_path, deleted, kind, location):
    assert_fail(pair(tmp_path, **{deleted: False}),
                f"2 of 4 transistor regions {ENCLOSED} ({kind}), first at {location}")


def test_thin_ring_deleted_leaves_thick_ring_untied(tmp_path):
    assert_fail(pair(tmp_path, thin_ring=False),
                "p+ ring around 2 transistor regions (2 thick-oxide) not tied to vss")


def test_thick_ring_without_bridge_fails(tmp_path):
    code, line = pair(tmp_path, bridge=False)
    assert_fail((code, line), "p+ ring around 2 transistor regions (2 thick-oxide) not tied to vss "
                              "(its metal net carries no label), first at (15.200, 2.500) um")
    assert ENCLOSED not in line


@pytest.mark.parametrize("width, text", [
    (0.300, None),
    (0.295, "p+ ring around 4 transistor regions (2 thin-oxide, 2 thick-oxide) narrower than 0.30 um"),
])
def test_two_rings_at_and_below_minimum_width(tmp_path, width, text):
    outcome = pair(tmp_path, ring_width=width)
    if text is None:
        assert_pass(outcome)
    else:
        assert_fail(outcome, text)


# a gate that ThickGateOx only touches is thin-oxide, one grid step of overlap makes it thick-oxide
@pytest.mark.parametrize("oxide_x0, kinds", [
    (15.4, "3 thin-oxide, 1 thick-oxide"),
    (15.395, "2 thin-oxide, 2 thick-oxide"),
])
def test_thick_oxide_edge(tmp_path, oxide_x0, kinds):
    code, line = pair(tmp_path, thick_oxide_x0=oxide_x0)
    assert_pass((code, line))
    assert f"({kinds})" in line


# the check's layer numbers against the kit's layer table

def test_layers_match_the_kit():
    assert LAYER_TABLE.is_file(), f"{LAYER_TABLE} is missing"
    table = {}
    for match in re.finditer(r"<name>([^<.]+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>",
                             LAYER_TABLE.read_text()):
        table[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    expected = {"Activ": guard_ring.ACTIV, "GatPoly": guard_ring.GATPOLY, "Cont": guard_ring.CONT,
                "pSD": guard_ring.PSD, "NWell": guard_ring.NWELL, "ThickGateOx": guard_ring.THICK_GATE_OX}
    vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
    for (name, layer, via), via_name in zip(guard_ring.METALS, vias + [None]):
        expected[name] = (layer, 0)
        if via_name:
            expected[via_name] = via
    assert len(expected) == 19
    for name, layer in expected.items():
        assert table.get(name) == layer, f"{name}: kit {table.get(name)}, check {layer}"


# built cell, run by make pytest after make layout

def built_fingers():
    assert BUILT_SIZES.is_file(), f"{BUILT_SIZES.relative_to(ROOT)} is missing, run make netlist first"
    text = BUILT_SIZES.read_text()
    fingers = []
    for key in ("main_lv_fingers", "main_hv_fingers"):
        match = re.search(rf"\b{key}\s+(\d+)\b", text)
        assert match, f"{key} not in {BUILT_SIZES.relative_to(ROOT)}"
        fingers.append(int(match.group(1)))
    return fingers


@pytest.mark.built_cell
def test_built_main_cell_passes():
    thin, thick = built_fingers()
    assert BUILT.is_file(), f"{BUILT.relative_to(ROOT)} is missing, run make layout first"
    code, line = run(BUILT, top="pa2g45_main")
    assert_pass((code, line))
    assert (f"{thin + thick} transistor regions in pa2g45_main ({thin} thin-oxide, {thick} thick-oxide) "
            f"inside 2 closed p+ rings ") in line
