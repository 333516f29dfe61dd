import numpy as np
import pytest

from benches import blocks, comparator_offset, thresholds


def test_flip_offset_midway_between_last_low_and_first_high():
    inputs = np.arange(10) * 1e-3 - 4e-3
    high = inputs > 1.2e-3
    assert thresholds.flip_offset(inputs, high) == pytest.approx(1.5e-3, abs=1e-12)


def test_flip_offset_follows_the_sign_of_the_threshold():
    inputs = np.arange(10) * 1e-3 - 4e-3
    assert thresholds.flip_offset(inputs, inputs > -2.7e-3) == pytest.approx(-2.5e-3, abs=1e-12)


@pytest.mark.parametrize("pattern", ["0001011111", "1111111111", "0000000000", "1110000000", "0111111110"])
def test_flip_offset_gives_nothing_unless_exactly_one_rising_flip(pattern):
    inputs = np.arange(10) * 1e-3
    assert thresholds.flip_offset(inputs, [c == "1" for c in pattern]) is None


def test_flip_offset_refuses_a_staircase_that_does_not_rise():
    with pytest.raises(ValueError):
        thresholds.flip_offset([0.0, 1e-3, 1e-3, 2e-3], [False, False, True, True])
    with pytest.raises(ValueError):
        thresholds.flip_offset([0.0, 1e-3, float("nan")], [False, True, True])
    with pytest.raises(ValueError):
        thresholds.flip_offset([0.0, 1e-3], [False, True, True])


def test_staircase_centres_each_window():
    levels = np.array(thresholds.staircase((-0.171, 0.0, 0.171), 0.045, 0.003))
    assert len(levels) == 90
    for k, centre in enumerate((-0.171, 0.0, 0.171)):
        window = levels[30 * k:30 * (k + 1)]
        assert np.mean(window) == pytest.approx(centre, abs=1e-12)
        assert np.allclose(np.diff(window), 0.003)
    assert np.all(np.diff(levels) > 0)


def test_staircase_refuses_overlapping_windows():
    with pytest.raises(ValueError):
        thresholds.staircase((0.0, 0.005), 0.004, 0.00025)


def test_offset_staircase_moves_after_the_latch_falls():
    pwl = [float(x) for x in blocks.staircase_pwl([0.1, 0.3], -1, comparator_offset.LEVEL_TIME).split()]
    times, values = pwl[0::2], pwl[1::2]
    assert times == pytest.approx([0.0, 1530e-9, 1532e-9])
    assert values == pytest.approx([0.55, 0.55, 0.45])


def test_bisection_threshold_midway_between_brackets():
    samples = [-0.010, 0.010, 0.0, 0.005, 0.0025, 0.00375]
    decisions = [s > 0.003 for s in samples]
    assert thresholds.bisection_threshold(samples, decisions) == pytest.approx(0.003125, abs=1e-12)


@pytest.mark.parametrize("decisions", [[True, True, True], [False, False, False], [False, True, False]])
def test_bisection_threshold_fails_without_a_monotonic_bracket(decisions):
    with pytest.raises(ValueError):
        thresholds.bisection_threshold([-0.01, 0.0, 0.01], decisions)


def test_read_trials_takes_only_trial_lines():
    output = "trial 0 -0.64 -0.182 -1.2\nkickback_mv = 3\ntrial 3 -0.56 -0.160 1.19\n"
    assert thresholds.read_trials(output) == [(0, -0.64, -0.182, -1.2), (3, -0.56, -0.160, 1.19)]


def trials_for(levels, vdd=1.2):
    trials = []
    for case, level in enumerate(levels):
        for y in (level - 0.01, level + 0.01, level - 1e-4, level + 1e-4):
            trials.append((case, y / 0.285, y, vdd if y > level else -vdd))
    return trials


