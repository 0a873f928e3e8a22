import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((Path(__file__).parent / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_each_planted_fault_applies_to_the_sources(patch, tmp_path):
    # a fault whose patch no longer applies would fail the sign-off's faults check late
    if shutil.which("git") is None:
        raise RuntimeError("git is not on PATH")
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
