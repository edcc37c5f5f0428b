#!/usr/bin/env python3
"""Ring bench: bands, reach, drift, pushing, start-up and division of the vco on its loads."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from ngbench import (BenchError, Run, crossings, logic_load, mean_frequency, pin_sources,
                     print_figures, read_wrdata, run_ngspice)

TARGETS_HZ = (600e6, 700e6, 800e6)
VD_REACH_V = 0.4
VD_LEVELS = (-0.4, 0.0, 0.4)
VD_ENDS = (-0.4, 0.4)
BANDS = tuple(range(8))
# Every band that the search can keep for 600, 700 or 800 MHz at some end of the temperature and
# supply ranges is measured at -0.4, 0 and +0.4 V at every point. Kept in the ring bench runs of
# this set: bands 1 to 3 at tt, 1 to 4 at slow (800 MHz nearest band 4, 781 to 830 MHz at
# Vd = 0), 0 to 2 at fast (600 MHz nearest band 0 at 1.89 V). chosen_band refuses a result where
# an unmeasured neighbour could be nearer.
NEAR_BANDS = (0, 1, 2, 3, 4)
UPPER_BANDS = (5, 6, 7)
TEMPS_C = (-40.0, 105.0)
SUPPLIES_V = (1.71, 1.89)
RATIOS = (6, 7, 8)

# In the corner run EN rises at EN_AT_S and FAST falls 32 REF cycles later, as the sequencer
# drives it. Each step holds a band, Vd and supply for STEP_S and is measured over its last
# MEASURE_S (or its last whole period, within LONG_MEASURE_S, where the ring is too slow for
# MEASURE_S); a Vd move of 0.4 V or a supply move first waits out a dwell.
EN_AT_S = 5e-9
FAST_S = 32 / 100e6
CORNER_START_S = 170e-9
RESET_RELEASE_S = 20e-9
STEP_S = 10e-9
MEASURE_S = 5e-9
LONG_MEASURE_S = 8e-9

# The points at the other ends of the temperature and supply ranges are one transient each,
# started from the operating point with EN and FAST high, so the bias starts settled: an EN start
# took about 75 ns to start the bias and left it 6 % high 80 ns later (tt, -40 C), and a supply
# step inside a run left it moving 1.5 % over the next 40 ns. A 5 fC kick out of S1P starts the
# ring (full swing within 5 ns; the frequency 20 ns later was within 0.02 % of that at 60 ns).
POINT_START_S = 20e-9
POINT_RESET_RELEASE_S = 5e-9
KICK_A = 50e-6
KICK_AT_S = 1e-9
KICK_WIDTH_S = 100e-12
VD_DWELL_S = 8e-9
SUPPLY_DWELL_S = 20e-9
SUPPLY_EDGE_S = 5e-9
PIN_EDGE_S = 100e-12
VD_EDGE_S = 200e-12
RATIO_SETTLE_S = 4e-9
RATIO_STEP_S = 20e-9
WALK_S = 4e-9
# The decks sit at their maximum step, so each costs about its length over the step. Trap reads a
# ring low by about 550 / N^2 % at N steps a cycle (point run at tt, -40 C, 1.71 V: band 4 at
# +0.4 V, 1187.4 MHz at 15 ps, 0.21 % lower at 22 ps and 0.31 % at 25 ps). The corner run holds
# band 7, 2317 MHz at +0.4 V at fast, so 15 ps gives it 29 steps a cycle; the point runs hold
# bands 0 to 4 only, at most 1450 MHz (fast, -40 C, 1.89 V), so 22 ps gives them 31. Each deck
# must keep MIN_STEPS_A_CYCLE on the fastest step it measures, or the bench fails.
STEP_MAX_S = 15e-12
POINT_STEP_MAX_S = 22e-12
MIN_STEPS_A_CYCLE = 28
# abstol and vntol below the defaults' 1 pA and 1 uV cut Newton iterations from 3.95 to 3.6 a
# point (tt, -40 C, 1.71 V point run, bands 0 to 4 at -0.4 V: the same frequencies to 1 kHz;
# the tt corner run's 21 within 0.002 %)
OPTIONS = "reltol=3e-3 abstol=1e-10 vntol=1e-5"
PARALLEL = 2

# The start runs only decide whether the ring runs, so they use a coarse step and a loose
# tolerance. Their frequency reads low where the stage's time constant nears the step (0.3 %
# at tt on band 0, 36 % at fast on band 0), so a start asks for a swing at 0.4 to 1.5
# times the band's frequency from the fine run, over its last 15 ns. Each runs to 25 ns past
# the corner run's first swing (band 5's), and to 80 ns at least. The bands' first swings lie
# within 6 ns of band 5's (slow: 121 to 129 ns after EN); the baseline start runs of 775d615,
# cut there, passed on every band at tt, slow and fast (they had run to 35 ns past, and to
# 120 ns, with a 25 ns window).
START_STOP_S = 80e-9
START_MARGIN_S = 25e-9
START_WINDOW_S = 15e-9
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


@dataclass(frozen=True)
class Step:
    band: int
    vd: float
    vdd: float
    ratio: int = 8
    measure: bool = True
    length: float = STEP_S


# ---------------------------------------------------------------- schedules

def vd_major(bands, levels, vdd, ratio=8):
    """Steps over bands at each Vd level in turn, alternating the band order, so that each
    step moves one band or, with a dwell first (longer for a longer move), one Vd level."""
    steps = []
    for index, vd in enumerate(levels):
        order = bands if index % 2 == 0 else tuple(reversed(bands))
        if steps:
            dwell = VD_DWELL_S * max(1.0, abs(vd - steps[-1].vd) / 0.4)
            steps.append(Step(order[0], vd, vdd, ratio, measure=False, length=dwell))
        steps += [Step(band, vd, vdd, ratio) for band in order]
    return steps


def supply_move(step, vdd):
    """A dwell that carries the last step's band and Vd to a new supply."""
    return Step(step.band, step.vd, vdd, measure=False, length=SUPPLY_DWELL_S)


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
            raise BenchError(f"band {band + 1} was not measured but may be nearer {target / 1e6:.0f} MHz")
    if band == bands[0] and here > target and band != BANDS[0]:
        if steps is None or abs(here / steps[band - 1] - target) < here - target:
            raise BenchError(f"band {band - 1} was not measured but may be nearer {target / 1e6:.0f} MHz")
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
                if not curve(measured, band):
                    raise BenchError(f"band {band} was not measured at {label}")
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


