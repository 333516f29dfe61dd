import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import behaviour, modulator, ntf

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_params_ideal.json"
MISMATCH = CASES / "model_params_mismatch_73db.json"
LEVEL_FOR_COUNT = (-0.9, -0.3, 0.3, 0.9)


@pytest.fixture(scope="module")
def design():
    return ntf.synthesise()


@pytest.fixture(scope="module")
def ideal(design):
    ratios = design["ratios_ideal_ota"]
    return {
        "ci_pf": 3.0,
        "cf1": ratios["cf1"],
        "cf2a": 1.0,
        "cf2b": 1.0,
        "cs1": [ratios["cs1"] / 3] * 3,
        "cs2a": [ratios["cs2"] / 3] * 3,
        "cs2b": [ratios["cs2"] / 3] * 3,
        "cpar": 0.04,
        "ota_gain_db": 200.0,
        "settling_error": 0.0,
        "phase2_noise_v2": 0.0,
        "temperature_c": 85.0,
        "comparator_offsets_v": [0.0, 0.0, 0.0],
    }


def forced_input(params, counts, dwa=True):
    """Input that puts y exactly on the level of each wanted count, built cycle by cycle."""
    u = []
    for n, count in enumerate(counts):
        w = behaviour.simulate(u + [0.0], params, dwa=dwa)["w"][n]
        u.append(LEVEL_FOR_COUNT[count] - w / ntf.B_PRIME)
    return u


def elements(mask):
    return [1 if mask >> k & 1 else -1 for k in range(3)]


# IDEAL LOOP
def test_ideal_loop_matches_difference_equation(design, ideal):
    u = modulator.sine(4096, -3.0, behaviour.TONE_HZ, ntf.FS)
    reference = modulator.simulate(u, design["ratios_ideal_ota"])
    for dwa in (True, False):
        result = behaviour.simulate(u, ideal, dwa=dwa)
        assert np.array_equal(result["count"], reference["count"])
        assert np.allclose(result["w"], reference["w"], atol=1e-7, rtol=0)
        assert np.array_equal(result["v"], reference["v"])


def test_ideal_loop_sqnr(ideal):
    at_minus_6, at_minus_2 = behaviour.sndr_sweep(ideal, amplitudes=(-6.0, -2.0))
    assert at_minus_6 == pytest.approx(68.8, abs=1.0)
    assert at_minus_2 == pytest.approx(73.1, abs=1.0)
    assert at_minus_2 == pytest.approx(72.6, abs=1.0)


def test_peak_is_the_largest_of_the_sweep(ideal):
    result = behaviour.figures(ideal, seed=None)
    assert result["peak_amplitude_dbfs"] == -2.0
    assert result["peak_sndr_db"] == max(result["sndr_db"])
    assert result["peak_sndr_db"] > result["sndr_db"][0] and result["peak_sndr_db"] > result["sndr_db"][-1]


# CHARGE EQUATION
def test_charge_equation_by_hand():
    params = json.loads(MISMATCH.read_text())
    params.update({"cf2a": 1.02, "cf2b": 0.97, "cs2a": [0.09, 0.10, 0.12], "cs2b": [0.11, 0.095, 0.105],
                   "cs1": [0.20, 0.21, 0.22], "ota_gain_db": 60.0, "cpar": 0.1, "settling_error": 0.02})
    counts = [3, 1, 2, 0, 2, 3, 1, 2]
    u = forced_input(params, counts)
    result = behaviour.simulate(u, params)

    gain = 1e3
    k1 = 1 + 1.1 / gain
    w = [0.0, 0.0]   # w[-1], w[0]
    for n in range(len(counts)):
        cf2, cs2 = (params["cf2a"], params["cs2a"]) if n % 2 == 0 else (params["cf2b"], params["cs2b"])
        cin = params["cf1"] + cf2 + sum(params["cs1"]) + sum(cs2)
        k = 1 + (1.1 + cin) / gain
        charge = (k1 + params["cf1"]) * w[-1] - cf2 * w[-2]
        d1 = elements(result["sel"][n])
        charge += sum(params["cs1"][j] * (u[n] - d1[j] * 0.9) for j in range(3))
        if n > 0:
            d2 = elements(result["sel_d"][n])
            charge -= sum(cs2[j] * (u[n - 1] - d2[j] * 0.9) for j in range(3))
        w.append(w[-1] + 0.98 * (charge / k - w[-1]))
    assert np.allclose(result["w"], w[1:-1], atol=1e-12)
    assert list(result["count"]) == counts


