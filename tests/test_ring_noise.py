"""Ring noise cross-check: k-cycle jitter to phase noise, and refusals of garbled edges"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ring_noise  # noqa: E402
from ngbench import BenchError  # noqa: E402

F0 = 800e6
OFFSET = 1e6


def white_fm_edges(l_dbc, count=4000, seed=11, measurement_s=0.0):
    """Edges of an 800 MHz clock whose phase noise is white FM with L(OFFSET) = l_dbc.

    Built from the frequency, not from c: L(f) = S_f(f) / (2 f^2) with S_f the one-sided
    density of the frequency (Hz^2/Hz), so S_f = 2 f^2 L. Each cycle holds a frequency
    f0 + df_n with df_n of variance S_f / (2 T) (a hold of T, one-sided 2 var T); the cycle
    then lasts T - df_n T / f0, to first order."""
    rng = np.random.default_rng(seed)
    period = 1 / F0
    s_f = 2 * OFFSET ** 2 * 10 ** (l_dbc / 10)
    df = rng.normal(0.0, math.sqrt(s_f / (2 * period)), count)
    edges = np.concatenate(([0.0], np.cumsum(period * (1 - df / F0))))
    return edges + rng.normal(0.0, measurement_s, edges.size)


@pytest.mark.parametrize("l_dbc", [-120.0, -105.0])
@pytest.mark.parametrize("measurement_s", [0.0, 20e-15])
def test_white_fm_edges_give_their_phase_noise(l_dbc, measurement_s):
    edges = white_fm_edges(l_dbc, measurement_s=measurement_s)
    c = ring_noise.fit_growth(ring_noise.edge_deviation(edges))[0]
    assert ring_noise.phase_noise_from_growth(c, F0, OFFSET) == pytest.approx(l_dbc, abs=1.0)


def test_quiet_run_takes_out_a_drift():
    edges = white_fm_edges(-110.0)
    count = np.arange(edges.size)
    drift = 2e-3 * (count / count[-1]) ** 2 * edges[-1]
    quiet = count / F0 + drift
    c = ring_noise.fit_growth(ring_noise.edge_deviation(edges + drift, quiet))[0]
    assert ring_noise.phase_noise_from_growth(c, F0, OFFSET) == pytest.approx(-110.0, abs=1.0)


def test_conversion_of_a_known_c():
    # c = 1e-28 s^2 a cycle at 800 MHz: L = f0^3 c / f^2 = 5.12e26 * 1e-28 / 1e12
    assert ring_noise.phase_noise_from_growth(1e-28, F0, OFFSET) == pytest.approx(
        10 * math.log10(5.12e-14), abs=1e-9)


def test_isf_estimate_of_a_flat_sensitivity():
    # dphi/dt = gamma i at every instant: S_phi = nodes gamma^2 S / (2 pi f)^2, L = S_phi / 2
    gamma, white, nodes = 3e13, 1e-23, 8
    expected = 10 * math.log10(nodes * gamma ** 2 * white / (2 * math.pi * OFFSET) ** 2 / 2)
    got = ring_noise.isf_phase_noise(np.full(16, gamma), white, OFFSET, nodes)
    assert got == pytest.approx(expected, abs=1e-9)


def test_held_samples_carry_the_density_asked():
    # the integral of white noise over a time t has variance S t / 2 (one-sided S)
    white, dt, block = 2e-23, 31.25e-12, 64
    rng = np.random.default_rng(5)
    samples = rng.normal(0.0, ring_noise.sample_sigma(white, dt), (20000, block))
    integral = samples.sum(axis=1) * dt
    assert np.var(integral) == pytest.approx(white * block * dt / 2, rel=0.05)


def garbled(kind):
    edges = white_fm_edges(-110.0, count=1000)
    if kind == "nan":
        edges[500] = np.nan
    elif kind == "backwards":
        edges[500], edges[501] = edges[501], edges[500]
    elif kind == "missing":
        edges = np.delete(edges, 500)
    elif kind == "doubled":
        edges = np.insert(edges, 500, (edges[499] + edges[500]) / 2)
    elif kind == "short":
        edges = edges[:50]
    elif kind == "list of text":
        edges = [str(value) for value in edges]
        edges[500] = "1.23.45e-9"
    return edges


@pytest.mark.parametrize("kind", ["nan", "backwards", "missing", "doubled", "short"])
def test_garbled_edges_are_refused(kind):
    with pytest.raises(BenchError):
        ring_noise.fit_growth(ring_noise.edge_deviation(garbled(kind)))


def test_text_is_refused():
    with pytest.raises(BenchError):
        ring_noise.edge_deviation(garbled("list of text"))


def test_edges_that_do_not_move_are_refused():
    edges = np.arange(1000) / F0
    with pytest.raises(BenchError):
        ring_noise.fit_growth(ring_noise.edge_deviation(edges, edges))


def test_unpaired_quiet_run_is_refused():
    edges = white_fm_edges(-110.0, count=1000)
    with pytest.raises(BenchError):
        ring_noise.edge_deviation(edges, edges[10:] + 0.3 / F0)
    with pytest.raises(BenchError):
        ring_noise.edge_deviation(edges, np.arange(edges.size) / F0 + 0.4 / F0)


def test_conversion_refuses_nonsense():
    for c, f0, offset in ((0.0, F0, OFFSET), (1e-28, -F0, OFFSET), (1e-28, F0, 0.0),
                          (float("nan"), F0, OFFSET)):
        with pytest.raises(BenchError):
            ring_noise.phase_noise_from_growth(c, f0, offset)
