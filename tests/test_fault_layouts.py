# Layout versions of the amplifier's spec faults
import json
import pathlib
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ota.toml"
LEFT_OUT = {"build", ".venv", ".git", "__pycache__", ".pytest_cache"}


def spec_faults():
    faults = tomllib.loads(CONFIG.read_text()).get("fault", [])
    return [fault for fault in faults if fault.get("fails", "").startswith("spec:")]


def test_every_spec_fault_is_listed():
    print("fault layouts: the configuration lists the three spec faults")
    assert sorted(fault["name"] for fault in spec_faults()) == ["miller_quarter", "pair_length_cut", "startup_removed"]


def patched_copy(fault, folder):
    """A copy of the project with the fault's patch applied, sharing the project's virtual environment."""
    copy = folder / "project"
    shutil.copytree(ROOT, copy, ignore=lambda _, names: [name for name in names if name in LEFT_OUT])
    (copy / ".venv").symlink_to(ROOT / ".venv")
    patch = ROOT / fault["patch"]
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout}{done.stderr}"
    assert "fuzz" not in done.stdout and "offset" not in done.stdout, f"{patch.name} applies only loosely: {done.stdout}"
    return copy


@pytest.mark.parametrize("fault", spec_faults(), ids=lambda fault: fault["name"])
def test_spec_fault_keeps_lvs(fault, tmp_path):
    """A spec fault changes the layout and the schematic from one source, so LVS must still pass and the
    row it names is caught for its own reason (design review finding 18)."""
    print(f"fault layouts: {fault['name']} rebuilt and compared by signoff's lvs")
    if not (ROOT / ".venv" / ".installed").is_file():
        pytest.fail("the project's .venv is not installed; run 'make venv'")
    copy = patched_copy(fault, tmp_path)
    # Build with the shared environment as it is, whatever the times of the copy's Makefile
    build = subprocess.run(["make", "-j2", "-o", ".venv/.installed", "layout", "netlists"], cwd=copy,
                           capture_output=True, text=True)
    assert build.returncode == 0, f"the patched copy does not build: {build.stderr[-800:]}"
    out = copy / "build" / "signoff" / "lvs"
    subprocess.run(["signoff", "run", "signoff/ota.toml", "--only", "lvs", "--out", str(out)], cwd=copy,
                   capture_output=True, text=True)
    report = out / "report.json"
    assert report.is_file(), f"signoff wrote no report for {fault['name']}"
    lvs = json.loads(report.read_text())["checks"]["lvs"]
    items = {item["name"]: item for item in lvs["items"]}
    print(f"  lvs {lvs['status']}: {items.get('ota', {}).get('text', 'no ota item')}")
    assert lvs["status"] == "pass" and items.get("ota", {}).get("status") == "pass", lvs
