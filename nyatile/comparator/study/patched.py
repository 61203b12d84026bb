import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .provenance import ROOT

PATCHES = ROOT / "tests" / "faults"


class PatchError(RuntimeError):
    pass


def patched_copy(patch, folder):
    """A copy of the package in a fresh folder with one patch applied; the working tree is not touched."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT / "nyatile", folder / "nyatile", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-d", str(folder),
                           "-i", str(Path(patch).resolve())], capture_output=True, text=True)
    if done.returncode:
        raise PatchError(f"{patch} does not apply to the package: {(done.stdout + done.stderr).strip()}")
    return folder


def run_in_copy(folder, module, arguments):
    """JSON printed by a module of the copy; the copy must be the package that the module imports."""
    environment = dict(os.environ, PYTHONPATH=str(Path(folder).resolve()), PYTHONDONTWRITEBYTECODE="1")
    done = subprocess.run([sys.executable, "-m", module, *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)
    if done.returncode:
        raise PatchError(f"{module} failed in {folder}: {done.stderr.strip()}")
    try:
        found = json.loads(done.stdout)
    except ValueError:
        raise PatchError(f"{module} printed no JSON in {folder}") from None
    if not Path(found.get("package", "")).resolve().is_relative_to(Path(folder).resolve()):
        raise PatchError(f"{module} imported {found.get('package')!r}, not the copy in {folder}")
    return found
