import importlib.util
import pathlib

import numpy as np
import pytest

from benches import measure
from model import behaviour, modulator, ntf

SPEC = importlib.util.spec_from_file_location("loop", pathlib.Path(__file__).parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 1.2
IDEAL = behaviour.load_params(pathlib.Path(__file__).parent / "cases" / "model_params_ideal.json")
DESIGN = ntf.synthesise()


def synthetic_run(kick=0.3):
    """A record built from the difference-equation loop, held between sampling instants,
    with a large transition inside phi2 that sampling at the end of phi1 must not see."""
    design = DESIGN
    starts = loop.cycle_starts()
    u = 0.45 * np.sin(2 * np.pi * 5e3 * (starts + loop.SAMPLE_INPUT))
    run = modulator.simulate(u, design["ratios_ideal_ota"])
    step = 0.17
    time, columns = [0.0], {name: [0.0] for name in ("outp", "outn", "sump", "sumn", "thp", "thn",
                                                     "inp", "inn", "dout0", "dout1", "dout2",
                                                     "sel0", "sel1", "sel2", "seld0", "seld1", "seld2",
                                                     "first", "p_vdd", "p_vrefp", "p_vrefn", "p_vcm")}
    for n, start in enumerate(starts):
        count = run["count"][n]
        w_next = run["w"][n + 1] if n + 1 < len(run["w"]) else run["w"][n]
        for offset in (0.0, 700e-9, 770e-9, 1000e-9, 1001e-9, 1100e-9, 1540e-9):
            time.append(start + offset)
            if offset < 800e-9:
                w = run["w"][n]
            else:
                w = w_next + (kick if offset < 1050e-9 else 0.0)
            values = {"outp": 0.6 + w / 2, "outn": 0.6 - w / 2,
                      "sump": 0.6 + step / 0.6 * run["y"][n] / 2, "sumn": 0.6 - step / 0.6 * run["y"][n] / 2,
                      "thp": 0.6 + step / 2, "thn": 0.6 - step / 2,
                      "inp": 0.6 + u[n] / 2, "inn": 0.6 - u[n] / 2,
                      "dout0": VDD * (count >= 1), "dout1": VDD * (count >= 2), "dout2": VDD * (count >= 3),
                      "first": VDD * (n == 0),
                      "p_vdd": 50e-6, "p_vrefp": 2e-6, "p_vrefn": -1e-6, "p_vcm": 0.0}
            # DWA-like element choices: Cs1 from this cycle's code, Cs2 from the previous one's
            previous = run["count"][n - 1] if n > 0 else 0
            for k in range(3):
                values[f"sel{k}"] = VDD * ((k - n) % 3 < count)
                values[f"seld{k}"] = VDD * ((k + n) % 3 < previous)
            for name in columns:
                columns[name].append(values[name])
    time.append(starts[-1] + loop.PERIOD + 10e-9)
    for name in columns:
        columns[name].append(columns[name][-1])
    waves = {name: np.array(values) for name, values in columns.items()}
    waves["time"] = np.array(time)
    return waves, run, u


def test_figures_of_a_known_record():
    waves, run, u = synthetic_run()
    result = loop.figures(waves, VDD, IDEAL)
    assert result["ota_peak_v"] == pytest.approx(np.max(np.abs(run["w"][1:] + 0.3)), rel=1e-6)
    assert result["overload_ratio"] == pytest.approx(np.max(np.abs(run["y"])) / 1.2, rel=1e-6)
    assert result["shaped_error_dbfs"] == pytest.approx(measure.shaped_error_dbfs(run["v"], u), abs=1e-9)
    assert result["shaped_error_dbfs"] < -70
    assert result["power_uw"] == pytest.approx(52.0, rel=1e-6)
    assert result["ota_end_phi1_rms_v"] == pytest.approx(np.sqrt(np.mean(run["w"] ** 2)), rel=1e-6)
    assert result["decision_errors"] == 0
    assert result["rms_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_mean_error_and_shaped_error_less_mean():
    waves, run, u = synthetic_run()
    result = loop.figures(waves, VDD, IDEAL)
    assert result["mean_error_mv"] == pytest.approx(np.mean(run["v"] - u) * 1e3, abs=1e-6)
    assert result["shaped_error_less_mean_dbfs"] == pytest.approx(
        measure.shaped_error_dbfs(run["v"] - np.mean(run["v"] - u), u), abs=1e-9)


def test_input_offset_reads_as_negative_mean_error():
    # 30 mV of differential input that the decisions never saw: v - u falls by 30 mV, the plain
    # shaped error rises and the figure without the mean stays put.
    waves, _, _ = synthetic_run()
    before = loop.figures(waves, VDD, IDEAL)
    waves["inp"] = waves["inp"] + 0.015
    waves["inn"] = waves["inn"] - 0.015
    after = loop.figures(waves, VDD, IDEAL)
    assert after["mean_error_mv"] - before["mean_error_mv"] == pytest.approx(-30.0, abs=1e-6)
    assert after["shaped_error_dbfs"] > before["shaped_error_dbfs"] + 6
    assert after["shaped_error_less_mean_dbfs"] == pytest.approx(before["shaped_error_less_mean_dbfs"], abs=1e-6)


def test_rms_ratio_is_model_over_transistor():
    # The phase-2 kick of 0.3 V lies between the sampling instants and must not count.
    waves, _, _ = synthetic_run(kick=0.3)
    quiet, _, _ = synthetic_run(kick=0.0)
    assert loop.figures(waves, VDD, IDEAL)["rms_ratio"] == pytest.approx(
        loop.figures(quiet, VDD, IDEAL)["rms_ratio"], abs=1e-9)
    for name in ("outp", "outn"):
        waves[name] = 0.6 + 2.0 * (waves[name] - 0.6)
    assert loop.figures(waves, VDD, IDEAL)["rms_ratio"] == pytest.approx(0.5, abs=1e-6)


def test_rms_ratio_of_a_silent_output_fails():
    waves, _, _ = synthetic_run()
    waves["outp"] = np.full_like(waves["outp"], 0.6)
    waves["outn"] = np.full_like(waves["outn"], 0.6)
    with pytest.raises(ValueError):
        loop.figures(waves, VDD, IDEAL)


def test_wrong_decision_is_counted():
    # Raise dout2 through the decision sample of the first cycle that has two comparators high
    # with an input well below the upper threshold.
    waves, run, _ = synthetic_run()
    cycle = next(n for n, count in enumerate(run["count"]) if count == 2 and run["y"][n] < 0.55)
    start = loop.cycle_starts()[cycle]
    inside = (waves["time"] > start + 760e-9) & (waves["time"] < start + 1050e-9)
    waves["dout2"][inside] = VDD
    assert loop.figures(waves, VDD, IDEAL)["decision_errors"] == 1


def test_output_code_against_the_dac():
    waves, run, _ = synthetic_run()
    assert loop.figures(waves, VDD, IDEAL)["code_mismatches"] == 0

    # One Cs1 element dropped in one cycle with two elements high
    cycle = next(n for n, count in enumerate(run["count"]) if count == 2)
    start = loop.cycle_starts()[cycle]
    inside = (waves["time"] > start) & (waves["time"] < start + loop.PERIOD)
    dropped = dict(waves)
    for k, level in enumerate((VDD, 0.0, 0.0)):
        dropped[f"sel{k}"] = np.where(inside, level, waves[f"sel{k}"])
    assert loop.figures(dropped, VDD, IDEAL)["code_mismatches"] == 1


def test_cs2_code_compared_with_the_previous_output():
    # Cs2 paths that took this cycle's code instead of the previous one
    waves, run, _ = synthetic_run()
    starts = loop.cycle_starts()
    same = dict(waves)
    for k in range(3):
        same[f"seld{k}"] = waves[f"sel{k}"].copy()
    changes = int(np.count_nonzero(np.diff(run["count"][:len(starts)])))
    assert changes > 20
    assert loop.figures(same, VDD, IDEAL)["code_mismatches"] == changes


def test_swapped_output_code_is_caught():
    waves, _, _ = synthetic_run()
    waves["dout0"], waves["dout2"] = waves["dout2"].copy(), waves["dout0"].copy()
    with pytest.raises(ValueError):
        loop.figures(waves, VDD, IDEAL)


def test_inverted_input_shows_no_shaping():
    waves, _, _ = synthetic_run()
    waves["inp"], waves["inn"] = waves["inn"].copy(), waves["inp"].copy()
    assert loop.figures(waves, VDD, IDEAL)["shaped_error_dbfs"] > -20


def test_short_record_fails():
    waves, _, _ = synthetic_run()
    cut = waves["time"] < 100e-6
    with pytest.raises(ValueError):
        loop.figures({name: values[cut] for name, values in waves.items()}, VDD, IDEAL)


def model_run(length=200):
    u = 0.45 * np.sin(2 * np.pi * 5e3 * np.arange(length) / 640e3)
    return u, behaviour.simulate(u, IDEAL, dwa=True)


def test_replay_of_the_models_own_run_predicts_it_exactly():
    u, run = model_run()
    predicted = behaviour.simulate(u, IDEAL, dwa=True, replay=(run["w"], run["count"]))["w"]
    assert np.allclose(predicted[:-1], run["w"][1:], atol=1e-12)
    assert loop.step_error(u, run["w"], run["count"], IDEAL) < 1e-9


def test_step_error_sees_a_scaled_output_and_a_wrong_decision():
    u, run = model_run()
    assert 0.1 < loop.step_error(u, 1.1 * run["w"], run["count"], IDEAL) < 0.4
    counts = run["count"].copy()
    counts[100] = 3 - counts[100]
    assert counts[100] != run["count"][100]
    assert loop.step_error(u, run["w"], counts, IDEAL) > 0.1


def test_replay_refuses_a_garbled_record():
    u, run = model_run()
    with pytest.raises(ValueError):
        behaviour.simulate(u, IDEAL, replay=(run["w"][:-1], run["count"]))
    counts = run["count"].copy()
    counts[5] = 4
    with pytest.raises(ValueError):
        behaviour.simulate(u, IDEAL, replay=(run["w"], counts))
    with pytest.raises(ValueError):
        loop.step_error(u[:1], run["w"][:1], run["count"][:1], IDEAL)
