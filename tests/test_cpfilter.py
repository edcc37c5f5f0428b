"""Pump and filter bench measurements"""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cpfilter  # noqa: E402
import ngbench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_known_case_gives_its_answers():
    folder = os.path.join(CASES, "cpfilter_known")
    with open(os.path.join(folder, "cpfilter.log")) as handle:
        log = handle.read()
    with open(os.path.join(folder, "answers.json")) as handle:
        answers = json.load(handle)
    figures, at_zero = cpfilter.measure(folder, log, say=lambda text: None)
    for name, value in answers.items():
        print(f"{name}: {figures[name]:.6g} against {value}")
        assert figures[name] == pytest.approx(value, rel=1e-3), name
    # the vco at Vd = 0: 7.5 uA of Icp from 12 uA of IREP, apart from +0.4 V's 10 uA
    assert at_zero == pytest.approx({"icp_ua": 7.5, "irep_ua": 12.0}, rel=1e-6)


def test_garbled_data_fails():
    folder = os.path.join(CASES, "cpfilter_garbled")
    with open(os.path.join(folder, "cpfilter.log")) as handle:
        log = handle.read()
    with pytest.raises(ngbench.BenchError):
        cpfilter.measure(folder, log, say=lambda text: None)


def test_missing_operating_point_current_fails():
    log = "irep_a = 1.6e-05\nicp_a = 1.0e-05\n"
    with pytest.raises(ngbench.BenchError):
        cpfilter.op_currents(log)


def sweep_log(zero="irep0_a = 1.2e-05\nicp0_a = 7.5e-06\n"):
    """The deck's printed currents: +0.4 V at each scale, then the pair at Vd = 0."""
    lines = [f"irep_a = {16e-6 * k:.6e}\nicp_a = {10e-6 * k:.6e}\n"
             for k in [1.0] + cpfilter.SCALES]
    return "".join(lines) + zero


def test_op_currents_at_the_end_and_at_zero():
    irep, icp, (irep_zero, icp_zero) = cpfilter.op_currents(sweep_log())
    assert icp[0] == pytest.approx(10e-6) and irep[0] == pytest.approx(16e-6)
    assert icp[-1] == pytest.approx(40e-6)
    # the pair at Vd = 0 stays apart from the sweep and keeps its order
    assert (irep_zero, icp_zero) == pytest.approx((12e-6, 7.5e-6))
    swapped = cpfilter.op_currents(sweep_log("icp0_a = 7.5e-06\nirep0_a = 1.2e-05\n"))[2]
    assert swapped == pytest.approx((12e-6, 7.5e-6))


@pytest.mark.parametrize("zero", [
    "",                                                     # missing
    "irep0_a = 1.2e-05\n",                                   # half missing
    "irep0_a = 1.2e-05\nicp0_a = 7.5e-06\nicp0_a = 7.5e-06\n",  # twice
    "irep0_a = 1.2e-05\nicp0_a = nan7\n",                    # garbled
])
def test_op_currents_refuse_a_bad_pair_at_zero(zero):
    with pytest.raises(ngbench.BenchError):
        cpfilter.op_currents(sweep_log(zero))


def test_printed_figures_name_each_vd():
    import io
    stream = io.StringIO()
    cpfilter.print_measured({"imax_ratio": 2.25, "icp_ua": 10.0}, {"icp_ua": 7.5}, stream)
    lines = stream.getvalue().splitlines()
    assert lines[0].startswith("# ") and "+0.40 V" in lines[0]
    assert lines[1:3] == ["imax_ratio = 2.25", "icp_ua = 10"]
    assert lines[3].startswith("# ") and "Vd = 0" in lines[3]
    assert lines[4:] == ["icp_ua = 7.5"]


