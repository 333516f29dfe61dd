import math

import numpy as np
import pytest

from benches import late_decision as ld

VDD = 1.08
GAIN = 0.29
DEC = 21.4e-9


def test_rising_crossing_interpolates_and_ignores_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([1.0, 0.0, 0.0, 0.2, 1.0, 1.0])
    assert ld.rising_crossing(time, values, 0.6, 0.5) == pytest.approx(3.5)
    assert ld.rising_crossing(time, np.zeros(6), 0.6, 0.5) is None


def test_rising_crossing_refuses_a_signal_high_at_the_start():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        ld.rising_crossing(time, np.array([1.0, 1.0, 1.0]), 0.6, 0.5)
    with pytest.raises(ValueError):
        ld.rising_crossing(time, np.array([0.0, 0.0, 1.0]), 0.6, 3.0)


def test_bisect_closes_on_the_threshold():
    tried = ld.bisect(lambda u: {"high": u > 1.234e-3}, 0.0, 16e-3, 13)
    assert len(tried) == 13
    below = max(u for u, record in tried if not record["high"])
    above = min(u for u, record in tried if record["high"])
    assert below < 1.234e-3 < above
    assert above - below == pytest.approx(32e-3 / 2 ** 13)


def test_delay_fit_known_line():
    overdrive = np.array([2e-6, 1e-5, 1e-4, 1e-3, 2.5e-3, 1e-2])
    delay = 8e-9 - 0.8e-9 * np.log(overdrive)
    delay[-1] = 1.0  # outside the fitted range
    intercept, tau = ld.delay_fit(overdrive, delay)
    assert intercept == pytest.approx(8e-9, rel=1e-9)
    assert tau == pytest.approx(0.8e-9, rel=1e-9)


def test_delay_fit_refuses_few_points_or_a_falling_delay():
    with pytest.raises(ValueError):
        ld.delay_fit([1e-5, 1e-4, 1e-2], [3e-9, 2e-9, 1e-9])
    with pytest.raises(ValueError):
        ld.delay_fit([1e-5, 1e-4, 1e-3], [1e-9, 2e-9, 3e-9])


def comparator_trials(threshold_u, intercept, tau, late_codes=(1, 1, 1)):
    """Bisection records of one comparator whose delay is intercept - tau ln(overdrive in y)."""
    def decide(u):
        overdrive = GAIN * (u - threshold_u)
        high = overdrive > 0
        decided = ld.LATCH_EDGE + intercept - tau * math.log(overdrive) if high else None
        late = decided is not None and decided > ld.LATCH_EDGE + DEC
        return {"y": GAIN * u, "high": high, "decided": decided, "dec": ld.LATCH_EDGE + DEC,
                "codes": late_codes if late else (1, 1, 1)}
    return ld.bisect(decide, threshold_u + 0.3e-3, 16e-3, 16)


def test_figures_known_comparators_in_either_order():
    slow = comparator_trials(0.0, 12.5e-9, 0.8e-9)
    fast = comparator_trials(-0.6, 6e-9, 0.5e-9)
    for trials in ([fast, slow, fast], [slow, fast, fast]):
        result = ld.figures(trials)
        assert result["dec_delay_ns"] == pytest.approx(21.4, abs=1e-9)
        assert result["delay_2mv_ns"] == pytest.approx((12.5e-9 - 0.8e-9 * math.log(2e-3)) * 1e9, rel=1e-3)
        assert result["late_window_uv"] == pytest.approx(math.exp((12.5e-9 - DEC) / 0.8e-9) * 1e6, rel=1e-2)
        assert result["code_mismatches"] == 0
    assert result["threshold0_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["tau0_ns"] == pytest.approx(0.8, rel=1e-3)


def test_figures_count_late_decisions_and_code_mismatches():
    # A window of 15 uV: the last bisection steps decide after dec; there the output code
    # differs from the DAC's
    mismatched = comparator_trials(0.0, 12.5e-9, 0.8e-9, late_codes=(2, 1, 1))
    late = sum(1 for _, record in mismatched if record["decided"] is not None
               and record["decided"] > record["dec"])
    assert late >= 2
    result = ld.figures([comparator_trials(-0.6, 6e-9, 0.5e-9), mismatched, comparator_trials(0.6, 6e-9, 0.5e-9)])
    assert result["late_decisions"] == late
    assert result["code_mismatches"] == late


def test_figures_refuse_missing_comparators_or_dec():
    trials = comparator_trials(0.0, 9e-9, 0.8e-9)
    with pytest.raises(ValueError):
        ld.figures([trials, trials])
    broken = [(u, dict(record, dec=None)) for u, record in trials]
    with pytest.raises(ValueError):
        ld.figures([trials, broken, trials])


def trial_waves(decided=770e-9, dec=776.4e-9, output=2, cs1=2, cs2=2, first=0.0, comparator=1):
    time = np.linspace(0.0, 1580e-9, 15801)

    def edge(at):
        return np.where(time >= at, VDD, 0.0) if at is not None else np.zeros_like(time)

    waves = {"time": time, "y": np.full_like(time, 1e-3), "v(lat)": edge(756.5e-9), "v(dwa_dec)": edge(dec),
             "v(first)": np.full_like(time, first)}
    for k in range(3):
        waves[f"v(therm{k})"] = edge(decided) if k == comparator else edge(None)
        waves[f"v(dout{k})"] = np.full_like(time, VDD * (k < output))
        waves[f"v(sel{k})"] = np.full_like(time, VDD * ((k + 1) % 3 < cs1))
        waves[f"v(seld{k})"] = np.full_like(time, VDD * ((k + 2) % 3 < cs2))
    return waves


def test_trial_record_of_known_waves():
    record = ld.trial_record(trial_waves(), 1, VDD)
    assert record["high"]
    assert record["decided"] == pytest.approx(770e-9, abs=0.2e-9)
    assert record["dec"] == pytest.approx(776.4e-9, abs=0.2e-9)
    assert record["codes"] == (2, 2, 2)
    assert record["y"] == pytest.approx(1e-3)
    low = ld.trial_record(trial_waves(decided=None, output=1, cs1=1, cs2=1), 1, VDD)
    assert not low["high"] and low["decided"] is None
    assert ld.trial_record(trial_waves(output=2, cs1=1, cs2=1), 1, VDD)["codes"] == (2, 1, 1)


def test_trial_record_refuses_a_held_cs2_path_or_a_midrail_output():
    with pytest.raises(ValueError):
        ld.trial_record(trial_waves(first=VDD), 1, VDD)
    waves = trial_waves()
    waves["v(dout1)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(ValueError):
        ld.trial_record(waves, 1, VDD)
    waves = trial_waves()
    del waves["v(seld2)"]
    with pytest.raises(KeyError):
        ld.trial_record(waves, 1, VDD)
