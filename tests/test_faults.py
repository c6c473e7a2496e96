# ---------------------------------------------------------------------------
# test_faults.py  planted faults still apply to the tree
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_each_fault_applies_to_the_tree(patch):
    # signoff applies each patch to a copy of the project, and a patch that no longer
    # applies leaves its fault unplanted, so a change to a patched file must carry it along
    tool = shutil.which("patch")
    assert tool, "the patch command is missing"
    result = subprocess.run([tool, "-p1", "--dry-run", "--force", "-d", str(ROOT), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_each_fault_opens_with_its_warning():
    for patch in PATCHES:
        assert patch.read_text().startswith("Deliberate test bug"), patch.name
