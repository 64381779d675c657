"""The planted faults still apply to the circuits, the layout script and the RTL as they stand."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_patch_applies_and_says_it_is_deliberate(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().split("\n", 1)[0]
    for folder in ("circuits", "layout", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_there_is_a_planted_fault():
    assert PATCHES
