#!/usr/bin/env python3
"""Loop bench: the model's parameters from the blocks, and the whole loop on transistors."""
import argparse
import dataclasses
import hashlib
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ngbench import (BUFFERS, CELLS, LEVELS, ROOT, BenchError, Run, buffer_start,  # noqa: E402
                     crossings, level_pwl, log_values, logic_load, mean_frequency, netlist_lines,
                     pin_sources, print_figures, read_raw, read_wrdata, run_ngspice,
                     subcircuit_nodes, window_mean)
from model import loop as phase_model  # noqa: E402
from model import noise as phase_noise  # noqa: E402
from model.params import BANDS, RATIOS, LoopParams, ParamError  # noqa: E402

REF_HZ = 100e6
REF_EDGE_S = 100e-12
TARGETS_HZ = {8: 800e6, 7: 700e6, 6: 600e6}

# At -40 C the ring deck on the phase buffers of 04:55 found no operating point by gmin or
# source stepping and its pseudo-transient start ran for over 14 minutes; 1 Tohm from every
# node let it converge (tool notes). It is a conductance on the matrix diagonal, no noise
# source: the ring's node noise came out the same to four digits with it, and its sixteen
# operating points took 88 s instead of 249 s. On the whole loop it moved FB by 3 ps in 100 ns.
DECK_OPTIONS = ".options method=trap wnflag=1 rshunt=1e12"
# The transient decks (ring and whole loop) solve with KLU, which cut the closed lock deck's
# transient by 15 % and the lock bench's four-band ring deck at tt from 125 to 80 CPU-s (its
# operating points 42 to 14 s) for 0.01 % in frequency; the noise decks keep the default
# sparse solver, which KLU breaks there.
TRAN_OPTIONS = DECK_OPTIONS + " klu"

# ring decks: each band from its own operating point (times in s from the band's start).
# The ring starts from the operating point and its currents settle over about 8 ns. The
# band run gives the frequency at Vd = 0 and IREP; the gain run starts at Vd = +probe,
# steps to -probe and then to 0, whose step gives the ring's response time.
RING_ZERO = (6e-9, 13e-9)
RING_PLUS = (8e-9, 15e-9)
RING_MINUS_AT = 15e-9
RING_MINUS = (23e-9, 30e-9)
RING_BACK_AT = 30e-9
RING_BACK = (38e-9, 45e-9)
RING_PROBE_V = 0.1
RING_WANDER = 0.03
RING_STEPS_PER_CYCLE = 50
RING_TOP_HZ = 1.6e9
RING_STEP_MARGIN = 1.3
RING_COARSE = 0.35
RING_PLACEHOLDER_STEP = 1.16
# The divider's TSPC flops have nodes that float while RSTN is high and DCK static, so the
# ring decks' operating point found no solution by Newton, gmin or source stepping and fell
# to ngspice's transient operating point (model bench, tt, bands deck: 21 CPU-minutes on
# band 0's operating point alone, unfinished). RSTN is low in the operating point,
# as in the lock deck, and released well before the first window; the divider only loads DCK.
RING_RESET_RELEASE_S = 1e-9
# The phase buffers' keepers start latched (ngbench.buffer_start): band 1 at tt read 606.777
# against 606.674 MHz without, and the operating point took about 330 iterations, not 2900.
VCO_POLE_BOUNDS_S = (0.02e-9, 8e-9)

# pfd deck: aligned edges, then REF leading and FB leading by growing offsets
PFD_ALIGNED = 2
PFD_OFFSETS_S = np.round(np.arange(0.15e-9, 0.951e-9, 0.05e-9), 15)
PFD_FIRST_EDGE_S = 2e-9
PFD_CYCLE_S = 5e-9
PFD_HIGH_S = 2e-9
PFD_SAMPLE_S = 3.5e-9
PFD_STEP_S = 10e-12

# closed filter's transimpedance: the delay is read at the loop's crossover
RESPONSE_FREQUENCIES_HZ = (1e4, 1e9)

# filter deck: one side's transfer admittance, INP to OUTN
FILTER_FREQUENCIES_HZ = np.logspace(3, 10, 36)

# noise analyses: points a decade and the range, which holds 10 kHz to 50 MHz
NOISE_FREQUENCIES_HZ = (1e3, 1e9)
NOISE_POINTS = 20
JITTER_BAND_HZ = (10e3, 50e6)

# the vco's shared bias nodes, which every ring stage sees: their noise is FM (the filtered
# ring line, the V-to-I line, the cascode gates and the CML loads' gate line)
SHARED_NODES = ["NB_VI", "xvco.VBV", "xvco.VCG", "xvco.VPL"]
FM_INJECTION_A = 200e-9

# the ring's own nodes: kicks step through the cycle, then the noise into S1P at points of it
RING_NODES = ["S1P", "S1N", "S2P", "S2N", "S3P", "S3N", "S4P", "S4N"]
KICK_COUNT = 20
KICK_SPACING = 7
KICK_BEFORE = 3
KICK_SETTLE = 4
KICK_START_S = 15e-9
KICK_CHARGE_C = 0.25e-15
KICK_WIDTH_S = 10e-12
KICK_EDGE_S = 2e-12
KICK_STEPS_PER_CYCLE = 60
NOISE_POINTS_CYCLE = 16
NODE_NOISE_HZ = 1e6

# the plant's Vd range, and the bias figures that no deck here measures
VD_REACH_V = 0.4
BIAS_SETTLE_S = 300e-9
RING_FILTER_S = 0.5e-6

# op-amp limit deck: resistive feedback each side and a swept input current
LIMIT_FEEDBACK_OHM = 200e3
LIMIT_SWEEP_A = 12e-6
LIMIT_RAMP_S = 1e-6
LIMIT_POINTS = 400

# lock run: the whole transistor loop at /8 from a preset band and Vd, 1 ns phase step
LOCK_TARGET_HZ = 800e6
LOCK_STEPS_PER_CYCLE = 50
STEP_S = 1e-9
LOCK_WINDOW_S = 60e-12
LOCK_CYCLES = 20
FREQ_TOLERANCE = 1e-3
POWER_CYCLES = 10
JITTER_CYCLES = 10
PRESET_TRIES = 3
PRESET_TOLERANCE = 0.01
OPEN_REF_START_S = 5e-9
ENABLE_AFTER_S = 40e-9
SETTLE_RUN_S = 0.6e-6
SETTLE_RUN_MIN_S = 0.4e-6
SETTLE_MARGIN_CYCLES = 3
LOCK_PROBE_GROUP = 4
RESET_RELEASE_S = 5e-9

# probes at the PFD's inputs, the output, the supply and the filter
PROBES = {
    "ref": "v(ref)",
    "fb": "v(xpll.xana.fb)",
    "clk0": "v(clk0)",
    "ivdd": "i(vdd)",
    "vcp": "v(xpll.xana.vcp)",
    "vcn": "v(xpll.xana.vcn)",
    "perr": "v(perr)",
}


# ---------------------------------------------------------------- measurements

def steady_frequency(edges, t_from, t_to):
    """Mean frequency of the edges in a window, refused if the period wanders in it."""
    frequency = mean_frequency(edges, t_from, t_to)
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    periods = np.diff(inside)
    spread = (periods.max() - periods.min()) * frequency
    if spread > RING_WANDER:
        raise BenchError(f"the ring's period wanders {spread:.1%} from cycle to cycle between "
                         f"{t_from * 1e9:.0f} and {t_to * 1e9:.0f} ns at {frequency / 1e6:.0f} MHz: "
                         "it does not oscillate steadily")
    return frequency


def ring_zero(wave):
    """Frequency at Vd = 0 and IREP, from the start of a band's run."""
    edges = crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
    return {"f_zero": steady_frequency(edges, *RING_ZERO),
            "irep": window_mean(wave["time"], wave["irep"], *RING_ZERO)}


def ring_gain(wave, back=True):
    """Kvco about Vd = 0, and with the step back to Vd = 0 the frequency there and the ring's
    response time, from a band's gain run."""
    time = wave["time"]
    edges = crossings(time, wave["s1p"] - wave["s1n"], 0.0)
    f_plus = steady_frequency(edges, *RING_PLUS)
    f_minus = steady_frequency(edges, *RING_MINUS)
    result = {"f_plus": f_plus, "f_minus": f_minus,
              "kvco": (f_plus - f_minus) / (2 * RING_PROBE_V)}
    if back:
        f_zero = steady_frequency(edges, *RING_BACK)
        result.update({
            "f_zero": f_zero, "irep": window_mean(time, wave["irep"], *RING_BACK),
            "step_tau": step_time_constant(edges, RING_BACK_AT, f_minus, f_zero, RING_BACK[1])})
    return result


def step_time_constant(edges, at, f_before, f_after, until):
    """Time constant of the ring's frequency after a step of Vd at `at`, from its edges.

    The frequency is taken as f_before + (f_after - f_before)(1 - exp(-(t - at)/tau)), whose
    phase is fitted to the edges after the step, counting from the last edge before it."""
    edges = np.asarray(edges, dtype=float)
    before = edges[edges <= at]
    after = edges[(edges > at) & (edges <= until)]
    if before.size == 0 or after.size < 4:
        raise BenchError("too few edges around the Vd step to fit the ring's response")
    if f_after == f_before:
        raise BenchError("the Vd step did not move the ring's frequency")
    start = (at - before[-1]) * f_before
    cycles = np.arange(1, after.size + 1) - start

    def phase(t, tau):
        dt = t - at
        return f_after * dt - (f_after - f_before) * tau * (1 - np.exp(-dt / tau))

    def misfit(tau):
        return np.mean((phase(after, tau) - cycles) ** 2)

    low, high = VCO_POLE_BOUNDS_S
    fit = minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-14})
    if not low * 1.05 < fit.x < high * 0.95:
        raise BenchError(f"the ring's response time constant {fit.x * 1e9:.3f} ns is at the edge "
                         "of the fit")
    return fit.x


