import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "decks" / "study"
COMMON = STUDY / "common.sh"
PROBE = ROOT / "tests" / "cases" / "study" / "probe.sh"
BASH = shutil.which("bash")
SCRIPTS = ["bench_runtime.sh", "ideal_settling.sh", "main_convergence.sh",
           "main_settling.sh", "run_idle.sh", "wiring_nets.sh"]
SOURCE_LINE = 'source "$(dirname "$0")/common.sh"'


def tool_folder(tmp_path, ngspice=True, executable=True):
    # only what the scripts call before their own checks, and a stand-in ngspice
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("dirname", "realpath"):
        (folder / tool).symlink_to(shutil.which(tool))
    if ngspice:
        stand_in = folder / "ngspice"
        stand_in.write_text("#!/bin/sh\nexit 1\n")
        stand_in.chmod(0o755 if executable else 0o644)
    return folder


def run(arguments, path, **extra):
    environment = {"PATH": str(path), "HOME": os.environ.get("HOME", "/tmp"), **extra}
    return subprocess.run([BASH, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_no_ngspice_fails(tmp_path):
    result = run([PROBE, COMMON, PROBE], tool_folder(tmp_path, ngspice=False))
    assert result.returncode == 1
    assert result.stderr == "probe: ngspice not found\n"
    assert result.stdout == ""


def test_ngspice_not_executable_fails(tmp_path):
    result = run([PROBE, COMMON, PROBE], tool_folder(tmp_path, executable=False))
    assert result.returncode == 1
    assert result.stderr == "probe: ngspice not found\n"


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "none.spice"
    result = run([PROBE, COMMON, missing], tool_folder(tmp_path))
    assert result.returncode == 1
    assert result.stderr == f"probe: missing {missing}\n"
    assert result.stdout == ""


def test_missing_file_gives_hint(tmp_path):
    missing = tmp_path / "none.spice"
    result = run([PROBE, COMMON, missing, "run make first"], tool_folder(tmp_path))
    assert result.returncode == 1
    assert result.stderr == f"probe: missing {missing}, run make first\n"


def test_folder_is_not_a_file(tmp_path):
    result = run([PROBE, COMMON, tmp_path], tool_folder(tmp_path))
    assert result.returncode == 1
    assert result.stderr == f"probe: missing {tmp_path}\n"


def test_environment(tmp_path):
    result = run([PROBE, COMMON, PROBE], tool_folder(tmp_path), PDK_ROOT=str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    assert lines["root"] == str(ROOT)
    assert lines["spiceinit"] == f"{tmp_path}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert lines["threads"] == "1 1"
    assert lines["pdk"] == f"{tmp_path} ihp-sg13g2"


def test_default_kit_root(tmp_path):
    result = run([PROBE, COMMON, PROBE], tool_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "pdk = /opt/pdk ihp-sg13g2\n" in result.stdout


def test_every_study_script_sources_common():
    assert sorted(path.name for path in STUDY.glob("*.sh") if path != COMMON) == SCRIPTS
    for script in SCRIPTS:
        text = (STUDY / script).read_text()
        assert text.count(SOURCE_LINE + "\n") == 1, script
        assert not re.search(r"command -v ngspice|export (PDK|OMP_NUM_THREADS)|^root=",
                             text, re.MULTILINE), script


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_names_itself(tmp_path, script):
    argument = "all" if script == "run_idle.sh" else "unused"
    result = run([STUDY / script, argument], tool_folder(tmp_path, ngspice=False))
    assert result.returncode == 1
    assert result.stderr == f"{script[:-3]}: ngspice not found\n"


def test_script_missing_kit_file(tmp_path):
    kit = tmp_path / "kit"
    result = run([STUDY / "main_convergence.sh", tmp_path / "cell.spice"], tool_folder(tmp_path),
                 PDK_ROOT=str(kit))
    assert result.returncode == 1
    assert result.stderr == f"main_convergence: missing {kit}/ihp-sg13g2/libs.tech/ngspice/.spiceinit\n"


def test_unknown_selection_before_tools(tmp_path):
    result = run([STUDY / "run_idle.sh", "corner"], tool_folder(tmp_path, ngspice=False))
    assert result.returncode == 2
    assert result.stderr == "run_idle: unknown selection 'corner'\n"