def test_kickback_shift_is_late_minus_together():
    together = [-0.1718, 0.0001, 0.1718]
    late = [-0.1671, 0.0002, 0.1730]
    levels, shifts, worst = thresholds.kickback(trials_for(together + late), 1.2)
    assert levels == pytest.approx(together, abs=1e-9)
    assert shifts == pytest.approx([0.0047, 0.0001, 0.0012], abs=1e-9)
    assert worst == pytest.approx(0.0047, abs=1e-9)


def test_kickback_worst_is_the_largest_magnitude_in_either_order():
    together = [-0.1718, 0.0, 0.1718]
    _, _, worst = thresholds.kickback(trials_for(together + [-0.1708, 0.0, 0.1690]), 1.2)
    assert worst == pytest.approx(0.0028, abs=1e-9)
    _, _, worst = thresholds.kickback(trials_for(together + [-0.1746, 0.0, 0.1708]), 1.2)
    assert worst == pytest.approx(0.0028, abs=1e-9)


def test_kickback_fails_on_a_missing_case_or_an_unresolved_decision():
    trials = trials_for([-0.17, 0.0, 0.17, -0.17, 0.0, 0.17])
    with pytest.raises(ValueError):
        thresholds.kickback([t for t in trials if t[0] != 4], 1.2)
    unresolved = [(case, u, y, 0.3 if dq > 0 else dq) for case, u, y, dq in trials]
    with pytest.raises(ValueError):
        thresholds.kickback(unresolved, 1.2)


def test_summer_line_recovers_gain_and_offset():
    u = np.array([0.60, 0.6112, 0.6056, 0.6084])
    offset, gain = thresholds.summer_line(u, 0.0012 + 0.2876 * u)
    assert gain == pytest.approx(0.2876, rel=1e-9)
    assert offset == pytest.approx(0.0012, abs=1e-12)
    with pytest.raises(ValueError):
        thresholds.summer_line([0.6, 0.6], [0.17, 0.17])


def test_kickback_takes_an_unresolved_trial_inside_the_bracket_as_on_the_threshold():
    trials = trials_for([-0.1718, 0.0, 0.1718, -0.1718, 0.0, 0.1730])
    level = 0.1730
    trials.append((5, level / 0.285, level, -0.32))
    levels, shifts, worst = thresholds.kickback(trials, 1.08)
    assert shifts[2] == pytest.approx(0.0012, abs=1e-9)
    assert worst == pytest.approx(0.0012, abs=1e-9)


def test_kickback_fails_on_an_unresolved_trial_outside_the_bracket():
    trials = trials_for([-0.1718, 0.0, 0.1718, -0.1718, 0.0, 0.1730])
    trials.append((5, (0.1730 + 0.005) / 0.285, 0.1780, 0.32))
    with pytest.raises(ValueError):
        thresholds.kickback(trials, 1.08)


def test_kickback_brackets_in_u_when_sampled_y_is_out_of_order():
    # The two trials next to each threshold lie 10 uV of y either side of it, and their
    # sampled y is 15 uV off the summer's line towards the other side, so that the highest
    # low decision has a higher y than the lowest high one.
    levels = [-0.1718, 0.0, 0.1718, -0.1740, 0.0, 0.1698]
    trials = []
    for case, level in enumerate(levels):
        for dy, noise in ((-0.01, 0.0), (0.01, 0.0), (-1e-5, 15e-6), (1e-5, -15e-6)):
            u = (level + dy) / 0.285
            trials.append((case, u, 0.285 * u + noise, 1.08 if dy > 0 else -1.08))
    with pytest.raises(ValueError):
        thresholds.bisection_threshold([t[2] for t in trials[:4]], [t[3] > 0 for t in trials[:4]])
    together, shifts, worst = thresholds.kickback(trials, 1.08)
    assert together == pytest.approx(levels[:3], abs=2e-6)
    assert shifts == pytest.approx([-0.0022, 0.0, -0.0020], abs=2e-6)
    assert worst == pytest.approx(0.0022, abs=2e-6)