def fit_filter(frequency, admittance):
    """R3, C1 and C2 of C1 across R3 + C2, from the admittance at each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or frequency.shape != admittance.shape:
        raise BenchError("the filter fit needs six frequencies or more, one admittance each")
    if not np.all(np.isfinite(admittance)):
        raise BenchError("the filter admittance holds a value that is not a number")
    w = 2 * np.pi * frequency
    high, low = np.argmax(w), np.argmin(w)
    guess_r3 = 1 / admittance[high].real
    guess_c1 = admittance[high].imag / w[high]
    guess_c2 = admittance[low].imag / w[low] - guess_c1
    if min(guess_r3, guess_c1, guess_c2) <= 0:
        raise BenchError("the filter admittance is not that of C1 across R3 + C2")

    def residual(logs):
        r3, c1, c2 = np.exp(logs)
        model = 1j * w * c1 + 1 / (r3 + 1 / (1j * w * c2))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([guess_r3, guess_c1, guess_c2]), xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.02:
        raise BenchError(f"the filter's admittance departs {worst:.1%} from C1 across R3 + C2")
    r3, c1, c2 = np.exp(fit.x)
    return r3, c1, c2, worst


def pulse_widths(time, value, level):
    """(rise, width) of each high pulse of a waveform that crosses level."""
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((rise, later[0] - rise))
    return pulses


def pulse_after(pulses, t, within):
    """The width of the pulse that rises within `within` after t."""
    found = [width for rise, width in pulses if t <= rise <= t + within]
    if len(found) != 1:
        raise BenchError(f"expected one pulse within {within * 1e9:.1f} ns after {t * 1e9:.2f} ns, "
                         f"found {len(found)}")
    return found[0]


def perr_window(widths, flags):
    """Pulse width at which PERR turns on, from (width, PERR) pairs in any order."""
    widths = np.asarray(widths, dtype=float)
    flags = np.asarray(flags, dtype=int)
    if widths.size < 2 or widths.shape != flags.shape:
        raise BenchError("the PERR window needs two pulses or more, one flag each")
    order = np.argsort(widths)
    widths, flags = widths[order], flags[order]
    if flags[0] != 0 or flags[-1] != 1:
        raise BenchError("PERR does not turn on inside the swept pulse widths")
    if np.any(np.diff(flags) < 0):
        raise BenchError("PERR is not monotonic in the pulse width")
    first = int(np.argmax(flags))
    return (widths[first - 1] + widths[first]) / 2


# ---------------------------------------------------------------- decks

def deck(setup, name, body, analysis, vectors, options=DECK_OPTIONS):
    """A deck of the run's models and cells with one analysis that writes its vectors."""
    data = os.path.join(setup.run_dir, f"{name}.dat")
    lines = [f"* zinjectdramclock loop bench, {name}"]
    lines += setup.includes(load_cells=True)
    lines += body
    lines += [options, ".control", "set num_threads=1",
              "set wr_singlescale=false"]
    lines += analysis(data, " ".join(vectors))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", data


def supplies(vdd):
    return ["* supplies: the IP's own, and one for the output loads",
            f"vdd VDD 0 {vdd}", f"vddl VDDL 0 {vdd}"]


def ring_body(setup, vd_steps, code=0, fast=True):
    """Bias, vco on its eight buffers and the divider, pump as IREP's load; Vd from sources.

    FAST = 1 bypasses the ring line's filter for the transients; the noise decks take
    FAST = 0, as in lock, so that the filter is in the noise path. RSTN holds the divider
    in reset in the operating point (and so in the noise decks) and frees it at 1 ns."""
    vdd = setup.vdd
    half = vdd / 2
    lines = supplies(vdd)
    lines += pin_sources({
        "EN": f"{vdd}", "FAST": f"{vdd * int(fast)}", "LOOPEN": f"{vdd}",
        "B0": f"dc {vdd * (code & 1)}", "B1": f"dc {vdd * ((code >> 1) & 1)}",
        "B2": f"dc {vdd * ((code >> 2) & 1)}",
        "R6": "0", "R7": "0", "R8": f"{vdd}",
        "RSTN": level_pwl([(0, 0), (RING_RESET_RELEASE_S, 1)], vdd),
        "D0": "0", "D1": "0", "D2": "0", "D3": "0", "OE": f"{vdd}",
        "UP": "0", "UPB": f"{vdd}", "DN": "0", "DNB": f"{vdd}",
    })
    points_p, points_n = [], []
    level = vd_steps[0][1]
    points_p.append(f"0 {half + level / 2:.6g}")
    points_n.append(f"0 {half - level / 2:.6g}")
    for t, new in vd_steps[1:]:
        for point, sign in ((points_p, 1), (points_n, -1)):
            point.append(f"{t:.6e} {half + sign * level / 2:.6g}")
            point.append(f"{t + 10e-12:.6e} {half + sign * new / 2:.6g}")
        level = new
    lines += [
        "* control voltage from sources at the op-amp's output common mode",
        f"vvcp VCP 0 pwl({' '.join(points_p)})",
        f"vvcn VCN 0 pwl({' '.join(points_n)})",
        "xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias",
        "xvco VCP VCN B0 B1 B2 EN NB_VI IREP_RING S1P S1N S2P S2N S3P S3N S4P S4N VDD 0 vco",
        "* IREP into the pump, whose outputs sit at the virtual ground",
        "virep IREP IREP_RING 0",
        "xcp UP UPB DN DNB INP INN IREP LOOPEN VCM VDD 0 cp",
        f"vinp INP 0 {half}",
        f"vinn INN 0 {half}",
    ]
    lines += ring_loads()
    lines.append(f".ic v(s1p)={vdd} v(s1n)=0")
    lines += buffer_start(setup.netlists, setup.vdd)
    return lines


def ring_loads():
    """The ring's eight buffers, the divider and the output loads, as the analog core has them."""
    lines = ["* phase buffers, divider and output loads"]
    for name, inp, inn, out, oe in (
            ("xclk0", "S1P", "S1N", "CLK0", "OE"), ("xclk180", "S1N", "S1P", "CLK180", "OE"),
            ("xclk90", "S3P", "S3N", "CLK90", "OE"), ("xclk270", "S3N", "S3P", "CLK270", "OE"),
            ("xdivbuf", "S2P", "S2N", "DCK", "VDD"), ("xdum2", "S2N", "S2P", "DUM2", "0"),
            ("xdum4p", "S4P", "S4N", "DUM4P", "0"), ("xdum4n", "S4N", "S4P", "DUM4N", "0")):
        trim = "D0 D1 D2 D3" if oe == "OE" else "0 0 0 0"
        lines.append(f"{name} {inp} {inn} {trim} {oe} NB_BUF {out} VDD 0 phbuf")
    lines.append("xdiv DCK R6 R7 R8 RSTN FB FBL VDD 0 div")
    for clock in ("CLK0", "CLK90", "CLK180", "CLK270"):
        lines.append(f"xload{clock.lower()} {clock} 0 0 VDDL VDDL {clock}_L sky130_fd_sc_hd__clkbuf_8")
        lines.append(f"cwire{clock.lower()} {clock} 0 30f")
    lines += ["xfbrx FB 0 0 VDDL VDDL FB_L sky130_fd_sc_hd__inv_2", "cwirefb FB 0 10f"]
    lines += logic_load()
    return lines


RING_VECTORS = ["v(s1p)", "v(s1n)", "i(virep)"]
RING_NAMES = ["s1p", "s1n", "irep"]


def ring_deck(setup, name, runs, vd_steps):
    """One deck that runs each (code, stop, highest frequency) from its own operating point."""
    body = ring_body(setup, vd_steps)
    files = {code: os.path.join(setup.run_dir, f"{name}_{code}.dat") for code, _, _ in runs}

    def analysis(data, names):
        lines = [f"save {names}"]
        for code, stop, top in runs:
            step = 1 / (top * RING_STEPS_PER_CYCLE)
            lines += [f"alter vb{bit} dc = {setup.vdd * ((code >> bit) & 1)}" for bit in range(3)]
            lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {files[code]} {names}"]
        return lines

    text, _ = deck(setup, name, body, analysis, RING_VECTORS, options=TRAN_OPTIONS)
    run_ngspice(setup, name, text, outputs=[os.path.basename(path) for path in files.values()])
    return {code: read_wrdata(path, RING_NAMES) for code, path in files.items()}


def ring_bands(setup):
    """Frequency at Vd = 0 and IREP on every band, at half the time steps that set Kvco."""
    setup.say(f"ring: every band at Vd = 0, {RING_ZERO[1] * 1e9:.0f} ns each")
    runs = [(code, RING_ZERO[1], RING_TOP_HZ * RING_COARSE) for code in range(BANDS)]
    waves = ring_deck(setup, "bands", runs,
                      [(0.0, 0.0)])
    results = {code: ring_zero(wave) for code, wave in waves.items()}
    for code, r in results.items():
        setup.say(f"band {code}: {r['f_zero'] / 1e6:.1f} MHz, IREP {r['irep'] * 1e6:.2f} uA")
    return results


def ring_gains(setup, codes, band_hz, full=None):
    """Kvco on the bands asked, and on those in `full` (every band if None) also the frequency
    at Vd = 0 after the probes and the ring's response time.

    Each band's time step is set from its frequency at Vd = 0 (band_hz), with room for
    the probe's step up."""
    full = set(codes) if full is None else set(full)
    setup.say(f"ring: Kvco on bands {sorted(codes)}, the step back to Vd = 0 on {sorted(full)}")
    vd_steps = [(0.0, RING_PROBE_V), (RING_MINUS_AT, -RING_PROBE_V), (RING_BACK_AT, 0.0)]
    runs = [(code, RING_BACK[1] if code in full else RING_MINUS[1],
             band_hz[code] * RING_STEP_MARGIN) for code in sorted(codes)]
    waves = ring_deck(setup, "gains", runs, vd_steps)
    results = {code: ring_gain(wave, back=code in full) for code, wave in waves.items()}
    for code, r in results.items():
        line = f"band {code}: Kvco {r['kvco'] / 1e6:.1f} MHz/V"
        if code in full:
            line += (f", {r['f_zero'] / 1e6:.1f} MHz at Vd = 0, response "
                     f"{r['step_tau'] * 1e9:.2f} ns, IREP {r['irep'] * 1e6:.2f} uA")
        setup.say(line)
    return results


def pump_run(setup, ireps):
    """The pump's current with UP and with DN held, at each IREP, outputs at the virtual ground.

    IREP is drawn by a current source standing for the vco's IREP transistor, at the value
    that the ring run measured with the ring oscillating."""
    vdd = setup.vdd
    half = vdd / 2
    body = supplies(vdd)
    body += pin_sources({"EN": f"{vdd}", "FAST": f"{vdd}", "LOOPEN": f"{vdd}",
                         "UP": "dc 0", "UPB": f"dc {vdd}", "DN": "dc 0", "DNB": f"dc {vdd}"})
    body += ["xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias",
             f"iirep IREP 0 dc {ireps[0]:.6e}",
             "xcp UP UPB DN DNB INP INN IREP LOOPEN VCM VDD 0 cp",
             f"vinp INP 0 {half}", f"vinn INN 0 {half}"]

    def analysis(data, names):
        lines = []
        for index, irep in enumerate(ireps):
            lines.append(f"alter iirep dc = {irep:.6e}")
            for name, up in (("up", 1), ("down", 0)):
                lines += [f"alter vup dc = {vdd * up}", f"alter vupb dc = {vdd * (1 - up)}",
                          f"alter vdn dc = {vdd * (1 - up)}", f"alter vdnb dc = {vdd * up}",
                          "op", f"let pump_{name}_{index} = (i(vinp) - i(vinn)) / 2",
                          f"print pump_{name}_{index}"]
        return lines

    text, _ = deck(setup, "pump", body, analysis, [])
    log = run_ngspice(setup, "pump", text)
    names = [f"pump_{name}_{index}" for index in range(len(ireps)) for name in ("up", "down")]
    values = log_values(log, names)
    return [(values[f"pump_up_{index}"], -values[f"pump_down_{index}"])
            for index in range(len(ireps))]


