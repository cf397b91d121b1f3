"""Planted fault patches"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_a_patch_says_it_is_a_test_bug(path):
    assert path.read_text().splitlines()[0].lower().startswith("deliberate test bug")


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_a_patch_applies_to_the_tree(path):
    # Check without writing, since a patch left behind would change the product
    result = subprocess.run(["patch", "-p1", "--dry-run", "-f", "-s", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
