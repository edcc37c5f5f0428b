"""Time-domain loop plant"""
import dataclasses
import math
import os
import sys

import numpy as np
import pytest
from scipy.integrate import quad, solve_ivp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop  # noqa: E402
from model.params import LoopParams  # noqa: E402
from model.plant import Controls, Plant, Signal  # noqa: E402

PERIOD = 10e-9
BAND = 2
RATIO = 8


def corner():
    with open(os.path.join(ROOT, "tests", "cases", "model_plant.json")) as handle:
        return LoopParams.from_json(handle.read())


class Bench:
    """Drives a plant one REF cycle a call, as the logic bench does."""

    def __init__(self, params, **options):
        self.plant = Plant(params, **options)
        self.cycle = 0
        self.shift = 0.0
        self.fb_edges = []
        self.ref_edges = []
        self.perr = []

    def cycles(self, count, controls, ref=True):
        for _ in range(count):
            self.cycle += 1
            end = self.cycle * PERIOD + self.shift
            edges = [end - PERIOD / 2] if ref else []
            step = self.plant.run(end, controls, edges)
            self.ref_edges += edges
            self.fb_edges += step.fb_edges
            self.perr += step.perr


def settled(params, band=BAND, ratio=RATIO, cycles=500):
    bench = Bench(params)
    bench.cycles(32, Controls(en=1, fast=1, loopen=0, pfden=0, band=band, ratio=ratio))
    bench.cycles(cycles, Controls(en=1, fast=0, loopen=1, pfden=1, band=band, ratio=ratio))
    return bench


LOCKED = Controls(en=1, fast=0, loopen=1, pfden=1, band=BAND, ratio=RATIO)


# ---------------------------------------------------------------- closed forms

def test_signal_integral_and_lowpass_match_numbers():
    print("checking the closed forms against quadrature and an ODE solver")
    x = Signal({(0, 0.0): 0.3, (1, 0.0): 2e7, (0, 8e7): -0.2, (1, 3e6): 1e6})
    for t in (1e-9, 2e-8, 3e-7):
        assert x.integral(t) == pytest.approx(quad(x, 0, t, epsabs=0, epsrel=1e-12)[0], rel=1e-9)
    tau, start = 1.3e-9, 0.05
    y = x.lowpass(tau, start)
    solution = solve_ivp(lambda t, v: [(x(t) - v[0]) / tau], (0, 4e-8), [start],
                         rtol=1e-11, atol=1e-14, dense_output=True)
    for t in (1e-10, 3e-9, 4e-8):
        assert y(t) == pytest.approx(solution.sol(t)[0], rel=1e-7, abs=1e-12)


def test_signal_lowpass_at_its_own_pole():
    tau = 2e-9
    y = Signal.exponential(1.0, 1 / tau).lowpass(tau, 0.0)
    # tau y' = exp(-t/tau) - y gives y = (t/tau) exp(-t/tau)
    assert y(3e-9) == pytest.approx(1.5 * math.exp(-1.5), rel=1e-4)


# ---------------------------------------------------------------- the loop

def test_small_phase_step_settles_as_the_model_predicts():
    params = corner()
    bench = settled(params)
    first = len(bench.plant.phase_errors)
    before = bench.plant.phase_errors[-1][1]
    step = 100e-12
    print(f"REF moves {step * 1e12:.0f} ps later, 60 cycles")
    bench.shift = step
    bench.cycles(60, LOCKED)
    errors = np.array(bench.plant.phase_errors[first:first + 50])
    times = errors[:, 0] - errors[0, 0]
    measured = errors[:, 1] - before
    predicted = loop.phase_step_response(params, BAND, RATIO, step, times)
    worst = np.max(np.abs(measured - predicted)) / step
    print(f"largest difference from H(s): {worst:.1%} of the step")
    assert measured[0] == pytest.approx(-step, rel=1e-3, abs=0)
    assert worst < 0.03
    # the same comparison against a model with twice the pump current fails
    doubled = loop.phase_step_response(dataclasses.replace(params, icp_a=2 * params.icp_a),
                                       BAND, RATIO, step, times)
    assert np.max(np.abs(measured - doubled)) / step > 0.1


