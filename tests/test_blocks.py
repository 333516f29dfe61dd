import numpy as np
import pytest

from benches import blocks


def decisions_for(thresholds, levels=None):
    levels = blocks.staircase_levels() if levels is None else levels
    return levels, np.array([[level > threshold for level in levels] for threshold in thresholds])


def two_passes(thresholds):
    """Coarse then fine pass on ideal comparators at THRESHOLDS, as comparator_offsets runs them."""
    levels, decisions = decisions_for(thresholds)
    coarse = blocks.staircase_thresholds(levels, decisions)
    levels, decisions = decisions_for(thresholds, blocks.staircase_levels(coarse, blocks.FINE_STAIR, blocks.FINE_CYCLES))
    return coarse, blocks.staircase_thresholds(levels, decisions, blocks.FINE_CYCLES, single_flip=False)


def test_staircase_windows_centre_on_each_threshold():
    levels = blocks.staircase_levels()
    assert len(levels) == blocks.LEAD_CYCLES + 3 * blocks.WINDOW_CYCLES
    for k, centre in enumerate(blocks.CENTRES):
        start = blocks.LEAD_CYCLES + k * blocks.WINDOW_CYCLES
        window = np.array(levels[start:start + blocks.WINDOW_CYCLES])
        assert np.mean(window) == pytest.approx(centre, abs=1e-9)
        assert np.allclose(np.diff(window), blocks.STAIR)


def test_window_covers_six_sigma_of_comparator_offset():
    # 6 mV at the comparator is 20.6 mV in u through a summer gain of 0.291, so six sigma is 0.124 V
    assert blocks.WINDOW_HALF_WIDTH == pytest.approx(0.1238, abs=1e-3)
    half = blocks.WINDOW_CYCLES * blocks.STAIR / 2
    assert blocks.WINDOW_HALF_WIDTH <= half < blocks.WINDOW_HALF_WIDTH + blocks.STAIR
    assert blocks.WINDOW_CYCLES % 2 == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_thresholds_at_six_sigma_are_found(sign):
    # Offsets just inside six sigma, unequal and of both signs, each in its own window.
    edge = sign * (blocks.WINDOW_HALF_WIDTH - blocks.STAIR / 2)
    offsets = [edge, -0.5 * edge, 0.9 * edge]
    levels, decisions = decisions_for([centre + offset for centre, offset in zip(blocks.CENTRES, offsets)])
    found = blocks.staircase_thresholds(levels, decisions)
    for threshold, centre, offset in zip(found, blocks.CENTRES, offsets):
        assert threshold - centre == pytest.approx(offset, abs=blocks.STAIR / 2 + 1e-9)
    _, fine = two_passes([centre + offset for centre, offset in zip(blocks.CENTRES, offsets)])
    for threshold, centre, offset in zip(fine, blocks.CENTRES, offsets):
        assert threshold - centre == pytest.approx(offset, abs=blocks.FINE_STAIR / 2 + 1e-9)


def test_staircase_pwl_moves_in_phase_2_with_the_sign_of_its_side():
    pwl = [float(x) for x in blocks.staircase_pwl([0.1, 0.3], -1).split()]
    times, values = pwl[0::2], pwl[1::2]
    assert times == pytest.approx([0.0, 1000e-9, 1002e-9])
    assert values == pytest.approx([0.55, 0.55, 0.45])


def test_thresholds_found_midway_for_unequal_offsets():
    levels, decisions = decisions_for([-0.6 + 0.02, 0.0 - 0.041, 0.6 + 0.003], blocks.staircase_levels(stair=0.01, cycles=20))
    found = blocks.staircase_thresholds(levels, decisions, 20)
    assert found == pytest.approx([-0.58, -0.04, 0.6], abs=1e-9)


def test_thresholds_in_the_other_order():
    levels, decisions = decisions_for([-0.6 - 0.033, 0.0 + 0.012, 0.6 - 0.021], blocks.staircase_levels(stair=0.01, cycles=20))
    found = blocks.staircase_thresholds(levels, decisions, 20)
    assert found == pytest.approx([-0.63, 0.01, 0.58], abs=1e-9)


@pytest.mark.parametrize("thresholds", [[-0.6 + 0.0123, 0.0 - 0.0871, 0.6 + 0.0049],
                                        [-0.6 - 0.1049, 0.0 + 0.0311, 0.6 - 0.0007]])
def test_fine_pass_finds_each_threshold_within_a_millivolt(thresholds):
    coarse, fine = two_passes(thresholds)
    assert coarse == pytest.approx(thresholds, abs=blocks.STAIR / 2)
    assert fine == pytest.approx(thresholds, abs=blocks.FINE_STAIR / 2 + 1e-9)
    assert np.max(np.abs(np.array(fine) - thresholds)) < np.max(np.abs(np.array(coarse) - thresholds))


def test_fine_window_spans_the_coarse_bracket():
    # A threshold just inside either end of the coarse bracket still flips inside the fine window.
    for side in (1, -1):
        coarse_reading = 0.6 + 0.01
        threshold = coarse_reading + side * (blocks.STAIR / 2 - 1e-4)
        levels, decisions = decisions_for([-0.6, 0.0, threshold],
                                          blocks.staircase_levels((-0.6, 0.0, coarse_reading), blocks.FINE_STAIR,
                                                                  blocks.FINE_CYCLES))
        found = blocks.staircase_thresholds(levels, decisions, blocks.FINE_CYCLES)[2]
        assert found == pytest.approx(threshold, abs=blocks.FINE_STAIR / 2)


