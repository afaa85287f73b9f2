import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))

with open(ROOT / "signoff" / "fold_slice.toml", "rb") as handle:
    ENTRIES = tomllib.load(handle).get("fault", [])


def patched(tmp_path, patch):
    """A copy of the packages and the design with the patch applied."""
    for folder in ("gerfold", "layout", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
    return tmp_path


def run_in(tree, script):
    """Run a script from the tree's root, so that it imports the tree's own packages.

    Python searches the current directory before the editable install, as for make's
    python3 -m layout.build in a patched copy.
    """
    result = subprocess.run([sys.executable, "-c", script], cwd=tree, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def cells_of(tree):
    """Device pins and parameters of every cell, as the patched package describes them."""
    return run_in(tree, (
        "import json\n"
        "from gerfold import circuit, design\n"
        "chosen = design.load('designs/fold_slice.toml')\n"
        "print(json.dumps({c.name: {d.name: [d.pins, {k: v for k, v in d.params.items()}]\n"
        "                           for d in c.devices} for c in circuit.cells(chosen)}))\n"))


# ENTRIES AND PATCHES

def test_every_entry_names_a_patch_and_every_patch_is_used():
    named = {entry["patch"] for entry in ENTRIES}
    assert named, "signoff/fold_slice.toml lists no [[fault]]"
    assert named == {str(path.relative_to(ROOT)) for path in PATCHES}
    for entry in ENTRIES:
        assert entry.get("build") or entry.get("command"), f"{entry['name']} has no build"
        assert entry.get("fails") or (entry.get("command") and entry.get("says")), \
            f"{entry['name']} names no check, nor a command and its message"


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug"), first


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_cleanly(tmp_path, patch):
    patched(tmp_path, patch)


def test_patched_copy_imports_its_own_layout(tmp_path):
    tree = patched(tmp_path, FAULTS / "pair_dummy_untied.patch")
    files = run_in(tree, (
        "import json\n"
        "import gerfold.area, layout.build, layout.check, layout.mos\n"
        "print(json.dumps([m.__file__ for m in (gerfold.area, layout.build, layout.check,\n"
        "                                       layout.mos)]))\n"))
    for name in files:
        assert Path(name).resolve().is_relative_to(tree.resolve()), name


# WHAT EACH PATCH CLAIMS

def changes(tmp_path, patch):
    """Clean and patched cells, and the (cell, device) pairs that differ between them."""
    clean = cells_of(ROOT)
    faulty = cells_of(patched(tmp_path, FAULTS / patch))
    assert faulty.keys() == clean.keys()
    changed = {(cell, name) for cell in clean
               for name in clean[cell].keys() | faulty[cell].keys()
               if clean[cell].get(name) != faulty[cell].get(name)}
    return clean, faulty, changed


def test_pair_half_width_halves_mr2_only(tmp_path):
    clean, faulty, changed = changes(tmp_path, "pair_half_width.patch")
    assert changed == {("folder", "MR2")}
    assert faulty["folder"]["MR2"][1]["W"] == pytest.approx(clean["folder"]["MR2"][1]["W"] / 2)
    assert faulty["folder"]["MR2"][1]["nf"] == clean["folder"]["MR2"][1]["nf"] // 2


def test_matched_load_fault_shortens_rlp5_only(tmp_path):
    clean, faulty, changed = changes(tmp_path, "load_quarter_unit_matched.patch")
    assert changed == {("folder", "RLP5")}
    assert faulty["folder"]["RLP5"][1]["L"] == pytest.approx(clean["folder"]["RLP5"][1]["L"] / 4)


def test_matched_interpolator_fault_opens_rbp12_only(tmp_path):
    clean, faulty, changed = changes(tmp_path, "interpolator_open_matched.patch")
    assert changed == {("interpolator", "RBP12")}
    assert clean["interpolator"]["RBP12"][0]["P"] == "RBP_12"
    assert faulty["interpolator"]["RBP12"][0]["P"] == "RBP_OPEN"


@pytest.mark.parametrize("patch", ["load_quarter_unit.patch", "interpolator_open.patch",
                                   "pair_dummy_untied.patch"])
def test_layout_faults_leave_the_schematic_alone(tmp_path, patch):
    assert changes(tmp_path, patch)[2] == set()


def test_inl_fault_fails_the_budget_tests_too(tmp_path):
    tree = patched(tmp_path, FAULTS / "inl_offset_minimum.patch")
    for folder in ("tests", "specs", "signoff"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_budget.py",
               "tests/test_sizer.py", "-k", "inl"]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "FAILED tests/test_budget.py::test_inl_sum_by_hand" in result.stdout
    clean = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert clean.returncode == 0, clean.stdout
