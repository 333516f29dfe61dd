"""Comparator thresholds from staircase and bisection runs."""

import re

import numpy as np

TRIAL = re.compile(r"^\s*trial\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def flip_offset(inputs, high):
    """Input midway between the last low and the first high decision of a rising staircase, or
    None unless the comparator starts low, ends high and flips exactly once."""
    inputs = np.asarray(inputs, dtype=float)
    high = np.asarray(high, dtype=bool)
    if inputs.ndim != 1 or inputs.shape != high.shape or inputs.size < 2:
        raise ValueError("need one input and one decision per cycle")
    if not np.all(np.isfinite(inputs)) or np.any(np.diff(inputs) <= 0):
        raise ValueError("the staircase must rise every cycle")
    flips = np.flatnonzero(np.diff(high.astype(int)))
    if high[0] or not high[-1] or len(flips) != 1:
        return None
    first = flips[0] + 1
    return 0.5 * (inputs[first - 1] + inputs[first])


def staircase(centres, span, step):
    """Rising levels through one window of +-span around each centre, in steps of step."""
    count = int(round(2 * span / step))
    if count < 2 or any(np.diff(centres) <= 2 * span):
        raise ValueError("windows must hold two steps and must not overlap")
    return [centre - span + (j + 0.5) * step for centre in centres for j in range(count)]


def read_trials(output):
    """Bisection records printed by the kickback deck as 'trial case u y dq'."""
    trials = []
    for line in output.splitlines():
        match = TRIAL.match(line)
        if match:
            case, u, y, dq = (float(value) for value in match.groups())
            trials.append((int(case), u, y, dq))
    return trials


def bisection_threshold(samples, decisions):
    """Midway between the highest input that decided low and the lowest that decided high."""
    samples = np.asarray(samples, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if samples.ndim != 1 or samples.shape != decisions.shape or not np.all(np.isfinite(samples)):
        raise ValueError("need one finite input per decision")
    if decisions.all() or not decisions.any():
        raise ValueError("the bisection never bracketed the threshold")
    low, high = samples[~decisions].max(), samples[decisions].min()
    if low >= high:
        raise ValueError("decisions are not monotonic in the input")
    return 0.5 * (low + high)


def kickback(trials, vdd, cases=6):
    """Thresholds of the three comparators with all latching together (cases 0 to 2) and with
    the other two late (cases 3 to 5), their shifts and the largest shift in magnitude."""
    thresholds = []
    for case in range(cases):
        rows = [(y, dq) for number, _, y, dq in trials if number == case]
        if not rows:
            raise ValueError(f"no trial of case {case}")
        y, dq = np.array(rows).T
        if np.any(np.abs(dq) < 0.5 * vdd):
            raise ValueError(f"case {case}: a decision had not resolved when it was read")
        thresholds.append(bisection_threshold(y, dq > 0))
    half = cases // 2
    shifts = [thresholds[half + k] - thresholds[k] for k in range(half)]
    return thresholds[:half], shifts, max(abs(shift) for shift in shifts)
