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


def bracket(samples, decisions):
    """The highest input that decided low and the lowest that decided high."""
    samples = np.asarray(samples, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if samples.ndim != 1 or samples.shape != decisions.shape or not np.all(np.isfinite(samples)):
        raise ValueError("need one finite input per decision")
    if decisions.all() or not decisions.any():
        raise ValueError("the bisection never bracketed the threshold")
    low, high = samples[~decisions].max(), samples[decisions].min()
    if low >= high:
        raise ValueError("decisions are not monotonic in the input")
    return low, high


def bisection_threshold(samples, decisions):
    """Midway between the highest input that decided low and the lowest that decided high."""
    return 0.5 * sum(bracket(samples, decisions))


def summer_line(inputs, outputs):
    """Least-squares line y = offset + gain * u through one case's trials. The summing node
    is sampled 1 ns before the latch edge, where the solver's step leaves it 10 to 20 uV
    from a straight line, so y of two trials 0.35 mV of u apart need not keep their order."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or np.unique(inputs).size < 2:
        raise ValueError("need two distinct inputs to draw the summer's line")
    gain, offset = np.polyfit(inputs, outputs, 1)
    return offset, gain


def kickback(trials, vdd, cases=6):
    """Thresholds of the three comparators with all latching together (cases 0 to 2) and with
    the other two late (cases 3 to 5), their shifts and the largest shift in magnitude.

    Each threshold is bracketed in u, the input the bisection sets, and carried to y, the
    comparator input, along the summer's line through that case's trials. A decision is
    resolved when |dq| reaches half the supply at the read instant. A trial that has not is
    taken to sit on the threshold: it is left out of the bracket and must lie inside it,
    so that a comparator slow away from its threshold still fails the bench."""
    thresholds = []
    for case in range(cases):
        rows = [(u, y, dq) for number, u, y, dq in trials if number == case]
        if not rows:
            raise ValueError(f"no trial of case {case}")
        u, y, dq = np.array(rows).T
        resolved = np.abs(dq) >= 0.5 * vdd
        if not resolved.any():
            raise ValueError(f"case {case}: no decision had resolved when it was read")
        below, above = bracket(u[resolved], dq[resolved] > 0)
        slow = u[~resolved]
        if np.any((slow <= below) | (slow >= above)):
            raise ValueError(f"case {case}: a decision had not resolved when it was read, "
                             "outside the bracket of the threshold")
        offset, gain = summer_line(u, y)
        thresholds.append(offset + gain * 0.5 * (below + above))
    half = cases // 2
    shifts = [thresholds[half + k] - thresholds[k] for k in range(half)]
    return thresholds[:half], shifts, max(abs(shift) for shift in shifts)
