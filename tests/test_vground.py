"""Virtual-ground common-mode bench measurements"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import ngbench  # noqa: E402
import pfdcp_cases  # noqa: E402
import vground  # noqa: E402

VDD = pfdcp_cases.VDD
VCM = pfdcp_cases.VCM


def synthetic_run(level, rate, gain, offsets=None, zero_charge=2e-6):
    """A run of the plan: the common mode at level + rate * t from VCM, and each cycle's
    differential charge gain * (FB - REF) + zero_charge, moved from C1 to C2 through R3."""
    plan = np.array(vground.plan() if offsets is None else offsets)
    refs = vground.FIRST_REF_S + np.arange(plan.size) / vground.REF_HZ
    fbs = refs + plan
    stop = refs[-1] + 9e-9
    marks = np.concatenate([refs, fbs, refs + 5e-9, fbs + 5e-9])
    edge = pfdcp_cases.EDGE
    time = np.unique(np.concatenate((np.linspace(0.0, stop, 40 * plan.size + 1),
                                     marks - edge / 2, marks + edge / 2,
                                     np.maximum(refs, fbs) + 0.3e-9)))
    v1, v2 = pfdcp_cases.filter_charges(time, refs, fbs, gain * plan + zero_charge)
    vcp = VCM + v1 / 2
    vcn = VCM - v1 / 2
    ground = VCM + level + rate * time
    wave = {"time": time, "ref": pfdcp_cases.edge_wave(time, refs),
            "fb": pfdcp_cases.edge_wave(time, fbs), "vcp": vcp, "vcn": vcn,
            "inp": ground, "inn": ground, "midp": vcn + v2 / 2, "midn": vcp - v2 / 2,
            "vcm": np.full_like(time, VCM)}
    return wave, refs


def drift_answer(refs, level, rate):
    """The mean level over the drift cycles, for a common mode of level + rate * t."""
    first = vground.SETTLE_CYCLES
    centres = (refs[first:first + vground.DRIFT_CYCLES]
               + refs[first + 1:first + vground.DRIFT_CYCLES + 1]) / 2
    return level + rate * np.mean(centres)


@pytest.mark.parametrize("level, rate, gain", [(-0.12, -9e3, 3.3e7), (0.02, 2.4e4, 4.5e7)])
def test_known_run_gives_its_level_rate_and_gain(level, rate, gain):
    wave, refs = synthetic_run(level, rate, gain)
    result = vground.measure(wave, VDD)
    print(f"level {result['level']:.6f} V, rate {result['rate']:.4g} V/s, gain {result['gain']:.4g}")
    assert result["level"] == pytest.approx(drift_answer(refs, level, rate), abs=1e-6)
    assert result["rate"] == pytest.approx(rate, rel=1e-3)
    assert result["gain"] == pytest.approx(gain, rel=2e-3)


def test_fb_off_the_plan_is_refused():
    offsets = vground.plan()
    offsets[-1] = 80e-12
    wave, _ = synthetic_run(0.0, -5e3, 3e7, offsets=offsets)
    with pytest.raises(ngbench.BenchError):
        vground.measure(wave, VDD)


def test_a_short_run_is_refused():
    wave, _ = synthetic_run(0.0, -5e3, 3e7)
    keep = wave["time"] < vground.FIRST_REF_S + 30e-9
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(ngbench.BenchError):
        vground.measure(short, VDD)


def test_garbled_data_fails(tmp_path):
    wave, _ = synthetic_run(0.0, -5e3, 3e7)
    columns = [item for name in vground.NAMES for item in (wave["time"], wave[name])]
    lines = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path = tmp_path / "level_p0mv.dat"
    path.write_text("\n".join(lines[:200]) + "\n" + lines[200][:40] + "\n")
    with pytest.raises(ngbench.BenchError):
        ngbench.read_wrdata(str(path), vground.NAMES)


def result(level, rate, gain=3e7):
    return {"level": level, "rate": rate, "gain": gain}


def test_search_steps_with_the_drift_and_stops_where_it_turns():
    assert vground.next_level([]) == 0.0
    down = [(0.0, result(-0.004, -9e3))]
    assert vground.next_level(down) == pytest.approx(-vground.LEVEL_STEP_V)
    down.append((-0.05, result(-0.05, -2e3)))
    assert vground.next_level(down) == pytest.approx(-2 * vground.LEVEL_STEP_V)
    down.append((-0.10, result(-0.10, +1e3)))
    assert vground.next_level(down) is None
    up = [(0.0, result(0.003, +4e3))]
    assert vground.next_level(up) == pytest.approx(vground.LEVEL_STEP_V)


def test_search_stops_at_its_bound():
    low = vground.LEVEL_RANGE_V[0]
    tried = [(0.0, result(0.0, -9e3)), (low, result(low, -3e3))]
    assert vground.next_level(tried) is None
    level, ratio, found = vground.rest_point(tried)
    assert (level, found) == (low, False)
    assert ratio == pytest.approx(1.0)


def test_rest_point_interpolates_level_and_gain():
    tried = [(0.0, result(-0.006, -9e3, 4.5e7)), (-0.05, result(-0.031, +2.1e4, 4.2e7))]
    level, ratio, found = vground.rest_point(tried)
    share = 9e3 / 3.0e4
    assert found
    assert level == pytest.approx(-0.006 + share * (-0.025))
    assert ratio == pytest.approx((4.5e7 - share * 0.3e7) / 4.5e7)
    # the same two levels with the drifts the other way round rest nearer the second
    tried = [(0.0, result(-0.006, -2.1e4, 4.5e7)), (-0.05, result(-0.031, +9e3, 4.2e7))]
    assert vground.rest_point(tried)[0] == pytest.approx(-0.006 + 0.7 * (-0.025))


def test_rest_point_refuses_a_gain_that_is_not_positive_at_vcm():
    tried = [(0.0, result(0.0, -9e3, -1e7)), (-0.05, result(-0.05, 9e3))]
    with pytest.raises(ngbench.BenchError):
        vground.rest_point(tried)
    with pytest.raises(ngbench.BenchError):
        vground.rest_point([])
