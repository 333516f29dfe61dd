import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import reduce  # noqa: E402

NMOS = "sg13_lv_nmos ad=0.51p pd=3.68u as=0.34p ps=2.68u w=1.5u l=1.6u pre_layout=0"
SWAPPED = "sg13_lv_nmos ad=0.34p pd=2.68u as=0.51p ps=3.68u w=1.5u l=1.6u pre_layout=0"


def body(text):
    return [line.strip() for line in text.strip().splitlines()]


def test_dummies_of_every_kind_are_dropped_and_devices_kept():
    kept, counts = reduce.reduce_cell(body(f"""
        X0 vss vss vss vss {NMOS}
        X1 vss vss vss rppd l=10.48u w=1u b=0
        X2 vss vss cap_cmim l=14.425u w=14.425u
        X3 da sp taila vss {NMOS}
        X4 thp vss cap_cmim l=14.425u w=14.425u
    """), 100e-18)
    assert counts["dummies"] == 3
    assert [line.split()[0] for line in kept] == ["X3", "X4"]


def test_parallel_devices_become_one_with_m_counting_them():
    kept, counts = reduce.reduce_cell(body(f"""
        X0 da sp taila vss {NMOS}
        X1 da sp taila vss {NMOS}
        X2 taila sp da vss {SWAPPED}
        X3 db sp taila vss {NMOS}
    """), 100e-18)
    assert counts["merged"] == 2
    assert kept == [f"X0 da sp taila vss {NMOS} m=3", f"X3 db sp taila vss {NMOS}"]


def test_devices_that_differ_are_not_merged():
    kept, counts = reduce.reduce_cell(body(f"""
        X0 da sp taila vss {NMOS}
        X1 taila sp da vss {NMOS}
        X2 da sn taila vss {NMOS}
        X3 da sp taila vss {NMOS.replace("l=1.6u", "l=0.8u")}
        X4 da sp taila vss {NMOS} m=2
        X5 da sp taila vss {NMOS} m=2
    """), 100e-18)
    assert counts["merged"] == 0
    assert len(kept) == 6 and not any(line.endswith("m=3") for line in kept)


def test_small_couplings_move_to_ground_at_both_ends_keeping_each_total():
    kept, counts = reduce.reduce_cell(body("""
        C0 a b 40e-18
        C1 a c 250e-18
        C2 a vss 1e-15
        C3 vss b 2e-15
        C4 c b 99e-18
    """), 100e-18)
    assert counts["moved"] == 2
    assert counts["moved_f"] == pytest.approx(139e-18)
    assert "C1 a c 250e-18" in kept
    ground = {line.split()[1]: float(line.split()[3]) for line in kept if line.startswith("Cg")}
    assert all(line.split()[2] == "vss" for line in kept if line.startswith("Cg"))
    assert ground == pytest.approx({"a": 1.04e-15, "b": 2.139e-15, "c": 99e-18})


def test_threshold_decides_which_couplings_move():
    _, low = reduce.reduce_cell(["C0 a b 60e-18"], 50e-18)
    _, high = reduce.reduce_cell(["C0 a b 60e-18"], 100e-18)
    assert (low["moved"], high["moved"]) == (0, 1)


def test_netlist_keeps_what_lies_outside_subcircuits_and_the_port_lines():
    text = (".subckt cell a b vss\nX0 a b a vss " + NMOS + "\nX1 a b a vss " + NMOS +
            "\n.ends\n* tail\n")
    out, totals = reduce.reduce_netlist(text)
    assert out.splitlines() == [".subckt cell a b vss", f"X0 a b a vss {NMOS} m=2", ".ends",
                                "* tail"]
    assert totals["merged"] == 1


@pytest.mark.parametrize("text", [".subckt a x\nX0 x x x x m\n", ".ends\n",
                                  ".subckt a x\n.subckt b y\n.ends\n.ends\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        reduce.reduce_netlist(text)


def test_command_line_wants_source_and_target(tmp_path):
    with pytest.raises(SystemExit):
        reduce.main(["reduce.py", str(tmp_path / "only.spice")])
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(".subckt c a vss\nC0 a vss 1e-15\n.ends\n")
    assert reduce.main(["reduce.py", str(source), str(target)]) == 0
    assert target.read_text().splitlines()[1:] == [".subckt c a vss", "Cg0 a vss 1e-15", ".ends"]