@pytest.mark.parametrize("start, band, direction", [(1, 3, -1), (3, 1, +1)])
def test_frequency_step_acquires_with_cycle_slips(start, band, direction):
    params = corner()
    bench = settled(params, band=start)
    fb_before, ref_before = len(bench.fb_edges), len(bench.ref_edges)
    vd_before = bench.plant.vd
    print(f"band {start} to {band}: {bench.plant.frequency / 1e6:.0f} MHz to "
          f"{params.band_hz[band] / 1e6:.0f} MHz at Vd = 0")
    bench.cycles(600, dataclasses.replace(LOCKED, band=band))
    slips = (len(bench.fb_edges) - fb_before) - (len(bench.ref_edges) - ref_before)
    expected_vd = (RATIO * params.fref_hz - params.band_hz[band]) / params.kvco_hz_per_v[band]
    print(f"FB minus REF edges {slips}, Vd {vd_before:+.4f} to {bench.plant.vd:+.4f} V")
    assert slips * direction <= -1
    assert (bench.plant.vd - vd_before) * direction > 0
    assert bench.plant.vd == pytest.approx(expected_vd, abs=1e-3)
    assert bench.plant.frequency == pytest.approx(RATIO * params.fref_hz, rel=1e-5)
    assert abs(bench.plant.phase_errors[-1][1]) < 5e-12
    assert any(level == 1 for _, level in bench.perr)
    assert bench.plant.perr == 0


def test_vd_stops_at_the_limit():
    params = corner()
    bench = settled(params)
    print("band 7 at /6: beyond the control's reach")
    lowest = 0.0
    for _ in range(600):
        bench.cycles(1, dataclasses.replace(LOCKED, band=7, ratio=6))
        assert abs(bench.plant.vd) <= params.vd_limit_v + 1e-12
        lowest = min(lowest, bench.plant.vd)
    print(f"lowest Vd {lowest:+.6f} V")
    assert lowest == pytest.approx(-params.vd_limit_v, abs=1e-9)
    assert bench.plant.frequency > 6 * params.fref_hz * 1.1


def exact_ring(params, frequency=800e6):
    bands = list(params.band_hz)
    bands[BAND] = frequency
    return dataclasses.replace(params, band_hz=bands, bias_settle_s=1e-9)


@pytest.mark.parametrize("lead, up, expected", [
    (0.25e-9, True, 0), (0.35e-9, True, 1), (0.25e-9, False, 0), (0.35e-9, False, 1)])
def test_perr_on_a_long_pulse(lead, up, expected):
    params = exact_ring(corner())
    plant = Plant(params)
    held = Controls(en=1, fast=1, loopen=0, pfden=0, band=BAND, ratio=RATIO)
    fb = plant.run(100e-9, held, []).fb_edges
    last = fb[-1]
    # the loop is open, so the same error repeats every cycle
    detect = dataclasses.replace(held, pfden=1)
    edges = [last + k * PERIOD + (-lead if up else lead) for k in range(1, 6)]
    step = plant.run(last + 6 * PERIOD - 1e-9, detect, edges)
    width = lead + params.reset_pulse_s
    print(f"{'UP' if up else 'DN'} pulse {width * 1e12:.0f} ps, window "
          f"{params.perr_window_s * 1e12:.0f} ps: PERR {plant.perr}")
    assert plant.perr == expected
    assert [level for _, level in step.perr] == ([1] if expected else [])
    assert plant.vd == 0.0
    errors = [error for _, error in plant.phase_errors]
    assert errors == pytest.approx([lead if up else -lead] * 5, abs=1e-15)


@pytest.mark.parametrize("lead", [1.0e-9, -1.0e-9, 0.3e-9, -2.5e-9])
def test_one_pulse_delivers_icp_times_the_error(lead):
    params = exact_ring(corner())
    plant = Plant(params)
    held = Controls(en=1, fast=1, loopen=1, pfden=0, band=BAND, ratio=RATIO)
    last = plant.run(100e-9, held, []).fb_edges[-1]
    # one REF edge, `lead` ahead of the next FB edge, with the loop closed
    ref = last + PERIOD - lead
    fb = plant.run(last + PERIOD + 4e-9, dataclasses.replace(held, pfden=1), [ref]).fb_edges[0]
    plant.run(last + PERIOD + 500e-9, held, [])
    charge = plant.vd * (params.c1_f + params.c2_f) / 2
    print(f"REF {lead * 1e12:+.0f} ps ahead: charge {charge * 1e15:+.4f} fC, "
          f"Icp x lead {params.icp_a * (fb - ref) * 1e15:+.4f} fC")
    assert abs(fb - ref - lead) < 0.1 * abs(lead)
    assert charge == pytest.approx(params.icp_a * (fb - ref), rel=1e-6, abs=0)


