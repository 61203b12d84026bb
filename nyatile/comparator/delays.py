"""Delay from the 50% point of the rising clock to the 50% crossing of the SR latch output (architecture note,
Benches), read from the waveform that a delay trial writes."""
import math

import numpy as np

from .reading import ReadingError


def columns(path):
    """Time, q and clock from a wrdata file of 'time q time clk' rows; a short or garbled file is refused."""
    try:
        text = open(path).read()
        if not text.strip():
            raise ValueError("the file is empty")
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadingError(f"{path}: {error}") from None
    if table.shape[1] != 4 or len(table) < 10:
        raise ReadingError(f"{path} does not hold time, q, time, clk columns")
    if not np.array_equal(table[:, 0], table[:, 2]) or np.any(np.diff(table[:, 0]) <= 0):
        raise ReadingError(f"{path}: its two time columns differ or do not rise")
    if not np.all(np.isfinite(table)):
        raise ReadingError(f"{path} holds a value that is not a number")
    return table[:, 0], table[:, 1], table[:, 3]


def crossing(time, wave, level, sense, after):
    """The first time after `after` at which wave crosses level rising ("rise") or falling ("fall"), by linear
    interpolation; None where it does not."""
    above = wave > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        turned = (above[index] and not above[index - 1]) if sense == "rise" else (above[index - 1] and not above[index])
        if turned:
            t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def delay_ps(path, sense, vdd, edge_after):
    """The delay of the decision at the first rising clock after edge_after, q rising for "up" and falling for
    "down"; None where q does not cross before the record ends, a stall that fails every delay limit."""
    if sense not in ("up", "down"):
        raise ReadingError(f"a delay is read up or down, not {sense!r}")
    time, q, clock = columns(path)
    edge = crossing(time, clock, vdd / 2, "rise", edge_after)
    if edge is None:
        raise ReadingError(f"{path}: the clock does not rise after {edge_after * 1e9:.2f} ns")
    found = crossing(time, q, vdd / 2, "rise" if sense == "up" else "fall", edge)
    return None if found is None else float((found - edge) * 1e12)


def slowest(delays):
    """The greater of the delays of both senses; a stall (None) is the slowest of all."""
    if not delays:
        raise ReadingError("no delays to pick the slowest from")
    for name, value in delays.items():
        if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0):
            raise ReadingError(f"the delay {name} of {value!r} ps is not a delay")
    stalled = [name for name, value in delays.items() if value is None]
    if stalled:
        return stalled[0], None
    name = max(delays, key=lambda key: delays[key])
    return name, delays[name]
