#!/usr/bin/env python3
"""Ring noise cross-check: the free ring's white phase noise from its impulse sensitivity (as the
model bench estimates it) against a transient run with seeded white noise currents at its nodes.

ngspice's devices are silent in transient, so the model bench's ring figure (ISF of S1P from
charge kicks times the `.noise` current into S1P at 16 points of the cycle) is an estimate
that no run with noise in it has checked. This script builds the model bench's free ring deck
on the band and Vd for 800 MHz at the corner (loop.py's functions, FAST = 0), adds a seeded
Gaussian current source (trrandom, `setseed`) at each of the eight ring nodes, each sized from
the mean over the cycle of the white `.noise` current into S1P, and runs it for a fixed count
of cycles beside the same deck with the sources' gains at zero. The noisy run's S1P - S1N
crossings less the quiet run's give each edge's deviation from the ideal clock; the variance
of its k-cycle difference grows as c k, and L(f) = f0^3 c / f^2.

Both figures are estimates. The transient holds the ring nodes' white noise alone, made
stationary: no flicker, no noise of the shared bias nodes (which the model counts as FM
through the ring's Hz per ampere) and none of the noise's variation over the cycle.

Not a sign-off bench: `make noise-check CORNER=slow` runs it on a development header.
"""
import argparse
import concurrent.futures
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import loop  # noqa: E402
from ngbench import (CELLS, ROOT, BenchError, Run, crossings, read_wrdata,  # noqa: E402
                     run_ngspice)
from model import noise as phase_noise  # noqa: E402
from model.params import BANDS  # noqa: E402

# Time step of the noise run: 100 steps a cycle at 800 MHz, half the tool notes' 200 for jitter.
# The ring deck costs about 10 CPU-ms a time point at slow (ring_runs: 144 CPU-s for 12864
# points), so 200 steps and a hold of five would cost 3.5 CPU-s a cycle. The jitter read here
# is the noisy run's edges less the quiet run's, on the same steps and breakpoints, so the
# step's error in frequency (0.3 % low at 50 steps, tool notes) cancels.
STEPS_PER_CYCLE = 100
# The noise sources hold one Gaussian sample for SAMPLE_STEPS maximum steps (62.5 ps): the
# hold's density falls by 0.14 dB at 800 MHz, 0.3 dB at the third harmonic and 0.9 dB at the
# fifth, and is flat at 1 MHz. Each hold is a breakpoint, after which ngspice restarts with
# short steps (about three more time points a hold). The holds start HOLD_DELAY of a hold
# late, so that none falls on the deck's own corners (RSTN at 1 ns): a hold at exactly 1 ns
# stopped both runs with a time step of 8e-24 s.
SAMPLE_STEPS = 5
HOLD_DELAY = 0.37
# The ring settles from its operating point in about 45 ns at slow (loop.py, band windows);
# edges before SETTLE_S are not read. The run then lasts CYCLES estimated cycles: at about
# 160 time points a cycle, 1200 cycles are about 35 CPU-minutes a run.
SETTLE_S = 50e-9
CYCLES = 1200
# k-cycle jitter is fitted as c k + b over these lags: from KICK_SETTLE on, as the kick run
# reads a settled phase step, so that the non-accumulating part (amplitude noise, the
# crossings' interpolation) goes into b; up to 20, where on 1200 synthetic white-FM cycles
# the fit's spread is 0.7 dB (0.9 dB up to 40).
FIT_LAGS = (loop.KICK_SETTLE, 20)
FEWEST_EDGES = 200
OFFSET_HZ = 1e6
SEED = 1

NOISE_NODES = loop.RING_NODES
NOISE_VECTORS = ["v(s1p)", "v(s1n)", "v(nz0)", "v(nz1)"]
NOISE_NAMES = ["s1p", "s1n", "nz0", "nz1"]


# ---------------------------------------------------------------- jitter and phase noise

