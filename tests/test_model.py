"""Phase-domain loop model"""
import dataclasses
import math
import os
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop  # noqa: E402
from model.params import LoopParams, ParamError  # noqa: E402


def known(**changes):
    """A filter and loop with round values."""
    values = dict(corner="test", band_hz=[500e6 + 50e6 * k for k in range(8)],
                  kvco_hz_per_v=[500e6] * 8, icp_a=10e-6, r3_ohm=10e3, c1_f=1e-12, c2_f=10e-12,
                  loop_delay_s=0.5e-9, vco_pole_hz=200e6, reset_pulse_s=200e-12,
                  perr_window_s=0.5e-9, vd_limit_v=0.5)
    values.update(changes)
    return LoopParams(**values)


def test_impedance_of_a_known_filter():
    p = known()
    b, tau2 = loop.filter_constants(p)
    assert b == pytest.approx(11.0)
    assert tau2 == pytest.approx(100e-9, abs=0)
    for f in (1e4, 1e6, 3e7, 1e9):
        s = 2j * math.pi * f
        branch = p.r3_ohm + 1 / (s * p.c2_f)
        direct = 1 / (s * p.c1_f + 1 / branch)
        assert loop.impedance(p, s) == pytest.approx(direct, rel=1e-9)


def test_loop_gain_of_known_values():
    p = known()
    # 2 * 10 uA * 500 MHz/V * 10 kohm / 8
    assert loop.loop_gain(p, 3, 8) == pytest.approx(1.25e7)
    assert loop.loop_gain(p, 3, 6) == pytest.approx(1.25e7 * 8 / 6)


def test_closed_loop_matches_g_over_one_plus_g():
    p = known(vco_pole_hz=1e15)
    h = loop.closed_loop(p, 3, 8)
    worst = 0.0
    for f in np.logspace(4, 9, 60):
        s = 2j * math.pi * f
        g = loop.open_loop(p, 3, 8, np.array([s]))[0]
        eq7 = complex(h(s))
        worst = max(worst, abs(eq7 - g / (1 + g)) / abs(g / (1 + g)))
    print(f"largest departure of eq. (7) from G/(1+G): {worst:.2e}")
    assert worst < 0.01


def second_order(k, tau2):
    """-3 dB bandwidth and phase margin of K (1 + s tau2) / (s^2 tau2), worked without the model."""
    wn = math.sqrt(k / tau2)
    zeta = k / (2 * wn)
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    wc = brentq(lambda w: k * math.hypot(1, w * tau2) - w ** 2 * tau2, 1, 1e12)
    return w3 / (2 * math.pi) / 1e6, math.degrees(math.atan(wc * tau2))


def test_bandwidth_and_margin_of_a_second_order_loop():
    # C1 tiny, the V-to-I pole and the REF rate far away: a second-order type-2 loop
    p = known(c1_f=1e-16, vco_pole_hz=1e15, fref_hz=1e14, loop_delay_s=1e-18)
    for ratio in (6, 8):
        bandwidth, margin = second_order(loop.loop_gain(p, 3, ratio), p.r3_ohm * p.c2_f)
        result = loop.figures(p, 3, ratio)
        print(f"/{ratio}: bw {result['bw_mhz']:.4f} MHz against {bandwidth:.4f}, "
              f"PM {result['pm_deg']:.3f} against {margin:.3f} deg")
        assert result["bw_mhz"] == pytest.approx(bandwidth, rel=1e-3)
        assert result["pm_deg"] == pytest.approx(margin, abs=0.05)


def test_delay_costs_its_phase_at_crossover():
    p = known(fref_hz=1e14)
    base = loop.figures(p, 3, 8)
    later = loop.figures(dataclasses.replace(p, loop_delay_s=p.loop_delay_s + 2e-9), 3, 8)
    lost = 360 * base["fc_mhz"] * 1e6 * 2e-9
    assert base["pm_deg"] - later["pm_deg"] == pytest.approx(lost, rel=0.02)
    assert later["delay_ns"] - base["delay_ns"] == pytest.approx(2.0, rel=1e-3)


def test_sampling_delay_is_small_against_half_a_cycle():
    p = known(loop_delay_s=1e-18, vco_pole_hz=1e15)
    delay = loop.loop_delay(p, 3, 8)
    print(f"sampling delay {delay * 1e9:.3f} ns")
    assert 0.1e-9 < delay < 1.5e-9


@pytest.mark.parametrize("first, second", [(6, 8), (8, 6)])
def test_bandwidth_falls_with_the_ratio(first, second):
    p = known()
    a, b = loop.figures(p, 3, first), loop.figures(p, 3, second)
    assert (a["bw_mhz"] > b["bw_mhz"]) == (first < second)


def test_twice_the_pump_current_moves_the_bandwidth():
    p = known()
    base = loop.figures(p, 3, 8)["bw_mhz"]
    doubled = loop.figures(dataclasses.replace(p, icp_a=2 * p.icp_a), 3, 8)["bw_mhz"]
    assert 1.5 < doubled / base < 2.2


def test_step_response_sign_and_end():
    p = known()
    times = np.arange(0, 2000) * 1e-8
    error = loop.phase_step_response(p, 3, 8, 1e-9, times)
    assert error[0] == pytest.approx(-1e-9, rel=0.05, abs=0)
    assert abs(error[-1]) < 1e-12
    assert loop.phase_step_response(p, 3, 8, -1e-9, times[:5])[0] > 0
    with pytest.raises(ValueError):
        loop.phase_step_response(p, 3, 8, 1e-9, [-1e-8, 0.0])


@pytest.mark.parametrize("band, ratio", [(8, 8), (-1, 8), (3, 5), (3, 9)])
def test_figures_refuse_a_band_or_ratio_out_of_range(band, ratio):
    with pytest.raises(ValueError):
        loop.figures(known(), band, ratio)


@pytest.mark.parametrize("text", [
    '{"corner": "tt"',
    '{"corner": "tt", "colour": 1}',
    '{"corner": "tt", "band_hz": [1, 2]}',
])
def test_garbled_parameters_are_refused(text):
    with pytest.raises(ParamError):
        LoopParams.from_json(text)


