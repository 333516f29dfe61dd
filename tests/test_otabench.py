import pathlib

import pytest

from benches.otabench import break_sink_gates

CASE = pathlib.Path(__file__).parent / "cases" / "ota_sinks.spice"


def test_sink_gates_move_behind_the_probe():
    text, moved = break_sink_gates(CASE.read_text())
    lines = text.splitlines()
    assert moved == 2
    assert lines[0].split()[:2] == [".subckt", "ota_cmbreak"]
    assert "xm6at outp ctrl_gate ka vss sg13_lv_nmos w=16u l=1u ng=2" in lines
    assert "xm6ab ka ctrl_gate vss vss sg13_lv_nmos w=4u l=2u" in lines
    assert "vcmbreak ctrl_gate ctrl dc 0 ac 0" in lines
    assert "icmbreak 0 ctrl_gate dc 0 ac 0" in lines
    assert lines[-1] == ".ends ota_cmbreak"


def test_switch_and_capacitor_on_ctrl_stay():
    text, _ = break_sink_gates(CASE.read_text())
    assert "xs2a ta phi1 ctrl vss sg13_lv_nmos w=0.5u l=0.3u" in text
    assert "xc1a ctrl outp cap_cmim w=14.14u l=14.14u" in text
    assert "xm1 a ctrl b" not in text


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        break_sink_gates(CASE.read_text().replace(".subckt ota ", ".subckt amplifier "))


def test_no_gate_on_the_net_fails():
    with pytest.raises(ValueError):
        break_sink_gates(CASE.read_text(), net="nonet")


def test_missing_ends_fails():
    with pytest.raises(ValueError):
        break_sink_gates(CASE.read_text().replace(".ends ota", ""))
