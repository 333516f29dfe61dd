import numpy as np
import pytest

from benches import measure
from benches import switch_injection as si



def record(p=0.0, n=0.0, late=0.0, offset=(3.0, -2.0)):
    """q nodes of the deck: each side starts at its own operating-point value, swings by 4 fC in
    phase 2, and ends the cycle P and N fC above its start. LATE fC more arrive on the p side at
    1558 ns, after the cycle has been read."""
    time = np.linspace(0.0, 1560e-9, 3121)
    swing = np.where((time > 790e-9) & (time < 1540e-9), 4.0, 0.0)
    settled = time >= 1545e-9
    waves = {"time": time}
    for name, step, start in (("qgp", p, offset[0]), ("qgn", n, offset[1])):
        waves[name] = start + swing + np.where(settled, step, 0.0)
    waves["qgp"] = waves["qgp"] + np.where(time >= 1558e-9, late, 0.0)
    return waves


def test_known_record():
    result = si.figures(record(p=0.35, n=-0.15))
    assert result["injection_fc"] == pytest.approx(0.5, abs=1e-9)
    assert result["differential_fc"] == pytest.approx(0.5, abs=1e-9)
    assert result["common_fc"] == pytest.approx(0.1, abs=1e-9)


def test_sides_in_the_other_order():
    result = si.figures(record(p=-0.15, n=0.35))
    assert result["injection_fc"] == pytest.approx(0.5, abs=1e-9)
    assert result["differential_fc"] == pytest.approx(-0.5, abs=1e-9)
    assert result["common_fc"] == pytest.approx(0.1, abs=1e-9)


def test_operating_point_values_and_the_phase_2_swing_cancel():
    result = si.figures(record(offset=(250.0, -0.3)))
    assert result["injection_fc"] == pytest.approx(0.0, abs=1e-9)
    assert result["common_fc"] == pytest.approx(0.0, abs=1e-9)


def test_charge_after_the_cycle_is_not_counted():
    assert si.figures(record(p=0.2, late=5.0))["injection_fc"] == pytest.approx(0.2, abs=1e-9)


def test_a_short_record_fails():
    waves = record(p=0.2)
    short = waves["time"] < 1500e-9
    with pytest.raises(ValueError):
        si.figures({name: values[short] for name, values in waves.items()})


def test_a_missing_node_fails():
    waves = record(p=0.2)
    del waves["qgn"]
    with pytest.raises(KeyError):
        si.figures(waves)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time qgp qgn\n0 1 2\n1e-9 1 x\n")
    with pytest.raises(ValueError):
        si.figures(measure.read_waveforms(path))