def test_parameters_out_of_range_are_refused():
    with pytest.raises(ParamError):
        known(icp_a=-1e-6)
    with pytest.raises(ParamError):
        known(band_hz=[500e6] * 8)
    with pytest.raises(ParamError):
        known(kvco_hz_per_v=[2e9] * 8)
    text = known().to_json()
    assert LoopParams.from_json(text) == known()


# ---------------------------------------------------------------- the model bench's measurements

sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop as bench  # noqa: E402
from ngbench import BenchError  # noqa: E402


def ring_wave(f_plus, f_minus, f_zero, tau, irep=16e-6, step=2e-12):
    """S1P and S1N of a ring whose frequency steps as the gain run's Vd does."""
    time = np.arange(0, bench.RING_BACK[1] + step, step)
    frequency = np.full(time.shape, f_plus)
    for at, old, new in ((bench.RING_MINUS_AT, f_plus, f_minus),
                         (bench.RING_BACK_AT, f_minus, f_zero)):
        after = time >= at
        frequency[after] = old + (new - old) * (1 - np.exp(-(time[after] - at) / tau))
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)))
    swing = 0.9 * np.sin(2 * np.pi * (phase + 0.3))
    return {"time": time, "s1p": 0.9 + swing, "s1n": 0.9 - swing,
            "irep": np.full(time.shape, irep)}


@pytest.mark.parametrize("f_plus, f_minus", [(860e6, 740e6), (740e6, 860e6)])
def test_ring_gain_of_a_known_ring(f_plus, f_minus):
    wave = ring_wave(f_plus, f_minus, 800e6, 1.5e-9)
    result = bench.ring_gain(wave)
    print(f"Kvco {result['kvco'] / 1e6:.2f} MHz/V, response {result['step_tau'] * 1e9:.3f} ns")
    assert result["f_zero"] == pytest.approx(800e6, rel=1e-4)
    assert result["kvco"] == pytest.approx((f_plus - f_minus) / (2 * bench.RING_PROBE_V), rel=2e-3)
    assert result["step_tau"] == pytest.approx(1.5e-9, rel=0.05, abs=0)
    assert result["irep"] == pytest.approx(16e-6)


def test_ring_gain_refuses_a_stopped_ring():
    wave = ring_wave(860e6, 740e6, 800e6, 1e-9)
    stopped = dict(wave, s1p=np.full(wave["time"].shape, 1.2), s1n=np.full(wave["time"].shape, 0.6))
    with pytest.raises(BenchError):
        bench.ring_gain(stopped)


def test_window_mean_and_its_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert bench.window_mean(time, value, 1.0, 2.0) == pytest.approx(2.0)
    assert bench.window_mean(time, value, 0.0, 3.0) == pytest.approx(4.0 / 3)
    with pytest.raises(BenchError):
        bench.window_mean(time, value, 2.0, 4.0)


def test_filter_fit_of_known_values():
    f = bench.FILTER_FREQUENCIES_HZ
    s = 2j * np.pi * f
    admittance = s * 1.05e-12 + 1 / (12.6e3 + 1 / (s * 15.8e-12))
    r3, c1, c2, worst = bench.fit_filter(f, admittance)
    assert (r3, c1, c2) == pytest.approx((12.6e3, 1.05e-12, 15.8e-12), rel=1e-5, abs=0)
    assert worst < 1e-6


@pytest.mark.parametrize("admittance", [
    lambda s: np.full(s.shape, 1 / 12.6e3, dtype=complex),
    lambda s: np.where(np.abs(s) > 1e8, np.nan, s * 1e-12),
    lambda s: (s * 1.05e-12 + 1 / (12.6e3 + 1 / (s * 15.8e-12)))[:-1],
])
def test_filter_fit_refuses_what_is_not_the_network(admittance):
    f = bench.FILTER_FREQUENCIES_HZ
    with pytest.raises(BenchError):
        bench.fit_filter(f, admittance(2j * np.pi * f))


def test_perr_window_in_any_order():
    widths = np.array([0.40, 0.45, 0.50, 0.55, 0.60]) * 1e-9
    flags = np.array([0, 0, 0, 1, 1])
    assert bench.perr_window(widths, flags) == pytest.approx(0.525e-9, abs=1e-15)
    order = np.array([3, 0, 4, 2, 1])
    assert bench.perr_window(widths[order], flags[order]) == pytest.approx(0.525e-9, abs=1e-15)
    for bad in ([0, 1, 0, 1, 1], [0, 0, 0, 0, 0], [1, 1, 1, 1, 1]):
        with pytest.raises(BenchError):
            bench.perr_window(widths, np.array(bad))


def pfd_wave(reset, delay, window, step=2e-12, icp=10e-6, expand=0.0):
    """REF, FB, UP, DN, PERR and the pump's current each side of an ideal PFD and pump for the
    pfd run's schedule. With `expand`, each pulse also delivers expand * Icp * (its width's
    excess over the reset pulse), cut off 200 ps past the reset pulse: a gain near lock of
    (1 + expand) Icp."""
    ref, fb, cases, stop = bench.pfd_schedule()
    time = np.arange(0, stop, step)
    up = np.zeros(time.shape)
    down = np.zeros(time.shape)
    ref_wave = np.zeros(time.shape)
    fb_wave = np.zeros(time.shape)
    perr = np.zeros(time.shape)
    pump = np.zeros(time.shape)
    level = 0.0
    for r, f in zip(ref, fb):
        ref_wave[(time >= r) & (time < r + 2e-9)] = 1.8
        fb_wave[(time >= f) & (time < f + 2e-9)] = 1.8
        end = max(r, f) + delay + reset
        up[(time >= r + delay) & (time < end)] = 1.8
        down[(time >= f + delay) & (time < end)] = 1.8
        pump += icp * (((time >= r + delay) & (time < end)).astype(float)
                       - ((time >= f + delay) & (time < end)).astype(float))
        extra = expand * np.clip(f - r, -200e-12, 200e-12) * icp
        after = (time >= end) & (time < end + 100e-12)
        pump[after] += extra / 100e-12
        longest = end - (min(r, f) + delay)
        level = 1.8 if longest > window else 0.0
        perr[time >= end + 100e-12] = level
    # REF crosses half its swing half a time step after each edge
    return {"time": time, "ref": ref_wave, "fb": fb_wave, "up": up, "dn": down, "perr": perr,
            "pump": pump}, cases