def filter_run(setup):
    """R3, C1 and C2 of one side of lfrc, from its transfer admittance, INP to OUTN."""
    vdd = setup.vdd
    half = vdd / 2
    body = supplies(vdd)
    body += pin_sources({"LOOPEN": f"{vdd}"})
    body += [f"vinp INP 0 dc {half} ac 1", f"voutn OUTN 0 dc {half}",
             f"vinn INN 0 dc {half}", f"voutp OUTP 0 dc {half}",
             "xrc INP INN OUTP OUTN LOOPEN VDD 0 lfrc"]
    low, high = FILTER_FREQUENCIES_HZ[0], FILTER_FREQUENCIES_HZ[-1]
    points = int(round((FILTER_FREQUENCIES_HZ.size - 1) / np.log10(high / low)))

    def analysis(data, names):
        return [f"ac dec {points} {low:.4e} {high:.4e}",
                f"wrdata {data} real(i(voutn)) imag(i(voutn))"]

    text, data = deck(setup, "filter", body, analysis, [])
    run_ngspice(setup, "filter", text, outputs=[os.path.basename(data)])
    try:
        table = np.loadtxt(data)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the filter's admittance: {error}") from error
    if table.ndim != 2 or table.shape[1] != 4:
        raise BenchError(f"the filter's admittance has shape {table.shape}, not 4 columns")
    frequency = table[:, 0]
    admittance = table[:, 1] + 1j * table[:, 3]
    r3, c1, c2, worst = fit_filter(frequency, admittance)
    setup.say(f"filter: R3 {r3 / 1e3:.3f} kohm, C1 {c1 * 1e12:.4f} pF, C2 {c2 * 1e12:.3f} pF "
              f"(fit within {worst:.2%})")
    return r3, c1, c2


def output_limit(current, vd, gain):
    """|Vd| at which dVd/dI falls to half of the feedback's gain, on a sweep out from zero."""
    current = np.abs(np.asarray(current, dtype=float))
    vd = np.abs(np.asarray(vd, dtype=float))
    if current.size < 5 or current.shape != vd.shape or np.any(np.diff(current) <= 0):
        raise BenchError("the limit sweep needs five currents or more, rising from zero, one Vd each")
    slope = np.gradient(vd, current)
    start = int(np.argmax(current >= 0.05 * current[-1]))
    if slope[start] < 0.9 * gain:
        raise BenchError(f"the op-amp's closed-loop gain {slope[start]:.0f} ohm is short of "
                         f"{gain:.0f} ohm near Vd = 0")
    low = np.nonzero(slope[start:] < gain / 2)[0]
    if low.size == 0:
        raise BenchError("Vd did not reach the op-amp's limit within the sweep")
    return float(vd[start + low[0]])


def limit_run(setup):
    """The op-amp's differential output range: feedback resistors and a slow current ramp.

    A transient ramp is used, not a DC sweep, because a DC sweep can jump to another of
    the op-amp's operating points. The positive limit is read on the ramp up from zero,
    the negative one on the ramp down after it passes zero again."""
    vdd = setup.vdd
    top, ramp = LIMIT_SWEEP_A, LIMIT_RAMP_S
    body = supplies(vdd)
    body += pin_sources({"EN": f"{vdd}", "FAST": f"{vdd}"})
    body += ["xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias",
             "xoa INP INN VCP VCN NB_OA VCM VDD 0 opamp",
             f"rfp VCN INP {LIMIT_FEEDBACK_OHM:g}", f"rfn VCP INN {LIMIT_FEEDBACK_OHM:g}",
             "* one current into INP and out of INN: up to +top, down to -top",
             f"iinj INN INP pwl(0 0 {ramp:.4e} {top:.4e} {3 * ramp:.4e} {-top:.4e})"]

    def analysis(data, names):
        step = ramp / LIMIT_POINTS
        return [f"tran {step:.4e} {3 * ramp:.4e} 0 {step:.4e}", f"wrdata {data} v(vcp)-v(vcn)"]

    text, data = deck(setup, "limit", body, analysis, [])
    run_ngspice(setup, "limit", text, outputs=[os.path.basename(data)])
    wave = read_wrdata(data, ["vd"])
    time = wave["time"]
    current = np.interp(time, [0, ramp, 3 * ramp], [0, top, -top])
    rising = (time > 0) & (time <= ramp)
    below = time >= 2 * ramp
    gain = 2 * LIMIT_FEEDBACK_OHM
    high = output_limit(current[rising], wave["vd"][rising], gain)
    low = output_limit(current[below], wave["vd"][below], gain)
    setup.say(f"op-amp: Vd limits at +{high:.3f} and -{low:.3f} V")
    return min(high, low)


def clock_source(name, node, edges, vdd, stop):
    """A 0/VDD clock with 100 ps edges through 50 ohm, rising at the given times, high 4 ns."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t - REF_EDGE_S / 2, 0.0), (t + REF_EDGE_S / 2, vdd),
                   (t + PFD_HIGH_S - REF_EDGE_S / 2, vdd), (t + PFD_HIGH_S + REF_EDGE_S / 2, 0.0)]
    points.append((stop, 0.0))
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"v{name} {node}_drv 0 pwl({text})", f"r{name} {node}_drv {node} 50"]


def pfd_schedule():
    """REF and FB edges of the pfd run: aligned, then REF leading, then FB leading."""
    ref, fb, cases = [], [], []
    cycle = 0
    # the first cycle lets the flip-flops leave the operating point's mid-level state
    for side in ["settle"] + ["aligned"] * PFD_ALIGNED:
        t = PFD_FIRST_EDGE_S + cycle * PFD_CYCLE_S
        ref.append(t)
        fb.append(t)
        cases.append((side, t, 0.0))
        cycle += 1
    for side in ("up", "down"):
        for offset in PFD_OFFSETS_S:
            t = PFD_FIRST_EDGE_S + cycle * PFD_CYCLE_S
            early, late = t, t + offset
            ref.append(early if side == "up" else late)
            fb.append(late if side == "up" else early)
            cases.append((side, t, offset))
            cycle += 1
    return ref, fb, cases, PFD_FIRST_EDGE_S + cycle * PFD_CYCLE_S


def pfd_figures(wave, cases, vdd):
    """Reset pulse, edge-to-UP delay and PERR window from the pfd run."""
    level = vdd / 2
    up = pulse_widths(wave["time"], wave["up"], level)
    down = pulse_widths(wave["time"], wave["dn"], level)
    ref_edges = crossings(wave["time"], wave["ref"], level)
    reset, delay, widths, flags = [], [], {"up": [], "down": []}, {"up": [], "down": []}
    for side, t, offset in cases:
        window = PFD_CYCLE_S / 2
        start = t - REF_EDGE_S
        if side == "settle":
            continue
        if side == "aligned":
            reset += [pulse_after(up, start, window), pulse_after(down, start, window)]
            ref = ref_edges[(ref_edges >= start) & (ref_edges <= start + window)]
            rise = [r for r, _ in up if start <= r <= start + window]
            if ref.size != 1 or len(rise) != 1:
                raise BenchError(f"no single REF and UP edge at {t * 1e9:.1f} ns")
            delay.append(rise[0] - ref[0])
            continue
        width = pulse_after(up if side == "up" else down, start, window)
        sample = t + PFD_SAMPLE_S
        flag = int(np.interp(sample, wave["time"], wave["perr"]) > level)
        widths[side].append(width)
        flags[side].append(flag)
    windows = {side: perr_window(widths[side], flags[side]) for side in ("up", "down")}
    return {"reset_pulse_s": float(np.mean(reset)), "pfd_delay_s": float(np.mean(delay)),
            "perr_window_up_s": windows["up"], "perr_window_down_s": windows["down"]}


def pfd_run(setup, irep):
    """The PFD on the pump's switches: reset pulse, its delay and the PERR window."""
    vdd = setup.vdd
    half = vdd / 2
    ref, fb, cases, stop = pfd_schedule()
    body = supplies(vdd)
    body += pin_sources({"EN": f"{vdd}", "FAST": f"{vdd}", "LOOPEN": f"{vdd}", "PFDEN": f"{vdd}"})
    body += clock_source("ref", "REF", ref, vdd, stop) + clock_source("fb", "FB", fb, vdd, stop)
    body += ["xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias",
             "xpfd REF FB PFDEN UP UPB DN DNB PERR VDD 0 pfd",
             f"iirep IREP 0 dc {irep:.6e}",
             "xcp UP UPB DN DNB INP INN IREP LOOPEN VCM VDD 0 cp",
             f"vinp INP_HOLD 0 {half}", f"vinn INN_HOLD 0 {half}",
             "rinp INP INP_HOLD 10", "rinn INN INN_HOLD 10"]
    vectors = ["v(ref)", "v(up)", "v(dn)", "v(perr)"]

    def analysis(data, names):
        return [f"save {names}", f"tran {PFD_STEP_S:.3e} {stop:.4e} 0 {PFD_STEP_S:.3e}",
                f"wrdata {data} {names}"]

    text, data = deck(setup, "pfd", body, analysis, vectors)
    setup.say(f"pfd: {len(cases)} cycles, {stop * 1e9:.0f} ns")
    run_ngspice(setup, "pfd", text, outputs=[os.path.basename(data)])
    result = pfd_figures(read_wrdata(data, ["ref", "up", "dn", "perr"]), cases, vdd)
    setup.say(f"pfd: reset pulse {result['reset_pulse_s'] * 1e12:.0f} ps, REF to UP "
              f"{result['pfd_delay_s'] * 1e12:.0f} ps, PERR window "
              f"{result['perr_window_up_s'] * 1e12:.0f} ps (UP), "
              f"{result['perr_window_down_s'] * 1e12:.0f} ps (DN)")
    return result


def response_run(setup, r3, c1, c2):
    """Transimpedance of the closed filter, pump current to Vd, against the ideal network's.

    The op-amp's outputs are loaded by the vco's control inputs. A 1 Gohm resistor across
    each feedback path gives the op-amp a DC operating point; at the loop's frequencies it
    is four decades above Z."""
    vdd = setup.vdd
    body = supplies(vdd)
    body += pin_sources({"EN": f"{vdd}", "FAST": f"{vdd}", "LOOPEN": f"{vdd}"})
    body += ["xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias",
             "xoa INP INN VCP VCN NB_OA VCM VDD 0 opamp",
             "xrc INP INN VCP VCN LOOPEN VDD 0 lfrc",
             "rdcp VCN INP 1e9", "rdcn VCP INN 1e9",
             "* the pump's current, one amp in at INP and out at INN",
             "iinj INN INP dc 0 ac 1",
             "* the vco's control inputs, its ring held off",
             "xvco VCP VCN 0 0 0 0 NB_VI IREP_RING S1P S1N S2P S2N S3P S3N S4P S4N VDD 0 vco",
             f"virep IREP_RING 0 {vdd / 2}"]
    low, high = RESPONSE_FREQUENCIES_HZ

    def analysis(data, names):
        return [f"ac dec 20 {low:.4e} {high:.4e}",
                f"wrdata {data} real(v(vcp)-v(vcn)) imag(v(vcp)-v(vcn))"]

    text, data = deck(setup, "response", body, analysis, [])
    setup.say("response: the closed filter's transimpedance")
    run_ngspice(setup, "response", text, outputs=[os.path.basename(data)])
    try:
        table = np.loadtxt(data)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the filter's transimpedance: {error}") from error
    if table.ndim != 2 or table.shape[1] != 4:
        raise BenchError(f"the filter's transimpedance has shape {table.shape}, not 4 columns")
    frequency = table[:, 0]
    measured = (table[:, 1] + 1j * table[:, 3]) / 2
    return frequency, measured