def edge_deviation(noisy, quiet=None):
    """Each edge's deviation (s) from an ideal clock.

    With a quiet run (the same deck, its noise at zero) the deviation is the noisy edge less
    the quiet edge of the same count, which also takes out the ring's deterministic drift;
    without it, the edges less a straight line fitted to them."""
    noisy = checked_edges(noisy)
    if quiet is None:
        count = np.arange(noisy.size)
        slope, start = np.polyfit(count, noisy, 1)
        return noisy - (start + slope * count)
    quiet = checked_edges(quiet)
    size = min(noisy.size, quiet.size)
    if max(noisy.size, quiet.size) - size > 2:
        raise BenchError(f"the noisy run has {noisy.size} edges and the quiet one {quiet.size}: "
                         "they do not pair")
    noisy, quiet = noisy[:size], quiet[:size]
    period = np.mean(np.diff(quiet))
    # the runs' phases part as a random walk (about 100 ps over 1200 cycles here), so the
    # edges pair by count: the first pair within a quarter cycle and no slip between edges
    if abs(noisy[0] - quiet[0]) > period / 4 or np.max(np.abs(np.diff(noisy - quiet))) > period / 4:
        raise BenchError("the noisy run's first edge lies more than a quarter cycle from the "
                         "quiet run's, or an edge slipped: the edges do not pair")
    deviation = noisy - quiet
    return deviation - np.mean(deviation)