# OTA OFFSET
def test_default_offset_moves_nothing(ideal):
    u = behaviour.tone(-6.0, 2048)
    plain = behaviour.simulate(u, ideal)
    explicit = behaviour.simulate(u, dict(ideal, ota_offset_v=0.0))
    assert np.array_equal(plain["w"], explicit["w"]) and np.array_equal(plain["v"], explicit["v"])


def test_offset_charge_by_hand():
    # Every capacitor that moves from vcm to the summing node brings C Vos, CI none.
    params = json.loads(MISMATCH.read_text())
    params.update({"cs1": [0.20, 0.21, 0.22], "cs2a": [0.09, 0.10, 0.12], "cf2a": 1.02, "ota_gain_db": 60.0,
                   "cpar": 0.1, "settling_error": 0.02})
    vos = 3e-3
    u = [0.05, 0.0]
    plain = behaviour.simulate(u, params)
    offset = behaviour.simulate(u, dict(params, ota_offset_v=vos))
    cin = params["cf1"] + 1.02 + 0.63 + 0.31
    k = 1 + (1.1 + cin) / 1e3
    assert offset["count"][0] == plain["count"][0]
    assert offset["w"][1] - plain["w"][1] == pytest.approx(0.98 * cin * vos / k, rel=1e-9)


def dc_offset_gain(params):
    """mean(v - u)/Vos from the loop equations at DC, paths averaged: with W = b'(V - U),
    (K - K1 - cf1 + cf2) W = (cs1 - cs2)(U - V) + Csum Vos."""
    gain = 10 ** (params["ota_gain_db"] / 20)
    cf2 = (params["cf2a"] + params["cf2b"]) / 2
    cs2 = (sum(params["cs2a"]) + sum(params["cs2b"])) / 2
    cs1 = sum(params["cs1"])
    csum = params["cf1"] + cf2 + cs1 + cs2
    leak = cf2 - params["cf1"] + csum / gain
    return csum / ((cs1 - cs2) + ntf.B_PRIME * leak)


@pytest.mark.parametrize("gain_db", [200.0, 60.0])
def test_offset_gain_matches_dc_solution(ideal, gain_db):
    params = dict(ideal, ota_gain_db=gain_db)
    expected = dc_offset_gain(params)
    assert expected == pytest.approx(9.33 if gain_db > 100 else 9.30, abs=0.01)
    assert behaviour.offset_gain(params) == pytest.approx(expected, rel=5e-3)


def test_offset_gain_follows_the_ratios(ideal):
    # A larger Cs2 shrinks cs1 - cs2 and raises K; the run must follow the hand figure.
    cs2 = [c * 1.2 for c in ideal["cs2a"]]
    params = dict(ideal, cs2a=cs2, cs2b=cs2)
    assert behaviour.offset_gain(params) == pytest.approx(dc_offset_gain(params), rel=5e-3)
    assert behaviour.offset_gain(params) > behaviour.offset_gain(ideal) + 2


def test_offset_gain_ignores_the_set_offset(ideal):
    assert behaviour.offset_gain(dict(ideal, ota_offset_v=0.01)) == pytest.approx(behaviour.offset_gain(ideal),
                                                                                 rel=2e-3)


# GAIN
@pytest.mark.parametrize("gain", [0.5, 0.97, 1.0, 1.05])
def test_tone_gain_reads_a_known_gain(gain):
    u = behaviour.tone(-6.0)
    noise = np.random.default_rng(3).uniform(-0.05, 0.05, len(u))
    assert behaviour.tone_gain_db(gain * np.roll(u, 1) + noise, u) == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_tone_gain_of_garbled_records_fails():
    u = behaviour.tone(-6.0, 4096)
    with pytest.raises(ValueError):
        behaviour.tone_gain_db(u[:-1], u)
    with pytest.raises(ValueError):
        behaviour.tone_gain_db(np.where(np.arange(4096) == 7, np.nan, u), u)
    with pytest.raises(ValueError):
        behaviour.tone_gain_db(u, np.zeros(4096))
    with pytest.raises(ValueError):
        behaviour.tone_gain_db(u, u + 0.5 * np.sin(2 * np.pi * 101 / 4096 * np.arange(4096)))
    with pytest.raises(ValueError):
        behaviour.tone_gain_db(u, u, tone_bin=4096)