def excess_delay(frequency, measured, r3, c1, c2, at_hz):
    """Delay of the measured transimpedance behind C1 across R3 + C2 at a frequency.

    The sign of the measured response is taken from its low-frequency end, where the ideal
    network's phase is -90 degrees."""
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequency.size < 4 or measured.shape != frequency.shape or not np.all(np.isfinite(measured)):
        raise BenchError("the transimpedance needs four frequencies or more, one finite value each")
    if not frequency[0] < at_hz < frequency[-1]:
        raise BenchError(f"{at_hz / 1e6:.2f} MHz lies outside the transimpedance sweep")
    s = 2j * np.pi * frequency
    ideal = 1 / (s * c1 + 1 / (r3 + 1 / (s * c2)))
    ratio = measured / ideal
    if ratio[0].real < 0:
        ratio = -ratio
    gain = np.abs(ratio)
    if abs(gain[0] - 1) > 0.05:
        raise BenchError(f"the closed filter's low-frequency gain is {gain[0]:.3f} of the network's")
    lag = -np.unwrap(np.angle(ratio))
    delay = np.interp(at_hz, frequency, lag / (2 * np.pi * frequency))
    return float(delay), float(np.interp(at_hz, frequency, gain))


# ---------------------------------------------------------------- noise

MOS_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps",
             ".rbsb", ".rd", ".rg", ".rs")
RESISTOR_PARTS = ("_1overf", "_thermal")
FLICKER_PARTS = (".1overf", "_1overf")


def noise_parts(vectors):
    """Each device's output noise (V^2/Hz) and its flicker share, from a noise1 raw plot.

    ngspice names a transistor's total onoise.m.<path> and a resistor's onoise_r.<path>,
    with one more suffix for each mechanism; the totals must add up to onoise_spectrum."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError("the noise plot has no frequency or onoise_spectrum")
    devices, flicker = {}, {}
    for name, vector in vectors.items():
        if name.startswith("onoise."):
            path, kind = name[len("onoise."):], MOS_PARTS
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            path, kind = name[len("onoise_"):], RESISTOR_PARTS
        else:
            continue
        part = next((suffix for suffix in kind if path.endswith(suffix)), None)
        if part is None:
            devices[path] = devices.get(path, 0.0) + np.asarray(vector, dtype=float) ** 2
        elif part in FLICKER_PARTS:
            flicker[path[: -len(part)]] = np.asarray(vector, dtype=float) ** 2
    if not devices:
        raise BenchError("the noise plot names no device")
    total = np.sum(list(devices.values()), axis=0)
    spectrum = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    if np.max(np.abs(total / spectrum - 1)) > 0.01:
        raise BenchError("the devices' noise does not add up to the output noise")
    return np.asarray(vectors["frequency"], dtype=float), devices, flicker


def instance(path):
    """The top-level instance a device belongs to (m.xvco.xmpt1.msky... gives xvco)."""
    fields = path.split(".")
    return fields[1] if len(fields) > 2 else "bench"


def grouped(devices, flicker, groups):
    """Noise (V^2/Hz) and its flicker part by group; groups maps a name to a test of the path."""
    total = {name: 0.0 for name in groups}
    slow = {name: 0.0 for name in groups}
    for path, spectrum in devices.items():
        for name, member in groups.items():
            if member(path):
                total[name] = total[name] + spectrum
                slow[name] = slow[name] + flicker.get(path, 0.0)
                break
    return total, slow


def noise_deck(setup, name, body, output, source, frequencies=NOISE_FREQUENCIES_HZ):
    """Run a .noise analysis and return its noise1 plot's vectors."""
    raw = os.path.join(setup.run_dir, f"{name}.raw")
    low, high = frequencies

    def analysis(data, names):
        return [f"noise {output} {source} dec {NOISE_POINTS} {low:.4e} {high:.4e} 1",
                "setplot noise1", "set filetype=ascii", f"write {raw}"]

    text, _ = deck(setup, name, body, analysis, [])
    run_ngspice(setup, name, text, outputs=[os.path.basename(raw)])
    return read_raw(raw)


NOISE_INPUT = ["* the noise analysis's nominal input, on nothing", "vnoisein NOISEIN 0 dc 0 ac 1",
               "rnoisein NOISEIN 0 1k"]


def filter_noise(setup):
    """Noise of Vd from the op-amp, R3 and the filter's switches, the pump's input open."""
    vdd = setup.vdd
    body = supplies(vdd)
    body += pin_sources({"EN": f"{vdd}", "FAST": f"{vdd}", "LOOPEN": f"{vdd}"})
    body += ["xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias",
             "xoa INP INN VCP VCN NB_OA VCM VDD 0 opamp",
             "xrc INP INN VCP VCN LOOPEN VDD 0 lfrc",
             "rdcp VCN INP 1e9", "rdcn VCP INN 1e9",
             "iinj INN INP dc 0 ac 1",
             "xvco VCP VCN 0 0 0 0 NB_VI IREP_RING S1P S1N S2P S2N S3P S3N S4P S4N VDD 0 vco",
             f"virep IREP_RING 0 {vdd / 2}"]
    setup.say("noise: Vd from the op-amp and the filter")
    frequency, devices, flicker = noise_parts(noise_deck(setup, "filter_noise", body,
                                                         "v(vcp,vcn)", "iinj"))
    groups = {
        "op-amp": lambda path: instance(path) == "xoa",
        "R3": lambda path: instance(path) == "xrc" and path.startswith("r."),
        "filter switches": lambda path: instance(path) == "xrc",
        "bias into the op-amp": lambda path: instance(path) == "xbias",
    }
    total, slow = grouped(devices, flicker, groups)
    return frequency, total, slow


def pump_noise(setup, irep, duty):
    """The pump's differential output current noise in lock, one side's equivalent (A^2/Hz).

    Its outputs carry noise only while UP and DN are on together, for the reset pulse of
    each REF cycle: the white part scales with that duty and the flicker part, which moves
    slowly, with its square."""
    vdd = setup.vdd
    half = vdd / 2
    body = supplies(vdd)
    body += pin_sources({"EN": f"{vdd}", "FAST": f"{vdd}", "LOOPEN": f"{vdd}",
                         "UP": f"{vdd}", "UPB": "0", "DN": f"{vdd}", "DNB": "0"})
    body += ["xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias",
             f"iirep IREP 0 dc {irep:.6e}",
             "xcp UP UPB DN DNB INP INN IREP LOOPEN VCM VDD 0 cp",
             f"vinp INP 0 {half}", f"vinn INN 0 {half}",
             "* noiseless readout of the two output currents, one volt an ampere",
             "hinp SENSEP 0 vinp 1", "hinn SENSEN 0 vinn 1"] + NOISE_INPUT
    setup.say(f"noise: the pump with UP and DN on, duty {duty:.4f}")
    frequency, devices, flicker = noise_parts(noise_deck(setup, "pump_noise", body,
                                                         "v(sensep,sensen)", "vnoisein"))
    white = sum(devices[path] - flicker.get(path, 0.0) for path in devices if instance(path) != "bench")
    slow = sum(flicker.get(path, 0.0) for path in devices if instance(path) != "bench")
    # (i_INP - i_INN) / 2 is one side's equivalent of Icp
    return frequency, (duty * white + duty ** 2 * slow) / 4


def fm_sensitivity(base, runs, nodes):
    """Hz per volt at each shared node, from runs that each inject current into one node.

    base and each run give (frequency, {node: voltage}); the voltages of every node move in
    every run, so the sensitivities solve the runs' linear system."""
    f0, v0 = base
    moves = np.array([[run[1][node] - v0[node] for node in nodes] for run in runs])
    shifts = np.array([run[0] - f0 for run in runs])
    if moves.shape != (len(nodes), len(nodes)):
        raise BenchError("the shared-node sensitivities need one injection a node")
    if abs(np.linalg.det(moves)) < 1e-12 * np.prod(np.max(np.abs(moves), axis=1)):
        raise BenchError("the injections did not move the shared nodes independently")
    return np.linalg.solve(moves, shifts)


def check_shared_nodes(paths, nodes, top=("nb_vi",)):
    """Each shared node must be a node of the deck: one of `top`, or xvco.NODE of the vco."""
    inner = subcircuit_nodes(paths, "vco")
    missing = [node for node in nodes if node.lower() not in top and not (
        node.lower().startswith("xvco.") and node.lower()[5:] in inner)]
    if missing:
        raise BenchError(f"shared nodes {', '.join(missing)} are not nodes of the vco: "
                         "SHARED_NODES must follow the vco's node names")


def fm_run(setup, code, vd, frequency):
    """The ring's Hz per ampere into each shared node, then the noise those nodes carry."""
    nodes = SHARED_NODES
    check_shared_nodes(setup.netlists, nodes)
    body = ring_body(setup, [(0.0, vd)], code)
    body += [f"iinj{k} 0 {node} dc 0" for k, node in enumerate(nodes)]
    vectors = ["v(s1p)", "v(s1n)"] + [f"v({node})" for node in nodes]
    names = ["s1p", "s1n"] + [f"node{k}" for k in range(len(nodes))]
    files = [os.path.join(setup.run_dir, f"fm_{k}.dat") for k in range(len(nodes) + 1)]
    step = 1 / (frequency * RING_STEP_MARGIN * RING_STEPS_PER_CYCLE)

    def analysis(data, text):
        lines = [f"save {text}"]
        for run, path in enumerate(files):
            lines += [f"alter iinj{k} dc = {FM_INJECTION_A if k == run - 1 else 0}"
                      for k in range(len(nodes))]
            lines += [f"tran {step:.4e} {RING_ZERO[1]:.4e} 0 {step:.4e}", f"wrdata {path} {text}"]
        return lines

    text, _ = deck(setup, "fm", body, analysis, vectors, options=TRAN_OPTIONS)
    setup.say(f"fm: {FM_INJECTION_A * 1e9:.0f} nA into each of {', '.join(nodes)} on band {code}")
    run_ngspice(setup, "fm", text, outputs=[os.path.basename(path) for path in files])
    results = []
    for path in files:
        wave = read_wrdata(path, names)
        edges = crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
        voltages = {node: window_mean(wave["time"], wave[f"node{k}"], *RING_ZERO)
                    for k, node in enumerate(nodes)}
        results.append((steady_frequency(edges, *RING_ZERO), voltages))
    gains = fm_sensitivity(results[0], results[1:], nodes)
    for k, node in enumerate(nodes):
        hz_per_a = (results[k + 1][0] - results[0][0]) / FM_INJECTION_A
        setup.say(f"fm: {node}: {hz_per_a * 1e-12:+.3f} MHz/uA injected, "
                  f"{gains[k] / 1e6:+.1f} MHz/V")

    # the same deck at its operating point, the shared nodes read through their sensitivities
    noise_body = ring_body(setup, [(0.0, vd)], code, fast=False)
    terms = " ".join(f"{node} 0" for node in nodes)
    noise_body += [f"efm FM 0 poly({len(nodes)}) {terms} 0 " + " ".join(f"{g:.6e}" for g in gains)]
    noise_body += NOISE_INPUT
    frequency, devices, flicker = noise_parts(noise_deck(setup, "fm_noise", noise_body, "v(fm)",
                                                         "vnoisein"))
    groups = {"bias line": lambda path: instance(path) == "xbias",
              "vco bias and V-to-I": lambda path: instance(path) == "xvco",
              "other blocks": lambda path: instance(path) != "bench"}
    total, slow = grouped(devices, flicker, groups)
    return frequency, total, gains