def checked_edges(edges):
    """The edges as an array, refused unless they are enough rising times a cycle apart."""
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("the edges hold a value that is not a number") from None
    if edges.ndim != 1 or edges.size < FEWEST_EDGES:
        raise BenchError(f"the jitter fit needs {FEWEST_EDGES} edges or more, not {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError("the edges are not finite times that follow one another")
    periods = np.diff(edges)
    if np.max(np.abs(periods / np.median(periods) - 1)) > 0.25:
        raise BenchError("an edge is missing or doubled: a period lies more than 25 % from "
                         "the median")
    return edges


def kcycle_variance(deviation, lags):
    """Variance of x[n + k] - x[n] over n, for each lag k (overlapping differences)."""
    deviation = np.asarray(deviation, dtype=float)
    return np.array([np.var(deviation[k:] - deviation[:-k]) for k in lags])


def fit_growth(deviation, lags=FIT_LAGS):
    """c (s^2 a cycle) and b (s^2) of var(k) = c k + b over the lags, least squares weighted
    by 1/var (each estimate's spread grows with it). Refused when c is not positive."""
    deviation = np.asarray(deviation, dtype=float)
    if not np.all(np.isfinite(deviation)):
        raise BenchError("the edge deviations hold a value that is not a number")
    k = np.arange(lags[0], lags[1] + 1)
    if k.size < 3 or deviation.size < 5 * lags[1]:
        raise BenchError(f"{deviation.size} edges are too few for lags up to {lags[1]}")
    variance = kcycle_variance(deviation, k)
    if np.all(variance == 0):
        raise BenchError("the edges do not move: no noise reached them")
    weight = 1 / np.maximum(variance, variance.max() * 1e-12)
    design = np.column_stack([k, np.ones_like(k)]) * weight[:, None]
    (c, b), *_ = np.linalg.lstsq(design, variance * weight, rcond=None)
    if not c > 0:
        raise BenchError(f"the k-cycle variance does not grow with k (c = {c:.3e} s^2)")
    return float(c), float(b), k, variance


def phase_noise_from_growth(c, f0, offset):
    """L(offset) in dBc/Hz, one-sided, of a clock at f0 whose k-cycle jitter variance is c k.

    A white frequency noise gives edges x_n whose increments over k cycles (time kT, T = 1/f0)
    have variance c k. The edge deviation's rate y = dx/dt then has a two-sided density
    S_y = c / T = c f0 (s^2 a second over a time kT: var = S_y k T), one-sided 2 c f0. The
    phase is phi = 2 pi f0 x, so its one-sided density is
        S_phi(f) = (2 pi f0)^2 * 2 c f0 / (2 pi f)^2 = 2 c f0^3 / f^2,
    and L(f) = S_phi(f) / 2 = f0^3 c / f^2."""
    if not (c > 0 and f0 > 0 and offset > 0):
        raise BenchError("the conversion needs a positive c, carrier and offset")
    return 10 * math.log10(f0 ** 3 * c / offset ** 2)


def isf_phase_noise(sensitivity, white, offset, nodes=len(NOISE_NODES)):
    """L(offset) in dBc/Hz from the impulse sensitivity (rad/C at the cycle's points) and one
    stationary white noise current (A^2/Hz, one-sided) into each of `nodes` nodes, as
    model/noise.py's ring_phase gives it (one-sided S_phi, L = S_phi / 2)."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    spectrum = phase_noise.ring_phase(np.array([offset]), sensitivity,
                                      np.full(sensitivity.size, white),
                                      np.zeros((1, sensitivity.size)), nodes=nodes)["white"]
    return 10 * math.log10(spectrum[0] / 2)


def sample_sigma(white, dt):
    """Standard deviation (A) of held samples of step dt whose one-sided density at low
    frequency is `white` (A^2/Hz): a zero-order hold of variance s^2 has a two-sided density
    s^2 dt, one-sided 2 s^2 dt, so s^2 = S / (2 dt)."""
    if not (white > 0 and dt > 0):
        raise BenchError("the noise source needs a positive density and step")
    return math.sqrt(white / (2 * dt))


# ---------------------------------------------------------------- the ring at 800 MHz

def lock_point(setup, band=None, vd=None):
    """The band that the search keeps at /8 and the Vd for 800 MHz on it, as the model bench
    finds them (bands deck, search, Kvco of that band); given band and vd skip the decks."""
    if band is not None and vd is not None:
        setup.say(f"band {band}, Vd {vd:+.4f} V as given")
        return band, vd
    bands = loop.ring_bands(setup)
    band_hz = [bands[code]["f_zero"] for code in range(BANDS)]
    code = loop.band_search(band_hz, loop.LOCK_RATIO)[0]
    gains = loop.ring_gains(setup, [code], band_hz, full=[code])
    kvco = gains[code]["kvco"]
    vd = float(np.clip((loop.LOCK_TARGET_HZ - band_hz[code]) / kvco,
                       -loop.VD_REACH_V, loop.VD_REACH_V))
    setup.say(f"/8: band {code} at {band_hz[code] / 1e6:.2f} MHz, Kvco {kvco / 1e6:.1f} MHz/V, "
              f"Vd {vd:+.4f} V for 800 MHz")
    return code, vd


def noise_sources(sigma, dt, gain_on):
    """A unit Gaussian held every dt at each ring node, turned into current by a gain of sigma
    (A/V) or of zero in the quiet run, so that both runs have the same breakpoints."""
    lines = ["* seeded white noise currents into the ring's nodes (trrandom, setseed)"]
    for k, node in enumerate(NOISE_NODES):
        lines += [f"vnz{k} NZ{k} 0 dc 0 trrandom(2 {dt:.6e} {HOLD_DELAY * dt:.6e} 1 0)",
                  f"rnz{k} NZ{k} 0 1k",
                  f"gnz{k} 0 {node} NZ{k} 0 {sigma * gain_on:.6e}"]
    return lines


def noise_decks(setup, code, vd, sigma, dt, seed):
    """The noisy and the quiet deck: the free ring as the model bench builds it, FAST = 0."""
    step = dt / SAMPLE_STEPS
    stop = SETTLE_S + CYCLES / loop.LOCK_TARGET_HZ
    texts = {}
    for name, gain_on in (("noisy", 1), ("quiet", 0)):
        body = loop.ring_body(setup, [(0.0, vd)], code, fast=False)
        body += noise_sources(sigma, dt, gain_on)
        data = os.path.join(setup.run_dir, f"ring_noise_{name}.dat")

        def analysis(_, names, data=data):
            return [f"save {names}", f"setseed {seed}",
                    f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {data} {names}"]

        texts[name] = loop.deck(setup, f"ring_noise_{name}", body, analysis, NOISE_VECTORS,
                                options=loop.TRAN_OPTIONS)[0]
    return texts, stop


def run_pair(setup, texts):
    """Both decks at once (two ngspice processes); their CPU seconds together."""
    before = loop.child_cpu()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_ngspice, setup, f"ring_noise_{name}", text,
                                  [f"ring_noise_{name}.dat"]) for name, text in texts.items()}
        logs = {name: job.result() for name, job in jobs.items()}
    cpu = loop.child_cpu() - before
    setup.__dict__.setdefault("cpu", {})["ring_noise pair"] = cpu
    for name, log in logs.items():
        points = re.findall(r"^Transient timepoints\s*=\s*(\d+)", log, re.MULTILINE)
        setup.say(f"ring_noise_{name}: {points[-1] if points else '?'} time points")
    setup.say(f"noisy and quiet runs: {cpu:.0f} CPU-s together")
    return {name: read_wrdata(os.path.join(setup.run_dir, f"ring_noise_{name}.dat"), NOISE_NAMES)
            for name in texts}


def held_samples(wave, dt, stop):
    """The values the held source took, read at the middle of each hold."""
    at = (np.arange(int(SETTLE_S / dt), int(stop / dt) - 1) + 0.5 + HOLD_DELAY) * dt
    return [np.interp(at, wave["time"], wave[name]) for name in ("nz0", "nz1")]


def settled_edges(waves):
    """Rising S1P - S1N crossings of both runs from SETTLE_S on, the noisy run's from its edge
    nearest the quiet run's first, so that an edge that the noise moved across SETTLE_S
    does not shift the count."""
    edges = {name: crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
             for name, wave in waves.items()}
    quiet = edges["quiet"][edges["quiet"] > SETTLE_S]
    if quiet.size == 0:
        raise BenchError(f"the quiet run has no edge after {SETTLE_S * 1e9:.0f} ns")
    noisy = edges["noisy"][np.argmin(np.abs(edges["noisy"] - quiet[0])):]
    return {"noisy": noisy, "quiet": quiet}


def check(setup, band=None, vd=None, seed=SEED):
    """Both estimates at OFFSET_HZ, printed with their ratio."""
    code, vd = lock_point(setup, band, vd)
    runs, kicks = loop.ring_runs(setup, code, vd)
    shared = dict(runs[0][1])
    phases, sensitivity, cycle, coverage = kicks
    white, _ = loop.node_noise(setup, code, vd, cycle, shared)
    points = np.arange(loop.NOISE_POINTS_CYCLE) / loop.NOISE_POINTS_CYCLE
    isf = loop.periodic_interp(phases, sensitivity, points)
    mean_white = float(np.mean(white))
    setup.say(f"white noise into S1P at {loop.NODE_NOISE_HZ / 1e6:g} MHz: mean "
              f"{mean_white:.4e} A^2/Hz ({math.sqrt(mean_white) * 1e12:.3f} pA/rtHz) over "
              f"{white.size} points, {white.min():.3e} to {white.max():.3e}")

    dt = SAMPLE_STEPS / (loop.LOCK_TARGET_HZ * STEPS_PER_CYCLE)
    sigma = sample_sigma(mean_white, dt)
    setup.say(f"noise run: {len(NOISE_NODES)} sources of {sigma * 1e9:.2f} nA rms held "
              f"{dt * 1e12:.2f} ps (maximum step {dt / SAMPLE_STEPS * 1e12:.2f} ps), seed {seed}, "
              f"{CYCLES} cycles after {SETTLE_S * 1e9:.0f} ns")
    texts, stop = noise_decks(setup, code, vd, sigma, dt, seed)
    waves = run_pair(setup, texts)

    samples = held_samples(waves["noisy"], dt, stop)
    spread = [float(np.std(s)) for s in samples]
    correlation = float(np.corrcoef(*samples)[0, 1])
    setup.say(f"held samples of two sources: rms {spread[0]:.4f}, {spread[1]:.4f} (unit asked), "
              f"correlation {correlation:+.4f}")
    edges = settled_edges(waves)
    f0 = (edges["noisy"].size - 1) / (edges["noisy"][-1] - edges["noisy"][0])
    c, b, lags, variance = fit_growth(edge_deviation(edges["noisy"], edges["quiet"]))
    c_line, _, _, _ = fit_growth(edge_deviation(edges["noisy"]))
    try:
        c_quiet = fit_growth(edge_deviation(edges["quiet"]))[0]
    except BenchError as error:
        c_quiet, quiet_note = None, str(error)
    setup.say(f"noisy run: {edges['noisy'].size} edges at {f0 / 1e6:.2f} MHz; var(k) = c k + b "
              f"over k = {lags[0]} to {lags[-1]}: c = {c:.4e} s^2 ({math.sqrt(c) * 1e15:.2f} fs "
              f"a cycle), b = {b:.3e} s^2; var at k = {lags[0]}, {lags[-1]}: "
              f"{variance[0]:.3e}, {variance[-1]:.3e} s^2")
    deviation = edge_deviation(edges["noisy"], edges["quiet"])
    half = deviation.size // 2
    halves = [fit_growth(part - np.mean(part))[0] for part in (deviation[:half], deviation[half:])]
    setup.say("c of the run's first and second half: "
              + ", ".join(f"{value:.4e} s^2 ({10 * math.log10(value / c):+.2f} dB)"
                          for value in halves))
    setup.say(f"c from the noisy edges against a fitted line (no quiet run): {c_line:.4e} s^2")
    setup.say("quiet run's own c (the deck's drift and numerical floor): "
              + (f"{c_quiet:.4e} s^2" if c_quiet is not None else f"none ({quiet_note})"))

    l_tran = phase_noise_from_growth(c, f0, OFFSET_HZ)
    l_isf = isf_phase_noise(isf, mean_white, OFFSET_HZ)
    cyclo = phase_noise.ring_phase(np.array([OFFSET_HZ]), isf, white,
                                   np.zeros((1, isf.size)), nodes=len(NOISE_NODES))["white"]
    setup.say(f"the model bench's own figure, the noise varying over the cycle: L(1 MHz) "
              f"{10 * math.log10(cyclo[0] / 2):.2f} dBc/Hz (not what the transient holds)")
    setup.say(f"isf: rms {np.sqrt(np.mean(isf ** 2)) * 1e-12:.4f} rad/pC at the 16 points, "
              f"kicks covering {coverage:.3f} of the cycle")
    print(f"# ring white phase noise at {OFFSET_HZ / 1e6:g} MHz, 800 MHz, {setup.corner} "
          f"({setup.vdd} V, {setup.temp:g} C), band {code}, Vd {vd:+.4f} V", flush=True)
    print(f"L_transient_dbc = {l_tran:.2f}", flush=True)
    print(f"L_isf_dbc = {l_isf:.2f}", flush=True)
    print(f"transient_minus_isf_db = {l_tran - l_isf:.2f}", flush=True)
    print("# both are estimates: the transient holds only the ring nodes' white noise, the mean "
          "over the cycle of .noise into S1P at every node, stationary; it leaves out flicker, "
          "the shared bias nodes' noise (FM in the model) and the noise's variation over the "
          "cycle", flush=True)
    return l_tran, l_isf


def header_conditions(path):
    """Supply and temperature from a model header's `.param vdd=` and `.temp` lines."""
    text = open(path).read()
    vdd = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    temp = re.findall(r"^\.temp\s+([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not vdd or not temp:
        raise BenchError(f"the header {path} sets no .param vdd or no .temp")
    return float(vdd[-1]), float(temp[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", required=True, help="model header (benches/dev_header.py)")
    parser.add_argument("--corner", required=True, help="the corner's name, for the printout")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--band", type=int, help="band at /8, with --vd: skip the band decks")
    parser.add_argument("--vd", type=float, help="Vd for 800 MHz on that band (V)")
    parser.add_argument("--seed", type=int, default=SEED, help="setseed of the noise run")
    args = parser.parse_args()
    try:
        vdd, temp = header_conditions(args.header)
        netlists = [os.path.join(ROOT, "build", "cells", f"{cell}.spice") for cell in CELLS]
        if not all(os.path.exists(path) for path in netlists):
            raise BenchError("a cell's netlist is missing; run make netlists")
        os.makedirs(args.dir, exist_ok=True)
        setup = Run(bench="noise-check", header=os.path.abspath(args.header),
                    netlists=netlists, run_dir=os.path.abspath(args.dir), vdd=vdd, temp=temp,
                    corner=args.corner)
        check(setup, args.band, args.vd, args.seed)
    except (BenchError, ValueError) as error:
        sys.exit(f"ring noise check failed: {error}")
    finally:
        if "setup" in locals():
            loop.cpu_summary(setup)


if __name__ == "__main__":
    main()
