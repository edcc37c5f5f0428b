"""Phase-domain loop model."""
import math

import control
import numpy as np
from scipy.optimize import brentq

from model.params import BANDS, RATIOS, LoopParams

ALIASES = 400


def filter_constants(p: LoopParams):
    """b and tau2 of the filter, each side: C1 across R3 in series with C2."""
    b = 1 + p.c2_f / p.c1_f
    tau2 = p.r3_ohm * p.c2_f
    return b, tau2


def impedance(p: LoopParams, s):
    """Z(s) = ((b - 1)/b) (1 + s tau2) / (s C2 (1 + s tau2 / b))."""
    b, tau2 = filter_constants(p)
    s = np.asarray(s, dtype=complex)
    return (b - 1) / b * (1 + s * tau2) / (s * p.c2_f * (1 + s * tau2 / b))


def loop_gain(p: LoopParams, band, ratio, icp_a=None):
    """K = 2 Icp Kvco R3 / N, in 1/s."""
    icp = p.icp_a if icp_a is None else icp_a
    return 2 * icp * p.kvco_hz_per_v[band] * p.r3_ohm / ratio


def closed_loop(p: LoopParams, band, ratio):
    """H(s) of the first paper's eq. (7), without the delay and the V-to-I pole."""
    b, tau2 = filter_constants(p)
    k = loop_gain(p, band, ratio)
    numerator = [k * (b - 1) / b, k * (b - 1) / (b * tau2)]
    denominator = [tau2 / b, 1.0, k * (b - 1) / b, k * (b - 1) / (b * tau2)]
    return control.tf(numerator, denominator)


def open_loop(p: LoopParams, band, ratio, s, delay_s=0.0):
    """G(s) = 2 Icp Kvco Z(s) / (N s), with the V-to-I pole and a delay."""
    s = np.asarray(s, dtype=complex)
    pole = 2 * math.pi * p.vco_pole_hz
    gain = 2 * p.icp_a * p.kvco_hz_per_v[band] / ratio
    return gain * impedance(p, s) / s * pole / (s + pole) * np.exp(-s * delay_s)


def _crossover(gain_at, low=1e4, high=1e10):
    """Angular frequency at which |gain_at(w)| falls through 1."""
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    magnitude = np.abs(gain_at(grid))
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("the loop gain has no crossover in the searched range")
    i = above[-1]
    return brentq(lambda w: abs(gain_at(np.array([w]))[0]) - 1, grid[i], grid[i + 1], xtol=1e-3)


def sampled_open_loop(p: LoopParams, band, ratio, w):
    """Loop gain of the sampling PFD: the sum of G over the REF rate's aliases.

    The pump's charge is delivered once a REF cycle, so the loop is sampled; with G
    falling at least as 1/s**2 the impulse response starts at zero and the sampled
    gain is sum_m G(j(w + m ws))."""
    w = np.atleast_1d(np.asarray(w, dtype=float))
    ws = 2 * math.pi * p.fref_hz
    m = np.arange(-ALIASES, ALIASES + 1)
    s = 1j * (w[:, None] + m[None, :] * ws)
    return open_loop(p, band, ratio, s, p.loop_delay_s).sum(axis=1)


def loop_delay(p: LoopParams, band, ratio):
    """The continuous loop's delay: the response delay and the PFD's sampling together.

    It is the lag of the sampled loop gain behind the delay-free G at the sampled
    loop's crossover."""
    wc = _crossover(lambda w: sampled_open_loop(p, band, ratio, w), high=math.pi * p.fref_hz)
    continuous = open_loop(p, band, ratio, np.array([1j * wc]))[0]
    sampled = sampled_open_loop(p, band, ratio, wc)[0]
    return np.angle(continuous / sampled) / wc


def _check(band, ratio):
    if band not in range(BANDS) or ratio not in RATIOS:
        raise ValueError(f"band {band} or ratio {ratio} is out of range")


def figures(p: LoopParams, band, ratio):
    """Loop figures at one band and ratio, with the delay and the V-to-I pole."""
    _check(band, ratio)
    b, tau2 = filter_constants(p)
    delay = loop_delay(p, band, ratio)

    def gain(w):
        return open_loop(p, band, ratio, 1j * np.asarray(w), delay)

    wc = _crossover(gain)
    margin = 180 + math.degrees(np.angle(gain(np.array([wc]))[0]))

    def closed(w):
        g = gain(w)
        return np.abs(g / (1 + g))

    grid = np.logspace(4, 10, 1200)
    response = closed(grid)
    peak = int(np.argmax(response))
    below = np.nonzero(response[peak:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("H(s) does not fall 3 dB in the searched range")
    i = peak + below[0]
    bandwidth = brentq(lambda w: closed(np.array([w]))[0] - 1 / math.sqrt(2),
                       grid[i - 1], grid[i], xtol=1e-3)
    return {
        "k_per_s": loop_gain(p, band, ratio),
        "b": b,
        "fz_mhz": 1 / (2 * math.pi * tau2) / 1e6,
        "fp_mhz": b / (2 * math.pi * tau2) / 1e6,
        "fc_mhz": wc / (2 * math.pi) / 1e6,
        "delay_ns": delay * 1e9,
        "bw_mhz": bandwidth / (2 * math.pi) / 1e6,
        "pm_deg": margin,
        "peaking_db": 20 * math.log10(response[peak]) if response[peak] > 1 else 0.0,
    }


def phase_step_response(p: LoopParams, band, ratio, step_s, times, pade_order=6, offset=0.0):
    """FB minus REF at REF edges, times from the first compare, after REF moves by step_s,
    with the ring `offset` (a fraction) above its locked frequency at the first compare.

    The pump's first charge stands for the whole first REF cycle, so the errors at REF
    edges follow the continuous response half a REF cycle ahead. Open, the offset moves FB
    ahead by offset seconds a second from the first compare; closed, that ramp passes through
    the same 1/(1 + G) and returns to zero."""
    _check(band, ratio)
    delay = loop_delay(p, band, ratio)
    b, tau2 = filter_constants(p)

    # in units of the REF period, to keep the polynomials well scaled
    unit = 1 / p.fref_hz
    tau2 = tau2 / unit
    pole = 2 * math.pi * p.vco_pole_hz * unit
    gain = 2 * p.icp_a * p.kvco_hz_per_v[band] / ratio * unit ** 2 / p.c2_f
    s = control.tf("s")
    g = gain * (b - 1) / b * (1 + s * tau2) / (s ** 2 * (1 + s * tau2 / b)) * pole / (s + pole)
    if delay > 0:
        numerator, denominator = control.pade(delay / unit, pade_order)
        g = g * control.tf(numerator, denominator)
    error = control.feedback(1, g)

    times = np.asarray(times, dtype=float) / unit
    if times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise ValueError("step response times must be finite and not negative")
    if not math.isfinite(offset):
        raise ValueError("the frequency offset must be finite")
    times = times + 0.5
    grid = np.linspace(0.0, times.max() + 1.0, int(20 * (times.max() + 1.0)) + 2)
    _, response = control.step_response(error, T=grid)
    result = -step_s * np.interp(times, grid, np.asarray(response))
    if offset != 0.0:
        # the drift starts at the first compare, so the ramp takes no half-cycle lead
        _, ramp = control.step_response(error / s, T=grid)
        result = result - offset * unit * np.interp(times - 0.5, grid, np.asarray(ramp))
    return result
