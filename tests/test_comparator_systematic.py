import numpy as np
import pytest

from benches import blocks, comparator_systematic as systematic

VDD = 1.2


def waves(inputs, flip, reference=0.1745, decide_at=780e-9):
    """Rising staircase with one level a cycle; the output is high from the first cycle
    whose input exceeds reference + flip, and changes at decide_at in that cycle."""
    cycles = len(inputs)
    time = np.linspace(0.0, cycles * blocks.PERIOD, cycles * 2000 + 1)
    cycle = np.minimum((time / blocks.PERIOD).astype(int), cycles - 1)
    into = time - cycle * blocks.PERIOD
    level = np.asarray(inputs)[cycle]
    high = level > reference + flip
    previous = np.concatenate(([False], np.asarray(inputs)[:-1] > reference + flip))[cycle]
    decided = np.where(into >= decide_at, high, previous)
    decision = np.where(decided, VDD, -VDD)
    return time, level, np.full_like(time, reference), decision


def staircase(centre, step, count):
    levels = [centre - step * count / 2 + (j + 0.5) * step for j in range(count)]
    return [levels[0]] * systematic.LEAD_CYCLES + levels, systematic.LEAD_CYCLES + np.arange(count)


def test_offset_is_midway_between_last_low_and_first_high():
    inputs, count = staircase(0.1745 + 1.0e-3, 1e-4, 30)
    time, level, reference, decision = waves(inputs, 1.23e-3)
    assert systematic.offset(time, level, reference, decision, VDD, count) == pytest.approx(1.20e-3, abs=1e-9)


def test_offset_keeps_its_sign():
    inputs, count = staircase(0.1745 - 2.0e-3, 1e-4, 30)
    time, level, reference, decision = waves(inputs, -2.07e-3)
    assert systematic.offset(time, level, reference, decision, VDD, count) == pytest.approx(-2.10e-3, abs=1e-9)


def test_offset_is_taken_against_the_reference_at_the_edge():
    inputs, count = staircase(0.1800, 1e-4, 30)
    time, level, reference, decision = waves(inputs, 0.43e-3, reference=0.1792)
    assert systematic.offset(time, level, reference, decision, VDD, count) == pytest.approx(0.40e-3, abs=1e-9)


def test_decision_is_read_after_the_edge_of_its_own_cycle():
    # The decision of a cycle appears only after its latch edge; read at the edge it would be
    # the previous cycle's, one level late.
    inputs, count = staircase(0.1745, 1e-4, 30)
    time, level, reference, decision = waves(inputs, 0.0, decide_at=770e-9)
    assert systematic.offset(time, level, reference, decision, VDD, count) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("flip", [-5e-3, 5e-3])
def test_no_flip_inside_the_window_gives_nothing(flip):
    inputs, count = staircase(0.1745, 1e-4, 30)
    time, level, reference, decision = waves(inputs, flip)
    assert systematic.offset(time, level, reference, decision, VDD, count) is None


def test_two_flips_give_nothing():
    inputs, count = staircase(0.1745, 1e-4, 30)
    time, level, reference, decision = waves(inputs, 0.0)
    cycle = 8 + systematic.LEAD_CYCLES
    late = (time > cycle * blocks.PERIOD + 780e-9) & (time < (cycle + 1) * blocks.PERIOD + 780e-9)
    decision = np.where(late, VDD, decision)
    assert systematic.offset(time, level, reference, decision, VDD, count) is None


def test_output_between_the_rails_fails():
    inputs, count = staircase(0.1745, 1e-4, 30)
    time, level, reference, decision = waves(inputs, 0.0)
    with pytest.raises(ValueError):
        systematic.offset(time, level, reference, decision * 0.3, VDD, count)


def test_record_shorter_than_the_staircase_fails():
    inputs, count = staircase(0.1745, 1e-4, 30)
    time, level, reference, decision = waves(inputs, 0.0)
    with pytest.raises(ValueError):
        systematic.offset(time, level, reference, decision, VDD, np.append(count, count[-1] + 5))


def test_garbled_input_fails():
    inputs, count = staircase(0.1745, 1e-4, 30)
    time, level, reference, decision = waves(inputs, 0.0)
    level = level.copy()
    level[len(level) // 3:] = np.nan
    with pytest.raises(ValueError):
        systematic.offset(time, level, reference, decision, VDD, count)


def test_only_the_given_cycles_are_read():
    # Every other cycle is a preset far above the threshold, whose decisions are high.
    inputs, count = staircase(0.1745, 1e-4, 30)
    steps = [inputs[0]] + [level for pair in zip([0.1945] * 30, inputs[1:]) for level in pair]
    time, level, reference, decision = waves(steps, 0.43e-3)
    cycles = 2 + 2 * np.arange(30)
    assert systematic.offset(time, level, reference, decision, VDD, cycles) == pytest.approx(0.40e-3, abs=1e-9)
    with pytest.raises(ValueError):
        systematic.offset(time, level, reference, decision, VDD, cycles - 1)
