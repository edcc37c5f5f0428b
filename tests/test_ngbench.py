"""Shared bench helpers"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngbench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LOCK_PROBES = ["ref", "fb", "clk0", "ivdd", "vcp", "vcn", "perr"]


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert ngbench.crossings(time, value, 0.9) == pytest.approx([0.5])
    assert ngbench.crossings(time, value, 0.9, rising=False) == pytest.approx([2.5])
    assert ngbench.crossings(time, value, 0.45) == pytest.approx([0.25])


@pytest.mark.parametrize("time, value", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_crossings_refuse_bad_waveforms(time, value):
    with pytest.raises(ngbench.BenchError):
        ngbench.crossings(time, value, 0.9)


def test_mean_frequency():
    edges = 1.25e-9 * np.arange(100)
    assert ngbench.mean_frequency(edges, 10e-9, 100e-9) == pytest.approx(800e6)
    assert ngbench.mean_frequency(2 * edges, 10e-9, 200e-9) == pytest.approx(400e6)
    with pytest.raises(ngbench.BenchError):
        ngbench.mean_frequency(edges, 200e-9, 300e-9)


def test_level_pwl_edges():
    text = ngbench.level_pwl([(0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.8, edge=1e-10)
    assert text == "pwl(0 0 1.000000e-09 0 1.100000e-09 1.8 3.000000e-09 1.8 3.100000e-09 0)"


def test_log_values_takes_the_last_and_refuses_missing():
    log = "f_mhz = 800.5\nother = 1\n f_mhz =  -1.25e+03 at= 3e-09\nflag=0\n"
    values = ngbench.log_values(log, ["f_mhz", "flag"])
    assert values == {"f_mhz": -1250.0, "flag": 0.0}
    with pytest.raises(ngbench.BenchError):
        ngbench.log_values(log, ["absent"])
    with pytest.raises(ngbench.BenchError):
        ngbench.log_values("f_mhz = nan\n", ["f_mhz"])


def test_print_figures_refuses_non_finite(capsys):
    ngbench.print_figures({"a_ps": 1.5, "ok": 1})
    assert capsys.readouterr().out == "a_ps = 1.5\nok = 1\n"
    with pytest.raises(ngbench.BenchError):
        ngbench.print_figures({"a_ps": float("nan")})


def test_garbled_data_fails():
    with pytest.raises(ngbench.BenchError):
        ngbench.read_wrdata(os.path.join(CASES, "garbled.dat"), LOCK_PROBES)


def test_missing_data_fails(tmp_path):
    with pytest.raises(ngbench.BenchError):
        ngbench.read_wrdata(str(tmp_path / "none.dat"), LOCK_PROBES)


def test_wrong_column_count_fails():
    with pytest.raises(ngbench.BenchError):
        ngbench.read_wrdata(os.path.join(CASES, "lock_locked.dat"), ["ref", "fb"])


def test_run_ngspice_fails_on_an_error_and_on_a_missing_output(tmp_path):
    run = ngbench.Run(bench="test", header="", netlists=[], run_dir=str(tmp_path),
                      vdd=1.8, temp=27, corner="tt")
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = ngbench.run_ngspice(run, "good", good)
    assert ngbench.log_values(log, ["v(b)"])["v(b)"] == pytest.approx(0.5)
    with pytest.raises(ngbench.BenchError):
        ngbench.run_ngspice(run, "bad", good.replace("r2 b 0 1k", "x2 b 0 nothing"))
    with pytest.raises(ngbench.BenchError):
        ngbench.run_ngspice(run, "noout", good, outputs=["never.dat"])
