import json
import subprocess
import sys
from pathlib import Path

import pytest

from nyatile.cells.spice import subcircuit
from nyatile.comparator.cell import comparator_cell
from nyatile.comparator.designs import chosen
from nyatile.comparator.study.patched import PATCHES, PatchError, patched_copy, run_in_copy
from nyatile.comparator.study.static.candidates import candidate
from nyatile.comparator.study.static.faults import PATCH_READ, decks, fault_jobs

ROOT = Path(__file__).resolve().parents[1]
PATCH_OFFSET = ROOT / "tests/faults/half_width_input_offset.patch"      # the sign-off benches' comparator 31
NETLISTS = """
import json, sys
import nyatile
from nyatile.cells.spice import subcircuit
from nyatile.comparator.circuit import comparator
from nyatile.cells.spice import subcircuit
from nyatile.comparator.cell import comparator_cell
from nyatile.comparator.designs import chosen
from nyatile.comparator.string import middle_string, netlist
from nyatile.kits import get_kit
design = chosen(sys.argv[1])
cell = subcircuit(comparator(get_kit(sys.argv[1]), design.design))
print(json.dumps({"package": nyatile.__file__, "cell": cell, "string": netlist(middle_string(design))}))
"""


def netlists(folder, kit):
    done = subprocess.run([sys.executable, "-c", NETLISTS, kit.name], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout)
    assert Path(found["package"]).resolve().is_relative_to(Path(folder).resolve())
    return found


def device_lines(text, stem):
    return [line for line in text.split("\n") if line.split()[:1] and line.split()[0].rstrip("0123456789") == stem]


# PATCHES ON A COPY

@pytest.mark.parametrize("patch", [PATCH_OFFSET, PATCH_READ], ids=["offset", "read_comparator"])
def test_each_fault_patch_says_it_is_a_deliberate_test_bug_and_applies_to_a_clean_tree(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (patched_copy(patch, tmp_path / "copy") / "nyatile").is_dir()


def test_the_package_holds_no_planted_fault():
    planted = [str(path) for path in (ROOT / "nyatile").rglob("*.py") if "deliberate test bug" in path.read_text().lower()]
    assert planted == []


DECKS = """
import json, sys
import nyatile
from nyatile.comparator.decks import offset_deck
print(json.dumps({"package": nyatile.__file__, "deck": offset_deck(sys.argv[1])}))
"""


def test_the_offset_patch_halves_s1a1_of_comparator_31_of_the_offset_bench_and_nothing_else(kit, tmp_path):
    from nyatile.comparator.decks import offset_deck
    clean = offset_deck(kit.name).split("\n")
    copy = patched_copy(PATCH_OFFSET, tmp_path / "copy")
    done = subprocess.run([sys.executable, "-c", DECKS, kit.name], cwd=copy, capture_output=True, text=True,
                          env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout)
    assert Path(found["package"]).resolve().is_relative_to(copy.resolve())
    broken = found["deck"].split("\n")
    first = broken.index(f"* comparator_s1a1_half on {kit.name}, written by nyatile.cells.spice")
    last = broken.index(".ends comparator_s1a1_half")
    assert broken[last + 1] == ""
    block, rest = broken[first:last + 1], broken[:first] + broken[last + 2:]

    # the string differs only in comparator 31's cell
    assert [line.split()[0] for line in rest if line.endswith(" comparator_s1a1_half")] == ["xc31"]
    assert [line.replace("comparator_s1a1_half", "comparator") for line in rest] == clean

    # the copy differs from the cell in S1A1 alone, at half width
    cell = subcircuit(comparator_cell(kit)).strip().split("\n")
    changed = [(old, new) for old, new in zip(cell, [line.replace("comparator_s1a1_half", "comparator") for line in block])
               if old != new]
    width = chosen_width(kit)
    assert len(block) == len(cell) and len(changed) == 1
    assert changed[0][1].startswith("XS1A1 ") and f"w={width / 2:g}" in changed[0][1] and f"w={width:g}" in changed[0][0]


def chosen_width(kit):
    return chosen(kit.name).design.stages[0].pair.w


def test_the_read_comparator_patch_adds_a_half_width_copy_for_the_read_comparator_only(kit, tmp_path):
    clean = netlists(ROOT, kit)
    broken = netlists(patched_copy(PATCH_READ, tmp_path / "copy"), kit)["string"].split("\n")
    name = chosen(kit.name).design.name
    first = broken.index(f"* {name}_fault on {kit.name}, written by nyatile.cells.spice")
    last = broken.index(f".ends {name}_fault")
    assert broken[last + 1] == ""
    block, rest = broken[first:last + 1], broken[:first] + broken[last + 2:]

    # the string itself differs only in the read comparator's cell
    renamed = [line.replace(f" {name}_fault", f" {name}") if line.startswith("xc16 ") else line for line in rest]
    assert renamed == clean["string"].split("\n")
    assert [line.split()[0] for line in rest if line.endswith(f" {name}_fault")] == ["xc16"]

    # the copy differs from the cell only in S1A
    cell = clean["cell"].strip().split("\n")
    copy = [line.replace(f"{name}_fault", name) for line in block]
    assert len(copy) == len(cell)
    changed = [(old, new) for old, new in zip(cell, copy) if old != new]
    assert changed and len(changed) == len(device_lines(clean["cell"], "XS1A"))
    width = chosen_width(kit)
    assert all(new.startswith("XS1A") and f"w={width / 2:g}" in new and f"w={width:g}" in old for old, new in changed)


def test_a_patch_that_does_not_apply_is_refused(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(PATCH_OFFSET.read_text().replace("line = read_ground(line)", "line = read_grounds(line)"))
    with pytest.raises(PatchError, match="does not apply"):
        patched_copy(garbled, tmp_path / "copy")


def test_a_module_that_prints_no_json_is_refused(tmp_path):
    copy = patched_copy(PATCH_OFFSET, tmp_path / "copy")
    with pytest.raises(PatchError, match="no JSON"):
        run_in_copy(copy, "nyatile.cells.build", ["--help"])


# THE STUDY'S FAULT BENCHES

def test_the_fault_jobs_are_the_healthy_benches_written_by_the_patched_copies(kit, tmp_path):
    chosen = candidate(kit.name, 1)
    jobs = {job.name: job.body for job in fault_jobs(chosen, tmp_path)}
    healthy = decks(chosen)
    assert jobs["fault_healthy"] == healthy["offset"] and jobs["fault_middle_healthy"] == healthy["middle"]
    assert jobs["fault_offset"] != healthy["offset"] and jobs["fault_middle"] != healthy["middle"]
    assert f"{chosen.design.name}_fault" in jobs["fault_middle"]
    assert sorted(path.name for path in tmp_path.iterdir()) == [PATCH_READ.stem]
    assert PATCH_READ.parent == PATCHES