def kick_times(start, period, kicks, spacing):
    """Kick k at start + k (spacing + 1/kicks) periods, so the kicks step through the cycle."""
    return start + np.arange(kicks) * (spacing + 1 / kicks) * period


def kick_response(edges, kicks, period, width):
    """Phase of each kick in the cycle (0 to 1 from a rising crossing) and the ring's shift.

    Lines are fitted to the edges before each kick and to those 5 cycles and more after it,
    each with its own period, and compared at the kick, so that a slow drift of the ring's
    frequency cancels; a later edge is a phase lag, negative."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        end = kicks[index + 1] if index + 1 < kicks.size else kick + KICK_SPACING * period
        before = edges[(edges > kick - KICK_BEFORE * period) & (edges < kick - 0.1 * period)]
        after = edges[(edges > kick + KICK_SETTLE * period) & (edges < end - 0.1 * period)]
        if before.size < 2 or after.size < 2:
            raise BenchError(f"too few edges around the kick at {kick * 1e9:.2f} ns")
        centre = kick + width / 2
        slope_before, start_before = np.polyfit(np.arange(before.size), before, 1)
        slope_after, start_after = np.polyfit(np.arange(after.size), after, 1)
        # the edge count at the kick on the line before it, and the same count after it
        count = (centre - start_before) / slope_before
        lag = (start_after + slope_after * (count - np.round((start_after - start_before)
                                                             / slope_before))) - centre
        lag = (lag + period / 2) % period - period / 2
        phases.append(count % 1.0)
        shifts.append(-2 * np.pi * lag / period)
    return np.array(phases), np.array(shifts)


def isf_run(setup, code, vd, frequency):
    """Phase shift per unit charge into S1P over the cycle, from small kicks in one run."""
    period = 1 / frequency
    kicks = kick_times(KICK_START_S, period, KICK_COUNT, KICK_SPACING)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    current = KICK_CHARGE_C / KICK_WIDTH_S
    points = []
    for t in kicks:
        points += [(t, 0.0), (t + KICK_EDGE_S, current), (t + KICK_WIDTH_S - KICK_EDGE_S, current),
                   (t + KICK_WIDTH_S, 0.0)]
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in [(0.0, 0.0)] + points)
    body = ring_body(setup, [(0.0, vd)], code)
    body += ["* charge kicks into S1P", f"ikick 0 S1P pwl({text})"]
    vectors = [f"v({node})" for node in RING_NODES]
    step = period / KICK_STEPS_PER_CYCLE

    def analysis(data, names):
        return [f"save {names}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                f"wrdata {data} {names}"]

    text, data = deck(setup, "isf", body, analysis, vectors, options=TRAN_OPTIONS)
    setup.say(f"isf: {KICK_COUNT} kicks of {KICK_CHARGE_C * 1e15:.2f} fC into S1P, "
              f"{stop * 1e9:.0f} ns")
    run_ngspice(setup, "isf", text, outputs=[os.path.basename(data)])
    wave = read_wrdata(data, [node.lower() for node in RING_NODES])
    edges = crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
    quiet = edges[(edges > KICK_START_S - KICK_BEFORE * period) & (edges < kicks[0])]
    if quiet.size < 3:
        raise BenchError("too few edges before the first kick")
    measured = np.mean(np.diff(quiet))
    phases, shifts = kick_response(edges, kicks, measured, KICK_WIDTH_S)
    sensitivity = shifts / KICK_CHARGE_C
    setup.say(f"isf: rms {np.sqrt(np.mean(sensitivity ** 2)) * 1e-12:.4f} rad/pC, "
              f"mean {np.mean(sensitivity) * 1e-12:+.4f} rad/pC over {KICK_COUNT} phases")

    # one cycle of the unkicked ring: node voltages at the noise points
    start = quiet[-2]
    cycle = {node: [float(np.interp(start + k * measured / NOISE_POINTS_CYCLE, wave["time"],
                                    wave[node.lower()])) for k in range(NOISE_POINTS_CYCLE)]
             for node in RING_NODES}
    return phases, sensitivity, cycle


def node_noise(setup, code, vd, cycle, shared):
    """Noise current into S1P at points of the cycle, the ring's nodes held there by sources.

    The shared bias nodes are held at their own voltages too, so that their noise, which
    the FM figure counts, is kept out. Gives the white part (A^2/Hz) at each point and each
    device's flicker part at 1 Hz (A^2)."""
    body = ring_body(setup, [(0.0, vd)], code)
    body = [line for line in body if not line.startswith(".ic")]
    body += ["* the ring's nodes and its shared bias held, the current into S1P read"]
    body += [f"vhold{node.lower()} {node} 0 dc {cycle[node][0]:.6f}" for node in RING_NODES]
    body += [f"vshared{k} {node} 0 dc {voltage:.6f}" for k, (node, voltage) in
             enumerate(shared.items())]
    body += ["hsense SENSE 0 vholds1p 1"] + NOISE_INPUT
    raws = [os.path.join(setup.run_dir, f"node_noise_{k}.raw") for k in range(NOISE_POINTS_CYCLE)]

    def analysis(data, names):
        lines = []
        for k, raw in enumerate(raws):
            lines += [f"alter vhold{node.lower()} dc = {cycle[node][k]:.6f}" for node in RING_NODES]
            # one frequency gives no integrated plot, so the spectral plot is the current one
            lines += [f"noise v(sense) vnoisein lin 1 {NODE_NOISE_HZ:.4e} {NODE_NOISE_HZ:.4e} 1",
                      "set filetype=ascii", f"write {raw}"]
        return lines

    text, _ = deck(setup, "node_noise", body, analysis, [])
    setup.say(f"noise: current into S1P at {NOISE_POINTS_CYCLE} points of the cycle")
    run_ngspice(setup, "node_noise", text, outputs=[os.path.basename(raw) for raw in raws])
    white, flicker = [], {}
    for k, raw in enumerate(raws):
        _, devices, slow = noise_parts(read_raw(raw))
        ring = [path for path in devices if instance(path) != "bench"]
        white.append(float(sum(devices[path][0] - slow.get(path, np.zeros(1))[0] for path in ring)))
        for path in ring:
            flicker.setdefault(path, np.zeros(NOISE_POINTS_CYCLE))
            flicker[path][k] = slow.get(path, np.zeros(1))[0] * NODE_NOISE_HZ
    return np.array(white), np.array(list(flicker.values()))


# ---------------------------------------------------------------- the whole loop

def phase_errors(ref_edges, fb_edges, start):
    """FB edge minus the REF edge, for each REF edge after start, nearest FB edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise BenchError("no REF or no FB edge to compare")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return ref_edges, fb_edges[nearest] - ref_edges


def settling_time(times, errors, window, start):
    """Time from start until the error stays within +-window; None if it never does."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size == 0 or times.shape != errors.shape:
        raise BenchError("settling needs one error per REF edge")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if outside.size == 0:
        return times[0] - start
    last = outside[-1]
    if last == times.size - 1:
        return None
    return times[last + 1] - start


def timing_error_pp(edges):
    """Peak-to-peak departure of edge times from their best-fit straight line."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise BenchError("too few edges to measure timing error")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    residual = edges - (offset + slope * index)
    return residual.max() - residual.min()


def average_power(time, current, vdd, t_from, t_to):
    """Average power drawn from a supply over [t_from, t_to]; current as ngspice gives it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if t_to <= t_from or t_from < time[0] or t_to > time[-1]:
        raise BenchError("power window lies outside the run")
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    i = np.interp(t, time, current)
    # ngspice gives a source's current into its positive node, so a load reads negative
    return -vdd * np.trapezoid(i, t) / (t_to - t_from)


