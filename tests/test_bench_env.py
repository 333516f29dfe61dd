import subprocess

import pytest

from benches import bench_env


def fake_ngspice(monkeypatch, tmp_path, output, code=0):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    def run(command, cwd, stdout, stderr):
        stdout.write(output)
        return subprocess.CompletedProcess(command, code)
    monkeypatch.setattr(bench_env.subprocess, "run", run)


def test_a_figure_named_error_is_not_an_error(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "OSDI(debug) error table\nsettling_error = 1e-05\n")
    assert "settling_error" in bench_env.run_ngspice(tmp_path, "test")


@pytest.mark.parametrize("line", ["Error: incomplete or empty netlist", "ERROR in line 3",
                                  "Simulation interrupted due to error!"])
def test_an_error_line_stops_the_bench(monkeypatch, tmp_path, line):
    fake_ngspice(monkeypatch, tmp_path, f"gain = 75\n{line}\n")
    with pytest.raises(SystemExit):
        bench_env.run_ngspice(tmp_path, "test")


def test_a_nonzero_exit_stops_the_bench(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "gain = 75\n", code=1)
    with pytest.raises(SystemExit):
        bench_env.run_ngspice(tmp_path, "test")
