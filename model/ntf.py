"""NTF synthesis for the single-OTA resonator loop.

NTF(z) = D(z)/P(z), D(z) = 1 - 2 cos(alpha) z^-1 + z^-2, P(z) = 1 + p1 z^-1 + p2 z^-2.
The zero angle and the pole pair maximise the peak SQNR that the l1-norm overload
bound allows (Majidzadeh and Shoaei, "Arbitrary Design of High Order Noise Transfer
Function for A Novel Class of Reduced-Sample-Rate Sigma-Delta-Pipeline ADCs",
section 2.1, equations 8 to 11), for a quantizer with levels +-0.5 and +-1.5 steps.
"""

import argparse
import sys

import numpy as np

OSR = 32
FS = 640e3
LEVELS = 4
B_PRIME = 0.42
FULL_SCALE_STEPS = (LEVELS - 1) / 2  # +-1.5 steps is +-0.9 V differential
OVERLOAD_STEPS = LEVELS / 2          # |y| beyond 2 steps overloads
IMPULSE_LENGTH = 400
BAND_POINTS = 2001


def zero_polynomial(alpha):
    return np.array([1.0, -2.0 * np.cos(alpha), 1.0])


def pole_polynomial(radius, angle):
    return np.array([1.0, -2.0 * radius * np.cos(angle), radius ** 2])


def impulse_response(numerator, denominator, length=IMPULSE_LENGTH):
    """Inverse DFT of NTF on a grid long enough that the poles (radius < 0.99) leave no alias."""
    points = 4096
    omega = 2 * np.pi * np.arange(points) / points
    response = np.fft.ifft(frequency_response(numerator, denominator, omega)).real
    return response[:length]


def frequency_response(numerator, denominator, omega):
    z_inv = np.exp(-1j * omega)
    return np.polyval(numerator[::-1], z_inv) / np.polyval(denominator[::-1], z_inv)


def l1_norm(numerator, denominator):
    return float(np.sum(np.abs(impulse_response(numerator, denominator))))


def inband_noise(numerator, denominator, osr=OSR):
    """Equation 9 with the step as unit: integral of |NTF|^2 / 12 over 0..pi/OSR, over pi."""
    omega = np.linspace(0.0, np.pi / osr, BAND_POINTS)
    power = np.abs(frequency_response(numerator, denominator, omega)) ** 2
    return float(np.trapezoid(power, omega) / np.pi / 12.0)


def max_input(numerator, denominator):
    """Equation 10: the input amplitude, in steps, that the l1 bound allows."""
    return OVERLOAD_STEPS - (l1_norm(numerator, denominator) - 1.0) / 2.0


def bound_sqnr_db(alpha, radius, angle):
    numerator = zero_polynomial(alpha)
    denominator = pole_polynomial(radius, angle)
    amplitude = max_input(numerator, denominator)
    if amplitude <= 0:
        return -np.inf
    return 10 * np.log10(amplitude ** 2 / 2.0 / inband_noise(numerator, denominator))


def bound_sqnr_grid(alpha, radius, angle):
    """bound_sqnr_db over arrays of equal shape, evaluated together."""
    alpha, radius, angle = (np.ravel(x)[:, None] for x in (alpha, radius, angle))
    points = 1024
    omega = 2 * np.pi * np.arange(points) / points
    band = np.linspace(0.0, np.pi / OSR, BAND_POINTS)

    def response(w):
        z_inv = np.exp(-1j * w)[None, :]
        zeros = 1 - 2 * np.cos(alpha) * z_inv + z_inv ** 2
        poles = 1 - 2 * radius * np.cos(angle) * z_inv + radius ** 2 * z_inv ** 2
        return zeros / poles

    l1 = np.sum(np.abs(np.fft.ifft(response(omega), axis=1).real), axis=1)
    noise = np.trapezoid(np.abs(response(band)) ** 2, band, axis=1) / np.pi / 12.0
    amplitude = OVERLOAD_STEPS - (l1 - 1.0) / 2.0
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(amplitude > 0, 10 * np.log10(amplitude ** 2 / 2.0 / noise), -np.inf)


def optimise(grid=16, rounds=10):
    """Grid search, refined around the best point in each round; deterministic."""
    lower = np.array([0.0, 0.05, 0.0])
    upper = np.array([np.pi / OSR, 0.95, np.pi / 2])
    for _ in range(rounds):
        axes = np.meshgrid(*[np.linspace(lower[i], upper[i], grid) for i in range(3)], indexing="ij")
        values = bound_sqnr_grid(*axes)
        index = int(np.argmax(values))
        best = np.array([axis.ravel()[index] for axis in axes])
        span = (upper - lower) / 4
        lower = np.maximum(best - span, [0.0, 0.01, 0.0])
        upper = np.minimum(best + span, [np.pi / OSR, 0.95, np.pi])
    return best, bound_sqnr_db(*best)


