import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "benches" / "attempts").glob("*.patch"))


def test_attempts_are_kept():
    assert PATCHES, "benches/attempts holds no patch"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_attempt_says_what_it_is(patch):
    assert patch.read_text().startswith("Recorded design attempt for the ")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_attempt_applies_to_the_tree(patch):
    if shutil.which("patch") is None:
        pytest.fail("the patch command is missing")
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--dry-run", "--quiet", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_patch_that_does_not_fit_fails(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text("--- a/spice/bbpd.sp\n+++ b/spice/bbpd.sp\n@@ -1,1 +1,1 @@\n-* no such line\n+* other\n")
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--dry-run", "--quiet", "-i", str(bad)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