def test_pfd_figures_of_an_ideal_detector():
    wave, cases = pfd_wave(reset=180e-12, delay=300e-12, window=0.5e-9)
    result = bench.pfd_figures(wave, cases, 1.8)
    print({name: value * 1e12 for name, value in result.items()})
    assert result["reset_pulse_s"] == pytest.approx(180e-12, abs=3e-12)
    assert result["pfd_delay_s"] == pytest.approx(300e-12, abs=3e-12)
    # the threshold lies half-way between the swept widths on either side of the window
    widths = bench.PFD_OFFSETS_S + 180e-12
    expected = (widths[widths <= 0.5e-9].max() + widths[widths > 0.5e-9].min()) / 2
    assert result["perr_window_up_s"] == pytest.approx(expected, abs=3e-12)
    assert result["perr_window_down_s"] == pytest.approx(expected, abs=3e-12)
    # a linear pump: its gain near lock is its current
    assert result["icp_lock_a"] == pytest.approx(10e-6, rel=0.01)
    assert result["gain_residual_s"] < 1e-12


def test_near_lock_gain_of_a_pump_that_gains_near_lock():
    wave, cases = pfd_wave(reset=180e-12, delay=300e-12, window=0.5e-9, expand=0.5)
    result = bench.pfd_figures(wave, cases, 1.8)
    assert result["icp_lock_a"] == pytest.approx(15e-6, rel=0.01)


def test_near_lock_gain_refuses_a_missing_edge_and_a_falling_charge():
    wave, cases = pfd_wave(reset=180e-12, delay=300e-12, window=0.5e-9)
    _, last, _ = cases[-1]
    falling = dict(wave, pump=-wave["pump"])
    with pytest.raises(BenchError):
        bench.near_lock_gain(falling, cases, 1.8)
    missing = dict(wave, fb=np.where(wave["time"] > last - 1e-9, 0.0, wave["fb"]))
    with pytest.raises(BenchError):
        bench.near_lock_gain(missing, cases, 1.8)


def test_pfd_figures_refuse_a_missing_pulse():
    wave, cases = pfd_wave(reset=180e-12, delay=300e-12, window=0.5e-9)
    wave["dn"][:] = 0.0
    with pytest.raises(BenchError):
        bench.pfd_figures(wave, cases, 1.8)


def test_output_limit_of_a_known_swing():
    gain, swing = 400e3, 1.7
    current = np.linspace(0, 12e-6, 400)
    vd = swing * np.tanh(gain * current / swing)
    # the slope falls to half where tanh reaches 1/sqrt(2)
    assert bench.output_limit(current, vd, gain) == pytest.approx(swing / math.sqrt(2), rel=0.01)
    assert bench.output_limit(-current, -vd, gain) == pytest.approx(swing / math.sqrt(2), rel=0.01)
    with pytest.raises(BenchError):
        bench.output_limit(current, vd / 2, gain)
    with pytest.raises(BenchError):
        bench.output_limit(current[::-1], vd[::-1], gain)
    with pytest.raises(BenchError):
        bench.output_limit(current[:100], vd[:100], gain)


@pytest.mark.parametrize("sign", [1, -1])
def test_excess_delay_of_a_known_lag(sign):
    r3, c1, c2 = 12.6e3, 1.05e-12, 15.8e-12
    f = np.logspace(4, 9, 101)
    s = 2j * np.pi * f
    ideal = 1 / (s * c1 + 1 / (r3 + 1 / (s * c2)))
    measured = sign * ideal * np.exp(-s * 0.8e-9)
    delay, gain = bench.excess_delay(f, measured, r3, c1, c2, 5e6)
    assert delay == pytest.approx(0.8e-9, rel=1e-3, abs=0)
    assert gain == pytest.approx(1.0)
    with pytest.raises(BenchError):
        bench.excess_delay(f, 2 * measured, r3, c1, c2, 5e6)
    with pytest.raises(BenchError):
        bench.excess_delay(f, measured, r3, c1, c2, 5e9)


def test_model_error_takes_the_largest_difference():
    times = np.array([0.0, 1e-8, 2e-8, 3e-8])
    errors = np.array([-1e-9, -0.5e-9, 0.1e-9, 0.0])
    assert bench.model_error(times, errors, np.array([-1e-9, -0.6e-9, 0.1e-9, 0.0])) == \
        pytest.approx(0.1)
    assert bench.model_error(times, errors, np.array([-1e-9, -0.5e-9, 0.1e-9, 0.3e-9])) == \
        pytest.approx(0.3)
    with pytest.raises(BenchError):
        bench.model_error(times, np.zeros(4), np.zeros(4))
    with pytest.raises(BenchError):
        bench.model_error(times, errors, errors[:3])


TT_BANDS = [490.0e6, 606.8e6, 712.2e6, 808.1e6, 924.6e6, 1058.2e6, 1231.4e6, 1417.9e6]


def test_search_count_of_known_frequencies():
    # 32 REF cycles hold 800 MHz / 8 x 320 ns = 32 FB edges
    assert bench.search_count(800e6, 8) == 32
    assert bench.search_count(600e6, 6) == 32
    assert bench.search_count(812.4e6, 8) == 32
    assert bench.search_count(812.6e6, 8) == 33
    assert bench.search_count(787.6e6, 8) == 32
    assert bench.search_count(787.4e6, 8) == 31


def test_band_search_as_the_logic_does_it():
    # /8: band 4 counts 37, band 2 28, band 3 32; its neighbour 4 counts 37; band 3 kept
    band, counted = bench.band_search(TT_BANDS, 8)
    assert band == 3
    assert counted == [(4, 37), (2, 28), (3, 32), (4, 37)]
    # /6: 4 counts 49, 2 38, 1 32, then its neighbour 2
    band, counted = bench.band_search(TT_BANDS, 6)
    assert band == 1
    assert [b for b, _ in counted] == [4, 2, 1, 2]
    assert bench.band_search(TT_BANDS, 7)[0] == 2


