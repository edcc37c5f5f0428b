#!/usr/bin/env python3
"""Ring bench: bands, reach, drift, pushing, start-up and division of the vco on its loads."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from ngbench import (BenchError, Run, crossings, log_values, logic_load, mean_frequency,
                     pin_sources, print_figures, read_wrdata, run_ngspice)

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

TABLE = "tuning.txt"
REUSE = [False]
PROBES = ("s1p", "s1n", "fb", "dck", "ivco", "irep")
SAVES = ("v(s1p)", "v(s1n)", "v(fb)", "v(dck)", "i(vddv)", "i(virep)")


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
    """One transient of a run: its steps from start, maximum step, when FAST falls (inf: never),
    whether it starts settled with a kick, its options, and its end (None: the steps' end)."""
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

    settled: EN and FAST are high from the operating point, so the bias starts settled, and a
    kick out of S1P starts the ring; otherwise EN rises at EN_AT_S."""
    steps = analysis.steps
    times, _ = step_times(steps, analysis.start)
    times[0] = 0.0
    supply = [(t, s.vdd) for t, s in zip(times, steps)]
    rail = pwl(held(supply, SUPPLY_EDGE_S))
    waves = {"vddv": rail, "vdd": rail, "vddl": rail}
    enable = [(0, 1)] if analysis.settled else [(0, 0), (EN_AT_S, 1)]
    fast = enable + ([(analysis.fast_fall, 0)] if analysis.fast_fall < analysis.end else [])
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
        lines.append("rusage traniter tranpoints")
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
            corners = corner_analyses(run.vdd)
            corner_job = pool.submit(simulate, run, "corner", corners)
            starts_list = start_analyses(run.vdd)
            start_job = pool.submit(simulate, run, "start", starts_list, probe=True)
            corner = sweep_result(corners[0], corner_job.result()[0])
            frequencies = corner["frequencies"]
            centres = {band: frequencies[(band, 0.0, run.vdd)] for band in NEAR_BANDS}
            bands = point_bands(centres)
            step_max = point_step(frequencies, bands, run.vdd)
            run.say(f"point runs on bands {bands[0]} to {bands[-1]} at {step_max * 1e12:.1f} ps")
            jobs = point_runs(pool, run, bands, step_max)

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
