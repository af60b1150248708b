import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert {path.name for path in PATCHES} >= {"buf_8_pulldown.patch", "rise_slew_from_fall.patch",
                                              "xor2_4_driver_edges.patch", "mna_backward_euler.patch",
                                              "edge_capacitance.patch", "pf_as_ff.patch", "li1_on_met1.patch"}


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_each_fault_says_what_it_is_and_applies_to_a_copy(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    shutil.copytree(ROOT / "kuwirecalc", tmp_path / "kuwirecalc", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
