import argparse
import json
import math
import os
import sys

import numpy as np

from model.ntf import B_PRIME, FS, OSR
from model.spectrum import sndr_db

FULL_SCALE = 0.9          # V differential
STEP = 0.6                # DAC step and threshold spacing, V differential
BAND = FS / 2 / OSR
BOLTZMANN = 1.380649e-23
RECORD = 2 ** 16
TONE_BIN = 509            # prime bin, 4970.7 Hz
TONE_HZ = TONE_BIN * FS / RECORD
AMPLITUDES_DBFS = (-20.0, -12.0, -9.0, -6.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5)
GAIN_AMPLITUDE_DBFS = -6.0
OFFSET_PROBE_V = 2e-3     # OTA input offset of the offset-gain runs, either sign
OFFSET_RECORD = 2 ** 14
OFFSET_TONE_DBFS = -40.0  # keeps the loop off the idle patterns of a zero input
BAND_POINTS = 4001

# PARAMETER SET
# None for a number, 3 for a list of three numbers
KEYS = {
    "ci_pf": None,
    "cf1": None,
    "cf2a": None,
    "cf2b": None,
    "cs1": 3,
    "cs2a": 3,
    "cs2b": 3,
    "cpar": None,
    "ota_gain_db": None,
    "settling_error": None,
    "phase2_noise_v2": None,
    "temperature_c": None,
    "comparator_offsets_v": 3,
}
# Optional keys and their defaults; a parameter set from the block runs leaves them out.
OPTIONAL = {
    "ota_offset_v": 0.0,  # differential, at the OTA input
}


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {key}: {value!r} is not a finite number")
    return float(value)


def load_params(source):
    """Validated parameter set from a JSON file path or a dict."""
    if isinstance(source, (str, os.PathLike)):
        with open(source) as handle:
            text = handle.read()
        try:
            source = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{os.fspath(source)}: not JSON ({error})") from None
    if not isinstance(source, dict):
        raise ValueError("a parameter set must be a JSON object")
    for key in KEYS:
        if key not in source:
            raise ValueError(f"parameter {key} is missing")
    for key in source:
        if key not in KEYS and key not in OPTIONAL:
            raise ValueError(f"parameter {key} is not known")

    params = {}
    for key, length in KEYS.items():
        value = source[key]
        if length is None:
            params[key] = _number(key, value)
        else:
            if not isinstance(value, (list, tuple)) or len(value) != length:
                raise ValueError(f"parameter {key} must be a list of {length} numbers")
            params[key] = tuple(_number(key, item) for item in value)
    for key, default in OPTIONAL.items():
        params[key] = _number(key, source.get(key, default))

    if params["ci_pf"] <= 0:
        raise ValueError("parameter ci_pf must be positive")
    if not 0 <= params["settling_error"] < 1:
        raise ValueError("parameter settling_error must lie in [0, 1)")
    if params["phase2_noise_v2"] < 0:
        raise ValueError("parameter phase2_noise_v2 must not be negative")
    if params["temperature_c"] < -273.15:
        raise ValueError("parameter temperature_c is below absolute zero")
    return params