def test_gain_error_of_the_ideal_loop_is_small(ideal):
    assert abs(behaviour.gain_error_db(ideal)) < 0.01


def test_gain_error_with_element_mismatch_stays_small():
    # The input and the DAC share Cs1 and Cs2, so the feedforward loop keeps a unity STF with mismatch.
    assert abs(behaviour.gain_error_db(MISMATCH)) < 0.01


# DWA
def test_dwa_pointer_sequence(ideal):
    counts = [2, 1, 3, 2, 0, 1, 2, 1]
    # pointers worked by hand from rtl/dwa.sv; A transfers in even cycles, nothing moves in cycle 0
    sel = [0b011, 0b100, 0b111, 0b011, 0b000, 0b100, 0b011, 0b100]
    sel_d = [0b000, 0b011, 0b001, 0b111, 0b110, 0b000, 0b001, 0b101]
    result = behaviour.simulate(forced_input(ideal, counts), ideal)
    assert list(result["count"]) == counts
    assert list(result["sel"]) == sel
    assert list(result["sel_d"]) == sel_d


def test_dwa_off_follows_comparators(ideal):
    counts = [2, 1, 3, 2, 0, 1, 2, 1]
    result = behaviour.simulate(forced_input(ideal, counts, dwa=False), ideal, dwa=False)
    thermometer = [(1 << count) - 1 for count in counts]
    assert list(result["sel"]) == thermometer
    assert list(result["sel_d"]) == [0] + thermometer[:-1]


def test_comparator_offset_moves_its_threshold(ideal):
    shifted = dict(ideal, comparator_offsets_v=[0.0, 0.0, 0.05])
    u = [0.62, 0.0]
    assert behaviour.simulate(u, ideal)["count"][0] == 3
    assert behaviour.simulate(u, shifted)["count"][0] == 2


def test_dwa_shapes_element_mismatch(ideal):
    params = dict(ideal)
    cs1, cs2 = ideal["cs1"][0], ideal["cs2a"][0]
    params["cs1"] = [cs1 * 1.005, cs1, cs1 * 0.995]
    params["cs2a"] = [cs2 * 0.995, cs2 * 1.005, cs2]
    params["cs2b"] = [cs2, cs2 * 0.995, cs2 * 1.005]
    clean = behaviour.sndr_sweep(ideal, amplitudes=(-6.0,))[0]
    with_dwa = behaviour.sndr_sweep(params, dwa=True, amplitudes=(-6.0,))[0]
    without = behaviour.sndr_sweep(params, dwa=False, amplitudes=(-6.0,))[0]
    assert without < clean - 10
    assert with_dwa > clean - 1


# NTF ZERO
def test_zero_from_known_ratios(ideal):
    params = dict(ideal, cf1=1 - 0.00322)
    assert behaviour.ntf_zero_hz(params) == pytest.approx(5780, rel=0.01)


def test_zero_at_60_db_gain(ideal):
    assert behaviour.ntf_zero_hz(dict(ideal, ota_gain_db=60.0)) == pytest.approx(8060, rel=0.02)


@pytest.mark.parametrize("gain_db", [60.0, 73.0])
def test_zero_matches_ntf_script(design, ideal, gain_db):
    ratios = design["ratios_ideal_ota"]
    calpha = 0.0025
    term = ntf.effective_zero_term(calpha, 10 ** (gain_db / 20), ratios, 0.04)
    expected = math.acos(1 - term / 2) * ntf.FS / (2 * math.pi)
    params = dict(ideal, cf1=1 - calpha, ota_gain_db=gain_db)
    assert behaviour.ntf_zero_hz(params) == pytest.approx(expected, rel=1e-6)


# THERMAL NOISE
def test_noise_variance_known_answer():
    params = behaviour.load_params(IDEAL)
    assert behaviour.noise_variance(params) == pytest.approx(9.691e-9, rel=1e-3)
    assert behaviour.noise_variance(dict(params, phase2_noise_v2=1e-9)) == pytest.approx(10.691e-9, rel=1e-3)