def deck(run, name, steps, start, stop, step_max, fast_fall, temp=None, options="", settled=False):
    """One transient of bias, vco, eight phase buffers and divider, stepping band, Vd, supply
    and ratio; every supply and control pin follows the stepped VDD.

    settled: EN and FAST are high from the operating point, so the bias starts settled, and a
    kick out of S1P starts the ring (the point runs); otherwise EN rises at EN_AT_S."""
    lines = [f"* ring bench, {name}"]
    lines += run.includes(load_cells=True)
    if temp is not None:
        lines.append(f".temp {temp:g}")

    times, _ = step_times(steps, start)
    times[0] = 0.0
    supply = [(t, s.vdd) for t, s in zip(times, steps)]

    lines.append("* supplies: the vco's own (its current is printed), the IP's and the loads'")
    rail = pwl(held(supply, SUPPLY_EDGE_S)) if len({v for _, v in supply}) > 1 else f"{steps[0].vdd}"
    for source, node in (("vddv", "VDDV"), ("vdd", "VDD"), ("vddl", "VDDL")):
        lines.append(f"{source} {node} 0 {rail}")

    lines.append("* EN and FAST, band bits and ratio, as the sequencer drives them")
    enable = [(0, 1)] if settled else [(0, 0), (EN_AT_S, 1)]
    pins = {
        "EN": on_supply(enable, supply),
        "FAST": on_supply(enable + ([(fast_fall, 0)] if fast_fall < stop else []), supply),
        "RSTN": on_supply([(0, 0), (POINT_RESET_RELEASE_S if settled else RESET_RELEASE_S, 1)], supply),
        "OE": on_supply([(0, 1)], supply),
        "D0": "0", "D1": "0", "D2": "0", "D3": "0",
    }
    for bit in range(3):
        pins[f"B{bit}"] = on_supply([(t, (s.band >> bit) & 1) for t, s in zip(times, steps)], supply)
    for ratio in RATIOS:
        pins[f"R{ratio}"] = on_supply([(t, int(s.ratio == ratio)) for t, s in zip(times, steps)], supply)
    lines += pin_sources(pins)

    lines.append("* Vd around the bias cell's VCM, each side through the op-amp's output resistance")
    half = pwl(held([(t, s.vd / 2) for t, s in zip(times, steps)], VD_EDGE_S))
    lines.append(f"vvdp VCP_drv VCM {half}")
    lines.append(f"vvdn VCM VCN_drv {half}")
    lines.append(f"rvcp VCP_drv VCP {VD_SOURCE_OHM}")
    lines.append(f"rvcn VCN_drv VCN {VD_SOURCE_OHM}")

    lines.append("* the pump's input diode, which IREP pulls on")
    lines.append("xpump IREPD IREPD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 "
                 "pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0")
    lines.append("virep IREPD IREP 0")

    if settled:
        lines.append("* a kick out of S1P starts the ring from its balanced operating point")
        lines.append(f"ikick S1P 0 pulse(0 {KICK_A:g} {KICK_AT_S:.3e} 20p 20p {KICK_WIDTH_S:.3e})")

    lines.append("* bias, ring, phase buffers as in pll_analog, divider")
    lines.append("xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias")
    lines.append("xvco VCP VCN B0 B1 B2 EN NB_VI IREP S1P S1N S2P S2N S3P S3N S4P S4N VDDV 0 vco")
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

    data = f"{name}.dat"
    vectors = " ".join(SAVES)
    lines += [
        f".options method=trap wnflag=1 klu {options}".rstrip(),
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {step_max:.3e} {stop:.6e} 0 {step_max:.3e}",
        "set wr_singlescale=false",
        f"wrdata {data} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", data


def simulate(run, name, steps, start, step_max, fast_fall, temp=None, options="", stop=None,
             settled=False):
    _, end = step_times(steps, start)
    stop = end if stop is None else stop
    text, data = deck(run, name, steps, start, stop, step_max, fast_fall, temp, options, settled)
    run.say(f"{name}: {stop * 1e9:.0f} ns, {sum(s.measure for s in steps)} measured steps")
    if not REUSE[0]:
        run_ngspice(run, name, text, outputs=[data])
    wave = read_wrdata(os.path.join(run.run_dir, data), list(PROBES))
    wave["diff"] = wave["s1p"] - wave["s1n"]
    return wave


def steps_a_cycle(frequencies, step_max):
    """Time steps in a cycle of the fastest measured step, at the deck's maximum step."""
    return 1 / (max(frequencies.values()) * step_max)


def sweep_job(run, name, steps, start, fast_fall, temp=None, settled=False, step_max=STEP_MAX_S):
    wave = simulate(run, name, steps, start, step_max, fast_fall, temp, OPTIONS, settled=settled)
    frequencies, spread = step_frequencies(wave["time"], wave["diff"], steps, start)
    steps_per_cycle = steps_a_cycle(frequencies, step_max)
    if steps_per_cycle < MIN_STEPS_A_CYCLE:
        raise BenchError(f"{name}: {steps_per_cycle:.1f} steps a cycle at its "
                         f"fastest step, under {MIN_STEPS_A_CYCLE}; lower its maximum step")
    errors, checked, lost = division_errors(wave["time"], wave["diff"], wave["fb"], wave["dck"], steps,
                                            start, steps[0].vdd)
    times, _ = step_times(steps, start)
    begin = next(t for t, s in zip(times, steps) if s.measure and s.vd == 0.0)
    window = (wave["time"] >= begin) & (wave["time"] <= begin + STEP_S)
    return {"frequencies": frequencies, "spread": spread,
            "first_s": first_swing(wave["time"], wave["diff"]) - EN_AT_S,
            "vco_ma": -np.mean(wave["ivco"][window]) * 1e3,
            "irep_ua": np.mean(wave["irep"][window]) * 1e6,
            "division": (errors, checked, lost)}


def start_stop(first_s):
    """End of the start runs, from the corner run's first swing after EN (nan if none)."""
    if np.isnan(first_s):
        return EN_AT_S + START_STOP_S
    return EN_AT_S + max(START_STOP_S, first_s + START_MARGIN_S)


def start_job(run, band, vdd, expected_hz, stop):
    steps = [Step(band, 0.0, vdd)]
    wave = simulate(run, f"start_b{band}", steps, stop, START_STEP_MAX_S, stop,
                    options=START_OPTIONS, stop=stop)
    return {"ok": started(wave["time"], wave["diff"], stop, expected_hz),
            "first_s": first_swing(wave["time"], wave["diff"]) - EN_AT_S}


# ---------------------------------------------------------------- main

def corner_steps(vdd, other_vdd=None):
    """The corner's own run: the upper bands at -0.4 and +0.4 V (from before FAST falls, as
    they enter no drift figure), the top of band 7 at /6 and /7, the near bands after FAST, and
    (other_vdd, development only) the near bands again at another supply; the bench measures
    the other end of the supply range in a point run."""
    steps = vd_major(UPPER_BANDS, VD_ENDS, vdd)
    steps += [Step(BANDS[-1], VD_LEVELS[-1], vdd, ratio, measure=False, length=RATIO_STEP_S)
              for ratio in (6, 7)]
    for band in range(BANDS[-1] - 1, NEAR_BANDS[-1] - 1, -1):
        steps.append(Step(band, VD_LEVELS[-1], vdd, measure=False, length=WALK_S))
    steps += vd_major(NEAR_BANDS[::-1], VD_LEVELS[::-1], vdd)
    if other_vdd is not None:
        steps.append(supply_move(steps[-1], other_vdd))
        steps += vd_major(NEAR_BANDS, VD_LEVELS, other_vdd)
    return steps


def point_steps(vdd):
    """A point run: the near bands at -0.4, 0 and +0.4 V at one supply."""
    return vd_major(NEAR_BANDS, VD_LEVELS, vdd)


def other_points(temp, vdd):
    """The (temp, vdd) points that point runs measure: every end of the temperature and supply
    ranges that is not the corner's own (temp, vdd), which the corner run measures."""
    return [(t, v) for t in TEMPS_C for v in SUPPLIES_V if (t, v) != (temp, vdd)]


def point_name(temp, vdd):
    """point_m40c_1v71 for -40 C, 1.71 V."""
    return f"point_{temp:+.0f}c_".replace("+", "p").replace("-", "m") + f"{vdd:.2f}".replace(".", "v")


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
            corner_job = pool.submit(sweep_job, run, "corner", corner_steps(run.vdd),
                                     CORNER_START_S, EN_AT_S + FAST_S)
            point_jobs = {(temp, vdd): pool.submit(sweep_job, run, point_name(temp, vdd),
                                                   point_steps(vdd), POINT_START_S, float("inf"),
                                                   temp, settled=True, step_max=POINT_STEP_MAX_S)
                          for temp, vdd in other_points(run.temp, run.vdd)}
            corner = corner_job.result()
            frequencies = corner["frequencies"]
            stop = start_stop(corner["first_s"])
            start_jobs = {band: pool.submit(start_job, run, band, run.vdd,
                                            middle_frequency(frequencies, band, run.vdd), stop)
                          for band in BANDS if band != UPPER_BANDS[0]}
            points = by_point(frequencies, run.temp)
            spread = corner["spread"]
            errors, checked, lost = corner["division"]
            for (temp, _), job in point_jobs.items():
                result = job.result()
                points.update(by_point(result["frequencies"], temp))
                spread = max(spread, result["spread"])
                errors += result["division"][0]
                checked += result["division"][1]
                lost += result["division"][2]
            starts = {band: job.result() for band, job in start_jobs.items()}
    except BenchError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    starts[UPPER_BANDS[0]] = {"ok": not np.isnan(corner["first_s"]), "first_s": corner["first_s"]}

    try:
        mine = points[here]
        low = [mine[(band, -VD_REACH_V)] for band in BANDS]
        high = [mine[(band, VD_REACH_V)] for band in BANDS]
        boxes = [(temp, vdd) for temp in TEMPS_C for vdd in SUPPLIES_V]
        missing = [label for label in boxes if label not in points]
        if missing:
            raise BenchError(f"no run at {missing}")
        ratios = [(high[b + 1] + low[b + 1]) / (high[b] + low[b]) for b in BANDS[:-1]]
        worst_vd, case, residual = drift(points, boxes, steps=ratios)
        figures = {
            "f_low_mhz": low[0] / 1e6,
            "f_high_mhz": high[-1] / 1e6,
            "overlap_pct": overlap_pct(low, high),
            "drift_vd_v": worst_vd,
            "start_ok": int(all(result["ok"] for result in starts.values())),
            "push_pct": max((pushing(points, band, temp) for band in NEAR_BANDS for temp in TEMPS_C),
                            key=abs),
            "temp_drift_pct": max((temperature_drift_pct(points, band, vdd)
                                   for band in NEAR_BANDS for vdd in SUPPLIES_V), key=abs),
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
        figures["vco_power_mw"] = corner["vco_ma"] * run.vdd
    except BenchError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    write_table(os.path.join(run.run_dir, TABLE), points)
    for band in BANDS:
        middle = f"{mine[(band, 0.0)] / 1e6:.1f}" if (band, 0.0) in mine else "-"
        run.say(f"band {band}: {low[band] / 1e6:.1f} / {middle} / {high[band] / 1e6:.1f} MHz "
                f"at Vd = -0.4 / 0 / +0.4 V")
    where, target, band, label = case
    run.say(f"worst hold: calibrated at {where[0]:g} C, {where[1]:g} V on band {band} for "
            f"{target / 1e6:.0f} MHz, |Vd| = {worst_vd:.3f} V at {label[0]:g} C, {label[1]:g} V")
    for band, result in sorted(starts.items()):
        run.say(f"start on band {band}: {'yes' if result['ok'] else 'NO'}, "
                f"first swing {result['first_s'] * 1e9:.0f} ns after EN")
    run.say(f"divider: {errors} of {checked} FB periods miscounted; clock buffer lost edges in "
            f"{lost} steps")
    if checked == 0:
        print("ring bench: the divider gave no FB period to check (its clock buffer passed no "
              "clock); the band figures above do not depend on it", file=sys.stderr)
    try:
        print_figures(figures)
    except BenchError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
