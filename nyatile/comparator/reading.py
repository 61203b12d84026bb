"""Reading the comparator's trials by the sign of the StrongARM's differential output (architecture note,
Benches), so that a latch which has not parted at the read time is counted by its lean and never as high."""
import math
import re

from .string import tag
from .string import threshold as nominal

RECORD = re.compile(r"^(\w+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
TOLERANCE = 1e-7            # V, a trial's input against the middle of its replayed bracket

PERIOD = 10e-9
EDGE_START = 0.5e-9         # s, start of the first rising edge; the clock rises in 50 ps
READ = 3.9e-9               # s after the edge, where a trial is read (architecture note, Benches)


class ReadingError(ValueError):
    pass


def decision(lp, ln):
    """+1 where the comparator decided high (lp fell below ln), -1 where low; equal outputs decided nothing."""
    for value in (lp, ln):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReadingError(f"a latch output of {value!r} is not a voltage")
    if lp == ln:
        raise ReadingError(f"both latch outputs read {lp!r} V, so the trial decided nothing")
    return 1 if lp < ln else -1


def trials(log, stem):
    """The trials of one search in the order run: (index, input in V, lp, ln), from lines 'stem index vin lp ln'."""
    found = []
    for line in log.split("\n"):
        words = line.split()
        if not words or words[0] != stem:
            continue
        match = RECORD.match(line.strip())
        if not match:
            raise ReadingError(f"the trial line {line.strip()!r} is garbled")
        try:
            values = [float(match[group]) for group in (3, 4, 5)]
        except ValueError:
            raise ReadingError(f"the trial line {line.strip()!r} holds a word that is not a number") from None
        found.append((int(match[2]), *values))
    if [item[0] for item in found] != list(range(len(found))):
        raise ReadingError(f"the trials of {stem} are not numbered 0 to {len(found) - 1} in order")
    return found


def bisect(records, lo, hi, steps):
    """The final bracket of a bisection replayed from its trials, each read here by its sign.

    A search with fewer trials than steps, or a trial whose input is not the middle of its bracket, is refused,
    so the deck's own choice of the next input is checked, not trusted.
    """
    if len(records) != steps:
        raise ReadingError(f"{len(records)} trials where the search takes {steps}")
    for index, vin, lp, ln in records:
        middle = (lo + hi) / 2
        if abs(vin - middle) > TOLERANCE:
            raise ReadingError(f"trial {index} ran at {vin!r} V where its bracket's middle is {middle!r} V")
        if decision(lp, ln) > 0:
            hi = middle
        else:
            lo = middle
    return lo, hi


def threshold(records, lo, hi, steps, edge):
    """The threshold of a search, the middle of its last bracket; one against an end of the window is refused."""
    first, second = bisect(records, lo, hi, steps)
    found = (first + second) / 2
    if min(found - lo, hi - found) < edge:
        raise ReadingError(f"the threshold {found * 1e3:.3f} mV lies against the end of the window "
                           f"{lo * 1e3:.3f} to {hi * 1e3:.3f} mV")
    return found


# SEARCHES, EACH TRIAL READ BY THE SIGN OF THE STRONGARM OUTPUTS

def read_lines(k, at):
    return [f"meas tran vp find v(xc{tag(k)}.lp) at={at:.4g}", f"meas tran vn find v(xc{tag(k)}.ln) at={at:.4g}"]


def search(stem, k, window, steps, forced=None, vcm=None):
    """Control lines of one bisection on comparator k, one run from the operating point a trial.

    Each trial prints 'stem index offset lp ln', the offset in V from the nominal threshold and the StrongARM
    outputs at the read time, and leaves the last bracket in lo_stem and hi_stem; the study replays the
    bracket from these lines. With vcm, the input is set on the plain sources vip and vim; without it, on
    the trial and forced sources of the closure benches. With forced, every trial follows a decision at the
    nominal threshold plus forced, one cycle before, so the trial is read at the second edge.
    """
    centre = nominal(k)
    cycles = 1 if forced is None else 2
    at = EDGE_START + (cycles - 1) * PERIOD + READ
    if vcm is not None:
        if forced is not None:
            raise ValueError("a forced decision needs the closure benches' input sources")
        setting = [f"  let plus = {vcm} + input / 2", f"  let minus = {vcm} - input / 2",
                   "  alter vip dc = $&plus", "  alter vim dc = $&minus"]
    else:
        first = f"alter vfc dc = {centre + forced:.9g}" if forced is not None else "alter vfc dc = $&input"
        setting = ["  alter vtr dc = $&input", f"  {first}"]
    return [f"let lo_{stem} = {-window:.9g}", f"let hi_{stem} = {window:.9g}", "let trial = 0",
            f"while trial < {steps}",
            f"  let mid = (lo_{stem} + hi_{stem}) / 2", f"  let input = {centre:.9g} + mid", *setting,
            f"  tran 10p {at + 0.1e-9:.4g} 0 100p", *[f"  {line}" for line in read_lines(k, at)],
            "  let lean = vn - vp", "  set lean = \"$&lean\"", "  set vp0 = \"$&vp\"", "  set vn0 = \"$&vn\"",
            "  destroy $curplot", "  setplot $keep",
            f"  echo \"{stem} $&trial $&mid $vp0 $vn0\"",
            "  if $lean > 0", f"    let hi_{stem} = mid", "  else", f"    let lo_{stem} = mid", "  end",
            "  let trial = trial + 1", "end"]
