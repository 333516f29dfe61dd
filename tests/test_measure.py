import numpy as np
import pytest

from benches import measure

VDD = 1.2


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_read_waveforms(tmp_path):
    waves = measure.read_waveforms(write(tmp_path, " time a b\n 0 1 2\n 1e-9 3 -4\n"))
    assert waves["b"].tolist() == [2.0, -4.0]
    assert waves["time"][1] == 1e-9


@pytest.mark.parametrize("text", ["", "a b\n0 1\n1 2\n", "time a\n0 1\n1\n", "time a\n0 x\n1 2\n",
                                  "time a\n0 1\n", "time a\n1 1\n0 2\n", "time a\n0 nan\n1 2\n"])
def test_garbled_waveforms_fail(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_waveforms(write(tmp_path, text))


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(OSError):
        measure.read_waveforms(tmp_path / "none.txt")


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.sample(time, np.array([0.0, 10.0, 0.0]), [0.5, 1.5]).tolist() == [5.0, 5.0]
    with pytest.raises(ValueError):
        measure.sample(time, time, [2.5])


def test_peak_counts_both_signs_and_start():
    time = np.linspace(0, 1, 101)
    values = np.zeros(101)
    values[10] = 0.9
    values[60] = -0.3
    values[80] = 0.2
    assert measure.peak_magnitude(time, values, 0.0) == pytest.approx(0.9)
    assert measure.peak_magnitude(time, values, 0.5) == pytest.approx(0.3)
    assert measure.peak_magnitude(time, -values, 0.5) == pytest.approx(0.3)


@pytest.mark.parametrize("samples", [[0.1, -0.34], [-0.34, 0.1]])
def test_overload_ratio_either_order(samples):
    assert measure.overload_ratio(samples, 0.17) == pytest.approx(1.0)


def test_overload_ratio_refuses_bad_step():
    with pytest.raises(ValueError):
        measure.overload_ratio([0.1], 0.0)
    with pytest.raises(ValueError):
        measure.overload_ratio([], 0.17)


def test_dac_levels():
    bits = np.array([[0, VDD, VDD, VDD], [0, 0, VDD, VDD], [0, 0, 0, VDD]])
    assert measure.dac_levels(bits, VDD) == pytest.approx([-0.9, -0.3, 0.3, 0.9])


def test_dac_levels_refuse_bubbles_and_midrail():
    with pytest.raises(ValueError):
        measure.dac_levels(np.array([[0.0], [VDD], [0.0]]), VDD)
    with pytest.raises(ValueError):
        measure.dac_levels(np.array([[0.6], [0.0], [0.0]]), VDD)
    with pytest.raises(ValueError):
        measure.dac_levels(np.array([[0.0], [0.0]]), VDD)


def test_sinc_filter_passes_dc_and_rejects_nyquist():
    assert measure.sinc_filter(np.full(200, 0.25)) == pytest.approx(np.full(200 - 93, 0.25))
    alternating = np.where(np.arange(200) % 2 == 0, 1.0, -1.0)
    assert np.max(np.abs(measure.sinc_filter(alternating))) < 1e-3


def test_shaped_error_known_offset():
    # A DC error of 0.09 V is 0.1 of full scale, -20 dB against 0.9 V, so 3 dB above against the sine rms.
    u = np.zeros(256)
    assert measure.shaped_error_dbfs(u + 0.09, u) == pytest.approx(-20 + 20 * np.log10(np.sqrt(2)), abs=1e-6)
    assert measure.shaped_error_dbfs(u + 0.18, u) - measure.shaped_error_dbfs(u + 0.09, u) == pytest.approx(6.02, abs=0.01)


def test_shaped_error_sign_of_difference():
    u = np.linspace(-0.4, 0.4, 256)
    assert measure.shaped_error_dbfs(u, u) < -200
    assert measure.shaped_error_dbfs(-u, u) > -10


def test_shaped_error_refuses_short_or_unequal():
    with pytest.raises(ValueError):
        measure.shaped_error_dbfs(np.zeros(50), np.zeros(50))
    with pytest.raises(ValueError):
        measure.shaped_error_dbfs(np.zeros(256), np.zeros(255))


def test_mean_error_known_answer_and_sign():
    # v - u, not u - v: an output 4.69 mV above its input reads +4.69 mV
    u = 0.4 * np.sin(2 * np.pi * np.arange(256) / 64)
    assert measure.mean_error_mv(u + 4.69e-3, u) == pytest.approx(4.69, abs=1e-9)
    assert measure.mean_error_mv(u, u + 4.69e-3) == pytest.approx(-4.69, abs=1e-9)
    assert measure.mean_error_mv(u + 0.3, u) == pytest.approx(300.0, abs=1e-9)


def test_mean_error_refuses_unequal_or_garbled():
    with pytest.raises(ValueError):
        measure.mean_error_mv(np.zeros(256), np.zeros(255))
    with pytest.raises(ValueError):
        measure.mean_error_mv(np.array([0.0, np.nan]), np.zeros(2))
    with pytest.raises(ValueError):
        measure.mean_error_mv(np.array([]), np.array([]))


def test_shaped_error_less_mean_drops_only_the_mean():
    # A DC error alone leaves nothing; a 0.09 V square wave of period 1024 keeps its in-band
    # part whatever DC sits under it.
    u = np.zeros(256)
    assert measure.shaped_error_dbfs(u + 0.09, u, less_mean=True) < -200
    square = np.where(np.arange(256) < 128, 0.09, -0.09)
    clean = measure.shaped_error_dbfs(square, u, less_mean=True)
    assert measure.shaped_error_dbfs(square + 0.05, u, less_mean=True) == pytest.approx(clean, abs=1e-9)
    assert measure.shaped_error_dbfs(square + 0.05, u) > clean + 1
    assert clean == pytest.approx(measure.shaped_error_dbfs(square, u), abs=1e-9)


def test_shaped_error_less_mean_refuses_short_or_unequal():
    with pytest.raises(ValueError):
        measure.shaped_error_dbfs(np.zeros(50), np.zeros(50), less_mean=True)
    with pytest.raises(ValueError):
        measure.shaped_error_dbfs(np.zeros(256), np.zeros(255), less_mean=True)


def test_average_power_catches_narrow_pulses():
    # 1 mW for 2 ns in every 1000 ns is 2 uW on average; a coarse grid would miss it.
    time = [0.0]
    power = [0.0]
    for start in np.arange(0, 10e-6, 1e-6):
        time += [start + 500e-9, start + 500.1e-9, start + 502e-9, start + 502.1e-9]
        power += [0.0, 1e-3, 1e-3, 0.0]
    time.append(10e-6)
    power.append(0.0)
    value = measure.average_power(np.array(time), np.array(power), 0.0, 10e-6)
    assert value == pytest.approx(2.0e-6, rel=0.06)


def test_average_power_window_must_fit():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.average_power(time, time, 0.5, 1.5)


def thermometer(levels):
    """Comparator outputs for a number of comparators high in each cycle."""
    return np.array([[VDD * (count > k) for count in levels] for k in range(3)])


def test_decision_errors_known_answer():
    # Thresholds at -0.17, 0 and +0.17 V: inputs well inside each interval give counts 0 to 3.
    inputs = np.array([-0.30, -0.10, 0.05, 0.25])
    assert measure.decision_errors(inputs, 0.17, thermometer([0, 1, 2, 3]), VDD, 2e-3) == 0
    assert measure.decision_errors(inputs, 0.17, thermometer([0, 1, 1, 3]), VDD, 2e-3) == 1
    assert measure.decision_errors(inputs, 0.17, thermometer([3, 2, 1, 0]), VDD, 2e-3) == 8


def test_decision_errors_swapped_ladder_sign_is_caught():
    inputs = np.array([-0.10, 0.10])
    bits = thermometer([1, 2])
    assert measure.decision_errors(inputs, 0.17, bits, VDD, 2e-3) == 0
    assert measure.decision_errors(-inputs, 0.17, bits, VDD, 2e-3) == 2


def test_decision_errors_band_in_either_order():
    # One cycle 1 mV past the upper threshold with the wrong decision, one 5 mV past with the
    # wrong decision: the band of 2 mV drops the first and keeps the second, in either order.
    step = 0.17
    near_far = np.array([step + 1e-3, step + 5e-3])
    bits = thermometer([2, 2])
    assert measure.decision_errors(near_far, step, bits, VDD, 2e-3) == 1
    assert measure.decision_errors(near_far[::-1], step, bits[:, ::-1], VDD, 2e-3) == 1
    assert measure.decision_errors(near_far, step, bits, VDD, 0.0) == 2
    assert measure.decision_errors(near_far, step, bits, VDD, 10e-3) == 0


def test_decision_errors_follow_the_ladder_each_cycle():
    # The same input is above the threshold with a 0.16 V step and below it with 0.18 V.
    bits = thermometer([3, 3])
    assert measure.decision_errors(np.array([0.17, 0.17]), np.array([0.16, 0.18]), bits, VDD, 2e-3) == 1


def test_decision_errors_refuse_bad_input():
    inputs = np.array([0.0, 0.1])
    bits = thermometer([1, 2])
    with pytest.raises(ValueError):
        measure.decision_errors(inputs, 0.17, bits[:, :1], VDD, 2e-3)
    with pytest.raises(ValueError):
        measure.decision_errors(inputs, 0.17, bits[:2], VDD, 2e-3)
    with pytest.raises(ValueError):
        measure.decision_errors(inputs, 0.0, bits, VDD, 2e-3)
    with pytest.raises(ValueError):
        measure.decision_errors(np.array([0.0, np.nan]), 0.17, bits, VDD, 2e-3)
    with pytest.raises(ValueError):
        measure.decision_errors(inputs, 0.17, np.where(bits > 0, 0.6, 0.0), VDD, 2e-3)
    with pytest.raises(ValueError):
        measure.decision_errors(np.array([]), 0.17, np.zeros((3, 0)), VDD, 2e-3)


def bits_of(counts, rotate=0):
    """Three rows of element levels with count[n] elements high, starting at element rotate + n."""
    return np.array([[VDD * ((k - rotate - n) % 3 < count) for n, count in enumerate(counts)] for k in range(3)])


def test_code_mismatches_known_answer():
    output = [1, 2, 3, 0, 2]
    cs2 = [3, 1, 2, 3, 0]
    first = [VDD, 0, 0, 0, 0]
    assert measure.code_mismatches(bits_of(output), bits_of(output, 1), bits_of(cs2), first, VDD) == 0
    assert measure.code_mismatches(bits_of(output), bits_of([1, 2, 2, 0, 2]), bits_of(cs2), first, VDD) == 1
    assert measure.code_mismatches(bits_of(output), bits_of(output), bits_of([3, 1, 2, 2, 0]), first, VDD) == 1


def test_code_mismatches_cs2_one_cycle_later_and_held_by_first():
    output = [1, 2, 3, 0, 2]
    # Cs2 in the same cycle as the output: every change of code is a mismatch
    assert measure.code_mismatches(bits_of(output), bits_of(output), bits_of(output), [0] * 5, VDD) == 4
    # first high in every cycle leaves Cs2 out
    assert measure.code_mismatches(bits_of(output), bits_of(output), bits_of([0] * 5), [VDD] * 5, VDD) == 0


def test_code_mismatches_refuse_bad_input():
    good = bits_of([1, 2, 3])
    with pytest.raises(ValueError):
        measure.code_mismatches(good, good, bits_of([1, 2]), [0, 0, 0], VDD)
    with pytest.raises(ValueError):
        measure.code_mismatches(good, good, good, [0, 0.6, 0], VDD)
    midrail = good.copy()
    midrail[1, 1] = 0.6
    with pytest.raises(ValueError):
        measure.code_mismatches(good, midrail, good, [0, 0, 0], VDD)
    with pytest.raises(ValueError):
        measure.code_mismatches(good, good, good, [0, 0], VDD)
