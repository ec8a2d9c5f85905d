import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PLACEMENT = ROOT / "build" / "pa2g45" / "placement.tcl"
POINT = ROOT / "designs" / "pa2g45.point.tcl"

pytestmark = pytest.mark.built_netlist

# key = value lines of a talload dict file, pads one a line
READ = r"""
lappend auto_path [file join {root} lib talload]
package require talload::core
set data [talload::core::read {path}]
dict for {{key value}} $data {{
    if {{$key eq "pads"}} {{
        foreach pad $value {{ puts "pad = $pad" }}
    }} else {{
        puts "$key = $value"
    }}
}}
"""


def read(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, run make first")
    result = subprocess.run(["tclsh"], input=READ.format(root=ROOT, path=path), text=True,
                            capture_output=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = {"pads": []}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key == "pad":
            role, position, length = value.split()
            values["pads"].append((role, float(position), float(length)))
        else:
            values[key] = value
    return values


def test_placement_follows_point():
    placement = read(PLACEMENT)
    point = read(POINT)
    roles = [role for role, _, _ in placement["pads"]]
    assert placement["order"] == point["wire_order"]
    assert roles.count("feed") == int(point["feed_count"])
    assert roles.count("downbond") == int(point["downbond_count"])
    assert float(placement["loop_nh"]) == pytest.approx(float(point["loop_nh"]), rel=1e-4)
    for role, _, length in placement["pads"]:
        expected = point["feed_length_mm"] if role == "feed" else point["downbond_length"]
        assert length == pytest.approx(float(expected), rel=1e-4)


def test_placement_fits_edge_at_pitch():
    placement = read(PLACEMENT)
    positions = [position for _, position, _ in placement["pads"]]
    pitch = float(placement["pitch_mm"])
    steps = [after - before for before, after in zip(positions, positions[1:])]
    assert min(steps) >= pitch - 1e-9
    span = positions[-1] - positions[0] + pitch
    assert span == pytest.approx(float(placement["span_mm"]), abs=1e-4)
    assert span <= float(placement["edge_mm"]) + 1e-9


def test_placement_order_by_role():
    placement = read(PLACEMENT)
    roles = [role for role, _, _ in placement["pads"]]
    if placement["order"] in ("side", "apart"):
        assert roles == sorted(roles, key=lambda role: role != "feed")
    if placement["order"] == "apart":
        feeds = [p for r, p, _ in placement["pads"] if r == "feed"]
        downs = [p for r, p, _ in placement["pads"] if r == "downbond"]
        assert min(downs) - max(feeds) == pytest.approx(float(placement["gap_mm"]), abs=1e-4)
