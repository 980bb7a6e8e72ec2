# ------------------------------------------------------------------------------------------------
# test_fault_patches.py: every planted fault applies to this tree
# ------------------------------------------------------------------------------------------------
import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_faults_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[os.path.basename(p) for p in PATCHES])
def test_fault_applies(patch):
    # A patch that no longer applies leaves its fault unplanted, so signoff could not run it.
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not on PATH")
    with open(patch) as fh:
        first = fh.readline()
    assert first.startswith("DELIBERATE TEST BUG"), patch
    p = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", patch], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
