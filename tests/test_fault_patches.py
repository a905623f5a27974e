"""Each planted fault's patch applies to the present tree exactly: no rejected hunk, no offset, no fuzz."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.name)
def test_patch_applies_exactly(path, tmp_path):
    for part in ("cells", "rtl", "flow", "benches", "model"):
        shutil.copytree(ROOT / part, tmp_path / part)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(path)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout


def test_a_stale_patch_fails(tmp_path):
    # the check must catch a hunk whose context no longer matches
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "x.sp").write_text("R1 a b 1k\n")
    bad = tmp_path / "bad.patch"
    bad.write_text("--- a/cells/x.sp\n+++ b/cells/x.sp\n@@ -1 +1 @@\n-R1 a b 2k\n+R1 a b 3k\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(bad)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
