import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = [ROOT / "signoff/yucan.toml", ROOT / "signoff/yucan_core.toml"]


def planted():
    cases = []
    for configuration in CONFIGURATIONS:
        settings = tomllib.loads(configuration.read_text())
        drawn = set(settings.get("library", {}).get("schematic", []))
        cases += [pytest.param(fault, drawn, id=Path(fault["patch"]).stem) for fault in settings.get("fault", [])
                  if "patch" in fault]
    return cases


def touched(patch):
    return [line.split()[1].removeprefix("b/") for line in patch.read_text().splitlines() if line.startswith("+++ ")]


@pytest.mark.parametrize("fault, drawn", planted())
def test_fault_patch_applies_and_says_what_it_is(fault, drawn):
    patch = ROOT / fault["patch"]
    assert patch.read_text().lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout, done.stdout


@pytest.mark.parametrize("fault, drawn", planted())
def test_fault_in_the_drawn_core_rebuilds_the_layout(fault, drawn):
    # the rows run on the extracted core, so a schematic edit reaches them only through a new layout
    files = touched(ROOT / fault["patch"])
    assert files
    if fault["fails"].startswith("spec:") and drawn.intersection(files):
        assert fault.get("build") == "make layout"


def test_touched_reads_the_new_side_of_a_patch(tmp_path):
    patch = tmp_path / "case.patch"
    patch.write_text("Deliberate test bug: a case.\n\n--- a/cells/one.spice\n+++ b/cells/one.spice\n@@ -1 +1 @@\n-x\n+y\n"
                     "--- a/cells/two.spice\n+++ b/cells/two.spice\n@@ -1 +1 @@\n-x\n+y\n")
    assert touched(patch) == ["cells/one.spice", "cells/two.spice"]