def loop_filter(alpha, denominator):
    """H = (1 - NTF)/NTF = (h1 z^-1 + h2 z^-2)/D for unity STF."""
    a = 2 * np.cos(alpha)
    h1 = denominator[1] + a
    h2 = denominator[2] - 1.0
    return h1, h2


def capacitor_ratios(alpha, h1, h2, b_prime=B_PRIME, gain_db=None, cpar_over_ci=0.04):
    """Ratios to CI of the resonator CI w+ = CI w + Cf1 w - Cf2 w- + Cs1 x - Cs2 x-."""
    ratios = {
        "cf2": 1.0,
        "cs1": b_prime * h1,
        "cs2": b_prime * abs(h2),
        "cw_over_cu": 1.0 / b_prime,
    }
    ratios["calpha"] = calpha_for_gain(alpha, ratios, gain_db, cpar_over_ci)
    ratios["cf1"] = 1.0 - ratios["calpha"]
    return ratios


def effective_zero_term(calpha, gain, ratios, cpar_over_ci):
    """2 - 2 cos(alpha) that a finite-gain OTA realises.

    Charge at the summing node from phi1 to phi2, with the node at -w/A:
    K w[n+1] = (K1 + Cf1/CI) w[n] - Cf2/CI w[n-1] + ..., where
    K1 = 1 + (1 + cp)/A and K = 1 + (1 + cp + cin)/A, cin the input capacitors over CI.
    The zeros are then at radius sqrt(Cf2/CI/K) and angle cos = a/(2 radius).
    """
    cf1 = 1.0 - calpha
    if gain is None:
        return 2.0 - (1.0 + cf1)
    cin = cf1 + ratios["cf2"] + ratios["cs1"] + ratios["cs2"]
    k1 = 1.0 + (1.0 + cpar_over_ci) / gain
    k = 1.0 + (1.0 + cpar_over_ci + cin) / gain
    a = (k1 + cf1) / k
    radius = np.sqrt(ratios["cf2"] / k)
    return 2.0 - a / radius


def calpha_for_gain(alpha, ratios, gain_db, cpar_over_ci):
    target = 2.0 - 2.0 * np.cos(alpha)
    gain = None if gain_db is None else 10 ** (gain_db / 20)
    low, high = -0.05, 0.05
    for _ in range(80):
        middle = (low + high) / 2
        if effective_zero_term(middle, gain, ratios, cpar_over_ci) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def synthesise(gain_db=70.0):
    (alpha, radius, angle), sqnr_bound = optimise()
    numerator = zero_polynomial(alpha)
    denominator = pole_polynomial(radius, angle)
    h1, h2 = loop_filter(alpha, denominator)
    return {
        "alpha": alpha,
        "zero_hz": alpha / (2 * np.pi) * FS,
        "pole_radius": radius,
        "pole_angle_deg": np.degrees(angle),
        "p1": denominator[1],
        "p2": denominator[2],
        "h1": h1,
        "h2": h2,
        "l1_norm": l1_norm(numerator, denominator),
        "out_of_band_gain": float(np.abs(frequency_response(numerator, denominator, np.array([np.pi])))[0]),
        "max_input_steps": max_input(numerator, denominator),
        "max_input_dbfs": 20 * np.log10(max_input(numerator, denominator) / FULL_SCALE_STEPS),
        "bound_sqnr_db": sqnr_bound,
        "ratios": capacitor_ratios(alpha, h1, h2, gain_db=gain_db),
        "ratios_ideal_ota": capacitor_ratios(alpha, h1, h2, gain_db=None),
        "gain_db": gain_db,
    }


def report(result):
    lines = [
        f"alpha = {result['alpha']:.5f}",
        f"zero_hz = {result['zero_hz']:.1f}",
        f"pole_radius = {result['pole_radius']:.4f}",
        f"pole_angle_deg = {result['pole_angle_deg']:.2f}",
        f"p1 = {result['p1']:.4f}",
        f"p2 = {result['p2']:.4f}",
        f"h1 = {result['h1']:.4f}",
        f"h2 = {result['h2']:.4f}",
        f"l1_norm = {result['l1_norm']:.3f}",
        f"out_of_band_gain = {result['out_of_band_gain']:.3f}",
        f"max_input_steps = {result['max_input_steps']:.3f}",
        f"max_input_dbfs = {result['max_input_dbfs']:.2f}",
    ]
    for name, value in result["ratios"].items():
        lines.append(f"{name}_over_ci = {value:.5f}" if name != "cw_over_cu" else f"cw_over_cu = {value:.4f}")
    lines.append(f"calpha_over_ci_ideal_ota = {result['ratios_ideal_ota']['calpha']:.5f}")
    lines.append(f"gain_db = {result['gain_db']:.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the Whasel NTF and its capacitor ratios.")
    parser.add_argument("--gain-db", type=float, default=70.0, help="OTA DC gain that Calpha pre-distorts for")
    args = parser.parse_args(argv)
    if not 20.0 <= args.gain_db <= 200.0:
        parser.error("--gain-db must lie between 20 and 200 dB")
    print(report(synthesise(args.gain_db)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
