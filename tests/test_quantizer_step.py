import pathlib

import numpy as np
import pytest

from benches import quantizer_step as qs

VDD = 1.08
CASES = pathlib.Path(__file__).parent / "cases"


def record(signal=(0.17, 0.1), ladder=(0.17, 0.05), delays=None, tap_scale=None, polarity=1.0):
    """Waveforms of the quantizer deck. Each step falls linearly by the given fraction every
    3 ns after the latch edge; comparator k decides delays[k][cycle] after the edge."""
    delays = delays or {k: {1: 2.5e-9, 2: 2.5e-9, 3: 2.5e-9} for k in qs.COMPARATORS}
    tap_scale = tap_scale or {1: 1.0, 2: 1.0, 3: 1.0}
    coarse = np.arange(0.0, 6.25e-6, 50e-9)
    fine = np.concatenate([qs.edge(n) + np.arange(-1e-9, 25e-9, 0.02e-9) for n in (1, 2, 3)])
    time = np.unique(np.concatenate([coarse, fine, [6.25e-6]]))
    waves = {"time": time, "supply": np.full(time.size, VDD)}
    y = np.zeros(time.size)
    taps = np.zeros(time.size)
    for k in qs.COMPARATORS:
        waves[f"ia{k}"] = np.zeros(time.size)
        waves[f"ib{k}"] = np.zeros(time.size)
    for n in (0, 1, 2, 3):
        inside = (time >= n * qs.PERIOD) & (time < (n + 1) * qs.PERIOD)
        after = np.clip(time[inside] - qs.edge(n), 0.0, None)
        sign = polarity if n == qs.HIGH_CYCLE else -polarity
        y[inside] = sign * signal[0] * (1 - signal[1] * after / 3e-9) / 2
        taps[inside] = tap_scale.get(n, 1.0) * ladder[0] * (1 - ladder[1] * after / 3e-9)
        if n in tap_scale:
            for k in qs.COMPARATORS:
                output = "ia" if (k + n) % 2 else "ib"
                decided = inside & (time >= qs.edge(n) + delays[k][n])
                waves[f"{output}{k}"][decided] = VDD
    waves["sump"] = 0.6 + y / 2
    waves["sumn"] = 0.6 - y / 2
    waves["thp"] = 0.6 + taps / 2
    waves["thn"] = 0.6 - taps / 2
    return waves


def test_known_record():
    result = qs.figures(record())
    assert result["decision_ns"] == pytest.approx(2.5, abs=0.02)
    assert result["edge_signal_mv"] == pytest.approx(170.0, abs=0.01)
    assert result["edge_ladder_mv"] == pytest.approx(170.0, abs=0.01)
    assert result["signal_step_mv"] == pytest.approx(170.0 * (1 - 0.1 * 2.5 / 3), abs=0.1)
    assert result["ladder_step_mv"] == pytest.approx(170.0 * (1 - 0.05 * 2.5 / 3), abs=0.1)
    assert result["step_mv"] == pytest.approx(155.83, abs=0.1)
    assert result["step_ratio"] == pytest.approx((1 - 0.05 * 2.5 / 3) / (1 - 0.1 * 2.5 / 3), abs=1e-3)
    assert result["edge_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_smaller_of_signal_and_ladder_in_both_orders():
    ladder_low = qs.figures(record(signal=(0.17, 0.05), ladder=(0.17, 0.1)))
    assert ladder_low["step_mv"] == pytest.approx(ladder_low["ladder_step_mv"])
    assert ladder_low["step_mv"] < ladder_low["signal_step_mv"] - 5
    signal_low = qs.figures(record(signal=(0.17, 0.1), ladder=(0.17, 0.05)))
    assert signal_low["step_mv"] == pytest.approx(signal_low["signal_step_mv"])
    assert signal_low["step_mv"] < signal_low["ladder_step_mv"] - 5


@pytest.mark.parametrize("late", [(2, 1), (0, 3), (1, 2)])
def test_window_ends_at_the_latest_decision(late):
    delays = {k: {1: 1.5e-9, 2: 1.5e-9, 3: 1.5e-9} for k in qs.COMPARATORS}
    delays[late[0]][late[1]] = 3.0e-9
    result = qs.figures(record(delays=delays))
    assert result["decision_ns"] == pytest.approx(3.0, abs=0.02)
    assert result["signal_step_mv"] == pytest.approx(170.0 * 0.9, abs=0.1)


@pytest.mark.parametrize("cycle", [1, 2, 3])
def test_ladder_takes_the_smallest_cycle(cycle):
    scale = {1: 1.0, 2: 1.0, 3: 1.0}
    scale[cycle] = 0.95
    result = qs.figures(record(signal=(0.2, 0.0), ladder=(0.17, 0.0), tap_scale=scale))
    assert result["edge_ladder_mv"] == pytest.approx(170.0 * 0.95, abs=0.01)


def test_swapped_cycles_fail():
    with pytest.raises(ValueError):
        qs.figures(record(polarity=-1.0))


def test_missing_decision_fails():
    delays = {k: {1: 2e-9, 2: 2e-9, 3: 2e-9} for k in qs.COMPARATORS}
    delays[1][2] = 22e-9
    with pytest.raises(ValueError):
        qs.figures(record(delays=delays))


def test_slow_decision_before_the_register_edge_counts():
    delays = {k: {1: 2e-9, 2: 2e-9, 3: 2e-9} for k in qs.COMPARATORS}
    delays[0][1] = 15e-9
    result = qs.figures(record(signal=(0.17, 0.0), ladder=(0.18, 0.0), delays=delays))
    assert result["decision_ns"] == pytest.approx(15.0, abs=0.02)
    assert result["step_mv"] == pytest.approx(170.0, abs=0.01)


def test_outputs_out_of_reset_fail():
    waves = record()
    waves["ia0"][:] = VDD
    with pytest.raises(ValueError):
        qs.figures(waves)


def test_missing_column_fails():
    waves = record()
    del waves["thn"]
    with pytest.raises(KeyError):
        qs.figures(waves)


@pytest.mark.parametrize("source", ["quantizer_waves_garbled.txt", None])
def test_bench_prints_nothing_on_a_bad_record(tmp_path, monkeypatch, capsys, source):
    if source:
        (tmp_path / qs.WAVES).write_text((CASES / source).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        qs.main()
    assert stop.value.code not in (0, None)
    assert "step_mv" not in capsys.readouterr().out
