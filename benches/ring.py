#!/usr/bin/env python3
"""Ring bench: bands, gamma, reach, drift, pushing, start-up, the start from FAST and division of
the vco on its loads."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from ngbench import (ROOT, BenchError, Run, crossings, log_values, logic_load, mean_frequency,
                     pin_sources, print_figures, read_wrdata, run_ngspice, window_mean)

TARGETS_HZ = (600e6, 700e6, 800e6)
VD_REACH_V = 0.4
VD_LEVELS = (-0.4, 0.0, 0.4)
VD_ENDS = (-0.4, 0.4)
BANDS = tuple(range(8))
# The corner run measures every near band at -0.4, 0 and +0.4 V. The point runs measure every
# near band at Vd = 0, for pushing, temperature drift and the search's neighbours, and at -0.4
# and +0.4 V the near bands that the search can keep at an end point whose frequencies lie
# within POINT_DEVIATION of the corner's (point_bands). drift refuses a result that needs a
# band left out, and the bench then measures every near band at every end point. The end
# points lay within 6.7 % (tt), 6.1 % (slow) and 4.3 % (fast) of the corner at Vd = 0, and the
# point runs kept bands 1 to 3, 1 to 4 and 0 to 3 (ring bench runs of 2026-12-23).
NEAR_BANDS = (0, 1, 2, 3, 4)
UPPER_BANDS = (5, 6, 7)
POINT_DEVIATION = 0.08
TEMPS_C = (-40.0, 105.0)
SUPPLIES_V = (1.71, 1.89)
RATIOS = (6, 7, 8)

# Each step holds a band, Vd and supply for STEP_S and is measured over its last MEASURE_S (or
# its last whole period, within LONG_MEASURE_S, where the ring is too slow for MEASURE_S); a Vd
# move of 0.4 V first waits out a dwell.
STEP_S = 10e-9
MEASURE_S = 5e-9
LONG_MEASURE_S = 8e-9

# The corner runs and the point runs start from the operating point with EN and FAST high, so
# the bias starts settled: an EN start took about 75 ns to start the bias and left it 6 % high
# 80 ns later (tt, -40 C), the phase buffers' bias NB_BUF was still 7 % low 165 ns after EN
# (tt), and a supply step inside a run left the bias moving 1.5 % over the next 40 ns. A 6 fC
# kick out of S1P starts the ring: full swing within 5 ns, and over 15 to 30 ns after it band 1
# at -0.4 V (tt, -40 C, 1.71 V) read within 0.03 % of its frequency at 25 to 30 ns. In the
# corner run FAST falls where the sequencer dropped it in the EN-started corner run before (32
# REF cycles after EN, 155 ns after its first step): 2 ns into the window of band 2 at +0.4 V.
# The upper bands and bands 4 and 3 at +0.4 V are measured with FAST high, the rest with it low.
EN_AT_S = 5e-9
POINT_START_S = 12e-9
CORNER_FAST_AFTER_S = 155e-9
RESET_RELEASE_S = 20e-9
POINT_RESET_RELEASE_S = 5e-9
KICK_A = 50e-6
KICK_AT_S = 1e-9
KICK_EDGE_S = 20e-12
KICK_WIDTH_S = 100e-12
VD_DWELL_S = 8e-9
SUPPLY_EDGE_S = 5e-9
PIN_EDGE_S = 100e-12
VD_EDGE_S = 200e-12
RATIO_SETTLE_S = 4e-9
RATIO_STEP_S = 20e-9
WALK_S = 4e-9
# The runs sit at their maximum step, so each costs about its length over the step. Trap reads
# a ring low by about 550 / N^2 % at N steps a cycle (point run at tt, -40 C, 1.71 V: band 4 at
# +0.4 V, 1187.4 MHz at 15 ps, 0.21 % lower at 22 ps and 0.31 % at 25 ps). The corner run
# holds band 7, 2317 MHz at +0.4 V at fast, so 15 ps gives it 29 steps a cycle; at 22 ps its
# near bands at +0.4 V read 0.2 to 0.6 % lower (tt), so it keeps 15 ps throughout. The point
# runs take the step that gives POINT_STEPS_A_CYCLE on the fastest step they measure, at the
# corner's frequency raised by POINT_DEVIATION, and no more than POINT_STEP_MAX_S (22 ps would
# give 31 steps at the near bands' 1450 MHz, fast, -40 C, 1.89 V). Each run must keep
# MIN_STEPS_A_CYCLE on the fastest step it measures, or the bench fails.
STEP_MAX_S = 15e-12
POINT_STEP_MAX_S = 30e-12
POINT_STEPS_A_CYCLE = 31
MIN_STEPS_A_CYCLE = 28
# abstol and vntol below the defaults' 1 pA and 1 uV cut Newton iterations from 3.95 to 3.6 a
# point (tt, -40 C, 1.71 V point run, bands 0 to 4 at -0.4 V: the same frequencies to 1 kHz;
# the tt corner run's 21 within 0.002 %); reltol 1e-2 against 3e-3 cut them 4 % more (tt,
# -40 C, 1.71 V point run on bands 1 to 3: its 11 frequencies within 0.0002 %)
OPTIONS = "reltol=1e-2 abstol=1e-10 vntol=1e-5"
PARALLEL = 2

# The start runs only decide whether the ring runs from EN rising, so they use a coarse step and
# a loose tolerance. Their frequency reads low where the stage's time constant nears the step
# (0.3 % at tt on band 0, 36 % at fast on band 0), so a start asks for a swing at 0.4 to 1.5
# times the band's frequency from the fine run, over its last 15 ns. The first start (band 0,
# the last to swing at tt, slow and fast) runs to START_PROBE_S; the others end 25 ns past its
# first swing, and 80 ns past EN at least (the bands' first swings lay within 7 ns of one
# another; slow: 121 to 128 ns after EN). A start that fails with no swing 25 ns before its end
# is run again to START_RETRY_S.
START_STOP_S = 80e-9
START_MARGIN_S = 25e-9
START_WINDOW_S = 15e-9
START_PROBE_S = 170e-9
START_RETRY_S = 400e-9
START_STEP_MAX_S = 60e-12
START_OPTIONS = "reltol=1e-2 abstol=1e-10 vntol=1e-5"
START_SWING_V = 0.2
START_BAND = (0.4, 1.5)

# Vd reaches the V-to-I through this resistance on each side, standing in for the op-amp's
# output; VCP and VCN draw no DC current, so it only shapes the edge of each Vd step
VD_SOURCE_OHM = 1000

# gamma, the ring's exponent in f ~ I^gamma, from IREP's current on each band over -0.4 to 0 V
# and 0 to +0.4 V. A current ratio whose log is within GAMMA_MIN_LOG of 0 gives no gamma: IREP
# then does not follow the ring's current with Vd. A unit with Vg = 1.2 V moves by ln 1.33 =
# 0.29 or more over 0.4 V; the DC-only IREP moved by 0.0005 to 0.022 in ln, against the
# ring's 0.27 to 0.76, which a floor of 1e-3 passed as gammas of -130 to +186 (fast corner run).
GAMMA_MIN_LOG = 0.05

# The start case, at the slow corner only (ss, 1.71 V, both temperature ends; review W4): EN
# rises with FAST high, FAST falls after the sequencer's bias wait, then bands 0 to 7 at Vd = 0
# for START_BAND_S each, then the search's first trial band is held through its first count,
# which the sequencer times from FAST's fall. The reference run starts settled with FAST low
# and runs the same bands, then holds the trial band for START_HOLD_S. Both runs take the start
# runs' coarse step, so trap's error, which reads a fast band low, is the same in each.
START_CORNER = "slow"
START_CASE_VDD = 1.71
REF_PERIOD_S = 10e-9
START_BAND_S = 8e-9
START_TRIAL_BAND = 4
START_HOLD_S = 40e-9
# trap reads a band low by about 550 / N^2 % at N steps a cycle, alike in both runs: at 10
# steps a 0.5 % departure reads within 0.06 % of itself
START_MIN_STEPS_A_CYCLE = 10
SEQUENCER = os.path.join(ROOT, "rtl", "pll_seq.sv")

# The divider at the top, at the fast corner only (review W2): its clock buffer and the divider
# on their loads, fed from two sines through 50 ohm at 1.1 times the top of band 7 raised by the
# re-centring scale, between S2P's and S2N's levels in the corner run at band 7, +0.4 V. The
# deck takes DIV_STEPS_A_CYCLE steps a cycle of that clock.
DIVIDER_CORNER = "fast"
DIV_TOP_MARGIN = 1.1
RECENTRE_SCALE = 0.6 / 0.45
DIV_TOP_BAND = 7
DIV_SOURCE_OHM = 50
DIV_STEPS_A_CYCLE = 50

TABLE = "tuning.txt"
REUSE = [False]
PROBES = ("s1p", "s1n", "fb", "dck", "ivco", "irep", "s2p", "s2n")
SAVES = ("v(s1p)", "v(s1n)", "v(fb)", "v(dck)", "i(vddv)", "i(virep)", "v(s2p)", "v(s2n)")


class UnmeasuredBand(BenchError):
    """The search may keep a band that a point run left out."""


@dataclass(frozen=True)
class Step:
    band: int
    vd: float
    vdd: float
    ratio: int = 8
    measure: bool = True
    length: float = STEP_S


@dataclass(frozen=True)
class Analysis:
    """One transient of a run: its steps from start, maximum step, when FAST falls (inf: never;
    0 in a settled run: low from the operating point), whether it starts settled with a kick, its
    options, and its end (None: the steps' end)."""
    name: str
    steps: tuple
    start: float
    step_max: float
    fast_fall: float = float("inf")
    settled: bool = True
    options: str = OPTIONS
    stop: float = None

    @property
    def end(self):
        return step_times(self.steps, self.start)[1] if self.stop is None else self.stop


# ---------------------------------------------------------------- schedules

def vd_major(bands, levels, vdd, ratio=8):
    """Steps over bands at each Vd level in turn, alternating the band order, so that each
    step moves one band or, with a dwell first (longer for a longer move), one Vd level."""
    return rows_steps([(vd, bands) for vd in levels], vdd, ratio)


def rows_steps(rows, vdd, ratio=8):
    """Steps over rows of (Vd, bands). Each row after the first runs from the end nearer the last
    band; the ring moves to its Vd, and by one band at most, in a dwell (longer for a longer Vd
    move), and walks any farther in unmeasured steps of WALK_S at the last Vd first. The first
    row runs in the direction that needs fewer walks."""
    def path(first):
        steps = []
        for index, (vd, bands) in enumerate(rows):
            bands = tuple(bands) if index or first else tuple(bands)[::-1]
            if steps:
                last = steps[-1].band
                if abs(bands[-1] - last) < abs(bands[0] - last):
                    bands = bands[::-1]
                way = 1 if bands[0] > last else -1
                steps += [Step(band, steps[-1].vd, vdd, ratio, measure=False, length=WALK_S)
                          for band in range(last + way, bands[0], way)]
                dwell = VD_DWELL_S * max(1.0, abs(vd - steps[-1].vd) / 0.4)
                steps.append(Step(bands[0], vd, vdd, ratio, measure=False, length=dwell))
            steps += [Step(band, vd, vdd, ratio) for band in bands]
        return steps
    return min((path(True), path(False)), key=lambda steps: step_times(steps, 0.0)[1])


def step_times(steps, start):
    """Start time of each step."""
    times, time = [], start
    for step in steps:
        times.append(time)
        time += step.length
    return times, time


# ---------------------------------------------------------------- measures

def both_crossings(time, diff):
    return np.sort(np.concatenate([crossings(time, diff, 0.0), crossings(time, diff, 0.0, rising=False)]))


def step_frequencies(time, diff, steps, start, measure=MEASURE_S, long_measure=LONG_MEASURE_S):
    """Frequency of the differential ring output over the end of each measured step.

    Both crossings are used, so a window holds two per period, and whole periods only are
    counted; where the window holds no whole period (below about 300 MHz), the step's last
    period is used if it lies within long_measure of the step's end. Returns
    {(band, vd, vdd): Hz} and the largest spread (max - min over mean) of the periods between
    rising crossings in a window."""
    edges = both_crossings(time, diff)
    rising = crossings(time, diff, 0.0)
    times, _ = step_times(steps, start)
    frequencies = {}
    spread = 0.0
    for begin, step in zip(times, steps):
        if not step.measure:
            continue
        end = begin + step.length
        inside = edges[(edges >= end - measure) & (edges <= end)]
        if inside.size < 3:
            inside = edges[(edges >= end - long_measure) & (edges <= end)][-3:]
        if inside.size % 2 == 0:
            inside = inside[1:]
        if inside.size < 3:
            raise BenchError(f"the ring gives no whole period at band {step.band}, Vd = {step.vd:+.2f} V")
        frequencies[(step.band, step.vd, step.vdd)] = (inside.size - 1) / (2 * (inside[-1] - inside[0]))
        periods = np.diff(rising[(rising >= end - measure) & (rising <= end)])
        if periods.size >= 2:
            spread = max(spread, (periods.max() - periods.min()) / periods.mean())
    return frequencies, spread


def division_errors(time, diff, fb, dck, steps, start, vdd, settle=RATIO_SETTLE_S):
    """Miscounts of the divider and of its clock buffer.

    Each FB period must hold exactly the selected ratio of the buffer's clock (DCK) periods; a
    period that holds a ratio change, or starts within settle of one, is left out. Each
    measured step must show as many DCK edges as ring edges, give or take the one at an end.
    Returns (miscounted FB periods, FB periods checked, steps where the buffer lost edges); a
    divider that gives no FB period at all returns none checked."""
    ring_edges = crossings(time, diff, 0.0)
    fb_edges = crossings(time, fb, vdd / 2)
    clock_edges = crossings(time, dck, vdd / 2)
    times, _ = step_times(steps, start)
    changes = [begin for begin, before, after in zip(times[1:], steps[:-1], steps[1:])
               if before.ratio != after.ratio]
    errors, checked = 0, 0
    for first, second in zip(fb_edges[:-1], fb_edges[1:]):
        if first < start or any(change - 1e-12 <= second and first < change + settle for change in changes):
            continue
        index = int(np.searchsorted(times, first, side="right")) - 1
        count = np.count_nonzero((clock_edges > first) & (clock_edges <= second))
        checked += 1
        errors += int(count != steps[index].ratio)
    lost = 0
    for begin, step in zip(times, steps):
        if step.measure:
            window = (begin + step.length - MEASURE_S, begin + step.length)
            rings = np.count_nonzero((ring_edges > window[0]) & (ring_edges <= window[1]))
            clocks = np.count_nonzero((clock_edges > window[0]) & (clock_edges <= window[1]))
            lost += int(abs(rings - clocks) > 1)
    return errors, checked, lost


def step_currents(time, current, steps, start, slack=0.0, measure=MEASURE_S):
    """Mean of a current over the window in which each measured step's frequency is read,
    {(band, vd, vdd): A}. A window may end up to slack (the run's maximum step) past the run's
    last point, which ngspice places within a step of the end."""
    times, _ = step_times(steps, start)
    currents = {}
    for begin, step in zip(times, steps):
        if step.measure:
            end = begin + step.length
            if time[-1] < end <= time[-1] + slack:
                end = time[-1]
            currents[(step.band, step.vd, step.vdd)] = window_mean(time, current, end - measure, end)
    return currents


def gamma(f_from, f_to, i_from, i_to, min_log=GAMMA_MIN_LOG):
    """The exponent in f ~ I^gamma between two points, ln(f_to / f_from) / ln(i_to / i_from).

    A current that keeps its value within min_log in ln gives none."""
    if not np.all(np.isfinite([f_from, f_to, i_from, i_to])):
        raise BenchError("gamma needs finite frequencies and currents")
    if min(f_from, f_to) <= 0:
        raise BenchError("gamma needs two positive frequencies")
    if i_from * i_to <= 0:
        raise BenchError("IREP carries no current, or changes sign, between the two points")
    log_current = np.log(i_to / i_from)
    if abs(log_current) <= min_log:
        raise BenchError(f"IREP does not move with Vd (ln of its ratio {log_current:+.1e}, "
                         f"within {min_log:g} of 0)")
    return float(np.log(f_to / f_from) / log_current)


def gamma_figures(frequencies, currents, vdd, bands=BANDS):
    """gamma_bN_low over Vd = -0.4 to 0 V and gamma_bN_high over 0 to +0.4 V on every band, and
    their spread gamma_min and gamma_max once every band gave both. frequencies and currents are
    keyed (band, vd, vdd). Returns the figures and, for each one missing, why."""
    figures, missing = {}, []
    spans = {"low": (VD_LEVELS[0], 0.0), "high": (0.0, VD_LEVELS[-1])}
    for band in bands:
        for side, levels in spans.items():
            name = f"gamma_b{band}_{side}"
            keys = [(band, vd, vdd) for vd in levels]
            absent = [key for key in keys if key not in frequencies or key not in currents]
            if absent:
                missing.append(f"{name}: band {band} was not measured at Vd = {absent[0][1]:+.1f} V")
                continue
            try:
                figures[name] = gamma(*(frequencies[key] for key in keys), *(currents[key] for key in keys))
            except BenchError as error:
                missing.append(f"{name}: {error}")
    if figures and not missing:
        figures["gamma_min"] = min(figures.values())
        figures["gamma_max"] = max(figures.values())
    return figures, missing


def rtl_parameter(name, path=SEQUENCER):
    """An integer parameter of the sequencer, `parameter int NAME = N`, which must be set once."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = re.findall(rf"\bparameter\s+int\s+{re.escape(name)}\s*=\s*(\d+)\s*[,;)]", text)
    if len(found) != 1:
        raise BenchError(f"{path} sets {name} {len(found)} times, not once")
    return int(found[0])


def window_frequency(time, diff, begin, end):
    """Frequency of the differential output over the whole periods between begin and end, from
    both crossings."""
    edges = both_crossings(time, diff)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size % 2 == 0:
        inside = inside[1:]
    if inside.size < 3:
        raise BenchError(f"no whole period from {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
    return (inside.size - 1) / (2 * (inside[-1] - inside[0]))


def settled_error_pct(found, settled):
    """Worst |found / settled - 1| in % over every key of settled, which found must hold too."""
    if not settled:
        raise BenchError("no settled frequency to compare with")
    absent = sorted(set(settled) - set(found))
    if absent:
        raise BenchError(f"no frequency at {absent[0]} to compare with its settled value")
    return max(100 * abs(found[key] / settled[key] - 1) for key in settled)


def start_case_figures(cases, temps=TEMPS_C):
    """start_fall_pct and start_count_pct, each the worse of the temperatures in cases
    {temp: (at FAST's fall, over the first count)}, and start_settled_pct, the larger of the
    two."""
    absent = [temp for temp in temps if temp not in cases]
    if absent:
        raise BenchError(f"no start case at {absent[0]:g} C")
    fall = max(cases[temp][0] for temp in temps)
    count = max(cases[temp][1] for temp in temps)
    return {"start_fall_pct": fall, "start_count_pct": count, "start_settled_pct": max(fall, count)}


def step_levels(time, value, steps, start, band, vd, measure=MEASURE_S):
    """Lowest and highest value of a node over the measure window of the measured step at band
    and Vd."""
    times, _ = step_times(steps, start)
    found = [begin + step.length for begin, step in zip(times, steps)
             if step.measure and step.band == band and step.vd == vd]
    if len(found) != 1:
        raise BenchError(f"{len(found)} measured steps at band {band}, Vd = {vd:+.2f} V, not one")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = value[(time >= found[0] - measure) & (time <= found[0])]
    if inside.size < 2 or not np.all(np.isfinite(inside)):
        raise BenchError(f"no levels at band {band}, Vd = {vd:+.2f} V")
    low, high = inside.min(), inside.max()
    if high - low < START_SWING_V / 4:
        raise BenchError(f"the node does not swing at band {band}, Vd = {vd:+.2f} V")
    return low, high


def div_test_hz(frequencies, vdd):
    """The divider's test clock: 1.1 times band 7's top at +0.4 V, raised by the re-centring
    scale."""
    return DIV_TOP_MARGIN * RECENTRE_SCALE * frequencies[(DIV_TOP_BAND, VD_LEVELS[-1], vdd)]


def top_division_errors(time, diff, fb, dck, steps, start, vdd, clock_hz, settle=RATIO_SETTLE_S):
    """Errors of the divider at the top: the FB periods that division_errors finds miscounted,
    the steps in which the buffer lost edges, and the FB periods short of the fewest that
    clock_hz gives each step outside the settling after a ratio change. Returns (errors, FB
    periods checked)."""
    errors, checked, lost = division_errors(time, diff, fb, dck, steps, start, vdd, settle)
    least = sum(max(0, int((step.length - settle) * clock_hz / step.ratio) - 1) for step in steps)
    return errors + lost + max(0, least - checked), checked


def overlap_pct(low, high):
    """Least overlap of adjacent bands as a share of the smaller span, in %.

    low[b] and high[b] are band b's frequencies at Vd = -0.4 and +0.4 V."""
    if len(low) != len(high) or len(low) < 2:
        raise BenchError("overlap needs the two ends of two bands or more")
    worst = None
    for band in range(len(low) - 1):
        spans = (high[band] - low[band], high[band + 1] - low[band + 1])
        if min(spans) <= 0:
            raise BenchError(f"band {band} or {band + 1} does not rise with Vd")
        share = 100 * (high[band] - low[band + 1]) / min(spans)
        worst = share if worst is None else min(worst, share)
    return worst


def vd_for(curve, target):
    """Vd at which a band's f(Vd) reaches target: linear between measured points, and along the
    end segment beyond the measured range. curve is [(vd, Hz)] with f rising in Vd."""
    points = sorted(curve)
    if len(points) < 2:
        raise BenchError("a band needs two Vd points to be solved")
    vd = np.array([p[0] for p in points])
    frequency = np.array([p[1] for p in points])
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("frequency does not rise with Vd on a band")
    if target <= frequency[0]:
        segment = 0
    elif target >= frequency[-1]:
        segment = len(vd) - 2
    else:
        segment = int(np.searchsorted(frequency, target)) - 1
    v0, v1 = vd[segment], vd[segment + 1]
    f0, f1 = frequency[segment], frequency[segment + 1]
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def chosen_band(frequencies, target, steps=None):
    """The band the search keeps for target: its Vd = 0 frequency is the nearest.

    The bands measured at Vd = 0 must be adjacent. When the nearest is the top one measured and
    lies below target, the next band up is estimated from steps[band], its frequency ratio to
    this band, and must lie farther; likewise the next band down when the nearest is the bottom
    one measured and lies above target. Otherwise the result is refused."""
    bands = sorted(b for b, v in frequencies if v == 0.0)
    if not bands:
        raise BenchError("no band was measured at Vd = 0")
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise BenchError(f"the bands measured at Vd = 0 are not adjacent: {bands}")
    band = min(bands, key=lambda b: abs(frequencies[(b, 0.0)] - target))
    here = frequencies[(band, 0.0)]
    if band == bands[-1] and here < target and band != BANDS[-1]:
        if steps is None or abs(here * steps[band] - target) < target - here:
            raise UnmeasuredBand(f"band {band + 1} was not measured but may be nearer {target / 1e6:.0f} MHz")
    if band == bands[0] and here > target and band != BANDS[0]:
        if steps is None or abs(here / steps[band - 1] - target) < here - target:
            raise UnmeasuredBand(f"band {band - 1} was not measured but may be nearer {target / 1e6:.0f} MHz")
    return band


def curve(frequencies, band):
    return [(v, f) for (b, v), f in frequencies.items() if b == band]


def drift(points, calibrations, targets=TARGETS_HZ, steps=None):
    """Largest |Vd| that holds each target on the band calibrated at each calibration point.

    points maps a (temp, vdd) label to {(band, vd): Hz}; calibrations lists the labels where the
    search runs; steps[b] is band b+1's frequency over band b's, for bands not measured at a
    point. Returns (worst |Vd|, its case, worst search residual in %)."""
    worst = (-1.0, None)
    residual = 0.0
    for where in calibrations:
        for target in targets:
            band = chosen_band(points[where], target, steps)
            residual = max(residual, 100 * abs(points[where][(band, 0.0)] / target - 1))
            for label, measured in points.items():
                levels = {vd for vd, _ in curve(measured, band)}
                if not (min(levels, default=0) < 0 < max(levels, default=0)):
                    raise UnmeasuredBand(f"band {band} was not measured on both sides of Vd = 0 at {label}")
                needed = abs(vd_for(curve(measured, band), target))
                if needed > worst[0]:
                    worst = (needed, (where, target, band, label))
    return worst[0], worst[1], residual


def pushing(points, band, temp, supplies=SUPPLIES_V, vd=0.0):
    """% frequency per % VDD on a fixed band and Vd at one temperature."""
    low, high = (points[(temp, supply)][(band, vd)] for supply in supplies)
    middle = (supplies[0] + supplies[1]) / 2
    return ((high - low) / ((high + low) / 2)) / ((supplies[1] - supplies[0]) / middle)


def temperature_drift_pct(points, band, vdd, temps=TEMPS_C, vd=0.0):
    """% change of a fixed band and Vd from the cold to the hot end."""
    cold, hot = (points[(temp, vdd)][(band, vd)] for temp in temps)
    return 100 * (hot / cold - 1)


def started(time, diff, stop, expected_hz, window=START_WINDOW_S, swing=START_SWING_V,
            band=START_BAND):
    """True when the ring swings at the end of a start run, at a frequency within band
    (low, high) times its band's frequency from the fine run."""
    inside = time >= stop - window
    if inside.sum() < 2 or np.ptp(diff[inside]) < swing:
        return False
    edges = crossings(time, diff, 0.0)
    if np.count_nonzero(edges >= stop - window) < 4:
        return False
    frequency = mean_frequency(edges, stop - window, stop)
    return band[0] <= frequency / expected_hz <= band[1]


def first_swing(time, diff, swing=START_SWING_V):
    """Time at which the differential output first exceeds half the start swing."""
    above = np.nonzero(np.abs(diff) > swing / 2)[0]
    return time[above[0]] if above.size else float("nan")


def middle_frequency(frequencies, band, vdd):
    """A band's frequency at Vd = 0, or the mean of its two ends when 0 was not measured."""
    if (band, 0.0, vdd) in frequencies:
        return frequencies[(band, 0.0, vdd)]
    return (frequencies[(band, -VD_REACH_V, vdd)] + frequencies[(band, VD_REACH_V, vdd)]) / 2


def by_point(frequencies, temp):
    """{(temp, vdd): {(band, vd): Hz}} from step frequencies keyed (band, vd, vdd)."""
    points = {}
    for (band, vd, vdd), frequency in frequencies.items():
        points.setdefault((temp, vdd), {})[(band, vd)] = frequency
    return points


def write_table(path, points):
    """Every measured frequency, for the tuning plot."""
    with open(path, "w") as handle:
        handle.write("temp_c vdd_v band vd_v f_mhz\n")
        for (temp, vdd), frequencies in sorted(points.items()):
            for (band, vd), frequency in sorted(frequencies.items()):
                handle.write(f"{temp:g} {vdd:g} {band} {vd:+.3f} {frequency / 1e6:.3f}\n")


def point_bands(centres, targets=TARGETS_HZ, deviation=POINT_DEVIATION):
    """The near bands that the search can keep at an end point whose Vd = 0 frequencies are the
    corner's, centres {band: Hz}, all scaled by one factor within 1 +- deviation.

    A band is kept for a target when the span where it is the nearest band (between the
    midpoints to its neighbours) meets target / (1 + deviation) to target * (1 + deviation).
    Returns the bands from the lowest kept to the highest."""
    bands = sorted(centres)
    if not bands or bands != list(range(bands[0], bands[-1] + 1)):
        raise BenchError(f"the corner's bands at Vd = 0 are not adjacent: {bands}")
    frequency = [centres[band] for band in bands]
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("the corner's bands do not rise at Vd = 0")
    middles = [(low + high) / 2 for low, high in zip(frequency[:-1], frequency[1:])]
    spans = list(zip([-np.inf] + middles, middles + [np.inf]))
    kept = [band for band, (low, high) in zip(bands, spans)
            for target in targets if low <= target * (1 + deviation) and target / (1 + deviation) <= high]
    return tuple(range(min(kept), max(kept) + 1))


def start_undecided(result, window=START_MARGIN_S):
    """True when a start run failed but its ring first swung later than window before the run's
    end (or not at all), so a longer run might still see it start."""
    return (not result["ok"]) and not (result["first_s"] + EN_AT_S <= result["stop"] - window)


# ---------------------------------------------------------------- decks

def held(changes, edge):
    """Breakpoints of a level that holds each (time, value) change and moves to it over edge."""
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        if value != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, value)]
    return points


def on_supply(events, supply, edge=PIN_EDGE_S):
    """Breakpoints of a logic pin whose high level is the stepped supply at each moment."""
    level = held(events, edge)
    rail = held(supply, SUPPLY_EDGE_S)
    times = sorted({t for t, _ in level} | {t for t, _ in rail})
    lt, lv = zip(*level)
    rt, rv = zip(*rail)
    return pwl([(t, np.interp(t, lt, lv) * np.interp(t, rt, rv)) for t in times])


def pwl(points):
    """PWL text of breakpoints; a point closer than 1 ps to the one before is dropped."""
    out, last = [], -1.0
    for time, value in points:
        if time - last < 1e-12:
            continue
        out.append(f"{time:.6e} {value:.6g}")
        last = time
    return "pwl(" + " ".join(out) + ")"


def stimulus(analysis):
    """Every stepped source of one analysis, {source: PWL text}: the supplies, EN and FAST, the
    band bits and ratio as the sequencer drives them, Vd and the kick. Every supply and control
    pin follows the stepped VDD.

    settled: EN and FAST are high from the operating point (FAST low where it falls at 0), so the
    bias starts settled, and a kick out of S1P starts the ring; otherwise EN rises at EN_AT_S."""
    steps = analysis.steps
    times, _ = step_times(steps, analysis.start)
    times[0] = 0.0
    supply = [(t, s.vdd) for t, s in zip(times, steps)]
    rail = pwl(held(supply, SUPPLY_EDGE_S))
    waves = {"vddv": rail, "vdd": rail, "vddl": rail}
    enable = [(0, 1)] if analysis.settled else [(0, 0), (EN_AT_S, 1)]
    fast = enable + ([(analysis.fast_fall, 0)] if analysis.fast_fall < analysis.end else [])
    if analysis.settled and analysis.fast_fall <= 0:
        fast = [(0, 0)]
    release = POINT_RESET_RELEASE_S if analysis.settled else RESET_RELEASE_S
    pins = {"EN": enable, "FAST": fast, "RSTN": [(0, 0), (release, 1)], "OE": [(0, 1)]}
    for bit in range(3):
        pins[f"B{bit}"] = [(t, (s.band >> bit) & 1) for t, s in zip(times, steps)]
    for ratio in RATIOS:
        pins[f"R{ratio}"] = [(t, int(s.ratio == ratio)) for t, s in zip(times, steps)]
    for pin, events in pins.items():
        waves[f"v{pin.lower()}"] = on_supply(events, supply)
    half = pwl(held([(t, s.vd / 2) for t, s in zip(times, steps)], VD_EDGE_S))
    waves["vvdp"] = half
    waves["vvdn"] = half
    if analysis.settled:
        kick = [(0, 0), (KICK_AT_S, 0), (KICK_AT_S + KICK_EDGE_S, KICK_A),
                (KICK_AT_S + KICK_EDGE_S + KICK_WIDTH_S, KICK_A),
                (KICK_AT_S + 2 * KICK_EDGE_S + KICK_WIDTH_S, 0)]
    else:
        kick = [(0, 0)]
    waves["ikick"] = pwl(kick)
    return waves


def alter_lines(before, after):
    """Control lines that move each source whose PWL differs from before to after."""
    lines = []
    for source, wave in after.items():
        if wave != before[source]:
            lines.append(f"alter @{source}[pwl] = [ {wave[4:-1]} ]")
    return lines


def netlist(run, name, waves, temp=None):
    """Bias, vco, eight phase buffers, divider and loads, with the sources of one analysis."""
    lines = [f"* ring bench, {name}"]
    lines += run.includes(load_cells=True)
    if temp is not None:
        lines.append(f".temp {temp:g}")

    lines.append("* supplies: the vco's own (its current is printed), the IP's and the loads'")
    for source, node in (("vddv", "VDDV"), ("vdd", "VDD"), ("vddl", "VDDL")):
        lines.append(f"{source} {node} 0 {waves[source]}")

    lines.append("* EN and FAST, band bits and ratio, as the sequencer drives them")
    pins = {pin: waves[f"v{pin.lower()}"] for pin in
            ("EN", "FAST", "RSTN", "OE", "B0", "B1", "B2", "R6", "R7", "R8")}
    pins.update({"D0": "0", "D1": "0", "D2": "0", "D3": "0"})
    lines += pin_sources(pins)

    lines.append("* Vd around the bias cell's VCM, each side through the op-amp's output resistance")
    lines.append(f"vvdp VCP_drv VCM {waves['vvdp']}")
    lines.append(f"vvdn VCM VCN_drv {waves['vvdn']}")
    lines.append(f"rvcp VCP_drv VCP {VD_SOURCE_OHM}")
    lines.append(f"rvcn VCN_drv VCN {VD_SOURCE_OHM}")

    lines.append("* the pump's input diode, which IREP pulls on")
    lines.append("xpump IREPD IREPD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 "
                 "pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0")
    lines.append("virep IREPD IREP 0")

    lines.append("* a kick out of S1P starts a settled ring from its balanced operating point")
    lines.append(f"ikick S1P 0 {waves['ikick']}")

    lines.append("* bias, ring, phase buffers as in pll_analog, divider")
    lines.append("xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias")
    lines.append("xvco VCP VCN B0 B1 B2 EN FAST NB_VI IREP S1P S1N S2P S2N S3P S3N S4P S4N VDDV 0 vco")
    lines.append("xclk0 S1P S1N D0 D1 D2 D3 OE NB_BUF CLK0 VDD 0 phbuf")
    lines.append("xclk180 S1N S1P D0 D1 D2 D3 OE NB_BUF CLK180 VDD 0 phbuf")
    lines.append("xclk90 S3P S3N D0 D1 D2 D3 OE NB_BUF CLK90 VDD 0 phbuf")
    lines.append("xclk270 S3N S3P D0 D1 D2 D3 OE NB_BUF CLK270 VDD 0 phbuf")
    lines.append("xdivbuf S2P S2N 0 0 0 0 VDD NB_BUF DCK VDD 0 phbuf")
    lines.append("xdum2 S2N S2P 0 0 0 0 0 NB_BUF DUM2 VDD 0 phbuf")
    lines.append("xdum4p S4P S4N 0 0 0 0 0 NB_BUF DUM4P VDD 0 phbuf")
    lines.append("xdum4n S4N S4P 0 0 0 0 0 NB_BUF DUM4N VDD 0 phbuf")
    lines.append("xdiv DCK R6 R7 R8 RSTN FB FBL VDD 0 div")

    lines.append("* loads: a clock buffer and 30 fF on each output, the PFD's receiver on FB")
    for clock in ("CLK0", "CLK90", "CLK180", "CLK270"):
        lines.append(f"xload{clock.lower()} {clock} 0 0 VDDL VDDL {clock}_L sky130_fd_sc_hd__clkbuf_8")
        lines.append(f"cwire{clock.lower()} {clock} 0 30f")
    lines.append("xfbrx FB 0 0 VDDL VDDL FB_L sky130_fd_sc_hd__inv_2")
    lines.append("cwirefb FB 0 10f")
    lines += logic_load()
    return lines


def deck(run, name, analyses, temp=None, probe=False):
    """One ngspice run of several transients on one netlist, each from its own operating point:
    the sources move between them by alter, so the kit's models are read and expanded once.

    probe: the first analysis is the first start run; the ones after it end START_MARGIN_S past
    its first swing (at least START_STOP_S past EN, at most START_PROBE_S), which the run
    prints as start_stop. Returns the deck and its data files, one an analysis."""
    waves = [stimulus(analysis) for analysis in analyses]
    lines = netlist(run, name, waves[0], temp)
    vectors = " ".join(SAVES)
    lines += [
        f".options method=trap wnflag=1 klu {analyses[0].options}".rstrip(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale=false",
        f"save {vectors}",
    ]
    data = []
    for index, analysis in enumerate(analyses):
        if index:
            lines += alter_lines(waves[index - 1], waves[index])
            if analysis.options != analyses[index - 1].options:
                lines.append(f"option {analysis.options}")
        stop = "$start_stop" if probe and index else f"{analysis.end:.6e}"
        lines.append(f"tran {analysis.step_max:.3e} {stop} 0 {analysis.step_max:.3e}")
        lines.append("rusage traniter tranpoints time")
        data.append(f"{analysis.name}.dat")
        lines.append(f"wrdata {data[-1]} {vectors}")
        if probe and index == 0:
            lines += [
                "* the end of the other start runs, from this one's first swing",
                f"let start_swing = abs(v(s1p) - v(s1n)) gt {START_SWING_V / 2:g}",
                "let start_first = vecmin(time + (1 - start_swing))",
                f"let start_last = start_first + {START_MARGIN_S:.6e}",
                f"let start_least = {EN_AT_S + START_STOP_S:.6e}",
                f"let start_most = {START_PROBE_S:.6e}",
                "let start_last = start_last * (start_last gt start_least) + start_least * (start_last le start_least)",
                "let start_last = start_last * (start_last lt start_most) + start_most * (start_last ge start_most)",
                "set start_stop = $&start_last",
                "echo start_stop = $start_stop",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", data


def simulate(run, name, analyses, temp=None, probe=False):
    """Run one deck of analyses; returns their waveforms, each checked to reach its end."""
    text, data = deck(run, name, analyses, temp, probe)
    if probe and len(analyses) > 1:
        run.say(f"{name}: {analyses[0].name} {analyses[0].end * 1e9:.0f} ns, then "
                f"{', '.join(a.name for a in analyses[1:])} to {START_MARGIN_S * 1e9:.0f} ns past its first swing")
    else:
        run.say(f"{name}: " + ", ".join(f"{a.name} {a.end * 1e9:.0f} ns" for a in analyses))
    if REUSE[0]:
        with open(os.path.join(run.run_dir, f"{name}.log")) as handle:
            log = handle.read()
    else:
        log = run_ngspice(run, name, text, outputs=data)
    say_cpu(run, name, log)
    ends = [analysis.end for analysis in analyses]
    if probe and len(analyses) > 1:
        ends[1:] = [log_values(log, ["start_stop"])["start_stop"]] * (len(analyses) - 1)
    waves = []
    for analysis, path, end in zip(analyses, data, ends):
        wave = read_wrdata(os.path.join(run.run_dir, path), list(PROBES))
        if abs(wave["time"][-1] - end) > analysis.step_max:
            raise BenchError(f"{analysis.name} ends at {wave['time'][-1] * 1e9:.3f} ns, not at "
                             f"{end * 1e9:.3f} ns")
        wave["diff"] = wave["s1p"] - wave["s1n"]
        waves.append(wave)
    return waves


def say_cpu(run, name, log):
    """Report the CPU time that ngspice gave its analyses in one run."""
    try:
        seconds = log_values(log, ["Total analysis time (seconds)"])["Total analysis time (seconds)"]
    except BenchError:
        return
    run.say(f"{name}: {seconds:.0f} CPU-s in its analyses")


def divider_deck(run, analysis, levels, clock_hz):
    """The divider's clock buffer as the ring decks place it, the divider and their loads; the
    buffer's inputs come from two sines through DIV_SOURCE_OHM, each between its node's levels
    (low, high) in levels (S2P's, S2N's). Returns the deck and its data file."""
    waves = stimulus(analysis)
    lines = ["* ring bench, divider at the top"]
    lines += run.includes(load_cells=True)
    lines.append("* supplies: the IP's and the loads'")
    for source, node in (("vdd", "VDD"), ("vddl", "VDDL")):
        lines.append(f"{source} {node} 0 {waves[source]}")
    lines.append("* EN, FAST, reset and ratio, as the sequencer drives them")
    lines += pin_sources({pin: waves[f"v{pin.lower()}"] for pin in ("EN", "FAST", "RSTN", "R6", "R7", "R8")})
    lines.append("* stage 2 of the ring, as two sines in opposite phase between its levels")
    for node, (low, high), phase in (("S2P", levels[0], 0), ("S2N", levels[1], 180)):
        lines.append(f"v{node.lower()} {node}_drv 0 sin({(high + low) / 2:.6g} {(high - low) / 2:.6g} "
                     f"{clock_hz:.6e} 0 0 {phase})")
        lines.append(f"r{node.lower()} {node}_drv {node} {DIV_SOURCE_OHM}")
    lines.append("* bias, the divider's clock buffer and the divider")
    lines.append("xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias")
    lines.append("xdivbuf S2P S2N 0 0 0 0 VDD NB_BUF DCK VDD 0 phbuf")
    lines.append("xdiv DCK R6 R7 R8 RSTN FB FBL VDD 0 div")
    lines.append("* loads: the PFD's receiver on FB")
    lines.append("xfbrx FB 0 0 VDDL VDDL FB_L sky130_fd_sc_hd__inv_2")
    lines.append("cwirefb FB 0 10f")
    lines += logic_load()
    data = f"{analysis.name}.dat"
    vectors = "v(s2p) v(s2n) v(fb) v(dck)"
    lines += [
        f".options method=trap wnflag=1 klu {analysis.options}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale=false",
        f"save {vectors}",
        f"tran {analysis.step_max:.3e} {analysis.end:.6e} 0 {analysis.step_max:.3e}",
        "rusage traniter tranpoints time",
        f"wrdata {data} {vectors}",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", data


def divider_analysis(vdd, clock_hz):
    """/8, /6 and /7 in turn, at the step that gives DIV_STEPS_A_CYCLE of the clock; FAST low."""
    steps = tuple(Step(DIV_TOP_BAND, VD_LEVELS[-1], vdd, ratio, length=RATIO_STEP_S) for ratio in (8, 6, 7))
    step_max = np.floor(1e13 / (DIV_STEPS_A_CYCLE * clock_hz)) / 1e13
    return Analysis("div_top", steps, POINT_START_S, step_max, fast_fall=0.0)


def simulate_divider(run, analysis, levels, clock_hz):
    """Run the divider deck; returns its waveform, checked to reach its end."""
    name = analysis.name
    text, data = divider_deck(run, analysis, levels, clock_hz)
    run.say(f"{name}: {clock_hz / 1e6:.0f} MHz, /8, /6 and /7, {analysis.end * 1e9:.0f} ns at "
            f"{analysis.step_max * 1e12:.1f} ps")
    if REUSE[0] and os.path.exists(os.path.join(run.run_dir, f"{name}.log")):
        with open(os.path.join(run.run_dir, f"{name}.log")) as handle:
            log = handle.read()
    else:
        log = run_ngspice(run, name, text, outputs=[data])
    say_cpu(run, name, log)
    wave = read_wrdata(os.path.join(run.run_dir, data), ["s2p", "s2n", "fb", "dck"])
    if abs(wave["time"][-1] - analysis.end) > analysis.step_max:
        raise BenchError(f"{name} ends at {wave['time'][-1] * 1e9:.3f} ns, not at "
                         f"{analysis.end * 1e9:.3f} ns")
    wave["diff"] = wave["s2p"] - wave["s2n"]
    return wave


def steps_a_cycle(frequencies, step_max):
    """Time steps in a cycle of the fastest measured step, at the deck's maximum step."""
    return 1 / (max(frequencies.values()) * step_max)


def sweep_result(analysis, wave):
    """Frequencies, period spread, division and the first Vd = 0 step's currents of one sweep."""
    steps, start = analysis.steps, analysis.start
    frequencies, spread = step_frequencies(wave["time"], wave["diff"], steps, start)
    steps_per_cycle = steps_a_cycle(frequencies, analysis.step_max)
    if steps_per_cycle < MIN_STEPS_A_CYCLE:
        raise BenchError(f"{analysis.name}: {steps_per_cycle:.1f} steps a cycle at its "
                         f"fastest step, under {MIN_STEPS_A_CYCLE}; lower its maximum step")
    errors, checked, lost = division_errors(wave["time"], wave["diff"], wave["fb"], wave["dck"], steps,
                                            start, steps[0].vdd)
    result = {"frequencies": frequencies, "spread": spread, "division": (errors, checked, lost)}
    times, _ = step_times(steps, start)
    begin = next((t for t, s in zip(times, steps) if s.measure and s.vd == 0.0), None)
    if begin is not None:
        window = (wave["time"] >= begin) & (wave["time"] <= begin + STEP_S)
        result["vco_ma"] = -np.mean(wave["ivco"][window]) * 1e3
        result["irep_ua"] = np.mean(wave["irep"][window]) * 1e6
    return result


def start_result(wave, expected_hz):
    stop = wave["time"][-1]
    return {"ok": started(wave["time"], wave["diff"], stop, expected_hz),
            "first_s": first_swing(wave["time"], wave["diff"]) - EN_AT_S, "stop": stop}


# ---------------------------------------------------------------- main

def corner_steps(vdd):
    """The corner's own run: the upper bands at -0.4 and +0.4 V, the top of band 7 at /6 and /7,
    a walk down, and the near bands at +0.4, 0 and -0.4 V; the point runs measure the other ends
    of the temperature and supply ranges."""
    steps = vd_major(UPPER_BANDS, VD_ENDS, vdd)
    steps += [Step(BANDS[-1], VD_LEVELS[-1], vdd, ratio, measure=False, length=RATIO_STEP_S)
              for ratio in (6, 7)]
    steps += [Step(band, VD_LEVELS[-1], vdd, measure=False, length=WALK_S)
              for band in range(BANDS[-1] - 1, NEAR_BANDS[-1] - 1, -1)]
    steps += vd_major(NEAR_BANDS[::-1], VD_LEVELS[::-1], vdd)
    return steps


def corner_analyses(vdd):
    """The corner's own run, at the step its fastest band needs."""
    return [Analysis("corner", tuple(corner_steps(vdd)), POINT_START_S, STEP_MAX_S,
                     fast_fall=POINT_START_S + CORNER_FAST_AFTER_S)]


def point_step(frequencies, bands, vdd, deviation=POINT_DEVIATION):
    """Maximum step of the point runs: POINT_STEPS_A_CYCLE on the fastest step they measure, at
    the corner's frequency (frequencies, keyed (band, vd, vdd)) raised by deviation."""
    fastest = max([frequencies[(band, vd, vdd)] for band in bands for vd in VD_ENDS]
                  + [frequencies[(band, 0.0, vdd)] for band in NEAR_BANDS])
    step = 1 / (POINT_STEPS_A_CYCLE * fastest * (1 + deviation))
    return min(POINT_STEP_MAX_S, np.floor(step * 1e13) / 1e13)


def point_steps(vdd, bands=NEAR_BANDS):
    """A point run at one supply: every near band at Vd = 0, for pushing and temperature drift,
    and bands at -0.4 and +0.4 V, for the search."""
    return rows_steps([(VD_LEVELS[0], bands), (0.0, NEAR_BANDS), (VD_LEVELS[-1], bands)], vdd)


def point_analysis(temp, vdd, bands, step_max):
    return Analysis(point_name(temp, vdd), tuple(point_steps(vdd, bands)), POINT_START_S, step_max)


def start_analyses(vdd, bands=BANDS, stop=None):
    """One start run a band from EN rising, with no kick; the first ends at START_PROBE_S, or
    all at stop."""
    return [Analysis(f"start_b{band}", (Step(band, 0.0, vdd),), 0.0, START_STEP_MAX_S,
                     settled=False, options=START_OPTIONS,
                     stop=START_PROBE_S if stop is None else stop) for band in bands]


def upper_analysis(vdd):
    """The upper bands at Vd = 0, which the corner run leaves out, for gamma: a second transient
    in the corner's deck, settled with FAST high as the corner run measures them at +-0.4 V."""
    return Analysis("corner_upper", tuple(vd_major(UPPER_BANDS, (0.0,), vdd)), POINT_START_S, STEP_MAX_S)


def start_case_analyses(vdd, bias_cycles, settle_cycles, count_cycles, name="start_case",
                        step_max=START_STEP_MAX_S):
    """The start case's reference run and start run, and the start run's count window.

    The reference starts settled with FAST low, steps the bands and holds the trial band for
    START_HOLD_S. The start run raises EN and FAST at EN_AT_S, drops FAST bias_cycles REF
    periods later, steps the same bands from there and holds the trial band to the end of the
    search's first count, settle_cycles + count_cycles REF periods after FAST's fall."""
    sweep = [Step(band, 0.0, vdd, length=START_BAND_S) for band in BANDS]
    fall = EN_AT_S + bias_cycles * REF_PERIOD_S
    held_from = fall + len(sweep) * START_BAND_S
    window = (fall + settle_cycles * REF_PERIOD_S, fall + (settle_cycles + count_cycles) * REF_PERIOD_S)
    if window[0] < held_from + START_BAND_S:
        raise BenchError("the band steps after FAST's fall run into the search's first count")
    hold = Step(START_TRIAL_BAND, 0.0, vdd, measure=False, length=window[1] - held_from)
    settled_hold = Step(START_TRIAL_BAND, 0.0, vdd, measure=False, length=START_HOLD_S)
    reference = Analysis(f"{name}_reference", tuple(sweep + [settled_hold]), POINT_START_S, step_max,
                         fast_fall=0.0, options=START_OPTIONS)
    start = Analysis(f"{name}_run", tuple(sweep + [hold]), fall, step_max, fast_fall=fall, settled=False,
                     options=START_OPTIONS)
    return reference, start, window


def start_case_result(reference, start, window, waves):
    """The start case at one temperature from its two waveforms: the worst departure in % of the
    bands at FAST's fall ("fall_pct") and of the trial band over the count window ("count_pct")
    from their values in the reference run, which holds the trial band settled over the end of
    its hold."""
    settled, _ = step_frequencies(waves[0]["time"], waves[0]["diff"], reference.steps, reference.start)
    found, _ = step_frequencies(waves[1]["time"], waves[1]["diff"], start.steps, start.start)
    for analysis, frequencies in ((reference, settled), (start, found)):
        steps_per_cycle = steps_a_cycle(frequencies, analysis.step_max)
        if steps_per_cycle < START_MIN_STEPS_A_CYCLE:
            raise BenchError(f"{analysis.name}: {steps_per_cycle:.1f} steps a cycle at its fastest band, "
                             f"under {START_MIN_STEPS_A_CYCLE}")
    end = reference.end
    trial = window_frequency(waves[0]["time"], waves[0]["diff"], end - START_HOLD_S + START_BAND_S, end)
    counted = window_frequency(waves[1]["time"], waves[1]["diff"], *window)
    return {"fall_pct": settled_error_pct(found, settled),
            "count_pct": settled_error_pct({"trial": counted}, {"trial": trial}),
            "settled": settled, "found": found, "trial": trial, "counted": counted}


def other_points(temp, vdd):
    """The (temp, vdd) points that point runs measure: every end of the temperature and supply
    ranges that is not the corner's own (temp, vdd), which the corner run measures."""
    return [(t, v) for t in TEMPS_C for v in SUPPLIES_V if (t, v) != (temp, vdd)]


def point_name(temp, vdd):
    """point_m40c_1v71 for -40 C, 1.71 V."""
    return f"point_{temp:+.0f}c_".replace("+", "p").replace("-", "m") + f"{vdd:.2f}".replace(".", "v")


def point_runs(pool, run, bands, step_max, name="points"):
    """Point runs at every other end point, one ngspice run a temperature, started in pool."""
    jobs = {}
    for temp in TEMPS_C:
        here = [(t, v) for t, v in other_points(run.temp, run.vdd) if t == temp]
        if here:
            analyses = [point_analysis(t, v, bands, step_max) for t, v in here]
            tag = point_name(temp, 0).rsplit("_", 1)[0].replace("point", name)
            jobs[tag] = (analyses, pool.submit(simulate, run, tag, analyses, temp))
    return jobs


def collect(jobs, points):
    """Merge point runs into points; returns their (spread, division) sums."""
    spread, division = 0.0, np.zeros(3, dtype=int)
    for analyses, job in jobs.values():
        for analysis, wave in zip(analyses, job.result()):
            result = sweep_result(analysis, wave)
            temp = next(t for t in TEMPS_C if analysis.name == point_name(t, analysis.steps[0].vdd))
            points.update(by_point(result["frequencies"], temp))
            spread = max(spread, result["spread"])
            division += result["division"]
    return spread, division


def figures_of(points, here, corner, spread, division, starts, vdd):
    mine = points[here]
    low = [mine[(band, -VD_REACH_V)] for band in BANDS]
    high = [mine[(band, VD_REACH_V)] for band in BANDS]
    boxes = [(temp, supply) for temp in TEMPS_C for supply in SUPPLIES_V]
    missing = [label for label in boxes if label not in points]
    if missing:
        raise BenchError(f"no run at {missing}")
    ratios = [(high[b + 1] + low[b + 1]) / (high[b] + low[b]) for b in BANDS[:-1]]
    worst_vd, case, residual = drift(points, boxes, steps=ratios)
    errors, checked, lost = (int(value) for value in division)
    figures = {
        "f_low_mhz": low[0] / 1e6,
        "f_high_mhz": high[-1] / 1e6,
        "overlap_pct": overlap_pct(low, high),
        "drift_vd_v": worst_vd,
        "start_ok": int(all(result["ok"] for result in starts.values())),
        "push_pct": max((pushing(points, band, temp) for band in NEAR_BANDS for temp in TEMPS_C),
                        key=abs),
        "temp_drift_pct": max((temperature_drift_pct(points, band, supply)
                               for band in NEAR_BANDS for supply in SUPPLIES_V), key=abs),
        "residual_pct": residual,
    }
    for band in BANDS:
        figures[f"kvco_f_b{band}"] = (high[band] - low[band]) / (VD_REACH_V * (high[band] + low[band]))
    figures["div_errors"] = errors
    figures["div_periods_checked"] = checked
    figures["divbuf_lost_steps"] = lost
    figures["div_top_mhz"] = high[-1] / 1e6
    figures["period_spread_pct"] = 100 * spread
    figures["start_ns"] = 1e9 * max(result["first_s"] for result in starts.values())
    figures["iunit_ua"] = corner["irep_ua"]
    figures["vco_power_mw"] = corner["vco_ma"] * vdd
    return figures, case


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="development only: model header instead of $SIGNOFF_HEADER")
    parser.add_argument("--netlist", action="append", help="development only: cell netlists")
    parser.add_argument("--dir", help="development only: run folder instead of $SIGNOFF_DIR")
    parser.add_argument("--reuse", action="store_true",
                        help="development only: measure the waveforms already in the run folder")
    args = parser.parse_args()
    REUSE[:] = [args.reuse]
    try:
        run = Run.from_env("ring", header=args.header, netlists=args.netlist, run_dir=args.dir)
    except BenchError as error:
        sys.exit(f"ring bench: {error}")
    here = (run.temp, run.vdd)

    try:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            corners = corner_analyses(run.vdd) + [upper_analysis(run.vdd)]
            corner_job = pool.submit(simulate, run, "corner", corners)
            starts_list = start_analyses(run.vdd)
            start_job = pool.submit(simulate, run, "start", starts_list, probe=True)
            corner_waves = corner_job.result()
            corner = sweep_result(corners[0], corner_waves[0])
            frequencies = corner["frequencies"]
            centres = {band: frequencies[(band, 0.0, run.vdd)] for band in NEAR_BANDS}
            bands = point_bands(centres)
            step_max = point_step(frequencies, bands, run.vdd)
            run.say(f"point runs on bands {bands[0]} to {bands[-1]} at {step_max * 1e12:.1f} ps")
            jobs = point_runs(pool, run, bands, step_max)

            # gamma from the corner's deck: its own run, and the upper bands at Vd = 0
            gamma_frequencies, gamma_currents = dict(frequencies), {}
            for analysis, wave in zip(corners, corner_waves):
                if analysis is not corners[0]:
                    gamma_frequencies.update(step_frequencies(wave["time"], wave["diff"], analysis.steps,
                                                              analysis.start)[0])
                gamma_currents.update(step_currents(wave["time"], wave["irep"], analysis.steps,
                                                    analysis.start, analysis.step_max))
            gammas, no_gamma = gamma_figures(gamma_frequencies, gamma_currents, run.vdd)

            # the start case, at the slow corner
            start_case_jobs = {}
            if run.corner == START_CORNER:
                cycles = [rtl_parameter(name) for name in ("BIAS_CYCLES", "SETTLE_CYCLES", "COUNT_CYCLES")]
                for temp in TEMPS_C:
                    tag = point_name(temp, START_CASE_VDD).replace("point", "start_case")
                    reference, start_run, window = start_case_analyses(START_CASE_VDD, *cycles, name=tag)
                    job = pool.submit(simulate, run, tag, [reference, start_run], temp)
                    start_case_jobs[temp] = (reference, start_run, window, job)

            # the divider at the top, at the fast corner
            divider_job = None
            if run.corner == DIVIDER_CORNER:
                clock_hz = div_test_hz(frequencies, run.vdd)
                levels = [step_levels(corner_waves[0]["time"], corner_waves[0][node], corners[0].steps,
                                      corners[0].start, DIV_TOP_BAND, VD_LEVELS[-1])
                          for node in ("s2p", "s2n")]
                run.say(f"div_top: S2P {levels[0][0]:.3f} to {levels[0][1]:.3f} V, S2N {levels[1][0]:.3f} "
                        f"to {levels[1][1]:.3f} V at band {DIV_TOP_BAND}, Vd = {VD_LEVELS[-1]:+.1f} V")
                divider = divider_analysis(run.vdd, clock_hz)
                divider_job = pool.submit(simulate_divider, run, divider, levels, clock_hz)

            starts = {}
            for analysis, wave in zip(starts_list, start_job.result()):
                band = analysis.steps[0].band
                starts[band] = start_result(wave, middle_frequency(frequencies, band, run.vdd))
            late = [band for band, result in starts.items() if start_undecided(result)]
            if late:
                run.say(f"start runs again to {START_RETRY_S * 1e9:.0f} ns on bands {late}")
                retries = start_analyses(run.vdd, late, START_RETRY_S)
                for analysis, wave in zip(retries, pool.submit(simulate, run, "start_retry", retries).result()):
                    band = analysis.steps[0].band
                    starts[band] = start_result(wave, middle_frequency(frequencies, band, run.vdd))

            points = by_point(frequencies, run.temp)
            spread, division = collect(jobs, points)
            spread = max(spread, corner["spread"])
            division += corner["division"]
            try:
                figures, case = figures_of(points, here, corner, spread, division, starts, run.vdd)
            except UnmeasuredBand as error:
                run.say(f"{error}: point runs again on every near band")
                points = by_point(frequencies, run.temp)
                step_max = point_step(frequencies, NEAR_BANDS, run.vdd)
                spread, division = collect(point_runs(pool, run, NEAR_BANDS, step_max, "points_all"),
                                           points)
                spread = max(spread, corner["spread"])
                division += corner["division"]
                figures, case = figures_of(points, here, corner, spread, division, starts, run.vdd)

            figures.update(gammas)
            cases = {}
            for temp, (reference, start_run, window, job) in start_case_jobs.items():
                cases[temp] = start_case_result(reference, start_run, window, job.result())
            if cases:
                figures.update(start_case_figures({temp: (result["fall_pct"], result["count_pct"])
                                                   for temp, result in cases.items()}))
            if divider_job is not None:
                wave = divider_job.result()
                errors, checked = top_division_errors(wave["time"], wave["diff"], wave["fb"], wave["dck"],
                                                       divider.steps, divider.start, run.vdd, clock_hz)
                run.say(f"div_top: {errors} errors over {checked} FB periods checked at /8, /6 and /7")
                figures["div_test_mhz"] = clock_hz / 1e6
                figures["div_top_errors"] = errors
    except BenchError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    mine = points[here]
    write_table(os.path.join(run.run_dir, TABLE), points)
    for band in BANDS:
        middle = f"{mine[(band, 0.0)] / 1e6:.1f}" if (band, 0.0) in mine else "-"
        run.say(f"band {band}: {mine[(band, -VD_REACH_V)] / 1e6:.1f} / {middle} / "
                f"{mine[(band, VD_REACH_V)] / 1e6:.1f} MHz at Vd = -0.4 / 0 / +0.4 V")
    where, target, band, label = case
    run.say(f"worst hold: calibrated at {where[0]:g} C, {where[1]:g} V on band {band} for "
            f"{target / 1e6:.0f} MHz, |Vd| = {figures['drift_vd_v']:.3f} V at {label[0]:g} C, {label[1]:g} V")
    for band, result in sorted(starts.items()):
        run.say(f"start on band {band}: {'yes' if result['ok'] else 'NO'}, "
                f"first swing {result['first_s'] * 1e9:.0f} ns after EN")
    for temp, result in sorted(cases.items()):
        moved = {key[0]: 100 * (result["found"][key] / f - 1) for key, f in result["settled"].items()}
        worst = max(moved, key=lambda band: abs(moved[band]))
        run.say(f"start case at {temp:g} C: band {worst} {moved[worst]:+.3f} % at FAST's fall, band "
                f"{START_TRIAL_BAND} {100 * (result['counted'] / result['trial'] - 1):+.3f} % over the "
                f"first count ({result['trial'] / 1e6:.1f} MHz settled)")
    for reason in no_gamma:
        print(f"ring bench: no {reason}", file=sys.stderr)
    run.say(f"divider: {figures['div_errors']} of {figures['div_periods_checked']} FB periods "
            f"miscounted; clock buffer lost edges in {figures['divbuf_lost_steps']} steps")
    if figures["div_periods_checked"] == 0:
        print("ring bench: the divider gave no FB period to check (its clock buffer passed no "
              "clock); the band figures above do not depend on it", file=sys.stderr)
    try:
        print_figures(figures)
    except BenchError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
