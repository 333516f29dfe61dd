import numpy as np
import pytest

from benches import plot_runs
from benches.loop_timing import PERIOD, RELEASE, cycle_starts


def test_power_by_supply_of_known_constant_draws(tmp_path):
    stop = cycle_starts()[-1] + PERIOD
    time = np.array([0.0, RELEASE, stop, stop + 1e-6])
    waves = {"time": time, "p_vdd": np.full(4, 40e-6), "p_vrefp": np.full(4, 6e-6),
             "p_vrefn": np.full(4, -1e-6), "p_vcm": np.zeros(4)}
    power = plot_runs.supply_power_uw(waves)
    assert power == pytest.approx({"vdd": 40.0, "vrefp": 6.0, "vrefn": -1.0, "vcm": 0.0})


def test_loop_gain_table_is_read_by_name(tmp_path):
    path = tmp_path / "loop_gain.txt"
    rows = [[f, 80 - 20 * np.log10(f / 100), -90, 70, -95] for f in np.logspace(2, 9, 15)]
    path.write_text("frequency phi1_db phi1_deg phi2_db phi2_deg\n" + "\n".join(" ".join(f"{x:g}" for x in row) for row in rows))
    curves = plot_runs.read_loop_gain(path)
    assert curves["phi1_db"][0] == pytest.approx(80)
    assert curves["phi2_db"][0] == pytest.approx(70)


def test_loop_gain_table_with_swapped_columns_fails(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text("frequency phi2_db phi2_deg phi1_db phi1_deg\n" + "1 2 3 4 5\n" * 12)
    with pytest.raises(ValueError):
        plot_runs.read_loop_gain(path)


def test_loop_gain_table_with_a_garbled_row_fails(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text("frequency phi1_db phi1_deg phi2_db phi2_deg\n" + "1 2 3 4 5\n" * 12 + "1 2 x 4 5\n")
    with pytest.raises(ValueError):
        plot_runs.read_loop_gain(path)