# LOOP COEFFICIENTS
def path_coefficients(params):
    """Per Cs2/Cf2 path (A, B): w[n+1] = c1 w[n] - c2 w[n-1] + g1 u[n] - g2 u[n-1] - DAC terms + offset + e[n].

    The charge equation K w_s = (K1 + cf1) w - cf2 w- + ... and the settling step
    w+ = w + s (w_s - w) are folded together, so every coefficient carries s/K. An offset Vos
    at the OTA input holds the summing node at Vos in phase 2, so each capacitor whose top
    plate moves from vcm to that node (Cf1, Cf2, Cs1, Cs2) brings C Vos per transfer. CI and
    the node's own capacitance stay on it and bring none.
    """
    gain = 10 ** (params["ota_gain_db"] / 20)
    settled = 1.0 - params["settling_error"]
    cf1 = params["cf1"]
    sum_cs1 = sum(params["cs1"])
    k1 = 1.0 + (1.0 + params["cpar"]) / gain
    paths = []
    for cf2_key, cs2_key in (("cf2a", "cs2a"), ("cf2b", "cs2b")):
        cf2 = params[cf2_key]
        cs2 = params[cs2_key]
        cin = cf1 + cf2 + sum_cs1 + sum(cs2)
        k = 1.0 + (1.0 + params["cpar"] + cin) / gain
        scale = settled / k
        paths.append({
            "c1": scale * (k1 + cf1) + 1.0 - settled,
            "c2": scale * cf2,
            "g1": scale * sum_cs1,
            "g2": scale * sum(cs2),
            "offset": scale * cin * params["ota_offset_v"],
            "dac1": dac_table(params["cs1"], scale),
            "dac2": dac_table(cs2, scale),
        })
    return paths


def dac_table(elements, scale):
    """Charge term scale x 0.9 x sum_k C[k] d_k for every 3-bit mask of elements at vrefp."""
    table = []
    for mask in range(8):
        signed = sum(c if mask >> k & 1 else -c for k, c in enumerate(elements))
        table.append(scale * FULL_SCALE * signed)
    return table


def rotate(count, pointer):
    """Mask of the count elements starting at pointer, element (pointer + i) mod 3."""
    mask = 0
    for i in range(count):
        mask |= 1 << (pointer + i) % 3
    return mask


ROTATE = [[rotate(count, pointer) for pointer in range(3)] for count in range(4)]


def noise_variance(params):
    """Variance of e[n], V^2 differential: 2kT over every sampling capacitor of one path, plus phase 2."""
    cf2 = (params["cf2a"] + params["cf2b"]) / 2
    cs2 = (sum(params["cs2a"]) + sum(params["cs2b"])) / 2
    ratios = params["cf1"] + cf2 + sum(params["cs1"]) + cs2
    kelvin = params["temperature_c"] + 273.15
    return 2 * BOLTZMANN * kelvin * ratios / (params["ci_pf"] * 1e-12) + params["phase2_noise_v2"]


# LOOP
def simulate(u, params, dwa=True, noise_seed=None, replay=None):
    """Run the loop from the reset state; noise_seed None leaves the thermal noise out.

    replay, a pair (w, count) from a transistor run of the same input, holds the loop on that
    run: each cycle starts from its w[n] and w[n-1] and takes its decision, and "w" then holds
    the model's prediction of w[n+1].

    Returns per cycle n: w[n] (end of phi1), y[n], v[n], the count and the masks sel
    (Cs1 at vrefp) and sel_d (transferring Cs2 path at vrefp), bit k for element k.
    """
    params = load_params(params)
    paths = path_coefficients(params)
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("the input must be a finite one-dimensional record")
    length = len(u)
    if replay is not None:
        w_record, count_record = (np.asarray(item, dtype=float) for item in replay)
        if w_record.shape != u.shape or count_record.shape != u.shape or not np.all(np.isfinite(w_record)):
            raise ValueError("a replay needs one finite w and one decision count per input sample")
        if not np.all(np.isin(count_record, (0, 1, 2, 3))):
            raise ValueError("a replayed decision count must be 0 to 3")
    if noise_seed is None:
        noise = [0.0] * length
    else:
        sigma = math.sqrt(noise_variance(params))
        noise = np.random.default_rng(noise_seed).normal(0.0, sigma, length).tolist()
    offsets = params["comparator_offsets_v"]
    low, middle, high = -STEP + offsets[0], offsets[1], STEP + offsets[2]

    w_out = [0.0] * length
    y_out = [0.0] * length
    count_out = [0] * length
    sel_out = [0] * length
    sel_d_out = [0] * length

    w = w_previous = 0.0
    u_previous = 0.0
    count_previous = therm_previous = 0
    pointer_s1 = 0
    pointers = [0, 0]   # Cs2A, Cs2B
    for n, u_now in enumerate(u.tolist()):
        path = n & 1    # A transfers in even cycles
        coefficients = paths[path]

        # Cs2 transfer of the previous cycle's sample and decision
        if n:
            if dwa:
                pointer_s1 = (pointer_s1 + count_previous) % 3
                sel_d = ROTATE[count_previous][pointers[path]]
                pointers[path] = (pointers[path] + count_previous) % 3
            else:
                sel_d = therm_previous
            second = coefficients["g2"] * u_previous - coefficients["dac2"][sel_d]
        else:
            sel_d = 0   # first flag: the path was held at vcm through reset
            second = 0.0

        # summer and comparators
        if replay is None:
            y = u_now + w / B_PRIME
            therm = (y > low) | (y > middle) << 1 | (y > high) << 2
            count = (y > low) + (y > middle) + (y > high)
        else:
            w, w_previous = w_record[n], w_record[n - 1] if n else 0.0
            y = u_now + w / B_PRIME
            count = int(count_record[n])
            therm = (1 << count) - 1
        sel = ROTATE[count][pointer_s1] if dwa else therm

        w_next = (coefficients["c1"] * w - coefficients["c2"] * w_previous
                  + coefficients["g1"] * u_now - coefficients["dac1"][sel] - second
                  + coefficients["offset"] + noise[n])

        w_out[n] = w if replay is None else w_next
        y_out[n], count_out[n], sel_out[n], sel_d_out[n] = y, count, sel, sel_d
        w_previous, w = w, w_next
        u_previous, count_previous, therm_previous = u_now, count, therm

    count_out = np.array(count_out)
    return {
        "w": np.array(w_out),
        "y": np.array(y_out),
        "v": (2 * count_out - 3) / 3 * FULL_SCALE,
        "count": count_out,
        "sel": np.array(sel_out),
        "sel_d": np.array(sel_d_out),
    }