def test_loopen_low_holds_vd_at_zero():
    params = corner()
    plant = Plant(params)
    controls = Controls(en=1, fast=1, loopen=0, pfden=1, band=5, ratio=RATIO)
    for cycle in range(1, 101):
        plant.run(cycle * PERIOD, controls, [cycle * PERIOD - 5e-9])
        assert plant.vd == 0.0
    assert plant.frequency == pytest.approx(params.band_hz[5], rel=1e-6)


def test_bias_settles_with_fast_and_slowly_without():
    params = corner()
    for fast, low, high in ((1, 0.989, 0.991), (0, 0.0, 0.5)):
        plant = Plant(params)
        plant.run(params.bias_settle_s, Controls(en=1, fast=fast, band=0), [])
        ratio = plant.frequency / params.band_hz[0]
        print(f"FAST = {fast}: {ratio:.4f} of the band at the bias settling time")
        assert low < ratio < high


def test_en_low_discharges_the_ring_line():
    params = corner()
    plant = Plant(params)
    plant.run(1e-6, Controls(en=1, fast=1, band=0), [])
    plant.run(1e-6 + PERIOD, Controls(en=0, fast=0, band=0), [])
    assert plant.frequency == 0.0
    plant.run(1e-6 + PERIOD + 1e-15, Controls(en=1, fast=0, band=0), [])
    time_constant = params.bias_settle_s / math.log(100)
    assert plant.frequency / params.band_hz[0] == pytest.approx(
        math.exp(-PERIOD / time_constant), rel=1e-4)


def test_ratio_sets_the_fb_period():
    params = corner()
    for ratio in (6, 7, 8):
        plant = Plant(params)
        edges = plant.run(1e-6, Controls(en=1, fast=1, band=BAND, ratio=ratio), []).fb_edges
        period = np.mean(np.diff(edges[-20:]))
        assert period == pytest.approx(ratio / params.band_hz[BAND], rel=1e-9, abs=0)


def test_dead_divider_gives_no_fb():
    bench = Bench(corner(), fb_dead=True)
    bench.cycles(40, Controls(en=1, fast=1, band=BAND))
    bench.cycles(20, LOCKED)
    assert bench.fb_edges == []
    assert bench.plant.phase_errors == []
    assert bench.plant.frequency > 0


def test_kick_moves_fb_edges_later():
    params = corner()
    held = Controls(en=1, fast=1, band=BAND)
    plain, kicked = Plant(params), Plant(params)
    plain.run(500e-9, held, [])
    kicked.run(500e-9, held, [])
    kicked.kick(505e-9, 100e-12)
    after_plain = plain.run(600e-9, held, []).fb_edges
    after_kicked = kicked.run(600e-9, held, []).fb_edges
    assert np.array(after_kicked[1:5]) - np.array(after_plain[1:5]) == pytest.approx(
        [100e-12] * 4, abs=1e-15)


@pytest.mark.parametrize("call", [
    lambda plant: plant.run(5e-9, Controls(), [6e-9]),
    lambda plant: plant.run(20e-9, Controls(), [8e-9, 7e-9]),
    lambda plant: plant.run(20e-9, Controls(), [0.0]),
    lambda plant: plant.run(-1e-9, Controls(), []),
    lambda plant: plant.run(5e-9, {"en": 1}, []),
    lambda plant: plant.kick(-1e-9, 1e-12),
    lambda plant: Controls(ratio=5),
    lambda plant: Controls(band=8),
    lambda plant: Controls(en=2),
])
def test_garbled_calls_are_refused(call):
    plant = Plant(corner())
    with pytest.raises((ValueError, TypeError)):
        call(plant)
