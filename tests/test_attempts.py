import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "benches" / "attempts").glob("*.patch"))
RAN_ON = re.compile(r"^Ran on revision ([0-9a-f]{7,40})(?:; the diff applies to revision ([0-9a-f]{7,40}))?\.$",
                    re.MULTILINE)


def header(patch):
    text = patch.read_text()
    start = re.search(r"^(diff |--- )", text, re.MULTILINE)
    return text[:start.start()] if start else text


def revisions(patch):
    """The revision that the recorded run used, and the one whose tree the diff applies to."""
    found = RAN_ON.findall(header(patch))
    if len(found) != 1:
        raise ValueError(f"{patch.name}: {len(found)} lines name the revision of the run, not one")
    ran, applies = found[0]
    return ran, applies or ran


def applies_to(patch, revision, folder):
    """Whether the patch applies without fuzz to the tree of a revision, which must be in the history."""
    if shutil.which("patch") is None or shutil.which("git") is None:
        pytest.fail("the patch or git command is missing")
    known = subprocess.run(["git", "cat-file", "-e", f"{revision}^{{commit}}"], cwd=ROOT, capture_output=True)
    if known.returncode != 0:
        pytest.fail(f"revision {revision} is not in the history of this clone")
    folder.mkdir()
    archive = subprocess.run(["git", "archive", revision], cwd=ROOT, capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--dry-run", "--quiet", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True)
    return result.returncode == 0


def test_attempts_are_kept():
    assert PATCHES, "benches/attempts holds no patch"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_attempt_says_what_it_is_and_names_its_revision(patch):
    assert patch.read_text().startswith("Recorded design attempt for the ")
    revisions(patch)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_attempt_applies_to_its_own_revision(patch, tmp_path):
    _, applies = revisions(patch)
    assert applies_to(patch, applies, tmp_path / "tree")


def test_revision_lines_are_read_and_a_missing_or_doubled_one_fails(tmp_path):
    good = tmp_path / "good.patch"
    good.write_text("Recorded design attempt for the x.\n\nRan on revision abc1234; the diff applies to revision "
                    "def5678.\n\n--- a/x\n+++ b/x\n")
    assert revisions(good) == ("abc1234", "def5678")
    good.write_text("Recorded design attempt for the x.\nRan on revision abc1234.\n--- a/x\n+++ b/x\n")
    assert revisions(good) == ("abc1234", "abc1234")
    for text in ("Recorded design attempt for the x.\n--- a/x\n",
                 "Recorded design attempt for the x.\nRan on revision abc1234.\nRan on revision abc1235.\n--- a/x\n",
                 "Recorded design attempt for the x.\nRan on revision HEAD.\n--- a/x\n",
                 "Recorded design attempt for the x.\n--- a/x\n+Ran on revision abc1234.\n"):
        bad = tmp_path / "bad.patch"
        bad.write_text(text)
        with pytest.raises(ValueError):
            revisions(bad)


def test_a_patch_that_does_not_fit_its_revision_fails(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text("--- a/spice/bbpd.sp\n+++ b/spice/bbpd.sp\n@@ -1,1 +1,1 @@\n-* no such line\n+* other\n")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert not applies_to(bad, head.stdout.strip(), tmp_path / "tree")