def test_thermal_ideal_ratios_follow_pole_polynomial(design, ideal):
    denominator = ntf.pole_polynomial(design["pole_radius"], np.radians(design["pole_angle_deg"]))
    omega = np.linspace(0, np.pi / ntf.OSR, 4001)
    transfer = np.abs(ntf.frequency_response(np.array([1.0]), ntf.B_PRIME * denominator, omega)) ** 2
    power = behaviour.noise_variance(ideal) * np.trapezoid(transfer, omega) / np.pi
    assert behaviour.thermal_dbfs(ideal) == pytest.approx(10 * np.log10(power / 0.405), abs=0.05)


def test_thermal_matches_noisy_loop(ideal):
    params = dict(ideal, ci_pf=0.05, phase2_noise_v2=2e-7)
    silent = behaviour.sndr_sweep(params, amplitudes=(-6.0,))[0]
    noisy = behaviour.sndr_sweep(params, seed=1, amplitudes=(-6.0,))[0]
    added = 10 * np.log10(10 ** ((-6.0 - noisy) / 10) - 10 ** ((-6.0 - silent) / 10))
    assert added == pytest.approx(behaviour.thermal_dbfs(params), abs=1.0)


def test_doubling_phase2_noise_adds_3_db(ideal):
    params = dict(ideal, temperature_c=-273.15, phase2_noise_v2=1e-9)
    single = behaviour.thermal_dbfs(params)
    double = behaviour.thermal_dbfs(dict(params, phase2_noise_v2=2e-9))
    assert double - single == pytest.approx(3.01, abs=0.02)


def test_noise_is_seeded(ideal):
    u = behaviour.tone(-6.0, 512)
    first = behaviour.simulate(u, ideal, noise_seed=4)["w"]
    assert np.array_equal(first, behaviour.simulate(u, ideal, noise_seed=4)["w"])
    assert not np.array_equal(first, behaviour.simulate(u, ideal)["w"])


# PARAMETER FILES
def test_case_files_load():
    for path in (IDEAL, MISMATCH):
        assert behaviour.load_params(path)["cs1"][0] == pytest.approx(0.2094, rel=0.01)


def write(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    return path


def garbled(change):
    params = json.loads(IDEAL.read_text())
    change(params)
    return json.dumps(params)


@pytest.mark.parametrize("text, key", [
    ("ci_pf = 3\n", "not JSON"),
    (garbled(lambda p: p.pop("cpar")), "cpar"),
    (garbled(lambda p: p.update(cgain=1.0)), "cgain"),
    (garbled(lambda p: p.update(ota_gain_db="73")), "ota_gain_db"),
    (garbled(lambda p: p.update(cs2b=[0.1, 0.1])), "cs2b"),
    (garbled(lambda p: p.update(comparator_offsets_v=0.0)), "comparator_offsets_v"),
    (garbled(lambda p: p.update(settling_error=True)), "settling_error"),
    (garbled(lambda p: p.update(cf1=float("nan"))), "cf1"),
    (garbled(lambda p: p.update(cs1=[0.2, float("inf"), 0.2])), "cs1"),
    ("[1, 2, 3]", "JSON object"),
])
def test_garbled_parameters_fail(tmp_path, text, key):
    with pytest.raises(ValueError, match=key):
        behaviour.load_params(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        behaviour.load_params(tmp_path / "absent.json")


def test_garbled_input_fails(ideal):
    with pytest.raises(ValueError):
        behaviour.simulate([0.1, float("nan")], ideal)


# RESET
def test_first_transfer_after_reset_carries_no_cs2_charge(ideal):
    # From reset w = 0, so cycle 0 decides on u alone. The Cs2 path held at vcm adds nothing;
    # had it transferred the reset code (every element at vrefn), w[1] would carry
    # Cs2/CI x 0.9 V more, the kick of about 0.28 V that the first flag removes.
    u = [0.1, 0.0, 0.0]
    run = behaviour.simulate(u, ideal, dwa=True)
    cs1 = sum(ideal["cs1"])
    flagged = cs1 * (u[0] - LEVEL_FOR_COUNT[run["count"][0]])
    assert run["w"][1] == pytest.approx(flagged, abs=1e-9)
    unflagged = flagged + sum(ideal["cs2a"]) * 0.9
    assert abs(unflagged - run["w"][1]) == pytest.approx(0.2832, abs=1e-3)