@pytest.mark.parametrize("low_count, high_count", [(30, 34), (34, 30)])
def test_band_search_tie_keeps_the_lower_band(low_count, high_count):
    # bands 2 and 3 count 30 and 34 or 34 and 30 from either side: equally far from 32
    per_count = 8 * 100e6 / 32
    bands = [f * per_count for f in (18, 22, 30, 34, 38, 42, 46, 50)]
    if low_count > high_count:
        bands = [f * per_count for f in (18, 22, 26, 30, 34, 38, 42, 46)]
    band, counted = bench.band_search(bands, 8)
    counts = dict(counted)
    assert abs(counts[band] - 32) == 2
    assert band == min(b for b, c in counted if abs(c - 32) == 2)


def test_band_search_nearer_band_wins_either_side():
    per_count = 8 * 100e6 / 32
    # band 3 counts 31 and band 4 35: band 3, found from above
    bands = [f * per_count for f in (19, 23, 27, 31, 35, 39, 43, 47)]
    assert bench.band_search(bands, 8)[0] == 3
    # band 3 counts 29 and band 4 33: band 4
    bands = [f * per_count for f in (17, 21, 25, 29, 33, 37, 41, 45)]
    assert bench.band_search(bands, 8)[0] == 4


def test_band_search_top_band_without_neighbour_and_reach():
    per_count = 8 * 100e6 / 32
    slow = [f * per_count for f in (10, 12, 14, 16, 18, 20, 21, 22)]
    with pytest.raises(BenchError, match="low"):
        bench.band_search(slow, 8)
    near = [f * per_count for f in (10, 12, 14, 16, 18, 20, 22, 30)]
    band, counted = bench.band_search(near, 8)
    assert band == 7 and len(counted) == 3
    fast = [f * per_count for f in (45, 50, 55, 60, 65, 70, 75, 80)]
    with pytest.raises(BenchError, match="high"):
        bench.band_search(fast, 8)
    # every band fast: the search walks down to band 1 and counts band 0 as its neighbour
    near_fast = [f * per_count for f in (36, 50, 55, 60, 65, 70, 75, 80)]
    band, counted = bench.band_search(near_fast, 8)
    assert band == 0 and counted == [(4, 65), (2, 55), (1, 50), (0, 36)]
    with pytest.raises(BenchError):
        bench.band_search(TT_BANDS[:7], 8)


def band_run(f_end, tail, tau, step=5e-12):
    """S1P and S1N of a band run whose frequency settles as f_end (1 + tail exp(-t / tau))."""
    stop = bench.BAND_WINDOWS[-1][1]
    time = np.arange(0, stop + 2 * step, step)
    frequency = f_end * (1 + tail * np.exp(-time / tau))
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)))
    swing = 0.2 * np.sin(2 * np.pi * (phase + 0.1))
    return {"time": time, "s1p": 0.9 + swing, "s1n": 0.9 - swing,
            "irep": np.full(time.shape, 16e-6)}


def test_band_frequency_is_read_once_settled():
    # a tail of 0.5 % with a 5 ns time constant is 0.01 % by the last window
    result = bench.ring_zero(band_run(800e6, 5e-3, 5e-9))
    last = bench.BAND_WINDOWS[-1]
    expected = 800e6 * (1 + 5e-3 * 5e-9 * (np.exp(-last[0] / 5e-9) - np.exp(-last[1] / 5e-9))
                        / (last[1] - last[0]))
    assert result["f_zero"] == pytest.approx(expected, rel=2e-4)
    assert result["irep"] == pytest.approx(16e-6)
    # the same tail with a 30 ns time constant still moves 0.1 % between the windows
    with pytest.raises(BenchError, match="settled"):
        bench.ring_zero(band_run(800e6, 1e-2, 30e-9))


# ---------------------------------------------------------------- the kicks' coverage

def test_phase_coverage_of_known_phases():
    even = np.arange(20) / 20
    assert bench.phase_coverage(even) == pytest.approx(0.95)
    rng = np.random.default_rng(1)
    assert bench.phase_coverage(rng.permutation(even)) == pytest.approx(0.95)
    # the review's case: 20 phases from 0.20 to 0.44 cover 0.24 of the cycle
    crowded = np.linspace(0.20, 0.44, 20)
    assert bench.phase_coverage(crowded) == pytest.approx(0.24)
    assert bench.phase_coverage(crowded[::-1]) == pytest.approx(0.24)
    # the largest gap may wrap through zero, or lie inside the cycle
    assert bench.phase_coverage([0.95, 0.05, 0.5]) == pytest.approx(0.55)
    assert bench.phase_coverage([0.1, 0.2, 0.9]) == pytest.approx(0.3)
    assert bench.phase_coverage([1.1, 0.2, -0.1]) == pytest.approx(0.3)
    for bad in ([0.5], [0.1, np.nan], []):
        with pytest.raises(BenchError):
            bench.phase_coverage(bad)


def kicked_ring(period, kicks, shift_of, step=2e-12):
    """The ring's eight nodes with each kick moving its later edges by shift_of(phase) rad."""
    stop = kicks[-1] + (bench.KICK_SPACING + 1) * period
    time = np.arange(0, stop, step)
    phase = time / period
    moved = 0.0
    for kick in kicks:
        # the kick meets the ring at its phase after the kicks before it
        shift = shift_of((kick / period + moved) % 1.0) / (2 * np.pi)
        phase = phase + np.where(time > kick, shift, 0.0)
        moved += shift
    wave = {"time": time}
    for index, node in enumerate(bench.RING_NODES):
        offset = index // 2 / 8 + (index % 2) / 2
        wave[node.lower()] = 0.9 + 0.2 * np.sin(2 * np.pi * (phase - offset))
    return wave


