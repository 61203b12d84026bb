"""Figures of the comparator's sign-off benches, read from the log and waveforms that a run left in its folder.

python3 benches/offset/post.py and python3 benches/comparator_timing/post.py call main() after each run, with
SIGNOFF_DIR and SIGNOFF_VDD set, and print 'name = value'. A run that stopped, a garbled trial or a missing file
prints no figure and exits 1.
"""
import math
import os
import re
import sys
from pathlib import Path

from .delays import delay_ps
from .reading import PERIOD, ReadingError, threshold, trials

NYQUIST = 47.66e6
LSB = 0.025
OFFSET_WINDOW = 0.04        # V either side of the nominal threshold, room for a half-width input device
OFFSET_STEPS = 13           # 10 uV at the end
MEMORY_WINDOW = 0.010       # V either side, for the searches after a forced decision
MEMORY_STEPS = 9            # 0.039 mV at the end
EDGE_GUARD = 0.05e-3        # V, a threshold this close to a window end is refused
DELAY_AGREEMENT_PS = 2.0    # the waveform reading against ngspice's measure of the same run
SENSES = ("up", "down")
SIZES = ("small", "large")

# A failed analysis inside a .control loop does not end the loop, so any of these voids the run. A singular
# matrix or a failed gmin stepping in an operating point is not among them, because ngspice goes on to the next
# method, and only a failure of the last one aborts the analysis.
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*(error|fatal)\b|no such (command|vector)|"
                     r"undefined (parameter|vector)|cannot open|unable to open|too (few|many) parameters", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(ValueError):
    pass


# LOG

def checked_log(folder):
    path = Path(folder) / "run.log"
    try:
        log = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not log.strip():
        raise BenchError(f"{path} is empty")
    stop = STOPPED.search(log)
    if stop:
        line = log[log.rfind("\n", 0, stop.start()) + 1:].split("\n")[0].strip()
        raise BenchError(f"the run stopped or failed ({line}), so none of its trials is read")
    return log


def printed(log, names):
    """The last value printed under each name; a missing name or a value that is not a finite number is refused."""
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log prints no {missing[0]}")
    values = {}
    for name, text in found.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} = {text} is not a finite number")
    return values


def searched(log, stem, window, steps):
    """The threshold of one search in V from the nominal one, replayed from its trials by their sign."""
    try:
        return threshold(trials(log, stem), -window, window, steps, EDGE_GUARD)
    except ReadingError as error:
        raise BenchError(f"search {stem}: {error}") from None


# OFFSET

def offset_figures(folder):
    log = checked_log(folder)
    return {"offset_mv": searched(log, "search", OFFSET_WINDOW, OFFSET_STEPS) * 1e3}


# TIMING

def tau_eq_ns(gain_dc, gain_nyquist, frequency=NYQUIST):
    """The single pole that passes the same share of the DC gain at frequency, in ns."""
    if gain_dc <= 0 or gain_nyquist <= 0:
        raise BenchError(f"gains of {gain_dc!r} at DC and {gain_nyquist!r} at {frequency:.4g} Hz give no pole")
    ratio = gain_nyquist / gain_dc
    if ratio > 1:
        raise BenchError(f"the gain rises to {ratio:.4f} of its DC value at {frequency:.4g} Hz, so no pole fits it")
    return math.sqrt(1 / ratio**2 - 1) / (2 * math.pi * frequency) * 1e9


def delays(folder, log, vdd):
    """Each delay in ps by its waveform, checked against ngspice's measure of the same run; a q that crosses by
    neither reading is a stall, a q that crosses by one reading alone is refused."""
    found = {}
    for sense in SENSES:
        for size in SIZES:
            name = f"{sense}_{size}"
            try:
                value = delay_ps(Path(folder) / f"delay_{name}.txt", sense, vdd, PERIOD)
            except ReadingError as error:
                raise BenchError(str(error)) from None
            other = measured(log, name)
            if (value is None) != (other is None):
                raise BenchError(f"the delay {name} reads {value!r} ps from the waveform and {other!r} ps by ngspice")
            if value is not None and abs(value - other) > DELAY_AGREEMENT_PS:
                raise BenchError(f"the delay {name} reads {value:.1f} ps from the waveform and {other:.1f} ps by ngspice")
            found[name] = value
    return found


def measured(log, name):
    stem = f"measured_delay_{name}"
    if not any(VALUE.match(line) and VALUE.match(line)[1] == stem for line in log.split("\n")):
        return None
    return printed(log, [stem])[stem] * 1e12


def slowest(found, size):
    """The slower sense at one overdrive; a stall fails, since no delay can be printed for it."""
    values = {name: value for name, value in found.items() if name.endswith(size)}
    stalled = [name for name, value in values.items() if value is None]
    if stalled:
        raise BenchError(f"the decision {stalled[0]} stalls: q does not cross within its cycle")
    return max(values.values())


def timing_figures(folder, vdd):
    log = checked_log(folder)
    values = printed(log, ["tail_ua", "gain_dc", "gain_nyquist"])
    up = searched(log, "up", MEMORY_WINDOW, MEMORY_STEPS)
    down = searched(log, "down", MEMORY_WINDOW, MEMORY_STEPS)
    found = delays(folder, log, vdd)
    return {"hysteresis_mv": abs(up - down) * 1e3, "delay_ps": slowest(found, "large"),
            "delay_small_ps": slowest(found, "small"),
            "tau_eq_ns": tau_eq_ns(values["gain_dc"], values["gain_nyquist"]),
            "threshold_up_mv": up * 1e3, "threshold_down_mv": down * 1e3}


# COMMAND

def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set, so there is no run to read")
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {text!r} is not a supply") from None
    if not 0 < vdd < 5:
        raise BenchError(f"SIGNOFF_VDD = {text!r} is not a supply")
    return folder, vdd


def main(bench):
    try:
        folder, vdd = environment()
        if bench not in ("offset", "comparator_timing"):
            raise BenchError(f"no bench {bench!r}: the comparator's benches are offset and comparator_timing")
        found = offset_figures(folder) if bench == "offset" else timing_figures(folder, vdd)
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