# LINEAR FIGURES
def mean_coefficients(params):
    paths = path_coefficients(params)
    return {key: (paths[0][key] + paths[1][key]) / 2 for key in ("c1", "c2", "g1", "g2")}


def ntf_zero_hz(params):
    """Angle of the NTF zeros, the roots of z^2 - c1 z + c2, as a frequency.

    With no settling error this is K z^2 - (K1 + cf1) z + cf2 = 0, cf2 the mean of the paths.
    """
    coefficients = mean_coefficients(load_params(params))
    roots = np.roots([1.0, -coefficients["c1"], coefficients["c2"]])
    return float(np.max(np.abs(np.angle(roots)))) * FS / (2 * np.pi)


def loop_transfer(params, omega):
    """NTF and the transfer T from e[n] (added to w) to v, on the unit circle.

    With x = u - v and v = y + q, the loop equation gives
    W (b' D + z^-1 G) = z^-1 b' (E - G Q), D = 1 - c1 z^-1 + c2 z^-2, G = g1 - g2 z^-1,
    so NTF = b' D / (b' D + z^-1 G) and T = z^-1 / (b' D + z^-1 G). b' is the summer's 0.42.
    """
    coefficients = mean_coefficients(load_params(params))
    z_inv = np.exp(-1j * np.asarray(omega, dtype=float))
    d = 1 - coefficients["c1"] * z_inv + coefficients["c2"] * z_inv ** 2
    g = coefficients["g1"] - coefficients["g2"] * z_inv
    denominator = B_PRIME * d + z_inv * g
    return B_PRIME * d / denominator, z_inv / denominator


def thermal_dbfs(params):
    """In-band power of e[n] at the output, sigma^2 (1/pi) integral of |T|^2 over 0..pi/OSR, in dBFS."""
    params = load_params(params)
    omega = np.linspace(0.0, np.pi / OSR, BAND_POINTS)
    transfer = np.abs(loop_transfer(params, omega)[1]) ** 2
    power = noise_variance(params) * np.trapezoid(transfer, omega) / np.pi
    return 10 * np.log10(power / (FULL_SCALE ** 2 / 2))


