import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
DATA = Path(__file__).parent / "data"


class ProvenanceError(RuntimeError):
    pass


def git(*words):
    done = subprocess.run(["git", *words], capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise ProvenanceError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def loaded():
    """The package files that this run has imported, with the deck template, the fault patches and the build files."""
    modules = list(sys.modules.values())
    files = {Path(module.__file__).resolve() for module in modules if getattr(module, "__file__", None)}
    names = sorted(str(file.relative_to(ROOT)) for file in files if file.is_relative_to(ROOT / "nyatile"))
    return names + ["nyatile/cells/templates", "tests/faults", "Makefile", "pyproject.toml"]


def provenance(program, argv):
    changed = git("status", "--porcelain", "--", *loaded()).splitlines()
    return {"command": " ".join([f"python -m {program}", *argv]),
            "commit": git("rev-parse", "--short", "HEAD").strip(),
            "uncommitted": sorted(line[3:] for line in changed)}
