import argparse
import numbers
import sys
from dataclasses import dataclass

import numpy as np
from scipy.linalg import eigh_tridiagonal

from .charges import (STATES, ChargeTable, KickError, charges_from, comparator_count, decision_window,
                           positive, read_charges, same_for_all, tap_capacitance)

CHUNK = 4096                # grid times per block of the modal drive, to bound memory

__all__ = ["CHUNK", "STATES", "ChargeTable", "KickError", "KickShift", "charges_from", "kick_shift", "main",
           "read_charges", "same_for_all"]


@dataclass(frozen=True)
class Modes:
    rate: np.ndarray        # 1/s
    shape: np.ndarray       # node x mode, normalized so that shape.T @ C @ shape = 1


@dataclass(frozen=True)
class KickShift:
    time: np.ndarray        # s from the clock edge, the read times in the window
    rp: np.ndarray          # V, row j - 1 is rp_j with the comparator states of threshold j
    rn: np.ndarray          # V, likewise rn_j
    peak_mv: np.ndarray     # largest abs(rp_j - rn_j) of each threshold
    kick_shift_mv: float
    worst_comparator: int

    @property
    def shift(self):
        return self.rp - self.rn


# LADDER

def string_modes(r_seg, c_string):
    """Modes of one string with both ends held, from the symmetric form C^-1/2 G C^-1/2."""
    scale = 1 / np.sqrt(c_string)
    diagonal = 2 * scale**2 / r_seg
    off_diagonal = -scale[:-1] * scale[1:] / r_seg
    rate, vectors = eigh_tridiagonal(diagonal, off_diagonal)
    return Modes(rate, scale[:, None] * vectors)


def states_of_thresholds(comparators):
    """For each state, a threshold x comparator mask of where an input at threshold j puts comparator k."""
    threshold = np.arange(1, comparators + 1)[:, None]
    comparator = threshold.T
    masks = {"above": comparator < threshold, "balanced": comparator == threshold, "below": comparator > threshold}
    return {state: mask.astype(float) for state, mask in masks.items()}


# RESPONSE

def steps(wave, times):
    """Charge jump at each grid time and charge ramped over the interval after it."""
    # Charge is taken as zero before the first sample, so a first value other than zero is a
    # step at the first time, and the last value is held after the last sample.
    after = np.interp(times, wave.time, wave.charge, left=0.0)
    before = np.where(times == wave.time[0], 0.0, after)
    return after - before, np.append(before[1:] - after[:-1], 0.0)


def modal_drive(waves, masks, shape, times):
    """Charge into each mode as time x threshold x mode, jumps and ramps apart."""
    jump = ramp = 0.0
    for state in STATES:
        node_jump, node_ramp = (np.array(rows) for rows in zip(*(steps(wave, times) for wave in waves[state])))
        jump = jump + np.einsum("jk,km,kt->tjm", masks[state], shape, node_jump, optimize=True)
        ramp = ramp + np.einsum("jk,km,kt->tjm", masks[state], shape, node_ramp, optimize=True)
    return np.ascontiguousarray(jump), np.ascontiguousarray(ramp)


def settle(level, jump, ramp, rate, span):
    """Mode levels just after each grid time, exact for charge that is linear between grid times."""
    exponent = np.outer(span, rate)
    decay = np.exp(-exponent)
    gain = np.divide(-np.expm1(-exponent), exponent, out=np.zeros_like(exponent), where=exponent > 0)
    levels = np.empty_like(jump)
    for index in range(len(jump)):
        level = level + jump[index]
        levels[index] = level
        level = level * decay[index] + ramp[index] * gain[index]
    return level, levels


def tap_response(table, pin, modes, times):
    """Voltage of tap j of one string, with the comparator states of threshold j, at every grid time."""
    comparators = table.segments - 1
    masks = states_of_thresholds(comparators)
    waves = {state: [table.kicks[k][state][pin] for k in range(1, comparators + 1)] for state in STATES}
    span = np.append(np.diff(times), 0.0)

    level = np.zeros((comparators, comparators))
    taps = np.empty((comparators, times.size))
    for first in range(0, times.size, CHUNK):
        last = min(first + CHUNK, times.size)
        jump, ramp = modal_drive(waves, masks, modes.shape, times[first:last + 1])
        size = last - first
        level, levels = settle(level, jump[:size], ramp[:size], modes.rate, span[first:last])
        taps[:, first:last] = np.einsum("jm,tjm->jt", modes.shape, levels)
    return taps


def read_grid(table, start, end, points):
    """Grid times from the earliest charge sample to the window end, and the indices read in the window."""
    samples = np.unique(np.concatenate([wave.time for kick in table.kicks.values()
                                        for pins in kick.values() for wave in pins.values()]))
    if samples[0] > end:
        raise KickError(f"window ends at {end:.6g} s, before the first charge sample at {samples[0]:.6g} s")
    reads = np.union1d(np.linspace(start, end, points), samples[(samples >= start) & (samples <= end)])
    times = np.union1d(reads, samples[samples < start])
    return times, np.searchsorted(times, reads)


# SHIFT

def kick_shift(charges, r_seg, c_tap, window, segments=32, points=1001):
    """Threshold shifts that the comparators' own kick causes through both strings, over the window."""
    table = charges if isinstance(charges, ChargeTable) else charges_from(charges, segments)
    comparator_count(segments)
    if table.segments != segments:
        raise KickError(f"the charges are for {table.segments} segments and the ladder has {segments}")
    r_seg = positive(r_seg, "r_seg", "ohm")
    capacitance = tap_capacitance(c_tap, segments)
    start, end = decision_window(window)
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < 2:
        raise KickError(f"points = {points!r} is refused: it must be a whole number of at least 2")

    times, reads = read_grid(table, start, end, points)
    rp = tap_response(table, "rp", string_modes(r_seg, capacitance[0]), times)[:, reads]
    rn = tap_response(table, "rn", string_modes(r_seg, capacitance[1]), times)[:, reads]
    peak_mv = np.max(np.abs(rp - rn), axis=1) * 1e3
    worst = int(np.argmax(peak_mv))
    return KickShift(times[reads], rp, rn, peak_mv, float(peak_mv[worst]), worst + 1)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nyatile.comparator.kick",
        description="Largest threshold shift that the comparators' own kick causes through the two ladder strings.",
    )
    parser.add_argument("charges", metavar="CHARGES.json", help="measured kick charges of the comparators")
    parser.add_argument("--r-seg", type=float, required=True, help="unit segment resistance, ohm")
    parser.add_argument("--c-tap", type=float, required=True, help="capacitance from each tap to ground, F")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "END"),
                        help="decision window, s from the clock edge")
    parser.add_argument("--segments", type=int, default=32, help="segments per string (8, 16 or 32)")
    parser.add_argument("--points", type=int, default=1001, help="evenly spaced read times in the window")
    arguments = parser.parse_args(argv)

    try:
        table = read_charges(arguments.charges, arguments.segments)
        result = kick_shift(table, arguments.r_seg, arguments.c_tap, arguments.window,
                            arguments.segments, arguments.points)
    except KickError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"kick_shift_mv = {result.kick_shift_mv:.4f}")
    print(f"worst_comparator = {result.worst_comparator}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
