"""Reading the comparator's trials by the sign of the StrongARM's differential output (architecture note,
Benches), so that a latch which has not parted at the read time is counted by its lean and never as high."""
import math
import re

RECORD = re.compile(r"^(\w+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
TOLERANCE = 1e-7            # V, a trial's input against the middle of its replayed bracket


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
