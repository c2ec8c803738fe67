# ------------------------------------------------------------------
# test_faults.py   the planted faults' patches against the sources
# ------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return re.findall(r"(?m)^\+\+\+ b/(\S+)", patch.read_text())


def test_the_faults_are_there():
    assert [p.name for p in PATCHES] == ["f1_replica_row1_load.patch", "f2_bank_msb_crossed.patch",
                                         "f3_copy_missing_or_gate.patch", "f4_search_keeps_opposite.patch"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_a_patch_says_first_that_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_a_patch_applies_to_the_sources(patch, tmp_path):
    for name in touched(patch):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout.lower()


def test_f1_changes_the_schematic_and_the_drawn_copies_alike():
    assert touched(ROOT / "tests" / "faults" / "f1_replica_row1_load.patch") == ["xschem/gen/gen_encoder.py", "layout/encoder.tcl"]


def test_f2_changes_the_comparator_schematic_alone():
    patch = (ROOT / "tests" / "faults" / "f2_bank_msb_crossed.patch").read_text()
    assert touched(ROOT / "tests" / "faults" / "f2_bank_msb_crossed.patch") == ["xschem/comparator.sch"]
    removed = re.findall(r"(?m)^-(?!--)(.*)$", patch)
    added = re.findall(r"(?m)^\+(?!\+\+)(.*)$", patch)
    assert len(removed) == len(added) == 1
    assert added[0] == removed[0].replace("lab=trim2}", "lab=tb2}") != removed[0]


def test_f3_changes_the_layout_alone():
    assert touched(ROOT / "tests" / "faults" / "f3_copy_missing_or_gate.patch") == ["layout/encoder.tcl"]


def test_f4_changes_the_trim_search_alone():
    assert touched(ROOT / "tests" / "faults" / "f4_search_keeps_opposite.patch") == ["logic/trim_search.sv"]


def test_a_patch_that_no_longer_fits_is_refused(tmp_path):
    patch = ROOT / "tests" / "faults" / "f3_copy_missing_or_gate.patch"
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "encoder.tcl").write_text("puts nothing\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