@pytest.mark.parametrize("ratio", [1.0, 804.8 / 808.9])
def test_kicks_spaced_off_the_ring_period_are_refused(ratio):
    # kicks spaced on a period `ratio` of the ring's own: the review's 808.9 MHz against the
    # 804.8 MHz the ring ran at walks the kicks over a quarter of the cycle only
    period = 1 / 804.8e6
    kick_period = (bench.KICK_SPACING + 1 / bench.KICK_COUNT) * period * ratio
    kicks = 15e-9 + np.arange(bench.KICK_COUNT) * kick_period
    wave = kicked_ring(period, kicks, lambda phase: 1e-3 * np.sin(2 * np.pi * phase))
    quiet = (15e-9 - 6 * period, 15e-9 - 0.5 * period)
    if ratio == 1.0:
        phases, sensitivity, cycle, coverage = bench.kick_sensitivity(wave, kicks, period, quiet)
        assert coverage == pytest.approx(0.95, abs=0.01)
        # an earlier edge is a phase lead, positive; the phase is read at the kick's centre
        at = phases - bench.KICK_WIDTH_S / 2 / period
        expected = 1e-3 * np.sin(2 * np.pi * at) / bench.KICK_CHARGE_C
        assert sensitivity == pytest.approx(expected, rel=1e-3, abs=1e-3 * np.max(expected))
        assert sorted(cycle) == sorted(bench.RING_NODES)
    else:
        with pytest.raises(BenchError, match="cover"):
            bench.kick_sensitivity(wave, kicks, period, quiet)


def test_kick_run_refused_when_the_deck_period_is_not_the_ring_period():
    period = 1 / 804.8e6
    kicks = 15e-9 + np.arange(bench.KICK_COUNT) * (bench.KICK_SPACING + 0.05) * period
    wave = kicked_ring(period, kicks, lambda phase: 0.0 * phase)
    with pytest.raises(BenchError, match="disagrees"):
        bench.kick_sensitivity(wave, kicks, period * 1.01, (15e-9 - 6 * period, 15e-9))


# ---------------------------------------------------------------- noise

from model import noise  # noqa: E402


