import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CASES = Path(__file__).parent / "cases" / "faults"
SCRIPT = FAULTS / "inv_f_patch.py"
INV_F_PATCHES = {"inv_f_oversized_logic.patch": 24, "inv_f_oversized_margin.patch": 2.5}


def write_inv_f_patch(out, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(out), *options], capture_output=True, text=True)


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_fault_patch_applies_to_the_tree(tmp_path, patch):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")

    # only the files that the patch touches are copied
    touched = set(re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE))
    assert touched
    for name in touched:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)

    result = subprocess.run(["patch", "--batch", "--fuzz=0", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name, multiple", INV_F_PATCHES.items())
def test_inv_f_patch_is_the_script_output_for_the_current_schematic(tmp_path, name, multiple):
    out = tmp_path / name
    result = write_inv_f_patch(out, "--multiple", str(multiple))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (FAULTS / name).read_text()


@pytest.mark.parametrize("case, message", [
    ("no_inv_f.cdl", "no line for MNF and MPF of INV_f"),
    ("garbled_inv_f.cdl", "cannot read the length '0.70uu' of MPF"),
])
def test_inv_f_script_refuses_a_schematic_it_cannot_read(tmp_path, case, message):
    out = tmp_path / "inv_f.patch"
    result = write_inv_f_patch(out, "--cdl", str(CASES / case))
    assert result.returncode == 1
    assert result.stderr == f"inv_f_patch: {CASES / case}: {message}\n"
    assert not out.exists()