def model_error(times, errors, predicted):
    """Largest difference of model and transistor phase error, as a share of the step."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if errors.size < 2 or errors.shape != predicted.shape or times.shape != errors.shape:
        raise BenchError("the model comparison needs one prediction per REF edge")
    step = abs(errors[0])
    if step == 0:
        raise BenchError("the run starts with no phase error to compare")
    return float(np.max(np.abs(errors - predicted)) / step)


def pll_deck(setup, name, stop, code, vd, pfden_at, ref_start, probes):
    """The whole transistor deck of the PLL on its loads, with Vd preset."""
    vdd = setup.vdd
    lines = [f"* zinjectdramclock loop bench, {name}"]
    lines += setup.includes(LEVELS, load_cells=True)
    lines += supplies(vdd)

    lines.append("* reference: 50 ohm and 100 ps edges")
    half = 0.5 / REF_HZ
    lines.append(f"vrefs REF_drv 0 pulse(0 {vdd} {ref_start:.6e} {REF_EDGE_S:.3e} {REF_EDGE_S:.3e} "
                 f"{half - REF_EDGE_S:.6e} {1 / REF_HZ:.6e})")
    lines.append("rref REF_drv REF 50")

    lines.append("* control pins")
    pins = {
        "EN": f"{vdd}", "FAST": "0", "LOOPEN": f"{vdd}",
        "PFDEN": level_pwl([(0, 0)] + ([(pfden_at, 1)] if pfden_at is not None else []), vdd),
        "R6": "0", "R7": "0", "R8": f"{vdd}",
        "RSTN": level_pwl([(0, 0), (RESET_RELEASE_S, 1)], vdd),
        "D0": "0", "D1": "0", "D2": "0", "D3": "0", "OE": f"{vdd}",
    }
    pins.update({f"B{bit}": f"{vdd * ((code >> bit) & 1)}" for bit in range(3)})
    lines += pin_sources(pins)

    lines.append("* the IP")
    lines.append("xpll REF EN FAST LOOPEN PFDEN B0 B1 B2 R6 R7 R8 RSTN D0 D1 D2 D3 OE")
    lines.append("+ CLK0 CLK90 CLK180 CLK270 FBL PERR VDD 0 pll")

    lines.append("* output loads: a clock buffer and 30 fF of wire each")
    for clock in ("CLK0", "CLK90", "CLK180", "CLK270"):
        lines.append(f"xload{clock.lower()} {clock} 0 0 VDDL VDDL {clock}_L sky130_fd_sc_hd__clkbuf_8")
        lines.append(f"cwire{clock.lower()} {clock} 0 30f")
    lines += logic_load()

    # Vd is preset by floating sources across the op-amp's outputs and inputs,
    # switched off at 100 ps; forcing the nodes themselves would also force both
    # common modes and drive the CM loops to a rail in the operating point
    lines.append("* preset Vd, released at 100 ps, and a kick for the ring")
    lines.append(f"vpreset preset 0 pwl(0 {vdd} 50p {vdd} 100p 0)")
    lines.append(".model preset_switch sw(vt={0} vh={1} ron=1 roff=1e13)".format(vdd / 2, vdd / 10))
    lines.append("spreout xpll.xana.vcp preout preset 0 preset_switch")
    lines.append(f"vpreout preout xpll.xana.vcn dc {vd:.5f}")
    lines.append("sprein xpll.xana.xcpf.inp prein preset 0 preset_switch")
    lines.append("vprein prein xpll.xana.xcpf.inn dc 0")
    # The virtual grounds have no DC path of their own with the filter open, so their common
    # mode is preset at VDD/2 too, where the pump's own loop holds it; left free, the
    # operating point put them at 0.15 V at slow, with the op-amp's input pair off.
    lines.append("sprecm xpll.xana.xcpf.inp precm preset 0 preset_switch")
    lines.append(f"vprecm precm 0 dc {vdd / 2}")
    lines.append(f".ic v(xpll.xana.s1p)={vdd} v(xpll.xana.s1n)=0")
    lines += buffer_start(setup.netlists, setup.vdd, "xpll.xana.")

    step = 1 / (LOCK_TARGET_HZ * LOCK_STEPS_PER_CYCLE)
    data = os.path.join(setup.run_dir, f"{name}.dat")
    vectors = " ".join(PROBES[p] for p in probes)
    lines += [
        TRAN_OPTIONS,
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "set wr_singlescale=false",
        f"wrdata {data} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", data


def simulate(setup, name, stop, code, vd, pfden_at=None, ref_start=OPEN_REF_START_S,
             probes=("ref", "fb", "clk0")):
    """Run one whole-loop deck in the run folder and return its waveforms."""
    text, data = pll_deck(setup, name, stop, code, vd, pfden_at, ref_start, probes)
    setup.say(f"{name}: {stop * 1e9:.0f} ns of the whole loop")
    run_ngspice(setup, name, text, outputs=[os.path.basename(data)])
    return read_wrdata(data, list(probes))


def preset(setup, code, f_zero, kvco):
    """Vd for the target on the lock band, refined on the whole loop with the PFD off."""
    points = [(0.0, f_zero)]
    vd = float(np.clip((LOCK_TARGET_HZ - f_zero) / kvco, -VD_REACH_V, VD_REACH_V))
    for attempt in range(PRESET_TRIES):
        stop = ENABLE_AFTER_S + 25e-9
        wave = simulate(setup, f"open_preset{attempt}", stop, code, vd)
        edges = crossings(wave["time"], wave["clk0"], setup.vdd / 2)
        if edges[edges > stop - 15e-9].size < 3:
            raise BenchError(f"CLK0 crosses VDD/2 {edges.size} times in {stop * 1e9:.0f} ns of the "
                             f"whole loop (band {code}, Vd = {vd:+.3f} V, loop open): the output "
                             "does not follow the ring")
        frequency = mean_frequency(edges, stop - 15e-9, stop)
        setup.say(f"preset Vd = {vd:+.4f} V gives {frequency / 1e6:.2f} MHz")
        if abs(frequency / LOCK_TARGET_HZ - 1) <= PRESET_TOLERANCE:
            return vd, wave, frequency
        points.append((vd, frequency))
        (v0, f0), (v1, f1) = sorted(points, key=lambda p: abs(p[1] - LOCK_TARGET_HZ))[:2]
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else kvco
        vd = float(np.clip(v0 + (LOCK_TARGET_HZ - f0) / slope, -VD_REACH_V, VD_REACH_V))
    raise BenchError(f"no preset Vd within {PRESET_TOLERANCE:.0%} of the target at band {code}")


def closed_run_length(params, code):
    """The closed run's length after the PFD is enabled: the model's settling into the lock
    window, then the window's REF cycles and a margin, between the shortest and longest runs.

    The model settled later than the transistors in every lock run so far (it overshoots
    more), so its settling time leaves the lock window inside the run."""
    period = 1 / REF_HZ
    times = np.arange(int(round(SETTLE_RUN_S / period))) * period
    predicted = phase_model.phase_step_response(params, code, 8, STEP_S, times)
    settle = settling_time(times, predicted, LOCK_WINDOW_S, 0.0)
    if settle is None:
        return SETTLE_RUN_S
    length = settle + (LOCK_CYCLES + SETTLE_MARGIN_CYCLES) * period
    return float(np.clip(length, SETTLE_RUN_MIN_S, SETTLE_RUN_S))


def closed_loop(setup, code, vd, open_wave, length=SETTLE_RUN_S):
    """The whole loop from the preset, with a 1 ns phase step at the first compare."""
    vdd = setup.vdd
    fb_edges = crossings(open_wave["time"], open_wave["fb"], vdd / 2)
    ref_edges = crossings(open_wave["time"], open_wave["ref"], vdd / 2)
    later = fb_edges[fb_edges > ENABLE_AFTER_S]
    if later.size == 0:
        raise BenchError("no FB edge after the enable time in the open-loop run")
    first_fb = later[0]
    # the driver's delay from the source's mid-edge to the PFD pin, from the open-loop run
    ref_delay = ref_edges[0] - OPEN_REF_START_S - REF_EDGE_S / 2
    first_ref = first_fb + STEP_S
    ref_start = (first_ref - ref_delay - REF_EDGE_S / 2) % (1 / REF_HZ)
    enable = first_fb - 2e-9
    stop = enable + length
    setup.say(f"closed loop: PFD enabled at {enable * 1e9:.2f} ns, first FB at {first_fb * 1e9:.2f} ns")
    wave = simulate(setup, "closed", stop, code, vd, pfden_at=enable, ref_start=ref_start,
                    probes=tuple(PROBES))
    return wave, enable


def phase_trace(wave, enable, vdd):
    """REF edge times after enable and the phase error at each, at the PFD's pins."""
    ref_edges = crossings(wave["time"], wave["ref"], vdd / 2)
    fb_edges = crossings(wave["time"], wave["fb"], vdd / 2)
    return phase_errors(ref_edges, fb_edges, enable)


def lock_figures(wave, enable, vdd):
    """Lock figures of one closed-loop run."""
    period = 1 / REF_HZ
    clk_edges = crossings(wave["time"], wave["clk0"], vdd / 2)
    times, errors = phase_trace(wave, enable, vdd)
    if times.size < LOCK_CYCLES + 2:
        raise BenchError("run too short for the lock window")
    end = times[-1]
    last = slice(times.size - LOCK_CYCLES, times.size)
    frequency = mean_frequency(clk_edges, times[last][0], end)
    locked = (np.all(np.abs(errors[last]) <= LOCK_WINDOW_S)
              and abs(frequency / LOCK_TARGET_HZ - 1) <= FREQ_TOLERANCE)
    settle = settling_time(times, errors, LOCK_WINDOW_S, enable)
    power = average_power(wave["time"], wave["ivdd"], vdd, end - POWER_CYCLES * period, end)
    jitter_edges = clk_edges[(clk_edges >= end - JITTER_CYCLES * period) & (clk_edges <= end)]
    dj = timing_error_pp(jitter_edges)
    perr_level = vdd / 2
    step_window = (wave["time"] >= enable) & (wave["time"] <= enable + 2 * period)
    lock_window = wave["time"] >= times[last][0]
    return {
        "locked": int(locked),
        "power_mw": power * 1e3,
        "dj_pp_ps": dj * 1e12,
        "settling_residue_ps": float(np.mean(errors[last])) * 1e12,
        "settle_ns": (settle * 1e9) if settle is not None else float("nan"),
        "freq_mhz": frequency / 1e6,
        "perr_at_step": int(np.max(wave["perr"][step_window]) > perr_level),
        "perr_in_lock": int(np.max(wave["perr"][lock_window]) > perr_level),
        "first_err_ps": errors[0] * 1e12,
    }


def write_trace(path, times, errors, predicted, vd):
    """Phase error, the model's and Vd against time, for the lock plot."""
    np.savetxt(path, np.column_stack([times * 1e9, errors * 1e12, predicted * 1e12, vd]),
               header="time_ns phase_error_ps model_ps vd_v", fmt="%.6g")


def lock_params(setup):
    """The model's parameters on the band that the lock run uses, measured again here."""
    bands = {}
    # bands probed upward a group a deck, each deck's set-up costing as much as two bands
    for first in range(0, BANDS, LOCK_PROBE_GROUP):
        codes = list(range(first, min(first + LOCK_PROBE_GROUP, BANDS)))
        setup.say(f"lock band search: bands {codes[0]} to {codes[-1]} at Vd = 0")
        waves = ring_deck(setup, f"bands{first}",
                          [(code, RING_ZERO[1], RING_TOP_HZ * RING_COARSE) for code in codes],
                          [(0.0, 0.0)])
        for code in codes:
            bands[code] = ring_zero(waves[code])
            setup.say(f"band {code}: {bands[code]['f_zero'] / 1e6:.1f} MHz")
        if max(bands[code]["f_zero"] for code in codes) >= LOCK_TARGET_HZ:
            break
    probed = sorted(bands)
    code = probed[nearest_band([bands[c]["f_zero"] for c in probed], LOCK_TARGET_HZ)]
    gain = ring_gains(setup, [code], {code: bands[code]["f_zero"]})[code]
    (up, down), = pump_run(setup, [gain["irep"]])
    r3, c1, c2 = filter_run(setup)
    pfd = pfd_run(setup, gain["irep"])
    frequency, transimpedance = response_run(setup, r3, c1, c2)
    # only the lock band matters to the comparison; the others are placeholders that rise
    band_hz = [gain["f_zero"] * RING_PLACEHOLDER_STEP ** (c - code) for c in range(BANDS)]
    params = LoopParams(
        corner=setup.corner, band_hz=band_hz,
        kvco_hz_per_v=[gain["kvco"] * f / gain["f_zero"] for f in band_hz],
        icp_a=(up + down) / 2, r3_ohm=r3, c1_f=c1, c2_f=c2, loop_delay_s=pfd["pfd_delay_s"],
        vco_pole_hz=1 / (2 * math.pi * gain["step_tau"]), reset_pulse_s=pfd["reset_pulse_s"],
        perr_window_s=(pfd["perr_window_up_s"] + pfd["perr_window_down_s"]) / 2,
        vd_limit_v=VD_REACH_V, fref_hz=REF_HZ)
    crossover = phase_model.figures(params, code, 8)["fc_mhz"] * 1e6
    amplifier, _ = excess_delay(frequency, transimpedance, r3, c1, c2, crossover)
    params = dataclasses.replace(params, loop_delay_s=pfd["pfd_delay_s"] + amplifier)
    return code, gain, params