def test_cycle_means_of_a_square_wave():
    time = np.linspace(0.0, 40e-9, 4001)
    value = np.where((time % 10e-9) < 5e-9, 1.0, 3.0)
    means = cpfilter.cycle_means(time, value, 0.0, 10e-9, 4)
    assert means == pytest.approx([2.0] * 4, rel=1e-3)
    halves = cpfilter.cycle_means(time, value, 0.0, 5e-9, 2)
    assert halves == pytest.approx([1.0, 3.0], rel=1e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_cm_error_takes_the_worst_cycle(order):
    time = np.linspace(0.0, 40e-9, 4001)
    offsets = np.array([1e-3, 4e-3, 2e-3, 0.5e-3])[::order]
    cycle = np.minimum((time // 10e-9).astype(int), 3)
    ground = 0.9 + offsets[cycle]
    wave = {"time": time, "vcm": np.full_like(time, 0.9), "inp": ground, "inn": ground,
            "vcp": np.full_like(time, 0.9 - 1e-3), "vcn": np.full_like(time, 0.9 - 1e-3)}
    worst_ground, worst_output, mean_ground, mean_output = cpfilter.cm_error(wave, 0.0, 10e-9, 4)
    assert worst_ground == pytest.approx(4e-3 / 0.9, rel=1e-2)
    assert worst_output == pytest.approx(1e-3 / 0.9, rel=1e-3)
    assert mean_ground == pytest.approx(offsets.mean(), rel=1e-2)
    assert mean_output == pytest.approx(-1e-3, rel=1e-3)


def test_headroom_stops_at_the_first_failure():
    scales = [1, 2, 3, 4]
    currents = [10e-6, 20e-6, 30e-6, 40e-6]
    assert cpfilter.headroom(scales, currents, [0.001, 0.002, 0.006, 0.001]) == pytest.approx(2.0)
    assert cpfilter.headroom(scales, currents, [0.001, 0.006, 0.002, 0.001]) == pytest.approx(1.0)
    assert cpfilter.headroom(scales, currents, [0.001] * 4) == pytest.approx(4.0)
    assert cpfilter.headroom(scales, currents, [0.007, 0.001, 0.001, 0.001]) == 0.0


@pytest.mark.parametrize("scales, currents, errors", [
    ([1, 2], [10e-6], [0.001, 0.001]),
    ([2, 1], [20e-6, 10e-6], [0.001, 0.001]),
    ([1, 2], [10e-6, 20e-6], [0.001, float("nan")]),
    ([], [], []),
])
def test_headroom_refuses_bad_input(scales, currents, errors):
    with pytest.raises(ngbench.BenchError):
        cpfilter.headroom(scales, currents, errors)


def test_pulse_steps_of_a_staircase():
    time = np.linspace(0.0, 400e-9, 40001)
    vd = np.where(time > 100.5e-9, 2e-3, 0.0) + np.where(time > 200.5e-9, -0.5e-3, 0.0)
    marks = [("up", 1e-9, 100e-9), ("dn", 1e-9, 200e-9)]
    steps = cpfilter.pulse_steps(time, vd, marks, gap=100e-9, window=5e-9)
    assert [step for _, _, step in steps] == pytest.approx([2e-3, -0.5e-3], abs=1e-9)


def test_linear_slope_and_its_sign():
    widths = [1e-9, 2e-9]
    assert cpfilter.linear_slope(widths, [1.1e-3, 2.3e-3]) == pytest.approx(1.2e6)
    with pytest.raises(ngbench.BenchError):
        cpfilter.linear_slope(widths, [2.3e-3, 1.1e-3])
    with pytest.raises(ngbench.BenchError):
        cpfilter.linear_slope([1e-9, 3e-9], [1e-3, 3e-3])


def test_min_pulse_needs_every_longer_width_linear():
    slope = 1e6
    widths = [100e-12, 150e-12, 200e-12, 500e-12, 1e-9]
    gains = [0.95, 0.80, 0.95, 1.0, 1.0]
    steps = [slope * w * g for w, g in zip(widths, gains)]
    shortest, gain = cpfilter.min_pulse(widths, steps, slope)
    assert shortest == pytest.approx(200e-12)
    assert gain[150e-12] == pytest.approx(0.80)
    reordered = cpfilter.min_pulse(widths[::-1], steps[::-1], slope)[0]
    assert reordered == pytest.approx(200e-12)
    shortest = cpfilter.min_pulse(widths, [slope * w * 1.08 for w in widths], slope)[0]
    assert shortest == pytest.approx(100e-12)
    with pytest.raises(ngbench.BenchError):
        cpfilter.min_pulse(widths, [slope * w * 0.5 for w in widths], slope)


@pytest.mark.parametrize("order", [1, -1])
def test_symmetry_takes_the_worst_width_from_150_ps(order):
    widths = [100e-12, 150e-12, 500e-12][::order]
    up = [1e-3, 1e-3, 2e-3][::order]
    dn = [-0.5e-3, -1.01e-3, -1.96e-3][::order]
    assert cpfilter.symmetry(up, dn, widths) == pytest.approx(2.0)


def test_symmetry_refuses_a_falling_up_step():
    with pytest.raises(ngbench.BenchError):
        cpfilter.symmetry([-1e-3], [1e-3], [200e-12])
    with pytest.raises(ngbench.BenchError):
        cpfilter.symmetry([1e-3], [-1e-3], [100e-12])


def test_schedule_places_pulses_in_order():
    up, dn, marks, stop = cpfilter.schedule()
    assert len(marks) == 2 * len(cpfilter.WIDTHS_S)
    starts = [start for _, _, start in marks]
    assert starts == sorted(starts)
    assert starts[0] > cpfilter.BURST_AT_S + cpfilter.BURST_CYCLES * cpfilter.BURST_PERIOD_S
    assert stop == pytest.approx(starts[-1] + cpfilter.PULSE_GAP_S)
    assert len(up) == len(dn) == cpfilter.BURST_CYCLES + len(cpfilter.WIDTHS_S)
