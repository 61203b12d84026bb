import re
import subprocess
from pathlib import Path

from ...kits.models import header, pdk_root, spiceinit

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|cannot open", re.I)


class SimulationError(RuntimeError):
    pass


def run(kit, corner, body, folder, seed=None, name="deck", timeout=1800):
    """One ngspice run of a deck body at a corner, in its own folder; returns the log."""
    text = f"* {name} on {kit.name} at {corner.name}\n{header(kit, corner, seed)}{body}\n.end\n"
    return run_deck(kit, text, folder, name, timeout)


def run_deck(kit, text, folder, name="deck", timeout=1800):
    """One ngspice run of a whole deck, models and all, in its own folder; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder.resolve()),
                                   "PDK_ROOT": str(pdk_root()),
                                   "PDK": kit.name, "HOME": str(folder.resolve())})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice took over {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode or bad:
        raise SimulationError(f"{deck}: ngspice failed: {(bad or log.strip().split(chr(10))[-1:])[0].strip()}")
    return log


def values(log):
    """The figures that a deck printed as name = number, the last of each name."""
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found