def lock(setup):
    """The whole transistor loop from a preset band and Vd, against the model."""
    vdd = setup.vdd
    code, gain, params = lock_params(setup)
    setup.say(f"lock band {code}: {gain['f_zero'] / 1e6:.1f} MHz, Kvco {gain['kvco'] / 1e6:.1f} "
              f"MHz/V, Icp {params.icp_a * 1e6:.2f} uA")
    vd, open_wave, open_hz = preset(setup, code, gain["f_zero"], gain["kvco"])
    # the preset leaves the ring a little off the target; the model starts from the same offset
    offset = open_hz / LOCK_TARGET_HZ - 1
    length = closed_run_length(params, code)
    setup.say(f"closed run: {length * 1e9:.0f} ns, the model's settling within "
              f"{LOCK_WINDOW_S * 1e12:.0f} ps and {LOCK_CYCLES} REF cycles of lock window after it")
    wave, enable = closed_loop(setup, code, vd, open_wave, length)
    result = lock_figures(wave, enable, vdd)

    times, errors = phase_trace(wave, enable, vdd)
    since = times - times[0]
    predicted = phase_model.phase_step_response(params, code, 8, -errors[0], since, offset=offset)
    error = model_error(since, errors, predicted)
    figures = phase_model.figures(params, code, 8)
    vd_trace = np.interp(times, wave["time"], wave["vcp"] - wave["vcn"])
    write_trace(os.path.join(setup.run_dir, "lock_trace.txt"), since, errors, predicted, vd_trace)
    with open(os.path.join(setup.run_dir, "lock_params.json"), "w") as handle:
        handle.write(params.to_json())
    setup.say(f"model: bw {figures['bw_mhz']:.2f} MHz, PM {figures['pm_deg']:.1f} deg; largest "
              f"difference from the transistors {error:.1%} of the step")

    print_figures({"band": code, "vd_preset_v": vd, "preset_offset_pct": 100 * offset,
                   "kvco_mhz_per_v": gain["kvco"] / 1e6,
                   "icp_ua": params.icp_a * 1e6, "model_bw_mhz": figures["bw_mhz"],
                   "model_pm_deg": figures["pm_deg"]})
    settle = result.pop("settle_ns")
    print_figures(result)
    if np.isnan(settle):
        print("lock bench: settle_ns has no value, the error never stayed within the window",
              file=sys.stderr)
    else:
        print_figures({"settle_ns": settle})
    print_figures({"model_err_pct": 100 * error})


# ---------------------------------------------------------------- the model's parameters

def interpolated_gains(band_hz, measured):
    """Kvco of every band: measured where given, Kvco/f interpolated in band code between."""
    codes = sorted(measured)
    if codes[0] != 0 or codes[-1] != len(band_hz) - 1:
        raise BenchError("Kvco must be measured on the bottom and top bands")
    ratios = [measured[code] / band_hz[code] for code in codes]
    return [measured[code] if code in measured else
            float(np.interp(code, codes, ratios)) * band_hz[code] for code in range(len(band_hz))]


def nearest_band(band_hz, target):
    """The band that the search keeps: the one nearest the target at Vd = 0."""
    return int(np.argmin([abs(frequency - target) for frequency in band_hz]))


def measure(setup):
    """Every parameter of the model at this corner, from the blocks."""
    bands = ring_bands(setup)
    band_hz = [bands[code]["f_zero"] for code in range(BANDS)]
    used = {ratio: nearest_band(band_hz, TARGETS_HZ[ratio]) for ratio in RATIOS}
    measured = sorted({0, BANDS - 1} | set(used.values()))
    lock_band = used[8]
    gains = ring_gains(setup, measured, band_hz, full=[lock_band])
    band_hz[lock_band] = gains[lock_band]["f_zero"]
    if any(high <= low for low, high in zip(band_hz, band_hz[1:])):
        raise BenchError("the band frequencies do not rise with the band code")
    if nearest_band(band_hz, TARGETS_HZ[8]) != lock_band:
        raise BenchError("the band used at /8 moved after its frequency was measured again")
    kvco = interpolated_gains(band_hz, {code: gains[code]["kvco"] for code in measured})

    currents = pump_run(setup, [bands[code]["irep"] for code in range(BANDS)])
    icp = [(up + down) / 2 for up, down in currents]
    for code, (up, down) in enumerate(currents):
        setup.say(f"band {code}: Icp {up * 1e6:.3f} up, {down * 1e6:.3f} down uA")
    r3, c1, c2 = filter_run(setup)
    op_amp_limit = limit_run(setup)
    pfd = pfd_run(setup, gains[lock_band]["irep"])
    frequency, transimpedance = response_run(setup, r3, c1, c2)

    params = LoopParams(
        corner=setup.corner, band_hz=band_hz,
        kvco_hz_per_v=kvco,
        icp_a=icp[lock_band], r3_ohm=r3, c1_f=c1, c2_f=c2,
        loop_delay_s=pfd["pfd_delay_s"],
        vco_pole_hz=1 / (2 * math.pi * gains[lock_band]["step_tau"]),
        reset_pulse_s=pfd["reset_pulse_s"],
        perr_window_s=(pfd["perr_window_up_s"] + pfd["perr_window_down_s"]) / 2,
        vd_limit_v=min(op_amp_limit, VD_REACH_V), fref_hz=REF_HZ,
        bias_settle_s=BIAS_SETTLE_S, ring_filter_s=RING_FILTER_S)

    # the op-amp's excess delay is read at the loop's own crossover
    crossover = phase_model.figures(params, lock_band, 8)["fc_mhz"] * 1e6
    amplifier, gain = excess_delay(frequency, transimpedance, r3, c1, c2, crossover)
    setup.say(f"response: the closed filter lags C1 across R3 + C2 by {amplifier * 1e12:.0f} ps "
              f"at {crossover / 1e6:.2f} MHz, gain {gain:.4f} of it")
    params = dataclasses.replace(params, loop_delay_s=pfd["pfd_delay_s"] + amplifier)
    params.source = sources(setup, lock_band, op_amp_limit, measured)
    extra = {"icp_a": icp, "irep_a": [bands[code]["irep"] for code in range(BANDS)],
             "used": used, "pfd": pfd, "amplifier_delay_s": amplifier,
             "op_amp_limit_v": op_amp_limit}
    return params, extra


def digest(path):
    """The first 12 hex digits of the MD5 of a netlist and of the files it includes, to name
    the cells a run used (signoff's netlist is a list of includes)."""
    md5 = hashlib.md5()
    with open(path, "rb") as handle:
        text = handle.read()
    md5.update(text)
    for line in text.decode(errors="replace").splitlines():
        if line.lower().startswith(".include"):
            included = line.split(None, 1)[1].strip().strip('"')
            with open(included, "rb") as handle:
                md5.update(handle.read())
    return md5.hexdigest()[:12]


def sources(setup, lock_band, op_amp_limit, measured):
    """What measured each parameter, by field name."""
    run = f"benches/loop.py model at {setup.corner} ({setup.vdd} V, {setup.temp:g} C)"
    return {
        "kvco_hz_per_v": f"{run}: ring deck, Vd = +-{RING_PROBE_V} V, on bands {measured}; "
                         "the other bands' Kvco/f interpolated between them",
        "band_hz": f"{run}: ring deck, each band from its operating point, Vd = 0, mean frequency "
                   f"of S1P - S1N (band {lock_band} after its Kvco run's probes)",
        "icp_a": f"{run}: pump deck at the IREP of band {lock_band} (used at /8), "
                 "outputs at the virtual ground",
        "r3_ohm": f"{run}: lfrc's transfer admittance, fitted",
        "c1_f": f"{run}: lfrc's transfer admittance, fitted",
        "c2_f": f"{run}: lfrc's transfer admittance, fitted",
        "loop_delay_s": f"{run}: REF to UP of the pfd deck plus the closed filter's lag at "
                        "the loop's crossover",
        "vco_pole_hz": f"{run}: ring deck, the frequency's response to a Vd step on band {lock_band}",
        "reset_pulse_s": f"{run}: pfd deck, REF and FB aligned",
        "perr_window_s": f"{run}: pfd deck, mean of the UP and DN thresholds",
        "vd_limit_v": f"{run}: the op-amp's limit is {op_amp_limit:.3f} V; the ring's linear "
                      f"model is held to the plan's control range of {VD_REACH_V} V",
        "bias_settle_s": "not measured: the plan's budget for the bias with FAST = 1",
        "ring_filter_s": "not measured: the plan's ring line filter",
        "generated_by": "benches/loop.py model: params.json in its run folder, or "
                        "--write-params FILE; do not edit by hand",
        "run": f"benches/loop.py model in {os.path.relpath(setup.run_dir, ROOT)}, netlists "
               + ", ".join(f"{os.path.relpath(path, ROOT)} (md5 {digest(path)})"
                           for path in setup.netlists),
    }


def model_figures(setup, params, extra):
    """The loop's figures at each ratio, on bands 0 and 7 and the band that ratio uses.

    A band is used only where it runs near the ratio's target at Vd about 0, so bands 0 and 7
    are taken as they would be used: their own Kvco/f times the target, and their own Icp.
    The band used takes its measured Kvco. The progress line also gives bands 0 and 7 with
    their Kvco at their own frequency, which no ratio can lock to."""
    figures = []
    for ratio in RATIOS:
        used = extra["used"][ratio]
        target = TARGETS_HZ[ratio]
        for band in sorted({0, BANDS - 1, used}):
            own = dataclasses.replace(params, icp_a=extra["icp_a"][band])
            if band == used:
                at_target, label = own, "used"
            else:
                gains = list(own.kvco_hz_per_v)
                gains[band] = own.kvco_hz_per_v[band] / own.band_hz[band] * target
                at_target, label = dataclasses.replace(own, kvco_hz_per_v=gains), "as if used"
            result = phase_model.figures(at_target, band, ratio)
            line = (f"/{ratio} band {band} ({label}): Kvco {at_target.kvco_hz_per_v[band] / 1e6:.0f} "
                    f"MHz/V, K {result['k_per_s']:.3e} /s, fc {result['fc_mhz']:.2f} MHz, delay "
                    f"{result['delay_ns']:.3f} ns, bw {result['bw_mhz']:.2f} MHz, "
                    f"PM {result['pm_deg']:.1f} deg")
            if band != used:
                native = phase_model.figures(own, band, ratio)
                line += (f"; at its own {own.band_hz[band] / 1e6:.0f} MHz: bw "
                         f"{native['bw_mhz']:.2f} MHz, PM {native['pm_deg']:.1f} deg")
            setup.say(line)
            figures.append((ratio, band, label, result))
    return figures


