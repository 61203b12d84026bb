import json
import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STATES = ("above", "below", "balanced")
PINS = ("rp", "rn")
SEGMENTS = (8, 16, 32)
FILE_KEYS = ("comparators", "same_for_all", "source")


class KickError(ValueError):
    pass


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray        # s from the clock edge
    charge: np.ndarray      # C into the ladder node, cumulative


@dataclass(frozen=True)
class ChargeTable:
    segments: int
    kicks: dict             # comparator -> state -> pin -> Waveform


# PARAMETERS

def comparator_count(segments):
    if isinstance(segments, bool) or segments not in SEGMENTS:
        raise KickError(f"segments = {segments!r} is refused: the ladders have 8, 16 or 32 segments")
    return segments - 1


def real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise KickError(f"{name} = {value!r} is not a finite number")
    return float(value)


def positive(value, name, unit):
    if real(value, name) <= 0:
        raise KickError(f"{name} = {value!r} {unit} is refused: it must be above 0")
    return float(value)


def tap_capacitance(c_tap, segments):
    """C_tap of every node as a 2 x taps array, row 0 for the P string and row 1 for the N string."""
    taps = segments - 1
    try:
        values = np.asarray(c_tap, dtype=float)
    except (TypeError, ValueError):
        raise KickError(f"c_tap = {c_tap!r} is not a number or a list of numbers") from None

    if values.ndim == 0:
        values = np.full((2, taps), float(values))
    elif values.shape == (taps,):
        values = np.vstack([values, values])
    elif values.shape != (2, taps):
        raise KickError(f"c_tap has shape {values.shape}: give one value, {taps} values, or {taps} for each string")

    bad = ~np.isfinite(values) | (values <= 0)
    if bad.any():
        string, tap = np.argwhere(bad)[0]
        raise KickError(f"c_tap = {values[string, tap]:g} F at {PINS[string]}_{tap + 1} is refused: "
                        "it must be finite and above 0")
    return values


def decision_window(window):
    try:
        start, end = window
    except (TypeError, ValueError):
        raise KickError(f"window = {window!r} is not a start and an end time") from None
    start, end = real(start, "window start"), real(end, "window end")
    if end < start:
        raise KickError(f"window ends at {end:.6g} s, before its start at {start:.6g} s")
    return start, end


# CHARGES

def fields(data, names, where, noun):
    if not isinstance(data, Mapping):
        raise KickError(f"{where} is not a table of {', '.join(names)}")
    for name in names:
        if name not in data:
            raise KickError(f"{where} has no {noun} {name!r}")
    for name in data:
        if name not in names:
            raise KickError(f"{where} has an unknown {noun} {name!r}")


def number_array(values, where):
    if isinstance(values, np.ndarray):
        numeric = values.dtype.kind in "iuf"
    else:
        numeric = isinstance(values, (list, tuple)) and all(
            isinstance(value, numbers.Real) and not isinstance(value, bool) for value in values)
    if not numeric:
        raise KickError(f"{where} is not a list of numbers")

    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise KickError(f"{where} is empty or not a flat list")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise KickError(f"{where} holds {array[bad[0]]} at sample {bad[0]}")
    return array


def waveform(data, where):
    if isinstance(data, Waveform):
        data = {"time": data.time, "charge": data.charge}
    fields(data, ("time", "charge"), where, "entry")
    time = number_array(data["time"], f"{where} time")
    charge = number_array(data["charge"], f"{where} charge")

    if time.size != charge.size:
        raise KickError(f"{where} has {time.size} times and {charge.size} charges")
    late = np.flatnonzero(np.diff(time) <= 0)
    if late.size:
        sample = late[0] + 1
        raise KickError(f"{where} time is not increasing at sample {sample} "
                        f"({time[sample]:.6g} s after {time[sample - 1]:.6g} s)")
    return Waveform(time, charge)


def state_kicks(data, where):
    fields(data, STATES, where, "state")
    kicks = {}
    for state in STATES:
        fields(data[state], PINS, f"{where} {state}", "pin")
        kicks[state] = {pin: waveform(data[state][pin], f"{where} {state} {pin}") for pin in PINS}
    return kicks


def comparator_number(key, comparators):
    if isinstance(key, str) and key.isascii() and key.isdigit():
        number = int(key)
    elif isinstance(key, numbers.Integral) and not isinstance(key, bool):
        number = int(key)
    else:
        raise KickError(f"comparator {key!r} is not a comparator number")
    if not 1 <= number <= comparators:
        raise KickError(f"comparator {number} is outside 1 to {comparators}")
    return number


def charges_from(comparators, segments=32):
    """Charge table from {k: {state: {pin: {"time": [...], "charge": [...]}}}} for every comparator k."""
    count = comparator_count(segments)
    if not isinstance(comparators, Mapping):
        raise KickError("comparators is not a table keyed by comparator number")

    kicks = {}
    for key, data in comparators.items():
        number = comparator_number(key, count)
        if number in kicks:
            raise KickError(f"comparator {number} is given twice")
        kicks[number] = state_kicks(data, f"comparator {number}")

    missing = [k for k in range(1, count + 1) if k not in kicks]
    if missing:
        more = f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""
        raise KickError(f"comparator {missing[0]} is missing{more}")
    return ChargeTable(segments, kicks)


def same_for_all(states, segments=32):
    """Charge table that gives every comparator the charges of one measured comparator."""
    count = comparator_count(segments)
    kicks = state_kicks(states, "same_for_all")
    return ChargeTable(segments, {k: kicks for k in range(1, count + 1)})


def file_charges(data, segments=32):
    if not isinstance(data, Mapping):
        raise KickError("the file does not hold a JSON object")
    for key in data:
        if key not in FILE_KEYS:
            raise KickError(f"unknown key {key!r}, expected comparators or same_for_all")
    if not isinstance(data.get("source", ""), str):
        raise KickError("source is not text")
    if ("comparators" in data) == ("same_for_all" in data):
        raise KickError("give exactly one of comparators and same_for_all")
    if "same_for_all" in data:
        return same_for_all(data["same_for_all"], segments)
    return charges_from(data["comparators"], segments)


def read_charges(path, segments=32):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KickError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise KickError(f"{path}: not a text file") from None
    if not text.strip():
        raise KickError(f"{path}: file is empty")

    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise KickError(f"{path}: not JSON ({error})") from None
    try:
        return file_charges(data, segments)
    except KickError as error:
        raise KickError(f"{path}: {error}") from None