def test_integral_of_known_spectra():
    f = np.logspace(3, 9, 61)
    assert noise.integrated_phase(f, np.full(f.shape, 2e-12), 1e4, 5e7) == \
        pytest.approx(2e-12 * (5e7 - 1e4), rel=1e-9)
    assert noise.integrated_phase(f, 3.0 / f ** 2, 1e4, 5e7) == \
        pytest.approx(3.0 * (1 / 1e4 - 1 / 5e7), rel=1e-9)
    assert noise.integrated_phase(f, 5.0 / f, 1e4, 5e7) == \
        pytest.approx(5.0 * math.log(5e7 / 1e4), rel=1e-9)
    # 1 ps rms at 800 MHz is (2 pi 800e6 1e-12)^2 rad^2 over the band
    flat = (2 * math.pi * 800e6 * 1e-12) ** 2 / (5e7 - 1e4)
    assert noise.rms_jitter(f, np.full(f.shape, flat), 1e4, 5e7, 800e6) == \
        pytest.approx(1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("bad", [
    lambda f: (f, -np.ones(f.shape), 1e4, 5e7),
    lambda f: (f, np.ones(f.shape), 1e2, 5e7),
    lambda f: (f[::-1], np.ones(f.shape), 1e4, 5e7),
    lambda f: (f, np.ones(f.size - 1), 1e4, 5e7),
    lambda f: (f, np.full(f.shape, np.nan), 1e4, 5e7),
])
def test_integral_refuses_garbled_spectra(bad):
    with pytest.raises(ValueError):
        noise.integrated_phase(*bad(np.logspace(3, 9, 61)))


def test_noise_transfers_at_their_limits():
    p = known(vco_pole_hz=1e15)
    f = np.array([1e3, 1e9])
    parts = noise.output_phase(p, 3, 8, f, pump_a2=np.ones(2), control_v2=np.ones(2),
                               ring_fm_hz2=np.ones(2), ring_phase_rad2=np.ones(2))
    # inside the loop the pump is referred to the reference and multiplied by N
    assert parts["pump"][0] == pytest.approx((8 * 2 * math.pi / p.icp_a) ** 2, rel=1e-3)
    # far outside it the ring's own noise passes and the pump's is gone
    assert parts["ring_phase"][1] == pytest.approx(1.0, rel=1e-2)
    assert parts["pump"][1] < 1e-3 * parts["pump"][0]
    # a control voltage far outside the loop moves the phase by Kvco / f
    assert parts["control"][1] == pytest.approx((p.kvco_hz_per_v[3] / 1e9) ** 2, rel=2e-2)
    # inside the loop the ring's frequency noise is high-passed by E
    assert parts["ring_fm"][0] < 1e-3 * (1 / 1e3) ** 2


def test_noise_refuses_a_garbled_spectrum():
    p = known()
    f = np.logspace(4, 7, 10)
    with pytest.raises(ValueError):
        noise.output_phase(p, 3, 8, f, pump_a2=np.ones(9))
    with pytest.raises(ValueError):
        noise.output_phase(p, 3, 8, f, control_v2=-np.ones(10))


def test_ring_phase_of_a_known_sensitivity():
    f = np.array([1e6])
    theta = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    sensitivity = 1e13 * np.sin(theta)
    white = np.full(16, 4e-24)
    parts = noise.ring_phase(f, sensitivity, white, np.zeros((1, 16)), nodes=8)
    # mean of sin^2 is 1/2
    assert parts["white"][0] == pytest.approx(8 * 0.5e26 * 4e-24 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert parts["flicker"][0] == 0.0
    # flicker that is constant over the cycle meets the sine's zero mean and cancels
    flat = noise.ring_phase(f, sensitivity, white, np.full((1, 16), 1e-16), nodes=8)
    assert flat["flicker"][0] == pytest.approx(0.0, abs=1e-30)
    # flicker only in the sine's positive half does not
    half = np.where(np.sin(theta) > 0, 1e-16, 0.0)[None, :]
    one = noise.ring_phase(f, sensitivity, white, half, nodes=1)["flicker"][0]
    mean = np.mean(sensitivity * np.sqrt(half[0]))
    assert one == pytest.approx(mean ** 2 / 1e6 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    with pytest.raises(ValueError):
        noise.ring_phase(f, sensitivity, -white, half, nodes=1)


# ---------------------------------------------------------------- the noise bench's measurements

def noise_vectors():
    """A noise1 plot of two transistors and a resistor, with known totals."""
    f = np.array([1e3, 1e6])
    vectors = {"frequency": f,
               "onoise.m.xoa.xm1.msky130_fd_pr__nfet_01v8": np.sqrt([5e-16, 2e-17]),
               "onoise.m.xoa.xm1.msky130_fd_pr__nfet_01v8.1overf": np.sqrt([4.9e-16, 1e-17]),
               "onoise.m.xoa.xm1.msky130_fd_pr__nfet_01v8.id": np.sqrt([1e-17, 1e-17]),
               "onoise.m.xbias.xm2.msky130_fd_pr__pfet_01v8": np.sqrt([1e-16, 1e-16]),
               "onoise_r.xrc.xr3p.rbody": np.sqrt([2e-16, 2e-16]),
               "onoise_r.xrc.xr3p.rbody_thermal": np.sqrt([2e-16, 2e-16]),
               "onoise_r.rdcp": np.sqrt([3e-18, 3e-18])}
    vectors["onoise_spectrum"] = np.sqrt([5e-16 + 1e-16 + 2e-16 + 3e-18,
                                          2e-17 + 1e-16 + 2e-16 + 3e-18])
    return vectors


def test_noise_parts_by_device_and_group():
    f, devices, flicker = bench.noise_parts(noise_vectors())
    assert sorted(devices) == ["m.xbias.xm2.msky130_fd_pr__pfet_01v8",
                               "m.xoa.xm1.msky130_fd_pr__nfet_01v8", "r.rdcp", "r.xrc.xr3p.rbody"]
    assert flicker["m.xoa.xm1.msky130_fd_pr__nfet_01v8"] == pytest.approx([4.9e-16, 1e-17], abs=0)
    groups = {"op-amp": lambda path: bench.instance(path) == "xoa",
              "R3": lambda path: bench.instance(path) == "xrc"}
    total, slow = bench.grouped(devices, flicker, groups)
    assert total["op-amp"] == pytest.approx([5e-16, 2e-17], abs=0)
    assert total["R3"] == pytest.approx([2e-16, 2e-16], abs=0)
    assert slow["R3"] == 0.0
    assert bench.instance("r.rdcp") == "bench"


def test_pump_spectrum_counts_the_hold_in_full():
    switched = "m.xcp.xmp1.msky130_fd_pr__pfet_01v8_lvt"
    hold = "m.xcp.xmhp1.msky130_fd_pr__pfet_01v8_lvt"
    devices = {switched: np.array([5e-20, 4e-20]), hold: np.array([3e-21, 2e-21]),
               "r.rbench": np.array([1.0, 1.0])}
    flicker = {switched: np.array([1e-20, 0.0]), hold: np.array([1e-21, 0.0])}
    spectrum = bench.pump_spectrum(devices, flicker, 0.02)
    print(f"pump, one side: {spectrum}")
    assert spectrum == pytest.approx([(0.02 * 4e-20 + 0.02 ** 2 * 1e-20 + 3e-21) / 4,
                                      (0.02 * 4e-20 + 2e-21) / 4], rel=1e-12)
    assert bench.held(hold) and not bench.held(switched)
    assert not bench.held("m.xvco.xmh1.msky130_fd_pr__nfet_01v8")
    # without the hold's devices the spectrum is refused
    del devices[hold]
    with pytest.raises(BenchError):
        bench.pump_spectrum(devices, flicker, 0.02)


def test_noise_parts_refuse_what_does_not_add_up():
    vectors = noise_vectors()
    vectors["onoise_spectrum"] = np.sqrt([1e-15, 1e-15])
    with pytest.raises(BenchError):
        bench.noise_parts(vectors)
    with pytest.raises(BenchError):
        bench.noise_parts({"frequency": np.ones(2)})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fm_sensitivity_solves_the_coupled_nodes(order):
    nodes = ["a", "b"]
    gains = np.array([-3e9, 2e9])
    base = (800e6, {"a": 0.9, "b": 0.6})
    # a current into a moves both nodes, one into b moves b alone
    moves = [np.array([0.004, 0.003]), np.array([0.0, 0.002])]
    runs = [(800e6 + gains @ moves[k], {"a": 0.9 + moves[k][0], "b": 0.6 + moves[k][1]})
            for k in range(2)]
    got = bench.fm_sensitivity(base, [runs[k] for k in order], nodes)
    # the runs' order does not matter to the solution
    assert got == pytest.approx(gains, rel=1e-9)
    with pytest.raises(BenchError):
        bench.fm_sensitivity(base, [runs[0], runs[0]], nodes)


def test_kick_response_of_known_shifts():
    period, kicks = 1.25e-9, 12
    times = 10e-9 + np.arange(kicks) * (bench.KICK_SPACING + 1 / kicks) * period
    # each kick delays every later edge by lag(k), the ring drifting slowly as well
    lags = 3e-12 * np.sin(2 * np.pi * np.arange(kicks) / kicks)
    edges, t, k = [], 5e-9, 0
    while t < times[-1] + 10 * period:
        while k < kicks and times[k] < t - 0.5 * period:
            t += lags[k]
            k += 1
        edges.append(t)
        t += period * (1 + 1e-5 * t / 1e-7)
    phases, shifts = bench.kick_response(np.array(edges), times, period, 0.0)
    assert shifts == pytest.approx(-2 * np.pi * lags / period, abs=2e-4)
    assert np.diff(np.sort(phases)) == pytest.approx(np.full(kicks - 1, 1 / kicks), abs=0.01)


def test_periodic_interpolation_wraps_the_cycle():
    phases = np.array([0.75, 0.25])
    values = np.array([3.0, 1.0])
    assert bench.periodic_interp(phases, values, [0.5, 0.0, 0.99]) == pytest.approx(
        [2.0, 2.0, 3.0 - 0.24 * 4])


def test_ring_gain_refuses_a_wandering_ring():
    wave = ring_wave(860e6, 740e6, 800e6, 1.5e-9)
    time = wave["time"]
    # an 8 % frequency modulation at a tenth of the ring's rate
    phase = np.cumsum(800e6 * (1 + 0.08 * np.sin(2 * np.pi * 80e6 * time))) * (time[1] - time[0])
    swing = 0.25 * np.sin(2 * np.pi * phase)
    wandering = dict(wave, s1p=1.5 + swing, s1n=1.5 - swing)
    with pytest.raises(BenchError, match="steadily"):
        bench.ring_gain(wandering)


class Quiet:
    """A run's reporter for the model's figures, printing what it is told."""

    def say(self, text):
        print(text)


def test_edge_bands_are_taken_as_if_used_at_the_target():
    bands = [750e6 * 1.16 ** k for k in range(8)]
    p = known(band_hz=bands, kvco_hz_per_v=[0.8 * f for f in bands])

    extra = {"used": {6: 0, 7: 0, 8: 0}, "icp_a": [p.icp_a] * 8}
    figures = bench.model_figures(Quiet(), p, extra)
    gains = {(ratio, band): result["k_per_s"] for ratio, band, _, result in figures}
    # with Kvco/f the same on every band, K = 2 Icp (Kvco/f) fref R3 on band 7 at every ratio
    expected = 2 * p.icp_a * 0.8 * 100e6 * p.r3_ohm
    for ratio in (6, 7, 8):
        assert gains[(ratio, 7)] == pytest.approx(expected, rel=1e-9)
    # the band used keeps its own Kvco, so its gain falls as 1/N
    assert gains[(6, 0)] / gains[(8, 0)] == pytest.approx(8 / 6, rel=1e-9)


def test_interpolated_gains_keep_kvco_over_f_between_measured_bands():
    bands = [700e6, 800e6, 900e6, 1000e6]
    gains = bench.interpolated_gains(bands, {0: 0.9 * 700e6, 3: 0.6 * 1000e6})
    assert gains[0] == pytest.approx(630e6) and gains[3] == pytest.approx(600e6)
    assert gains[1] == pytest.approx(0.8 * 800e6)
    assert gains[2] == pytest.approx(0.7 * 900e6)
    assert bench.interpolated_gains(bands, {0: 1.0, 1: 2.0, 2: 3.0, 3: 4.0}) == [1.0, 2.0, 3.0, 4.0]
    with pytest.raises(BenchError):
        bench.interpolated_gains(bands, {1: 1.0, 3: 1.0})


def test_digest_follows_the_included_cells(tmp_path):
    cell = tmp_path / "vco.spice"
    cell.write_text(".subckt vco a b\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{cell}"\n')
    before = bench.digest(str(netlist))
    cell.write_text(".subckt vco a b c\n.ends\n")
    assert bench.digest(str(netlist)) != before
    cell.unlink()
    with pytest.raises(OSError):
        bench.digest(str(netlist))


def test_frequency_offset_leads_then_returns():
    # a ring 0.4 % fast moves FB ahead 40 ps in the first REF cycle, then the loop takes it out
    p = known()
    times = np.arange(0, 2000) * 1e-8
    plain = loop.phase_step_response(p, 3, 8, 1e-9, times)
    fast = loop.phase_step_response(p, 3, 8, 1e-9, times, offset=0.004)
    drift = fast - plain
    assert drift[0] == pytest.approx(0.0, abs=1e-15)
    assert drift[1] == pytest.approx(-40e-12, rel=0.1)
    assert drift.min() < -100e-12
    assert abs(drift[-1]) < 1e-12
    slow = loop.phase_step_response(p, 3, 8, 1e-9, times, offset=-0.002)
    assert slow - plain == pytest.approx(-drift / 2, rel=1e-6, abs=1e-16)
    with pytest.raises(ValueError):
        loop.phase_step_response(p, 3, 8, 1e-9, times, offset=float("nan"))


# ---------------------------------------------------------------- the ends of Vd (review W1)

def ends_wave(frequency_at, irep_at, step=2e-12):
    """S1P, S1N and IREP of a ring held at each level of the ends run in turn, its frequency
    and IREP given as functions of Vd."""
    levels = bench.end_levels()
    stops = np.array([stop for _, stop in bench.end_schedule(levels)])
    time = np.arange(0, stops[-1] + step, step)
    # each level holds to the end of its hold and the next begins just after, as in the deck
    index = np.minimum(np.searchsorted(stops, time * (1 - 1e-9)), len(levels) - 1)
    vd = np.array(levels)[index]
    frequency = np.array([frequency_at(v) for v in levels])[index]
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)))
    swing = 0.3 * np.sin(2 * np.pi * (phase + 0.3))
    return {"time": time, "s1p": 1.5 + swing, "s1n": 1.5 - swing,
            "irep": np.array([irep_at(v) for v in vd])}


def test_end_levels_fall_in_pairs_about_each_end():
    assert bench.end_levels((0.4, -0.4), 0.05) == pytest.approx([0.45, 0.35, -0.35, -0.45])
    assert bench.end_levels((-0.4, 0.4), 0.05) == pytest.approx([0.45, 0.35, -0.35, -0.45])


def test_end_schedule_holds_the_jump_longer():
    times = bench.end_schedule([0.45, 0.35, -0.35, -0.45], 0.05, hold=20e-9, jump=35e-9)
    assert np.ravel(times) == pytest.approx([0, 20e-9, 20e-9, 40e-9, 40e-9, 75e-9, 75e-9, 95e-9])


@pytest.mark.parametrize("sign", [1, -1])
def test_end_gains_of_a_known_ring(sign):
    # f = 800 MHz (1 + 0.5 Vd + 0.5 Vd^2): the local Kvco is 400 MHz/V (1 + 2 Vd), so the
    # ends differ by a factor 9/1 and a swap of the ends or of the pair shows
    def frequency(vd):
        return 800e6 * (1 + sign * 0.5 * vd + 0.5 * vd ** 2)

    def irep(vd):
        return 16e-6 * (1 + vd / 1.2)

    result = bench.end_gains(ends_wave(frequency, irep))
    for end in (0.4, -0.4):
        kvco = 400e6 * (sign + 2 * end)
        print(f"Vd {end:+.1f} V: Kvco {result[end]['kvco'] / 1e6:.2f} against {kvco / 1e6:.2f} MHz/V")
        assert result[end]["kvco"] == pytest.approx(kvco, rel=3e-3)
        # the pair's mean frequency is f(end) plus the curvature's 800 MHz * 0.5 * 0.05^2
        assert result[end]["f"] == pytest.approx(frequency(end) + 800e6 * 0.5 * 0.05 ** 2, rel=1e-4)
        assert result[end]["irep"] == pytest.approx(irep(end), rel=1e-9)


def test_end_gains_refuse_a_stopped_ring():
    wave = ends_wave(lambda vd: 800e6, lambda vd: 16e-6)
    stopped = dict(wave, s1p=np.full(wave["time"].shape, 1.2), s1n=np.full(wave["time"].shape, 0.6))
    with pytest.raises(BenchError):
        bench.end_gains(stopped)
    with pytest.raises(BenchError):
        bench.end_gains(dict(wave, time=wave["time"][: wave["time"].size // 2],
                             s1p=wave["s1p"][: wave["time"].size // 2],
                             s1n=wave["s1n"][: wave["time"].size // 2],
                             irep=wave["irep"][: wave["time"].size // 2]))


def test_end_params_take_kvco_over_f_at_the_target_and_the_end_icp():
    p = known()
    end = {"kvco": 600e6, "f": 1200e6, "icp": 12e-6}
    at_end = bench.end_params(p, 3, 800e6, end)
    # Kvco/f = 0.5 /V at the end, times 800 MHz; the other bands keep theirs
    assert at_end.kvco_hz_per_v[3] == pytest.approx(400e6)
    assert at_end.kvco_hz_per_v[2] == p.kvco_hz_per_v[2]
    assert at_end.icp_a == pytest.approx(12e-6)
    # K = 2 Icp Kvco R3 / N: (12 * 400) / (10 * 500) of the calibrated point's
    assert loop.loop_gain(at_end, 3, 8) / loop.loop_gain(p, 3, 8) == pytest.approx(0.96)


def test_model_figures_judge_the_band_used_at_each_end():
    bands = [750e6 * 1.16 ** k for k in range(8)]
    p = known(band_hz=bands, kvco_hz_per_v=[0.8 * f for f in bands])

    # a DC-only IREP: the same Icp at both ends, Kvco/f 1/(1.2 + Vd) /V
    ends = {0: {-0.4: {"kvco": 0.5 / 0.8 * 700e6, "f": 700e6, "icp": p.icp_a},
                0.4: {"kvco": 0.5 / 1.6 * 900e6, "f": 900e6, "icp": 2 * p.icp_a}}}
    extra = {"used": {6: 0, 7: 7, 8: 7}, "icp_a": [p.icp_a] * 8, "ends": ends}
    figures = bench.model_figures(Quiet(), p, extra)
    at_ends = [(ratio, band, label, result) for ratio, band, label, result in figures
               if "k_ratio" in result]
    assert [(ratio, band, label) for ratio, band, label, _ in at_ends] == [
        (6, 0, "Vd = -0.40 V"), (6, 0, "Vd = +0.40 V")]
    calibrated = [result for ratio, band, label, result in figures
                  if (ratio, band, label) == (6, 0, "used")][0]
    low, high = at_ends[0][3], at_ends[1][3]
    # K at the end against band 0's own Kvco (0.8 /V at 750 MHz) and Icp
    assert low["k_ratio"] == pytest.approx(0.625 * 600e6 / (0.8 * 750e6), rel=1e-9)
    assert high["k_ratio"] == pytest.approx(2 * 0.3125 * 600e6 / (0.8 * 750e6), rel=1e-9)
    assert low["vd_v"] == -0.4 and high["vd_v"] == 0.4
    assert low["k_per_s"] == pytest.approx(low["k_ratio"] * calibrated["k_per_s"], rel=1e-12)
    # less gain, less bandwidth
    assert low["bw_mhz"] < calibrated["bw_mhz"]


# ---------------------------------------------------------------- the ring's figure of merit

def test_spot_noise_of_a_known_spectrum():
    f = np.array([1e5, 1e7])
    # S = 2e-12 rad^2/Hz at 1 MHz on a 1/f^2 slope: L = S/2 = -120 dBc/Hz
    assert noise.spot_dbc(f, 2e-12 * (1e6 / f) ** 2, 1e6) == pytest.approx(-120.0, abs=1e-9)
    # 1/f^3 through the same point
    assert noise.spot_dbc(f, 2e-12 * (1e6 / f) ** 3, 1e6) == pytest.approx(-120.0, abs=1e-9)
    assert noise.spot_dbc(f, 2e-12 * (1e6 / f) ** 2, 1e7) == pytest.approx(-140.0, abs=1e-9)


@pytest.mark.parametrize("f, spectrum, at", [
    ([1e5, 1e7], [1e-10, 1e-14], 2e7),          # outside
    ([1e7, 1e5], [1e-14, 1e-10], 1e6),          # falling frequencies
    ([1e5, 1e7], [1e-10, 0.0], 1e6),            # no noise
    ([1e5, 1e7], [1e-10, float("nan")], 1e6),   # garbled
    ([1e5, 1e6, 1e7], [1e-10, 1e-14], 1e6),     # one value short
])
def test_spot_noise_refuses_garbled_input(f, spectrum, at):
    with pytest.raises(ValueError):
        noise.spot_dbc(np.array(f), np.array(spectrum), at)


def test_figure_of_merit_of_known_values():
    # -100 dBc/Hz at 1 MHz from 800 MHz on 2 mW: -100 - 58.06 + 3.01
    fom = noise.ring_fom(-100.0, 800e6, 2e-3)
    assert fom == pytest.approx(-100 - 20 * math.log10(800) + 10 * math.log10(2), abs=1e-9)
    assert fom == pytest.approx(-155.05, abs=0.01)
    # twice the power costs 3 dB, twice the frequency gains 6 dB
    assert noise.ring_fom(-100.0, 800e6, 4e-3) - fom == pytest.approx(3.0103, abs=1e-4)
    assert noise.ring_fom(-100.0, 1600e6, 2e-3) - fom == pytest.approx(-6.0206, abs=1e-4)
    for bad in ((-100.0, 800e6, 0.0), (-100.0, -800e6, 2e-3), (float("nan"), 800e6, 2e-3),
                (-100.0, 800e6, float("inf"))):
        with pytest.raises(ValueError):
            noise.ring_fom(*bad)
