"""Lock bench measurements"""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngbench  # noqa: E402
import loop  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_phase_error_sign_and_pairing():
    ref = np.array([10.0, 20.0, 30.0])
    fb = np.array([9.0, 20.2, 29.9])
    times, errors = loop.phase_errors(ref, fb, start=15.0)
    assert times == pytest.approx([20.0, 30.0])
    assert errors == pytest.approx([0.2, -0.1])


def test_phase_error_needs_edges():
    with pytest.raises(ngbench.BenchError):
        loop.phase_errors([1.0, 2.0], [], start=0.0)
    with pytest.raises(ngbench.BenchError):
        loop.phase_errors([1.0, 2.0], [1.0], start=5.0)


@pytest.mark.parametrize("errors, expected", [
    ([-1.0, -0.5, 0.05, 0.2, 0.05, 0.0], 4.0),
    ([1.0, 0.5, -0.05, -0.2, 0.05, 0.0], 4.0),
    ([0.05, -0.05, 0.0], 0.0),
    ([0.05, 0.0, 0.5], None),
])
def test_settling_time(errors, expected):
    times = np.arange(len(errors), dtype=float)
    result = loop.settling_time(times, errors, 0.1, start=0.0)
    assert result == (None if expected is None else pytest.approx(expected))


def test_timing_error_pp_removes_slope_only():
    edges = 1.25e-9 * np.arange(80) + 3e-9
    assert loop.timing_error_pp(edges) == pytest.approx(0.0, abs=1e-18)
    bumped = edges.copy()
    bumped[40] += 4e-12
    bumped[10] -= 2e-12
    assert loop.timing_error_pp(bumped) == pytest.approx(6e-12, rel=0.05)
    bumped[10], bumped[40] = bumped[40] - edges[40] + edges[10], bumped[10] - edges[10] + edges[40]
    assert loop.timing_error_pp(bumped) == pytest.approx(6e-12, rel=0.05)
    with pytest.raises(ngbench.BenchError):
        loop.timing_error_pp(edges[:2])


def test_average_power_sign_and_scale():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3, -1e-3])
    assert loop.average_power(time, current, 1.8, 1e-9, 3e-9) == pytest.approx(1.8 * 2.5e-3)
    assert loop.average_power(time, current, 1.8, 2e-9, 3e-9) == pytest.approx(1.8 * 3e-3)
    with pytest.raises(ngbench.BenchError):
        loop.average_power(time, current, 1.8, 3e-9, 5e-9)


@pytest.mark.parametrize("name", ["lock_locked", "lock_offset"])
def test_figures_on_known_runs(name):
    wave = ngbench.read_wrdata(os.path.join(CASES, f"{name}.dat"), list(loop.PROBES))
    with open(os.path.join(CASES, f"{name}.json")) as handle:
        answer = json.load(handle)
    print(f"measuring {name}")
    result = loop.lock_figures(wave, answer["enable_s"], 1.8)
    assert result["locked"] == answer["locked"]
    assert result["perr_at_step"] == answer["perr_at_step"]
    assert result["perr_in_lock"] == answer["perr_in_lock"]
    assert result["freq_mhz"] == pytest.approx(answer["freq_mhz"], rel=1e-4)
    assert result["power_mw"] == pytest.approx(answer["power_mw"], rel=0.01)
    assert result["dj_pp_ps"] == pytest.approx(answer["dj_pp_ps"], rel=0.1)
    assert result["settling_residue_ps"] == pytest.approx(answer["settling_residue_ps"], abs=0.5)
    assert result["first_err_ps"] == pytest.approx(answer["first_err_ps"], abs=0.5)
    if answer["settle_ns"] is None:
        assert np.isnan(result["settle_ns"])
    else:
        assert result["settle_ns"] == pytest.approx(answer["settle_ns"], abs=0.01)
