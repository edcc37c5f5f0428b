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


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	onoise_spectrum	voltage-density
	2	onoise.m.x1.m1	voltage-density
Values:
 0	1.000e+04
	2.0e-08
	1.5e-08
 1	1.000e+05
	1.0e-08
	0.5e-08
"""


def test_read_raw_gives_every_vector(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = ngbench.read_raw(str(path))
    assert sorted(vectors) == ["frequency", "onoise.m.x1.m1", "onoise_spectrum"]
    assert vectors["frequency"] == pytest.approx([1e4, 1e5])
    assert vectors["onoise.m.x1.m1"] == pytest.approx([1.5e-8, 0.5e-8], abs=0)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("1.0e-08", "nonsense"),
    lambda text: text.replace("Values:", "Valeurs:"),
    lambda text: text.replace("No. Variables: 3\n", ""),
])
def test_read_raw_refuses_a_garbled_file(tmp_path, garble):
    path = tmp_path / "noise.raw"
    path.write_text(garble(RAW))
    with pytest.raises(ngbench.BenchError):
        ngbench.read_raw(str(path))
    with pytest.raises(ngbench.BenchError):
        ngbench.read_raw(str(tmp_path / "none.raw"))


def test_window_mean_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert ngbench.window_mean(time, time, 0.5, 2.5) == pytest.approx(1.5)
    step = np.array([0.0, 0.0, 2.0, 2.0])
    assert ngbench.window_mean(time, step, 0.0, 3.0) == pytest.approx(1.0)
    with pytest.raises(ngbench.BenchError):
        ngbench.window_mean(time, time, 2.0, 4.0)
    with pytest.raises(ngbench.BenchError):
        ngbench.window_mean(time, time, 2.0, 1.0)


def test_pulse_points_cross_half_height_width_apart():
    for width in (50e-12, 100e-12, 300e-12):
        points = ngbench.pulse_points(1e-9, width, 1.8, edge=100e-12)
        time = np.array([0.0] + [t for t, _ in points] + [2e-9])
        value = np.array([0.0] + [v for _, v in points] + [0.0])
        rise = ngbench.crossings(time, value, 0.9)
        fall = ngbench.crossings(time, value, 0.9, rising=False)
        assert fall[0] - rise[0] == pytest.approx(width, rel=1e-6)
    with pytest.raises(ngbench.BenchError):
        ngbench.pulse_points(1e-9, 0.0, 1.8)


def test_pwl_text_and_its_complement():
    points = [(1e-9, 0.0), (1.1e-9, 1.8)]
    assert ngbench.pwl_text(points, 1.8) == "pwl(0 0 1.000000e-09 0 1.100000e-09 1.8)"
    assert ngbench.pwl_text(points, 1.8, invert=True) == "pwl(0 1.8 1.000000e-09 1.8 1.100000e-09 0)"
    with pytest.raises(ngbench.BenchError):
        ngbench.pwl_text([(1e-9, 0.0), (1e-9, 1.8)], 1.8)
