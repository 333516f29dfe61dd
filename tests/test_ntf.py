import numpy as np
import pytest

from model import modulator, ntf, spectrum


@pytest.fixture(scope="module")
def design():
    return ntf.synthesise()


def test_zero_angle(design):
    assert design["alpha"] == pytest.approx(0.0568, rel=0.02)


def test_poles(design):
    assert design["pole_radius"] == pytest.approx(0.5, rel=0.02)
    assert design["pole_angle_deg"] == pytest.approx(60.0, rel=0.02)


def test_loop_filter_taps(design):
    assert design["h1"] == pytest.approx(1.4968, rel=0.01)
    assert design["h2"] == pytest.approx(-0.7492, rel=0.01)


def test_ideal_ota_calpha(design):
    assert design["ratios_ideal_ota"]["calpha"] == pytest.approx(2 - 2 * np.cos(design["alpha"]), rel=1e-6)


def test_finite_gain_needs_less_calpha(design):
    low = ntf.capacitor_ratios(design["alpha"], design["h1"], design["h2"], gain_db=60)["calpha"]
    high = ntf.capacitor_ratios(design["alpha"], design["h1"], design["h2"], gain_db=80)["calpha"]
    assert low < high < design["ratios_ideal_ota"]["calpha"]


def test_ideal_loop_sqnr(design):
    u = modulator.sine(2 ** 16, -6.0, 5e3, ntf.FS)
    v = modulator.simulate(u, design["ratios_ideal_ota"])["v"]
    assert spectrum.sndr_db(v, 5e3, ntf.FS, ntf.FS / 2 / ntf.OSR) == pytest.approx(68.0, abs=1.0)


def test_garbled_argument_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        ntf.main(["--gain-db", "seventy"])
    assert stop.value.code != 0


def test_out_of_range_gain_fails():
    with pytest.raises(SystemExit) as stop:
        ntf.main(["--gain-db", "-70"])
    assert stop.value.code != 0