# SNDR SWEEP
def tone(amplitude_dbfs, length=RECORD):
    return FULL_SCALE * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * TONE_BIN / RECORD * np.arange(length))


def sndr_sweep(params, dwa=True, seed=None, amplitudes=AMPLITUDES_DBFS):
    """SNDR over the band at each input amplitude, one 2^16 record each, the same noise seed."""
    params = load_params(params)
    full_scale = tone(0.0)
    result = []
    for amplitude in amplitudes:
        u = 10 ** (amplitude / 20) * full_scale
        v = simulate(u, params, dwa=dwa, noise_seed=seed)["v"]
        result.append(float(sndr_db(v, TONE_HZ, FS, BAND)))
    return result


# GAIN AND OFFSET
def tone_gain_db(v, u, tone_bin=TONE_BIN):
    """Output over input amplitude at a tone on an exact bin of the record, in dB."""
    v, u = np.asarray(v, dtype=float), np.asarray(u, dtype=float)
    if v.ndim != 1 or v.shape != u.shape or not np.all(np.isfinite(v)) or not np.all(np.isfinite(u)):
        raise ValueError("need finite output and input records of one length")
    if not 0 < tone_bin < len(u) // 2:
        raise ValueError("the tone bin must lie between DC and half the record")
    output, signal = np.fft.rfft(v), np.fft.rfft(u)
    power = np.abs(signal) ** 2
    if not power[tone_bin] > 0.99 * power[1:].sum():
        raise ValueError("the input is not a tone on its bin")
    return float(20 * np.log10(np.abs(output[tone_bin]) / np.abs(signal[tone_bin])))


def gain_error_db(params):
    """Gain at the model's tone, -6 dBFS, DWA on, no thermal noise."""
    u = tone(GAIN_AMPLITUDE_DBFS)
    return tone_gain_db(simulate(u, params, dwa=True, noise_seed=None)["v"], u)


def offset_gain(params):
    """K = mean(v - u)/Vos for an offset Vos at the OTA input, from two runs with opposite offsets
    that keep the parameter set's other figures, no thermal noise."""
    params = load_params(params)
    u = tone(OFFSET_TONE_DBFS, OFFSET_RECORD)
    means = [np.mean(simulate(u, dict(params, ota_offset_v=sign * OFFSET_PROBE_V))["v"] - u) for sign in (1, -1)]
    return float((means[0] - means[1]) / (2 * OFFSET_PROBE_V))


def figures(params, seed=1):
    """Model figures of one parameter set; seed None runs without thermal noise."""
    params = load_params(params)
    result = {"amplitudes_dbfs": list(AMPLITUDES_DBFS)}
    for label, dwa in (("", True), ("_nodwa", False)):
        sweep = sndr_sweep(params, dwa=dwa, seed=seed)
        best = int(np.argmax(sweep))
        result[f"sndr{label}_db"] = sweep
        result[f"peak_sndr{label}_db"] = sweep[best]
        result[f"peak_amplitude{label}_dbfs"] = AMPLITUDES_DBFS[best]
    result["ntf_zero_hz"] = ntf_zero_hz(params)
    result["thermal_dbfs"] = float(thermal_dbfs(params))
    result["gain_error_db"] = gain_error_db(params)
    return result


SCALAR_FIGURES = ("peak_sndr_db", "peak_amplitude_dbfs", "peak_sndr_nodwa_db", "peak_amplitude_nodwa_dbfs",
                  "ntf_zero_hz", "thermal_dbfs", "gain_error_db")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the Whasel behavioural model.")
    parser.add_argument("params", help="parameter set, JSON")
    parser.add_argument("--seed", type=int, default=1, help="thermal noise seed")
    parser.add_argument("--silent", action="store_true", help="leave the thermal noise out")
    args = parser.parse_args(argv)
    result = figures(args.params, seed=None if args.silent else args.seed)
    for name in SCALAR_FIGURES:
        print(f"{name} = {result[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