def same_grid(first, *others):
    """The frequency grid shared by every noise analysis."""
    for other in others:
        if other.shape != first.shape or np.max(np.abs(other / first - 1)) > 1e-9:
            raise BenchError("the noise analyses do not share one frequency grid")
    return first


def periodic_interp(phases, values, at):
    """Values at the phases `at` (cycles), interpolated round the cycle."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(at, np.concatenate((phases - 1, phases, phases + 1)),
                     np.concatenate((values, values, values)))


def noise_by_source(setup, params, extra):
    """The loop's phase noise at 800 MHz by source, and its RMS jitter (an estimate)."""
    code = extra["used"][8]
    kvco = params.kvco_hz_per_v[code]
    vd = float(np.clip((LOCK_TARGET_HZ - params.band_hz[code]) / kvco, -VD_REACH_V, VD_REACH_V))
    frequency, control, _ = filter_noise(setup)
    pump_grid, pump = pump_noise(setup, extra["irep_a"][code], params.reset_pulse_s * REF_HZ)
    fm_grid, fm, _ = fm_run(setup, code, vd, LOCK_TARGET_HZ)
    frequency = same_grid(frequency, pump_grid, fm_grid)

    shared = extra["shared_voltages"] = {}
    base = os.path.join(setup.run_dir, "fm_0.dat")
    wave = read_wrdata(base, ["s1p", "s1n"] + [f"node{k}" for k in range(len(SHARED_NODES))])
    edges = crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
    ring_hz = mean_frequency(edges, *RING_ZERO)
    for k, node in enumerate(SHARED_NODES):
        shared[node] = window_mean(wave["time"], wave[f"node{k}"], *RING_ZERO)
    phases, sensitivity, cycle = isf_run(setup, code, vd, ring_hz)
    white, flicker = node_noise(setup, code, vd, cycle, shared)
    points = np.arange(NOISE_POINTS_CYCLE) / NOISE_POINTS_CYCLE
    ring = phase_noise.ring_phase(frequency, periodic_interp(phases, sensitivity, points),
                                  white, flicker, nodes=len(RING_NODES))

    spectra = {"pump": phase_noise.output_phase(params, code, 8, frequency, pump_a2=pump)["pump"]}
    for name, spectrum in control.items():
        spectra[name] = phase_noise.output_phase(params, code, 8, frequency,
                                                 control_v2=spectrum)["control"]
    for name, spectrum in fm.items():
        spectra[name] = phase_noise.output_phase(params, code, 8, frequency,
                                                 ring_fm_hz2=spectrum)["ring_fm"]
    for name, spectrum in ring.items():
        spectra[f"ring nodes, {name}"] = phase_noise.output_phase(
            params, code, 8, frequency, ring_phase_rad2=spectrum)["ring_phase"]
    total = np.sum(list(spectra.values()), axis=0)
    low, high = JITTER_BAND_HZ
    jitter = {name: phase_noise.rms_jitter(frequency, spectrum, low, high, LOCK_TARGET_HZ)
              for name, spectrum in spectra.items()}
    jitter["total"] = phase_noise.rms_jitter(frequency, total, low, high, LOCK_TARGET_HZ)
    for name, value in jitter.items():
        setup.say(f"noise: {name}: {value * 1e12:.3f} ps rms, 10 kHz to 50 MHz (estimate)")

    path = os.path.join(setup.run_dir, "phase_noise.txt")
    names = list(spectra)
    np.savetxt(path, np.column_stack([frequency] + [spectra[name] for name in names] + [total]),
               header="estimate, one-sided phase noise at 800 MHz (rad^2/Hz): frequency_hz | "
                      + " | ".join(names) + " | total", fmt="%.6e")
    setup.say(f"noise: spectra written to {path}")
    return jitter, frequency, total, {"isf_rms": float(np.sqrt(np.mean(sensitivity ** 2))),
                                      "isf_mean": float(np.mean(sensitivity))}


def lock_from_reset(setup, params):
    """Time from RSTN release to the later of LOCK and settling, each ratio, on the logic.

    The ratios run in one simulation; when one of them fails, each runs again on its own, so
    that it leaves the others' times, and its reason is returned in place of a time."""
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    try:
        from locktime import LockTimeError, lock_time, lock_times
    except ImportError as error:
        raise BenchError(f"the logic's lock-time runner cannot be loaded: {error}") from None
    path = os.path.join(setup.run_dir, "params.json")
    with open(path, "w") as handle:
        handle.write(params.to_json())
    setup.say("lock time: /6 /7 /8, the logic on Icarus closed around the plant")
    try:
        times = lock_times(path, list(RATIOS), os.path.join(setup.run_dir, "lock_time"))
    except LockTimeError as error:
        setup.say(f"lock time: {error}; each ratio again on its own")
        times = {}
        for ratio in RATIOS:
            try:
                times[ratio] = lock_time(path, ratio,
                                         os.path.join(setup.run_dir, f"lock_time_{ratio}"))
            except LockTimeError as reason:
                times[ratio] = str(reason)
    for ratio in RATIOS:
        t = times[ratio]
        if isinstance(t, str):
            setup.say(f"/{ratio}: no lock time: {t}")
        else:
            setup.say(f"/{ratio}: band {t['band']}, LOCK at {t['lock_us']:.3f} us, settled "
                      f"within 100 ps at {t['settle_us']:.3f} us")
    return times


def print_model(setup, params, extra, figures, times, jitter):
    """The model's figures: bw_mhz and pm_deg at each ratio and band, lock_us at each ratio,
    rj_ps when the noise was run, then the parameters."""
    lock_band = extra["used"][8]
    for ratio, band, label, result in figures:
        print(f"# /{ratio} band {band} ({label})", flush=True)
        print_figures({"bw_mhz": result["bw_mhz"], "pm_deg": result["pm_deg"]})
    for ratio in RATIOS:
        if isinstance(times[ratio], str):
            continue
        print(f"# /{ratio}: from RSTN release, band {times[ratio]['band']}", flush=True)
        print_figures({"lock_us": times[ratio]["lock_time_us"]})
    if jitter is not None:
        print("# random jitter is an estimate: .noise of the blocks and the ring's impulse "
              "sensitivity through the phase-domain model, 10 kHz to 50 MHz at 800 MHz", flush=True)
        print_figures({"rj_ps": jitter[0]["total"] * 1e12})
        print_figures({f"rj_{key}_ps": value * 1e12 for key, value in (
            ("pump", jitter[0]["pump"]), ("opamp", jitter[0]["op-amp"]), ("r3", jitter[0]["R3"]),
            ("switches", jitter[0]["filter switches"]),
            ("bias_opamp", jitter[0]["bias into the op-amp"]),
            ("bias_line", jitter[0]["bias line"]), ("vco_bias", jitter[0]["vco bias and V-to-I"]),
            ("other_fm", jitter[0]["other blocks"]),
            ("ring_white", jitter[0]["ring nodes, white"]),
            ("ring_flicker", jitter[0]["ring nodes, flicker"]))})
        print_figures({"isf_rms_rad_per_pc": jitter[3]["isf_rms"] * 1e-12,
                       "isf_mean_rad_per_pc": jitter[3]["isf_mean"] * 1e-12})
    at_lock = [result for ratio, band, _, result in figures if ratio == 8 and band == lock_band][0]
    print_figures({
        "k_per_s": at_lock["k_per_s"], "fc_mhz": at_lock["fc_mhz"], "fz_mhz": at_lock["fz_mhz"],
        "fp_mhz": at_lock["fp_mhz"], "b": at_lock["b"], "delay_ns": at_lock["delay_ns"],
        "peaking_db": at_lock["peaking_db"],
        "band_at_800": lock_band, "band_at_700": extra["used"][7], "band_at_600": extra["used"][6],
        "icp_ua": params.icp_a * 1e6, "kvco_mhz_per_v": params.kvco_hz_per_v[lock_band] / 1e6,
        "r3_kohm": params.r3_ohm / 1e3, "c1_pf": params.c1_f * 1e12, "c2_pf": params.c2_f * 1e12,
        "vco_pole_mhz": params.vco_pole_hz / 1e6, "reset_pulse_ps": params.reset_pulse_s * 1e12,
        "perr_window_ps": params.perr_window_s * 1e12,
        "pfd_delay_ps": extra["pfd"]["pfd_delay_s"] * 1e12,
        "filter_lag_ps": extra["amplifier_delay_s"] * 1e12,
        "op_amp_limit_v": extra["op_amp_limit_v"],
    })


def development_run(mode, args):
    """The run that signoff describes, or a development run from --header and --dir."""
    netlists = None
    if args.header:
        folders = ([args.cells] if args.cells else []) + [os.path.join(ROOT, "build", "cells")]
        netlists = [next((os.path.join(folder, f"{cell}.spice") for folder in folders
                          if os.path.exists(os.path.join(folder, f"{cell}.spice"))), None)
                    for cell in CELLS]
        if None in netlists:
            raise BenchError("a cell's netlist is missing; run make")
    if args.shared_nodes:
        SHARED_NODES[:] = args.shared_nodes.split(",")
    return Run.from_env(mode, header=args.header, netlists=netlists, run_dir=args.dir)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["model", "lock"])
    parser.add_argument("--write-params", metavar="FILE",
                        help="model: also write the measured LoopParams as JSON")
    parser.add_argument("--noise", action="store_true",
                        help="model: the noise by source at this corner too (always at slow)")
    parser.add_argument("--header", help="development only: model header instead of $SIGNOFF_HEADER")
    parser.add_argument("--dir", help="development only: run folder instead of $SIGNOFF_DIR")
    parser.add_argument("--cells", help="development only: a folder of netlists used before build/cells")
    parser.add_argument("--shared-nodes", help="development only: the vco's shared nodes, by comma")
    args = parser.parse_args()
    try:
        setup = development_run(args.mode, args)
    except BenchError as error:
        sys.exit(f"loop bench: {error}")

    try:
        if args.mode == "model":
            params, extra = measure(setup)
            figures = model_figures(setup, params, extra)
            times = lock_from_reset(setup, params)
            jitter = None
            if setup.corner == "slow" or args.noise:
                jitter = noise_by_source(setup, params, extra)
            print_model(setup, params, extra, figures, times, jitter)
            if args.write_params:
                with open(args.write_params, "w") as handle:
                    handle.write(params.to_json())
                setup.say(f"wrote {args.write_params}")
            missed = [f"/{ratio}: {reason}" for ratio, reason in times.items()
                      if isinstance(reason, str)]
            if missed:
                raise BenchError("no lock from reset at " + "; ".join(missed))
        else:
            lock(setup)
    except (BenchError, ParamError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