def test_fine_pass_counts_the_low_decisions_of_a_comparator_that_hesitates():
    # One high and one low out of order, as comparator 0 of a mismatch sample at tt gave:
    # 000000101111 over -0.651 to -0.629 reads as seven lows, so between -0.639 and -0.637.
    coarse = [-0.64, 0.0, 0.6]
    levels = blocks.staircase_levels(coarse, blocks.FINE_STAIR, blocks.FINE_CYCLES)
    _, decisions = decisions_for([-0.638, 0.0005, 0.6011], levels)
    start = blocks.LEAD_CYCLES
    decisions[0, start:start + blocks.FINE_CYCLES] = [c == "1" for c in "000000101111"]
    found = blocks.staircase_thresholds(levels, decisions, blocks.FINE_CYCLES, single_flip=False)
    assert found == pytest.approx([-0.638, 0.0, 0.602], abs=1e-9)
    with pytest.raises(ValueError, match="comparator 0"):
        blocks.staircase_thresholds(levels, decisions, blocks.FINE_CYCLES)
    decisions[0, start + blocks.FINE_CYCLES - 1] = False
    with pytest.raises(ValueError, match="comparator 0"):
        blocks.staircase_thresholds(levels, decisions, blocks.FINE_CYCLES, single_flip=False)


def test_a_comparator_that_falls_fails():
    levels, decisions = decisions_for([-0.6, 0.0, 0.6])
    decisions[1] = ~decisions[1]
    with pytest.raises(ValueError, match="comparator 1"):
        blocks.staircase_thresholds(levels, decisions)


def test_a_threshold_outside_its_window_fails():
    levels, decisions = decisions_for([-0.6, 0.0, 0.75])
    with pytest.raises(ValueError, match="comparator 2"):
        blocks.staircase_thresholds(levels, decisions)


def test_a_short_record_fails():
    levels, decisions = decisions_for([-0.6, 0.0, 0.6])
    with pytest.raises(ValueError):
        blocks.staircase_thresholds(levels, decisions[:, :-1])


def test_plain_deck_gets_models_and_cells_after_its_title():
    text = blocks.prepare("title\n.include $ROOT/cells/whasel.spice\nx @A@\n", "h.spice", "c.spice", {"@A@": "1"})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include h.spice", ".include c.spice"]
    assert lines[3] == f".include {blocks.ROOT}/cells/whasel.spice"
    assert lines[4] == "x 1"


def test_template_deck_gets_its_tokens():
    text = blocks.prepare("title\n.include @HEADER@\n.include @NETLIST@\n", "h.spice", "c.spice")
    assert text.splitlines() == ["title", ".include h.spice", ".include c.spice"]


def test_figures_are_parsed_and_a_garbled_value_fails():
    figures = blocks.parse("gain = 75.2\nnote: no figure\ngain = 74\n", "d.sp")
    assert figures == {"gain": [75.2, 74.0]}
    with pytest.raises(SystemExit):
        blocks.parse("gain = high\n", "d.sp")


def test_a_figure_printed_twice_or_not_at_all_fails():
    with pytest.raises(SystemExit):
        blocks.one({"gain": [75.2, 74.0]}, "gain", "d.sp")
    with pytest.raises(SystemExit):
        blocks.one({}, "gain", "d.sp")


def test_bank_parameters_take_the_mean_of_the_sides():
    figures = {"ci_p_pf": [3.0], "ci_n_pf": [3.2]}
    for name, value in (("cf1", 0.997), ("cf2a", 1.0), ("cf2b", 1.002)):
        figures[f"{name}_p"] = [value]
        figures[f"{name}_n"] = [value + 0.002]
    for name, value in (("cs1", 0.2), ("cs2a", 0.1), ("cs2b", 0.11)):
        for k in range(3):
            figures[f"{name}_{k}_p"] = [value + 0.01 * k]
            figures[f"{name}_{k}_n"] = [value + 0.01 * k + 0.004]
    bank = blocks.bank_parameters(figures)
    assert bank["ci_pf"] == pytest.approx(3.1)
    assert bank["cf1"] == pytest.approx(0.998)
    assert bank["cf2b"] == pytest.approx(1.003)
    assert bank["cs1"] == pytest.approx([0.202, 0.212, 0.222])
    assert bank["cs2b"] == pytest.approx([0.112, 0.122, 0.132])
    del figures["cs2a_1_n"]
    with pytest.raises(SystemExit):
        blocks.bank_parameters(figures)


def test_noise_is_taken_only_when_rppd_shows_its_thermal_noise():
    assert blocks.phase2_noise({"rppd_noise_ratio": [1.0002], "phase2_noise_v2": [3.2e-8]}) == 3.2e-8
    for ratio in (0.0, 0.5, 2.0):
        with pytest.raises(SystemExit):
            blocks.phase2_noise({"rppd_noise_ratio": [ratio], "phase2_noise_v2": [3.2e-8]})
