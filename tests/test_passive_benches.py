import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_deck(tmp_path, deck, cell):
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    path = tmp_path / deck
    path.write_text(f"{title}\n.param vdd=1.2\n.include {CASES / cell}\n{body}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_ladder_step_of_known_resistors(tmp_path):
    figures = run_deck(tmp_path, "ladder_step.sp", "ladder_known.spice")
    current = 0.9 / 200.4e3
    assert figures["step_mv"] == pytest.approx(40e3 * current * 1e3, rel=1e-4)
    assert figures["upper_mv"] == pytest.approx(10e3 * current * 1e3, rel=1e-4)
    assert figures["lower_mv"] == pytest.approx(30e3 * current * 1e3, rel=1e-4)
    assert figures["string_kohm"] == pytest.approx(200.0, rel=1e-4)


def test_ladder_step_fails_on_a_garbled_ladder(tmp_path):
    assert "step_mv" not in run_deck(tmp_path, "ladder_step.sp", "ladder_garbled.spice")


def test_summer_gain_of_known_capacitors(tmp_path):
    figures = run_deck(tmp_path, "summer_gain.sp", "summer_known.spice")
    assert figures["g"] == pytest.approx(1 / 3.5, rel=2e-3)
    assert figures["cw_cu"] == pytest.approx(2.0, rel=2e-3)


def test_summer_gain_fails_on_a_garbled_summer(tmp_path):
    assert "g" not in run_deck(tmp_path, "summer_gain.sp", "summer_garbled.spice")
