#!/usr/bin/env python3
"""Loop bench: the model's parameters from the blocks, and the whole loop on transistors."""
import argparse
import dataclasses
import hashlib
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ngbench import (BUFFERS, CELLS, FAILURE_MARKS, LEVELS, LOAD_CELLS, NUMBER, ROOT,  # noqa: E402
                     BenchError, Run, buffer_start, crossings, level_pwl, log_values, logic_load,
                     mean_frequency, netlist_lines, pin_sources, print_figures, read_raw,
                     read_wrdata, run_ngspice, subcircuit_nodes, window_mean)
from pfdcp import zero_charge_offset  # noqa: E402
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
# The ring starts from the operating point and its currents settle over about 8 ns, with a
# slower tail: at slow, band 4 ran 0.37 % above its settled frequency between 6 and 13 ns,
# 0.05 % between 20 and 27 ns and 0.01 % after 45 ns (25 ps steps). The band run reads the
# frequency at Vd = 0 and IREP in its last window and refuses a band whose frequency still
# moves by more than BAND_SETTLED between its last two windows. The gain run starts at
# Vd = +probe, steps to -probe and then to 0, whose step gives the ring's response time.
BAND_WINDOWS = ((13e-9, 20e-9), (20e-9, 27e-9))
BAND_SETTLED = 1e-3
# the fm runs compare the ring's frequency and nodes between runs in one early window, whose
# start-up settling is the same in each
FM_WINDOW = (6e-9, 13e-9)
RING_PLUS = (8e-9, 15e-9)
RING_MINUS_AT = 15e-9
RING_MINUS = (23e-9, 30e-9)
RING_BACK_AT = 30e-9
RING_BACK = (38e-9, 45e-9)
RING_PROBE_V = 0.1
# the ends of the Vd that ring_drift allows (review W1): each band used is probed a pair
# END_PROBE_V either side of each end, for the ring's local Kvco/f and IREP there. The pair
# is narrower than RING_PROBE_V so that its outer point stays inside the op-amp's +-0.5 V.
# Each level is held END_HOLD_S and read over its last END_WINDOW_S; the level after the jump
# from one end to the other is held END_JUMP_HOLD_S. With 8 ns and 7 ns the ring at slow was
# still moving 3 % a cycle after the jump (band 2, 746 to 496 MHz in four cycles) and 1.3 %
# at -0.45 V, and the window held only three edges at 380 MHz.
VD_ENDS_V = (0.4, -0.4)
END_PROBE_V = 0.05
END_HOLD_S = 22e-9
END_JUMP_HOLD_S = 37e-9
END_WINDOW_S = 10e-9
RING_WANDER = 0.03
RING_STEPS_PER_CYCLE = 50
RING_TOP_HZ = 1.6e9
# time steps of the gain and fm runs: RING_STEPS_PER_CYCLE at RING_STEP_MARGIN times the
# band's frequency, so about 50 a cycle at +probe; against 1.3, Kvco moved 0.6 % at most
# (band 0, tt) and the loop's bandwidth 0.04 MHz at most, for 14 % fewer time points
RING_STEP_MARGIN = 1.1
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
# then the pump's gain near lock: FB - REF at these offsets, after one aligned cycle that
# lets the pump settle from the PERR sweep's long pulses. The charge of each cycle is read
# over one cycle from PFD_CHARGE_WINDOW_S before its first edge; the slope of charge against
# offset is the model's pump gain (the static phase error bench reads its gain_ratio on the
# same offsets)
PFD_GAIN_OFFSETS_S = (-40e-12, -15e-12, 15e-12, 40e-12)
PFD_CHARGE_WINDOW_S = 1e-9

# closed filter's transimpedance: the delay is read at the loop's crossover
RESPONSE_FREQUENCIES_HZ = (1e4, 1e9)

# filter deck: one side's transfer admittance, INP to OUTN
FILTER_FREQUENCIES_HZ = np.logspace(3, 10, 36)

# noise analyses: points a decade and the range, which holds 10 kHz to 50 MHz
NOISE_FREQUENCIES_HZ = (1e3, 1e9)
NOISE_POINTS = 20
JITTER_BAND_HZ = (10e3, 50e6)
# the ring's figure of merit is read at this offset
FOM_OFFSET_HZ = 1e6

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
KICK_QUIET_CYCLES = 4
KICK_CURRENT = "@ikick[current]"
KICK_BREAK_CYCLES = 2
KICK_CHARGE_TOLERANCE = 0.01
KICK_PERIOD_ROOM = 1.2
KICK_COVERAGE = 0.9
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

# lock run: the whole transistor loop at /8 from the sequencer's hand-over. The band is the
# one the search keeps; the deck starts with LOOPEN = 0 (C1 and C2 shorted, Vd = 0, the pump's
# CM loop parked) and the ring free on that band, then LOOPEN rises just after a REF edge and
# PFDEN one REF cycle later, as the sequencer's registers drive them. REF's phase is fixed
# here, not placed against FB.
LOCK_TARGET_HZ = 800e6
LOCK_RATIO = 8
LOCK_STEPS_PER_CYCLE = 50
REF_DELAY_S = 3e-9
RESET_RELEASE_S = 5e-9
HANDOVER_AFTER_S = 40e-9
LOGIC_DELAY_S = 0.5e-9
OFFSET_WINDOW_S = (20e-9, 40e-9)
HANDOVER_SETTLE_S = 3e-9
LOCK_WINDOW_S = 60e-12
LOCK_CYCLES = 20
FREQ_TOLERANCE = 1e-3
POWER_CYCLES = 10
JITTER_CYCLES = 10
# The run ends once the phase error has stayed inside the lock window and moved by no more
# than SETTLED_SPAN_S over the last LOCK_CYCLES REF edges, checked every CHECK_CYCLES by the
# deck itself; the residue and the lock flags are read on those cycles, dj_pp_ps and power on
# the last JITTER_CYCLES and POWER_CYCLES of them.
SETTLED_SPAN_S = 10e-12
# the fewest compares that the lock figures read: the window and two before it
LEAST_COMPARES = LOCK_CYCLES + 2
CHECK_CYCLES = 2
LOCK_RUN_MAX_S = 1.6e-6
# the search's count: FB edges in 32 REF cycles against 32, 8 counts of reach either way
COUNT_CYCLES = 32
COUNT_REACH = 8
FIRST_TRIAL_BAND = 4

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


def ring_zero(wave, windows=BAND_WINDOWS, settled=BAND_SETTLED):
    """Frequency at Vd = 0 and IREP in the last window of a band's run, refused if the
    frequency still moves by more than `settled` (a fraction) from the window before it."""
    edges = crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
    earlier, last = (steady_frequency(edges, *window) for window in windows[-2:])
    if abs(last / earlier - 1) > settled:
        raise BenchError(f"the ring's frequency moved {last / earlier - 1:+.2%} from "
                         f"{windows[-2][0] * 1e9:.0f}-{windows[-2][1] * 1e9:.0f} ns to "
                         f"{windows[-1][0] * 1e9:.0f}-{windows[-1][1] * 1e9:.0f} ns at "
                         f"{last / 1e6:.1f} MHz: it has not settled")
    return {"f_zero": last, "irep": window_mean(wave["time"], wave["irep"], *windows[-1])}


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


def end_levels(ends=VD_ENDS_V, probe=END_PROBE_V):
    """Vd levels of the ends run, in time order: a pair about each end, the outer one first
    for the upper end and the inner one first for the lower, so that Vd only falls."""
    levels = []
    for end in sorted(ends, reverse=True):
        levels += [end + probe, end - probe]
    return levels


def end_schedule(levels, probe=END_PROBE_V, hold=END_HOLD_S, jump=END_JUMP_HOLD_S):
    """(start, stop) of each level: held `hold`, or `jump` after a step wider than a pair."""
    times, start = [], 0.0
    for index, level in enumerate(levels):
        wide = index > 0 and abs(level - levels[index - 1]) > 2 * probe * (1 + 1e-6)
        stop = start + (jump if wide else hold)
        times.append((start, stop))
        start = stop
    return times


def end_gains(wave, ends=VD_ENDS_V, probe=END_PROBE_V, window=END_WINDOW_S):
    """Kvco, frequency and IREP at each end of Vd, from a band's ends run.

    Each level of end_levels is read over the last `window` of its hold (end_schedule); an
    end's Kvco is its pair's difference over 2 probe, its frequency and IREP their means."""
    levels = end_levels(ends, probe)
    edges = crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
    read = {}
    for level, (_, stop) in zip(levels, end_schedule(levels, probe)):
        read[level] = (steady_frequency(edges, stop - window, stop),
                       window_mean(wave["time"], wave["irep"], stop - window, stop))
    result = {}
    for end in ends:
        (f_high, irep_high), (f_low, irep_low) = read[end + probe], read[end - probe]
        result[end] = {"kvco": (f_high - f_low) / (2 * probe), "f": (f_high + f_low) / 2,
                       "irep": (irep_high + irep_low) / 2}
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

# ngspice's counts for the deck, printed at its end and read back with its CPU time
COUNTS = {"Total iterations": "iterations", "Transient timepoints": "time points"}
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)


def kit_cells(setup, text):
    """An include file of the kit's logic cells that `text` instantiates, written once into
    the run folder. The whole library costs ngspice about 10 s of subcircuit expansion a deck
    once any of its cells is used (ring deck at tt: 23 s with it, 13 s with these alone)."""
    names = sorted({name.lower() for name in KIT_CELL.findall(text)})
    path = os.path.join(setup.run_dir, "kit_cells.spice")
    found, keep, inside = set(), [], False
    with open(LOAD_CELLS) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1].lower() in names
                if inside:
                    found.add(fields[1].lower())
            if inside:
                keep.append(line)
            if fields and fields[0].lower() == ".ends":
                inside = False
    missing = sorted(set(names) - found)
    if missing:
        raise BenchError(f"the kit's logic cells {', '.join(missing)} are not in {LOAD_CELLS}")
    text = f"* the kit's logic cells used by the loop bench, from {LOAD_CELLS}\n" + "".join(keep)
    if not os.path.exists(path) or open(path).read() != text:
        with open(path, "w") as handle:
            handle.write(text)
    return path


def with_kit_cells(setup, lines):
    """The deck's lines with an include of the kit's logic cells it uses, after the cells."""
    body = "\n".join(lines)
    if not KIT_CELL.search(body):
        return lines
    at = max(index for index, line in enumerate(lines) if line.startswith(".include")) + 1
    return lines[:at] + [f".include {kit_cells(setup, body)}"] + lines[at:]


def deck(setup, name, body, analysis, vectors, options=DECK_OPTIONS):
    """A deck of the run's models and cells with one analysis that writes its vectors."""
    data = os.path.join(setup.run_dir, f"{name}.dat")
    lines = [f"* zinjectdramclock loop bench, {name}"]
    lines += setup.includes()
    lines += body
    lines += [options, ".control", "set num_threads=1",
              "set wr_singlescale=false"]
    lines += analysis(data, " ".join(vectors))
    lines += ["rusage totiter tranpoints", "quit", ".endc", ".end"]
    return "\n".join(with_kit_cells(setup, lines)) + "\n", data


def deck_counts(log):
    """ngspice's iteration and time-point counts from a deck's log, where it printed them."""
    counts = {}
    for label, name in COUNTS.items():
        found = re.findall(rf"^{label}\s*=\s*(\d+)", log, re.MULTILINE)
        if found:
            counts[name] = int(found[-1])
    return counts


def child_cpu():
    """User and system CPU seconds of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(setup, name, text, outputs=(), halts=False):
    """Run a deck as ngbench.run_ngspice does, and report its CPU time and ngspice's counts.

    With halts, the deck stops itself at `stop when` breakpoints and resumes; ngspice reports
    each such halt as an interrupted simulation, which then is no failure. Anything else that
    run_ngspice refuses is refused here too."""
    before = child_cpu()
    log = run_halting(setup, name, text, outputs) if halts else run_ngspice(setup, name, text,
                                                                            outputs=outputs)
    cpu = child_cpu() - before
    spent = setup.__dict__.setdefault("cpu", {})
    spent[name] = spent.get(name, 0.0) + cpu
    counts = deck_counts(log)
    detail = "".join(f", {value} {label}" for label, value in counts.items())
    setup.say(f"{name}: {cpu:.1f} CPU-s{detail}")
    return log


def run_halting(setup, name, text, outputs):
    """run_ngspice for a deck that halts itself: each 'condition met: stop' and the pause and
    interruption lines that follow it are taken out before the log is judged."""
    deck_path = os.path.join(setup.run_dir, f"{name}.spice")
    log_path = os.path.join(setup.run_dir, f"{name}.log")
    outputs = [os.path.join(setup.run_dir, path) for path in outputs]
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    with open(deck_path, "w") as handle:
        handle.write(text)
    setup.say(f"{name}: ngspice")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=setup.run_dir,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    failed = halt_failures(log)
    missing = [path for path in outputs if not os.path.exists(path)]
    if result.returncode != 0 or failed or missing:
        detail = "; ".join(failed[:3]) or (f"no {missing[0]}" if missing else f"see {log_path}")
        raise BenchError(f"ngspice failed in {name} (exit {result.returncode}): {detail}")
    setup.log.append(log_path)
    return log


HALT_LINES = ("doanalyses: pause requested", "simulation interrupted")


def halt_failures(log):
    """The lines of a log that fail a run, once the halts that the deck asked for are out:
    a halt is a 'condition met: stop' line with its pause and interruption lines after it."""
    lines = log.splitlines()
    kept, expected = [], 0
    for line in lines:
        text = line.lower().strip()
        if "condition met: stop" in text:
            expected = len(HALT_LINES)
            continue
        if expected and any(text.endswith(mark) for mark in HALT_LINES):
            expected -= 1
            continue
        kept.append(text)
    return [line for line in kept if line.startswith("error")
            or any(mark in line for mark in FAILURE_MARKS)]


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
        "* the vco on its own supply, for its power",
        f"vddv VDDV 0 {vdd}",
        "xvco VCP VCN B0 B1 B2 EN FAST NB_VI IREP_RING S1P S1N S2P S2N S3P S3N S4P S4N VDDV 0 vco",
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
    run_deck(setup, name, text, outputs=[os.path.basename(path) for path in files.values()])
    return {code: read_wrdata(path, RING_NAMES) for code, path in files.items()}


def ring_bands(setup):
    """Settled frequency at Vd = 0 and IREP on every band, at half the time steps that set
    Kvco."""
    stop = BAND_WINDOWS[-1][1]
    setup.say(f"ring: every band at Vd = 0, {stop * 1e9:.0f} ns each")
    runs = [(code, stop, RING_TOP_HZ * RING_COARSE) for code in range(BANDS)]
    waves = ring_deck(setup, "bands", runs, [(0.0, 0.0)])
    results = {code: ring_zero(wave) for code, wave in waves.items()}
    for code, r in results.items():
        setup.say(f"band {code}: {r['f_zero'] / 1e6:.1f} MHz, IREP {r['irep'] * 1e6:.2f} uA")
    return results


def search_count(frequency, ratio):
    """The sequencer's count of FB edges in COUNT_CYCLES REF cycles, for a ring at
    `frequency`: FB makes frequency * COUNT_CYCLES / (ratio * fref) edges in the window, and
    the count reads the nearest whole number, as it does with FB's edges half-way between
    the window's ends (the logic reads the integer below or above, by the phase)."""
    return int(math.floor(frequency * COUNT_CYCLES / (ratio * REF_HZ) + 0.5))


def band_search(band_hz, ratio):
    """The band that the sequencer keeps (rtl/pll_seq.sv), from each band's frequency at
    Vd = 0: a binary search from band 4 in which a count above COUNT_CYCLES clears the bit on
    trial, then the count of the neighbour on the other side of the target, the band nearer
    COUNT_CYCLES kept (a tie keeps the lower). The neighbour is skipped when band 7 still
    counts COUNT_CYCLES or less. Returns the band and the (band, count) pairs in the order
    counted; a kept band more than COUNT_REACH from COUNT_CYCLES fails, as the logic's reach
    rule does."""
    if len(band_hz) != BANDS:
        raise BenchError(f"the search needs {BANDS} band frequencies, not {len(band_hz)}")
    target = COUNT_CYCLES
    counted = []

    def count(band):
        value = search_count(band_hz[band], ratio)
        counted.append((band, value))
        return value

    band = FIRST_TRIAL_BAND
    band = (4 if count(band) <= target else 0) | 2
    band = (band & 4) | (2 if count(band) <= target else 0) | 1
    last = count(band)
    if band == BANDS - 1 and last <= target:
        kept, kept_count = band, last
    else:
        # the third trial is an odd band, so its neighbour lies inside 0 to 7
        neighbour = band - 1 if last > target else band + 1
        other = count(neighbour)
        take_last = (abs(last - target) < abs(other - target)
                     or (abs(last - target) == abs(other - target) and band < neighbour))
        kept, kept_count = (band, last) if take_last else (neighbour, other)
    if abs(kept_count - target) > COUNT_REACH:
        side = "low" if kept_count < target else "high"
        raise BenchError(f"/{ratio}: the search keeps band {kept}, which counts {kept_count} "
                         f"against {target}: band {side}, beyond the reach of {COUNT_REACH}")
    return kept, counted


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


def ring_ends(setup, codes, band_hz, kvco):
    """Kvco, frequency and IREP at each end of Vd on the bands asked (end_gains), one run a
    band from its operating point at the first level. Each band's time step is set from its
    frequency at the top level."""
    levels = end_levels()
    schedule = end_schedule(levels)
    vd_steps = [(start, level) for level, (start, _) in zip(levels, schedule)]
    stop = schedule[-1][1]
    setup.say(f"ring: bands {sorted(codes)} at Vd = " + ", ".join(
        f"{v:+.2f} V for {(b - a) * 1e9:.0f} ns" for v, (a, b) in zip(levels, schedule)))
    runs = [(code, stop, (band_hz[code] + kvco[code] * levels[0]) * RING_STEP_MARGIN)
            for code in sorted(codes)]
    waves = ring_deck(setup, "ends", runs, vd_steps)
    results = {code: end_gains(wave) for code, wave in waves.items()}
    for code, ends in results.items():
        setup.say(f"band {code}: " + "; ".join(
            f"Vd {end:+.2f} V: {r['f'] / 1e6:.1f} MHz, Kvco {r['kvco'] / 1e6:.1f} MHz/V, "
            f"Kvco/f {r['kvco'] / r['f']:.3f} /V, IREP {r['irep'] * 1e6:.2f} uA"
            for end, r in ends.items()))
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
    log = run_deck(setup, "pump", text)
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
    run_deck(setup, "filter", text, outputs=[os.path.basename(data)])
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
    run_deck(setup, "limit", text, outputs=[os.path.basename(data)])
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
    """REF and FB edges of the pfd run: aligned, then REF leading, then FB leading by the
    PERR sweep's offsets, then one aligned cycle and the near-lock offsets (side "gain", the
    offset FB - REF)."""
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
    for side, offset in [("settle", 0.0)] + [("gain", offset) for offset in PFD_GAIN_OFFSETS_S]:
        t = PFD_FIRST_EDGE_S + cycle * PFD_CYCLE_S
        ref.append(t + max(0.0, -offset))
        fb.append(t + max(0.0, offset))
        cases.append((side, t, offset))
        cycle += 1
    return ref, fb, cases, PFD_FIRST_EDGE_S + cycle * PFD_CYCLE_S


def near_lock_gain(wave, cases, vdd):
    """The pump's charge per second of FB - REF near lock, each side (amperes), and the largest
    residual of the straight line in seconds of offset.

    wave holds REF and FB at the PFD's pins and `pump`, the current each side, (I(INP) -
    I(INN)) / 2. Each gain cycle's charge is `pump` integrated over its window; its offset is
    read at the pins; the line is the static phase error bench's fit, which refuses fewer than
    three offsets and a charge that does not rise with FB - REF."""
    level = vdd / 2
    time = wave["time"]
    ref_edges = crossings(time, wave["ref"], level)
    fb_edges = crossings(time, wave["fb"], level)
    offsets, charges = [], []
    for side, t, _ in cases:
        if side != "gain":
            continue
        start, end = t - PFD_CHARGE_WINDOW_S, t - PFD_CHARGE_WINDOW_S + PFD_CYCLE_S
        ref = ref_edges[(ref_edges >= start) & (ref_edges < end)]
        fb = fb_edges[(fb_edges >= start) & (fb_edges < end)]
        if ref.size != 1 or fb.size != 1:
            raise BenchError(f"no single REF and FB edge in the gain cycle at {t * 1e9:.1f} ns")
        offsets.append(fb[0] - ref[0])
        charges.append(window_mean(time, wave["pump"], start, end) * (end - start))
    _, slope, residual = zero_charge_offset(offsets, charges)
    return float(slope), float(residual / slope)


def pfd_figures(wave, cases, vdd):
    """Reset pulse, edge-to-UP delay, PERR window and the pump's gain near lock from the pfd
    run."""
    level = vdd / 2
    up = pulse_widths(wave["time"], wave["up"], level)
    down = pulse_widths(wave["time"], wave["dn"], level)
    ref_edges = crossings(wave["time"], wave["ref"], level)
    reset, delay, widths, flags = [], [], {"up": [], "down": []}, {"up": [], "down": []}
    for side, t, offset in cases:
        window = PFD_CYCLE_S / 2
        start = t - REF_EDGE_S
        if side in ("settle", "gain"):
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
    gain, residual = near_lock_gain(wave, cases, vdd)
    return {"reset_pulse_s": float(np.mean(reset)), "pfd_delay_s": float(np.mean(delay)),
            "perr_window_up_s": windows["up"], "perr_window_down_s": windows["down"],
            "icp_lock_a": gain, "gain_residual_s": residual}


def pfd_run(setup, irep):
    """The PFD on the pump's switches: reset pulse, its delay, the PERR window and the pump's
    gain near lock, its outputs held at VDD/2 as in the pump deck."""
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
    vectors = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(perr)", "i(vinp)", "i(vinn)"]

    def analysis(data, names):
        return [f"save {names}", f"tran {PFD_STEP_S:.3e} {stop:.4e} 0 {PFD_STEP_S:.3e}",
                f"wrdata {data} {names}"]

    text, data = deck(setup, "pfd", body, analysis, vectors)
    setup.say(f"pfd: {len(cases)} cycles, {stop * 1e9:.0f} ns")
    run_deck(setup, "pfd", text, outputs=[os.path.basename(data)])
    wave = read_wrdata(data, ["ref", "fb", "up", "dn", "perr", "iinp", "iinn"])
    wave["pump"] = (wave.pop("iinp") - wave.pop("iinn")) / 2
    result = pfd_figures(wave, cases, vdd)
    setup.say(f"pfd: reset pulse {result['reset_pulse_s'] * 1e12:.0f} ps, REF to UP "
              f"{result['pfd_delay_s'] * 1e12:.0f} ps, PERR window "
              f"{result['perr_window_up_s'] * 1e12:.0f} ps (UP), "
              f"{result['perr_window_down_s'] * 1e12:.0f} ps (DN); the pump's gain near lock "
              f"{result['icp_lock_a'] * 1e6:.3f} uA (FB - REF of "
              + ", ".join(f"{offset * 1e12:+.0f}" for offset in PFD_GAIN_OFFSETS_S)
              + f" ps, the line within {result['gain_residual_s'] * 1e12:.2f} ps)")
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
             "xvco VCP VCN 0 0 0 0 FAST NB_VI IREP_RING S1P S1N S2P S2N S3P S3N S4P S4N VDD 0 vco",
             f"virep IREP_RING 0 {vdd / 2}"]
    low, high = RESPONSE_FREQUENCIES_HZ

    def analysis(data, names):
        return [f"ac dec 20 {low:.4e} {high:.4e}",
                f"wrdata {data} real(v(vcp)-v(vcn)) imag(v(vcp)-v(vcn))"]

    text, data = deck(setup, "response", body, analysis, [])
    setup.say("response: the closed filter's transimpedance")
    run_deck(setup, "response", text, outputs=[os.path.basename(data)])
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
    run_deck(setup, name, text, outputs=[os.path.basename(raw)])
    return read_raw(raw)


# the pump's common-mode hold: its devices are named XMH... in the cp schematic
HOLD_PREFIX = "xmh"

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
             "xvco VCP VCN 0 0 0 0 FAST NB_VI IREP_RING S1P S1N S2P S2N S3P S3N S4P S4N VDD 0 vco",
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

    Its switched outputs carry noise only while UP and DN are on together, for the reset
    pulse of each REF cycle: the white part scales with that duty and the flicker part, which
    moves slowly, with its square. The common-mode hold drives INP and INN at all times, so
    its devices count in full."""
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
    return frequency, pump_spectrum(devices, flicker, duty)


def pump_spectrum(devices, flicker, duty):
    """One side's equivalent of the pump's differential noise in lock, from each device's
    noise with UP and DN on: the switched devices by duty (white) and its square (flicker),
    the common-mode hold in full."""
    pump = [path for path in devices if instance(path) != "bench"]
    switched = [path for path in pump if not held(path)]
    if len(switched) == len(pump):
        raise BenchError("the pump's noise names no device of its common-mode hold")
    white = sum(devices[path] - flicker.get(path, 0.0) for path in switched)
    slow = sum(flicker.get(path, 0.0) for path in switched)
    always = sum(devices[path] for path in pump if held(path))
    # (i_INP - i_INN) / 2 is one side's equivalent of Icp
    return (duty * white + duty ** 2 * slow + always) / 4


def held(path):
    """A device of the pump's common-mode hold (m.xcp.xmhp1.msky... is one)."""
    fields = path.split(".")
    return len(fields) > 3 and fields[1] == "xcp" and fields[2].startswith(HOLD_PREFIX)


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


def ring_runs(setup, code, vd):
    """One ring deck on the band used at /8 at the Vd for 800 MHz: runs that each inject
    current into one shared node (and one without), for the ring's Hz per volt there, then
    the kick run of the impulse sensitivity (isf_lines). Returns each injection run's
    (frequency, shared node voltages) and the kick run's results."""
    nodes = SHARED_NODES
    check_shared_nodes(setup.netlists, nodes)
    estimate = 1 / LOCK_TARGET_HZ
    body = ring_body(setup, [(0.0, vd)], code)
    body += [f"iinj{k} 0 {node} dc 0" for k, node in enumerate(nodes)]
    body += kick_source(estimate)
    shared = [f"v({node})" for node in nodes]
    kicked = [f"v({node})" for node in RING_NODES] + [KICK_CURRENT]
    vectors = kicked + [vector for vector in shared if vector not in kicked] + ["i(vddv)"]
    names = ["s1p", "s1n", "ivddv"] + [f"node{k}" for k in range(len(nodes))]
    files = [os.path.join(setup.run_dir, f"fm_{k}.dat") for k in range(len(nodes) + 1)]
    kick_data = os.path.join(setup.run_dir, "isf.dat")
    step = 1 / (LOCK_TARGET_HZ * RING_STEP_MARGIN * RING_STEPS_PER_CYCLE)
    written = " ".join(["v(s1p)", "v(s1n)", "i(vddv)"] + shared)

    def analysis(data, text):
        lines = [f"save {text}"]
        for run, path in enumerate(files):
            lines += [f"alter iinj{k} dc = {FM_INJECTION_A if k == run - 1 else 0}"
                      for k in range(len(nodes))]
            lines += [f"tran {step:.4e} {FM_WINDOW[1]:.4e} 0 {step:.4e}",
                      f"wrdata {path} {written}"]
        lines += [f"alter iinj{k} dc = 0" for k in range(len(nodes))]
        return lines + isf_lines(estimate, kick_data, " ".join(kicked))

    text, _ = deck(setup, "ring_runs", body, analysis, vectors, options=TRAN_OPTIONS)
    setup.say(f"fm: {FM_INJECTION_A * 1e9:.0f} nA into each of {', '.join(nodes)} on band {code}; "
              f"isf: {KICK_COUNT} kicks of {KICK_CHARGE_C * 1e15:.2f} fC into S1P, spaced on the "
              "ring's own period before the first")
    outputs = [os.path.basename(path) for path in files + [kick_data]]
    log = run_deck(setup, "ring_runs", text, outputs=outputs, halts=True)
    results = []
    for path in files:
        wave = read_wrdata(path, names)
        edges = crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
        voltages = {node: window_mean(wave["time"], wave[f"node{k}"], *FM_WINDOW)
                    for k, node in enumerate(nodes)}
        results.append((steady_frequency(edges, *FM_WINDOW), voltages))
        if path == files[0]:
            # the vco's power from its own supply, on the run without injection
            power = average_power(wave["time"], wave["ivddv"], setup.vdd, *FM_WINDOW)
    setup.say(f"vco: {power * 1e3:.3f} mW from its own supply over "
              f"{FM_WINDOW[0] * 1e9:g} to {FM_WINDOW[1] * 1e9:g} ns at {results[0][0] / 1e6:.1f} MHz")
    return results, isf_results(setup, log, kick_data, estimate), power


def fm_noise(setup, code, vd, runs):
    """The shared nodes' Hz per volt from the injection runs, then the noise those nodes
    carry, read through them at the ring deck's operating point."""
    nodes = SHARED_NODES
    gains = fm_sensitivity(runs[0], runs[1:], nodes)
    for k, node in enumerate(nodes):
        hz_per_a = (runs[k + 1][0] - runs[0][0]) / FM_INJECTION_A
        setup.say(f"fm: {node}: {hz_per_a * 1e-12:+.3f} MHz/uA injected, "
                  f"{gains[k] / 1e6:+.1f} MHz/V")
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


def kick_response(edges, kicks, period, width):
    """Phase of each kick in the cycle (0 to 1 from a rising crossing) and the ring's shift.

    Lines are fitted to the edges before each kick and to those 5 cycles and more after it,
    each with its own period, and compared at the kick, so that a slow drift of the ring's
    frequency cancels; a later edge is a phase lag, negative. `period` is the ring's period,
    one for all kicks or one for each, and sets the windows."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    periods = np.broadcast_to(np.asarray(period, dtype=float), kicks.shape)
    phases, shifts = [], []
    for index, (kick, period) in enumerate(zip(kicks, periods)):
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


def phase_coverage(phases):
    """Share of the cycle that kicks at these phases (cycles) sample: 1 minus the largest
    circular gap between neighbouring phases, so N kicks evenly spaced cover 1 - 1/N."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise BenchError("the kicks' coverage needs two finite phases or more")
    ordered = np.sort(phases % 1.0)
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))
    return float(1.0 - gaps.max())


def kick_window(estimate):
    """The first halt, before the first kick's fit window, and the start of the quiet window
    before it."""
    halt = KICK_START_S - (KICK_BEFORE + 1) * estimate
    return halt - (KICK_QUIET_CYCLES + 1) * estimate, halt


def kick_source(estimate):
    """The kick source into S1P, with no kick until the kick run places one, and a source of
    breakpoints every KICK_BREAK_CYCLES estimated cycles. A source altered at a halt has its
    first new corner scheduled only at a breakpoint that follows: without them the kicks'
    corners fell between time points, and kicks were lost or cut (tried on a test deck)."""
    longest = kick_longest(estimate)
    corners = np.arange(kick_window(estimate)[1], longest, KICK_BREAK_CYCLES * estimate)
    points = " ".join(f"{t:.6e} 0" for t in corners)
    return ["* a charge kick into S1P: none until the kick run places one",
            f"ikick 0 S1P pwl(0 0 {longest:.6e} 0)",
            "* breakpoints, so that each kick placed at a halt is scheduled",
            f"vkickbreak KICKBREAK 0 pwl({points})", "rkickbreak KICKBREAK 0 1k"]


def kick_longest(estimate):
    """The longest kick run that a ring up to KICK_PERIOD_ROOM slower than the estimate needs."""
    return KICK_START_S + (KICK_COUNT + 1) * (KICK_SPACING + 1) * estimate * KICK_PERIOD_ROOM


def isf_lines(estimate, data, names):
    """Control lines of the kick run, which gives the ring's phase shift per unit charge into
    S1P over the cycle from small kicks in one run.

    The run halts half a cycle after each kick (and once before the first), where no fit
    window lies, measures the ring's period on its last KICK_QUIET_CYCLES rising crossings
    and places kick k at phase k/KICK_COUNT of a cycle counted from the last crossing, the
    one nearest KICK_SPACING + 1/KICK_COUNT cycles after the kick before. The kicks so sample
    the whole cycle however the ring's frequency drifts in the run; `estimate` (a period)
    sets only the time step, the first halt and the longest run."""
    first_halt = kick_window(estimate)[1]
    walk = KICK_SPACING + 1 / KICK_COUNT
    current = KICK_CHARGE_C / (KICK_WIDTH_S - KICK_EDGE_S)
    step = estimate / KICK_STEPS_PER_CYCLE
    return [
        f"stop when time > {first_halt:.6e}",
        f"tran {step:.4e} {kick_longest(estimate):.6e} 0 {step:.4e}",
        "let kick = 0",
        f"let period_now = {estimate:.6e}",
        f"let kick_at = {KICK_START_S - walk * estimate:.6e}",
        f"while kick < {KICK_COUNT}",
        "  let ring = v(s1p) - v(s1n)",
        "  meas tran last_rise when ring=0 rise=LAST",
        f"  let from = last_rise - {KICK_QUIET_CYCLES + 0.5} * period_now",
        "  meas tran first_rise when ring=0 rise=1 td=$&from",
        f"  let period_now = (last_rise - first_rise) / {KICK_QUIET_CYCLES}",
        f"  let ahead = floor((kick_at + {walk:.9g} * period_now - last_rise) / period_now"
        f" - kick / {KICK_COUNT} + 0.5)",
        f"  let kick_at = last_rise + (ahead + kick / {KICK_COUNT}) * period_now",
        "  print kick_at period_now",
        "  * the kick's corners, its first after the halt, where the value before it holds",
        f"  let rise_end = kick_at + {KICK_EDGE_S:.3e}",
        f"  let fall_start = kick_at + {KICK_WIDTH_S - KICK_EDGE_S:.3e}",
        f"  let fall_end = kick_at + {KICK_WIDTH_S:.3e}",
        f"  alter @ikick[pwl] = [ $&kick_at 0 $&rise_end {current:.6e} $&fall_start "
        f"{current:.6e} $&fall_end 0 ]",
        "  let next = kick_at + 0.5 * period_now",
        f"  if kick = {KICK_COUNT - 1}",
        f"    let next = kick_at + {KICK_SPACING + 1} * period_now",
        "  end",
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "  let kick = kick + 1",
        "end",
        "delete all",
        f"wrdata {data} {names}"]


def printed_values(log, name):
    """Every value printed as 'name = number' in a log, in order."""
    return [float(value) for value in re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})",
                                                 log, re.MULTILINE)]


def isf_results(setup, log, data, estimate):
    """Phases, sensitivity, one quiet cycle and the kicks' coverage of a kick run."""
    kicks = np.array(printed_values(log, "kick_at"))
    periods = np.array(printed_values(log, "period_now"))
    if kicks.size != KICK_COUNT or periods.size != KICK_COUNT:
        raise BenchError(f"the kick run placed {kicks.size} kicks with {periods.size} periods, "
                         f"not {KICK_COUNT}")
    if np.any(np.diff(kicks) <= 0) or not np.all(np.abs(periods / estimate - 1)
                                                 < KICK_PERIOD_ROOM - 1):
        raise BenchError("the kick run's kicks do not follow one another, or its periods lie "
                         f"more than {KICK_PERIOD_ROOM - 1:.0%} from {estimate * 1e12:.1f} ps")
    wave = read_wrdata(data, [node.lower() for node in RING_NODES] + ["kick"])
    charges = kick_charges(wave["time"], wave["kick"], kicks)
    if np.max(np.abs(charges / KICK_CHARGE_C - 1)) > KICK_CHARGE_TOLERANCE:
        raise BenchError(f"the kicks delivered {np.min(charges) * 1e15:.3f} to "
                         f"{np.max(charges) * 1e15:.3f} fC, not {KICK_CHARGE_C * 1e15:.3f} fC: "
                         "a kick fell between time points")
    end = kicks[-1] + (KICK_SPACING + 1) * periods[-1]
    if wave["time"][-1] < end * (1 - 1e-6):
        raise BenchError(f"the kick run ended at {wave['time'][-1] * 1e9:.1f} ns, before the "
                         f"last kick's cycles at {end * 1e9:.1f} ns")
    period = float(np.mean(periods))
    phases, sensitivity, cycle, coverage = kick_sensitivity(wave, kicks, periods,
                                                            kick_window(periods[0]))
    setup.say(f"isf: period {period * 1e12:.2f} ps ({1e-6 / period:.2f} MHz) over the kicks, "
              f"{periods.min() * 1e12:.2f} to {periods.max() * 1e12:.2f} ps; the kicks cover "
              f"{coverage:.3f} of the cycle, phases {np.min(phases):.3f} to {np.max(phases):.3f}")
    setup.say(f"isf: rms {np.sqrt(np.mean(sensitivity ** 2)) * 1e-12:.4f} rad/pC, "
              f"mean {np.mean(sensitivity) * 1e-12:+.4f} rad/pC over {KICK_COUNT} phases")
    return phases, sensitivity, cycle, coverage


def kick_charges(time, current, kicks):
    """The charge of each kick: the current integrated over the kick and a step either side."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for kick in kicks:
        inside = (time >= kick - KICK_WIDTH_S) & (time <= kick + 2 * KICK_WIDTH_S)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"no time points around the kick at {kick * 1e9:.3f} ns")
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(charges)


def kick_sensitivity(wave, kicks, periods, quiet):
    """Phase of each kick, the ring's phase shift per unit charge, one quiet cycle of the
    ring's nodes at the noise points, and the kicks' coverage of the cycle, from a kick run.

    `periods` are the ring's periods that the deck measured before each kick (or one for
    all); the ring's own edges in the quiet window before the first kick must agree with the
    first. A run whose kicks cover less than KICK_COVERAGE of the cycle is refused."""
    periods = np.broadcast_to(np.asarray(periods, dtype=float), np.shape(kicks))
    period = float(periods[0])
    edges = crossings(wave["time"], wave["s1p"] - wave["s1n"], 0.0)
    before = edges[(edges > quiet[0]) & (edges < quiet[1])]
    if before.size < 3:
        raise BenchError("too few edges before the first kick")
    if abs(np.mean(np.diff(before)) / period - 1) > 1e-3:
        raise BenchError("the deck's period before the kicks disagrees with the ring's edges")
    phases, shifts = kick_response(edges, kicks, periods, KICK_WIDTH_S)
    coverage = phase_coverage(phases)
    if coverage < KICK_COVERAGE:
        raise BenchError(f"the kicks cover {coverage:.3f} of the ring's cycle (phases "
                         f"{np.min(phases):.3f} to {np.max(phases):.3f}), less than "
                         f"{KICK_COVERAGE}: the impulse sensitivity would not span the cycle")
    # one cycle of the unkicked ring: node voltages at the noise points
    start = before[-2]
    cycle = {node: [float(np.interp(start + k * period / NOISE_POINTS_CYCLE, wave["time"],
                                    wave[node.lower()])) for k in range(NOISE_POINTS_CYCLE)]
             for node in RING_NODES}
    return phases, shifts / KICK_CHARGE_C, cycle, coverage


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
    run_deck(setup, "node_noise", text, outputs=[os.path.basename(raw) for raw in raws])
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
    """FB edge minus REF edge, for each REF edge after start, as the PFD pairs them.

    The last REF edge takes its nearest FB edge; each earlier REF edge takes the FB edge one
    count earlier, so that an error beyond half a REF cycle in the acquisition keeps its
    sign and size instead of jumping to the neighbouring FB edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise BenchError("no REF or no FB edge to compare")
    last = int(np.argmin(np.abs(fb_edges - ref_edges[-1])))
    paired = last - (ref_edges.size - 1) + np.arange(ref_edges.size)
    if paired[0] < 0:
        raise BenchError(f"no FB edge to pair with the REF edge at {ref_edges[0] * 1e9:.2f} ns")
    return ref_edges, fb_edges[paired] - ref_edges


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
    """Largest difference of model and transistor phase error, as a share of the transistors'
    largest excursion (the largest |error|), which stays a fair scale when the loop starts
    with a small phase error and acquires a frequency offset."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if errors.size < 2 or errors.shape != predicted.shape or times.shape != errors.shape:
        raise BenchError("the model comparison needs one prediction per REF edge")
    excursion = np.max(np.abs(errors))
    if excursion == 0:
        raise BenchError("the run has no phase error to compare")
    return float(np.max(np.abs(errors - predicted)) / excursion)


def ref_edge_after(t):
    """Start of the REF source's first rising edge at or after t."""
    period = 1 / REF_HZ
    return REF_DELAY_S + math.ceil(round((t - REF_DELAY_S) / period, 9)) * period


def handover_times():
    """LOOPEN's and PFDEN's rising edges: a logic delay after REF edges one cycle apart."""
    loopen = ref_edge_after(HANDOVER_AFTER_S) + LOGIC_DELAY_S
    return loopen, loopen + 1 / REF_HZ


def settle_checks(pfden, longest):
    """The REF edges (counted from REF's first) at whose end the deck checks the settling:
    from the first with LEAST_COMPARES compares behind it, as many as lock_figures reads, every
    CHECK_CYCLES, up to `longest` after PFDEN."""
    period = 1 / REF_HZ
    first_compare = math.ceil(round((pfden - REF_DELAY_S) / period, 9))
    first = first_compare + LEAST_COMPARES - 1
    last = math.floor(round((pfden + longest - REF_DELAY_S) / period, 9)) - 1
    return list(range(first, last + 1, CHECK_CYCLES))


def check_time(edge):
    """The time at which the deck checks the compares up to REF edge `edge`: just before the
    next REF edge, so that FB up to 9 ns after REF is in."""
    return REF_DELAY_S + (edge + 0.9) / REF_HZ


def settle_control(checks, vdd):
    """Control lines that halt the run at each check and end it once the last LOCK_CYCLES
    compares lie within the lock window and span at most SETTLED_SPAN_S.

    Each compare pairs REF's rising edge at the PFD with the first FB rising edge after half
    a REF cycle before it; the bench measures the figures again on the waveforms."""
    period = 1 / REF_HZ
    level = vdd / 2
    lines = [
        "let settled = 0",
        f"let edge = {checks[0]}",
        f"while edge <= {checks[-1]}",
        "  let low = 1",
        "  let high = -1",
        f"  let compare = edge - {LOCK_CYCLES - 1}",
        "  while compare <= edge",
        f"    let from = {REF_DELAY_S:.6e} + (compare - 0.5) * {period:.6e}",
        f"    meas tran ref_at when v(ref)={level:g} rise=1 td=$&from",
        f"    meas tran fb_at when {PROBES['fb']}={level:g} rise=1 td=$&from",
        "    let error = fb_at - ref_at",
        "    if error < low",
        "      let low = error",
        "    end",
        "    if error > high",
        "      let high = error",
        "    end",
        "    let compare = compare + 1",
        "  end",
        f"  if (high - low <= {SETTLED_SPAN_S:.4e}) and (low >= {-LOCK_WINDOW_S:.4e}) "
        f"and (high <= {LOCK_WINDOW_S:.4e})",
        "    let settled = edge",
        "    break",
        "  end",
        f"  let edge = edge + {CHECK_CYCLES}",
        f"  let next = {REF_DELAY_S:.6e} + (edge + 0.9) * {period:.6e}",
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "end",
        "print settled",
    ]
    return lines


def pll_deck(setup, name, code, probes, control):
    """The whole transistor deck of the PLL on its loads, from the sequencer's hand-over.

    The operating point has LOOPEN = 0: C1 and C2 shorted, the op-amp's outputs at its own
    common mode (Vd = 0) and the pump's CM loop parked; the ring starts on the band that the
    search kept and runs free until LOOPEN rises, PFDEN one REF cycle after it."""
    vdd = setup.vdd
    loopen, pfden = handover_times()
    lines = [f"* zinjectdramclock loop bench, {name}"]
    lines += setup.includes(LEVELS)
    lines += supplies(vdd)

    lines.append(f"* reference: 50 ohm and 100 ps edges, the first at {REF_DELAY_S * 1e9:g} ns")
    half = 0.5 / REF_HZ
    lines.append(f"vrefs REF_drv 0 pulse(0 {vdd} {REF_DELAY_S:.6e} {REF_EDGE_S:.3e} "
                 f"{REF_EDGE_S:.3e} {half - REF_EDGE_S:.6e} {1 / REF_HZ:.6e})")
    lines.append("rref REF_drv REF 50")

    lines.append("* control pins: the sequencer's after the search, LOOPEN and then PFDEN")
    pins = {
        "EN": f"{vdd}", "FAST": "0",
        "LOOPEN": level_pwl([(0, 0), (loopen, 1)], vdd),
        "PFDEN": level_pwl([(0, 0), (pfden, 1)], vdd),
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

    lines.append("* a kick for the ring, and the phase buffers' keepers latched")
    lines.append(f".ic v(xpll.xana.s1p)={vdd} v(xpll.xana.s1n)=0")
    lines += buffer_start(setup.netlists, setup.vdd, "xpll.xana.")

    step = 1 / (LOCK_TARGET_HZ * LOCK_STEPS_PER_CYCLE)
    data = os.path.join(setup.run_dir, f"{name}.dat")
    vectors = " ".join(PROBES[p] for p in probes)
    lines += [TRAN_OPTIONS, ".control", "set num_threads=1", f"save {vectors}"]
    lines += control(step)
    lines += ["set wr_singlescale=false", f"wrdata {data} {vectors}",
              "rusage totiter tranpoints", "quit", ".endc", ".end"]
    return "\n".join(with_kit_cells(setup, lines)) + "\n", data


def closed_loop(setup, code):
    """The whole loop from the hand-over, run until its phase error has settled."""
    loopen, pfden = handover_times()
    checks = settle_checks(pfden, LOCK_RUN_MAX_S)
    stop = check_time(checks[-1]) + 0.05 / REF_HZ

    def control(step):
        return ([f"stop when time > {check_time(checks[0]):.6e}",
                 f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"] + settle_control(checks, setup.vdd))

    text, data = pll_deck(setup, "closed", code, tuple(PROBES), control)
    setup.say(f"closed: band {code}, LOOPEN at {loopen * 1e9:.2f} ns, PFDEN at "
              f"{pfden * 1e9:.2f} ns, until settled, {stop * 1e9:.0f} ns at most")
    log = run_deck(setup, "closed", text, outputs=[os.path.basename(data)], halts=True)
    deck_settled = log_values(log, ["settled"])["settled"]
    return read_wrdata(data, list(PROBES)), loopen, pfden, deck_settled


def phase_trace(wave, enable, vdd):
    """REF edge times after enable and the phase error at each, at the PFD's pins."""
    ref_edges = crossings(wave["time"], wave["ref"], vdd / 2)
    fb_edges = crossings(wave["time"], wave["fb"], vdd / 2)
    return phase_errors(ref_edges, fb_edges, enable)


def handover_offset(wave, t_from, t_to, vdd):
    """The output's frequency over [t_from, t_to] as a fraction above N fref."""
    edges = crossings(wave["time"], wave["clk0"], vdd / 2)
    return mean_frequency(edges, t_from, t_to) / LOCK_TARGET_HZ - 1


def longest_run(flags):
    """The longest run of consecutive true values."""
    best = count = 0
    for flag in flags:
        count = count + 1 if flag else 0
        best = max(best, count)
    return best


def perr_phase(params):
    """The phase error beyond which PERR rises: PERR's window is on the earlier of the UP and
    DN pulses, which lasts the phase error and the reset pulse."""
    phase = params.perr_window_s - params.reset_pulse_s
    if not phase > 0:
        raise BenchError(f"PERR's window of {params.perr_window_s * 1e12:.0f} ps is no longer "
                         f"than the reset pulse of {params.reset_pulse_s * 1e12:.0f} ps")
    return phase


def lock_figures(wave, enable, vdd, perr_window):
    """Lock figures of one run from the hand-over: the lock flags and the residue on its last
    LOCK_CYCLES REF edges, power and dj_pp_ps on the last POWER_CYCLES and JITTER_CYCLES.

    `settled` is 1 when the phase error there stays inside the lock window and spans at most
    SETTLED_SPAN_S; `perr_at_step` is 1 when PERR rises while the acquisition's phase error
    is beyond `perr_window`, the phase error at which PERR rises (perr_phase), and 0 when it
    never rises or the error never leaves that window; `perr_held_cycles` is the longest run
    of REF edges that find PERR high."""
    period = 1 / REF_HZ
    level = vdd / 2
    clk_edges = crossings(wave["time"], wave["clk0"], level)
    times, errors = phase_trace(wave, enable, vdd)
    if times.size < LEAST_COMPARES:
        raise BenchError("run too short for the lock window")
    end = times[-1]
    last = slice(times.size - LOCK_CYCLES, times.size)
    frequency = mean_frequency(clk_edges, times[last][0], end)
    inside = bool(np.all(np.abs(errors[last]) <= LOCK_WINDOW_S))
    span = float(np.ptp(errors[last]))
    locked = inside and abs(frequency / LOCK_TARGET_HZ - 1) <= FREQ_TOLERANCE
    settle = settling_time(times, errors, LOCK_WINDOW_S, enable)
    power = average_power(wave["time"], wave["ivdd"], vdd, end - POWER_CYCLES * period, end)
    jitter_edges = clk_edges[(clk_edges >= end - JITTER_CYCLES * period) & (clk_edges <= end)]
    dj = timing_error_pp(jitter_edges)
    beyond = np.nonzero(np.abs(errors) > perr_window)[0]
    if beyond.size:
        acquisition = (wave["time"] >= enable) & (wave["time"] <= times[beyond[-1]] + period)
        perr_at_step = int(np.max(wave["perr"][acquisition]) > level)
    else:
        perr_at_step = 0
    perr_at_edges = np.interp(times, wave["time"], wave["perr"]) > level
    lock_window = wave["time"] >= times[last][0]
    return {
        "locked": int(locked),
        "settled": int(inside and span <= SETTLED_SPAN_S),
        "power_mw": power * 1e3,
        "dj_pp_ps": dj * 1e12,
        "settling_residue_ps": float(np.mean(errors[last])) * 1e12,
        "settled_span_ps": span * 1e12,
        "settle_ns": (settle * 1e9) if settle is not None else float("nan"),
        "freq_mhz": frequency / 1e6,
        "perr_at_step": perr_at_step,
        "perr_held_cycles": longest_run(perr_at_edges),
        "perr_in_lock": int(np.max(wave["perr"][lock_window]) > level),
        "first_err_ps": errors[0] * 1e12,
        "excursion_ps": float(errors[np.argmax(np.abs(errors))]) * 1e12,
        "run_ns": (end - enable) * 1e9,
    }


def write_trace(path, times, errors, predicted, vd):
    """Phase error, the model's and Vd against time, for the lock plot."""
    np.savetxt(path, np.column_stack([times * 1e9, errors * 1e12, predicted * 1e12, vd]),
               header="time_ns phase_error_ps model_ps vd_v", fmt="%.6g")


class ProbedBands:
    """Band frequencies at Vd = 0 that a band search asks for, each measured on its first
    request by a ring deck of its own, so that the lock bench runs only the bands the
    search visits."""

    def __init__(self, setup):
        self.setup = setup
        self.measured = {}

    def __len__(self):
        return BANDS

    def __getitem__(self, code):
        if code not in self.measured:
            stop = BAND_WINDOWS[-1][1]
            self.setup.say(f"search: band {code} at Vd = 0, {stop * 1e9:.0f} ns")
            wave = ring_deck(self.setup, f"band{code}",
                             [(code, stop, RING_TOP_HZ * RING_COARSE)], [(0.0, 0.0)])[code]
            self.measured[code] = ring_zero(wave)["f_zero"]
            self.setup.say(f"band {code}: {self.measured[code] / 1e6:.1f} MHz")
        return self.measured[code]


def lock_params(setup):
    """The band that the search keeps at /8, and the model's parameters on it, measured
    again here (benches share no results)."""
    probed = ProbedBands(setup)
    code, counted = band_search(probed, LOCK_RATIO)
    setup.say("search at /" + str(LOCK_RATIO) + ": " + ", ".join(
        f"band {band} counts {count}" for band, count in counted) + f"; band {code} kept")
    kept_hz = probed[code]
    gain = ring_gains(setup, [code], {code: kept_hz})[code]
    (up, down), = pump_run(setup, [gain["irep"]])
    r3, c1, c2 = filter_run(setup)
    pfd = pfd_run(setup, gain["irep"])
    frequency, transimpedance = response_run(setup, r3, c1, c2)
    # only the kept band enters the comparison; the others are placeholders that rise, with
    # its Kvco/f
    band_hz = [kept_hz * RING_PLACEHOLDER_STEP ** (c - code) for c in range(BANDS)]
    # the pump's gain is read near lock, where the loop runs (the pump deck's DC current is
    # printed beside it)
    setup.say(f"pump: {(up + down) / 2 * 1e6:.3f} uA at DC, {pfd['icp_lock_a'] * 1e6:.3f} uA "
              "near lock")
    params = LoopParams(
        corner=setup.corner, band_hz=band_hz,
        kvco_hz_per_v=[gain["kvco"] * f / kept_hz for f in band_hz],
        icp_a=pfd["icp_lock_a"], r3_ohm=r3, c1_f=c1, c2_f=c2, loop_delay_s=pfd["pfd_delay_s"],
        vco_pole_hz=1 / (2 * math.pi * gain["step_tau"]), reset_pulse_s=pfd["reset_pulse_s"],
        perr_window_s=(pfd["perr_window_up_s"] + pfd["perr_window_down_s"]) / 2,
        vd_limit_v=VD_REACH_V, fref_hz=REF_HZ)
    crossover = phase_model.figures(params, code, LOCK_RATIO)["fc_mhz"] * 1e6
    amplifier, _ = excess_delay(frequency, transimpedance, r3, c1, c2, crossover)
    params = dataclasses.replace(params, loop_delay_s=pfd["pfd_delay_s"] + amplifier)
    return code, counted, gain, params


def lock(setup):
    """The whole transistor loop from the sequencer's hand-over, against the model."""
    vdd = setup.vdd
    code, counted, gain, params = lock_params(setup)
    setup.say(f"lock band {code}: {params.band_hz[code] / 1e6:.1f} MHz, Kvco "
              f"{gain['kvco'] / 1e6:.1f} MHz/V, Icp {params.icp_a * 1e6:.2f} uA")
    wave, loopen, pfden, deck_settled = closed_loop(setup, code)
    times, errors = phase_trace(wave, pfden, vdd)
    # the ring's offset before LOOPEN, and between LOOPEN and PFDEN, where the pump has not
    # acted yet: the model starts from the latter, with the first compare's phase error
    open_offset = handover_offset(wave, *OFFSET_WINDOW_S, vdd)
    offset = handover_offset(wave, loopen + HANDOVER_SETTLE_S, pfden, vdd)
    result = lock_figures(wave, pfden, vdd, perr_phase(params))
    since = times - times[0]
    predicted = phase_model.phase_step_response(params, code, LOCK_RATIO, -errors[0], since,
                                                offset=offset)
    error = model_error(since, errors, predicted)
    figures = phase_model.figures(params, code, LOCK_RATIO)
    vd_trace = np.interp(times, wave["time"], wave["vcp"] - wave["vcn"])
    write_trace(os.path.join(setup.run_dir, "lock_trace.txt"), since, errors, predicted, vd_trace)
    with open(os.path.join(setup.run_dir, "lock_params.json"), "w") as handle:
        handle.write(params.to_json())
    setup.say(f"closed: first compare at {times[0] * 1e9:.2f} ns, {result['first_err_ps']:+.0f} "
              f"ps; largest excursion {result['excursion_ps']:+.0f} ps; the deck saw the error "
              f"settle by REF edge {deck_settled:.0f}")
    setup.say(f"model: bw {figures['bw_mhz']:.2f} MHz, PM {figures['pm_deg']:.1f} deg; largest "
              f"difference from the transistors {error:.1%} of their largest excursion")

    print("# the run starts at the sequencer's hand-over: Vd = 0 on the band the search keeps, "
          f"LOOPEN at {loopen * 1e9:.2f} ns, PFDEN one REF cycle later, REF's first edge at "
          f"{REF_DELAY_S * 1e9:g} ns", flush=True)
    print_figures({"band": code, "search_count": dict(counted)[code],
                   "open_offset_pct": 100 * open_offset, "handover_offset_pct": 100 * offset,
                   "kvco_mhz_per_v": gain["kvco"] / 1e6,
                   "icp_ua": params.icp_a * 1e6, "model_bw_mhz": figures["bw_mhz"],
                   "model_pm_deg": figures["pm_deg"]})
    settle = result.pop("settle_ns")
    settled = result.pop("settled")
    print_figures({"locked": result.pop("locked")})
    if not settled:
        raise BenchError(f"the phase error had not settled at the run's end: it spans "
                         f"{result['settled_span_ps']:.1f} ps over the last {LOCK_CYCLES} REF "
                         f"cycles (at most {SETTLED_SPAN_S * 1e12:.0f} ps, inside "
                         f"+-{LOCK_WINDOW_S * 1e12:.0f} ps), so dj_pp_ps and the residue are not "
                         "read")
    print("# the residue and the lock flags are read on the last "
          f"{LOCK_CYCLES} REF cycles, once the phase error spans at most "
          f"{SETTLED_SPAN_S * 1e12:.0f} ps there, dj_pp_ps and power on the last "
          f"{JITTER_CYCLES} and {POWER_CYCLES}; model_err_pct is over the largest excursion",
          flush=True)
    print_figures(result)
    if np.isnan(settle):
        print("lock bench: settle_ns has no value, the error never stayed within the window",
              file=sys.stderr)
    else:
        print_figures({"settle_ns": settle})
    print_figures({"model_err_pct": 100 * error})
    if not result["perr_at_step"]:
        print("lock bench: perr_at_step is 0: PERR did not rise, or the acquisition's phase "
              f"error never passed PERR's window in phase, {perr_phase(params) * 1e12:.0f} ps",
              file=sys.stderr)


# ---------------------------------------------------------------- the model's parameters

def interpolated_gains(band_hz, measured):
    """Kvco of every band: measured where given, Kvco/f interpolated in band code between."""
    codes = sorted(measured)
    if codes[0] != 0 or codes[-1] != len(band_hz) - 1:
        raise BenchError("Kvco must be measured on the bottom and top bands")
    ratios = [measured[code] / band_hz[code] for code in codes]
    return [measured[code] if code in measured else
            float(np.interp(code, codes, ratios)) * band_hz[code] for code in range(len(band_hz))]


def measure(setup):
    """Every parameter of the model at this corner, from the blocks."""
    bands = ring_bands(setup)
    band_hz = [bands[code]["f_zero"] for code in range(BANDS)]
    used = {ratio: band_search(band_hz, ratio)[0] for ratio in RATIOS}
    measured = sorted({0, BANDS - 1} | set(used.values()))
    lock_band = used[8]
    gains = ring_gains(setup, measured, band_hz, full=[lock_band])
    if any(high <= low for low, high in zip(band_hz, band_hz[1:])):
        raise BenchError("the band frequencies do not rise with the band code")
    kvco = interpolated_gains(band_hz, {code: gains[code]["kvco"] for code in measured})

    # the bands used, at the ends of ring_drift's Vd (review W1)
    ends = ring_ends(setup, set(used.values()), band_hz, kvco)
    at_ends = [(code, end) for code in sorted(ends) for end in VD_ENDS_V]

    currents = pump_run(setup, [bands[code]["irep"] for code in range(BANDS)]
                        + [ends[code][end]["irep"] for code, end in at_ends])
    icp_dc = [(up + down) / 2 for up, down in currents[:BANDS]]
    for code, (up, down) in enumerate(currents[:BANDS]):
        setup.say(f"band {code}: Icp {up * 1e6:.3f} up, {down * 1e6:.3f} down uA")
    r3, c1, c2 = filter_run(setup)
    op_amp_limit = limit_run(setup)
    pfd = pfd_run(setup, gains[lock_band]["irep"])

    # the model's pump gain is the one near lock, from the pfd deck at the IREP of the band used
    # at /8; the other bands and the ends of Vd take their DC current times the same ratio
    lock_ratio = pfd["icp_lock_a"] / icp_dc[lock_band]
    setup.say(f"pump near lock: {pfd['icp_lock_a'] * 1e6:.3f} uA, {lock_ratio:.3f} times its DC "
              f"current on band {lock_band}")
    icp = [current * lock_ratio for current in icp_dc]
    for (code, end), (up, down) in zip(at_ends, currents[BANDS:]):
        ends[code][end]["icp"] = (up + down) / 2 * lock_ratio
        setup.say(f"band {code} at Vd {end:+.2f} V: Icp {up * 1e6:.3f} up, "
                  f"{down * 1e6:.3f} down uA at DC")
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
    extra = {"icp_a": icp, "icp_dc_a": icp_dc, "icp_lock_ratio": lock_ratio,
             "irep_a": [bands[code]["irep"] for code in range(BANDS)],
             "used": used, "pfd": pfd, "amplifier_delay_s": amplifier,
             "op_amp_limit_v": op_amp_limit, "ends": ends}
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
                   f"of S1P - S1N over {BAND_WINDOWS[-1][0] * 1e9:g} to "
                   f"{BAND_WINDOWS[-1][1] * 1e9:g} ns, settled within {BAND_SETTLED:.1%} of the "
                   "window before",
        "icp_a": f"{run}: pfd deck at the IREP of band {lock_band} (used at /8), outputs held at "
                 "VDD/2: the pump's charge per second of FB - REF near lock, each side (the "
                 "other bands: their DC current from the pump deck times the same ratio)",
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
            if band == used:
                figures += end_figures(setup, own, band, ratio, result,
                                       extra.get("ends", {}).get(band, {}))
    return figures


def end_params(params, band, target, end):
    """The parameters of the loop locked at `target` on `band` at an end of Vd: the ring's
    Kvco/f there times the target (the band has drifted so that this Vd holds the target),
    and the pump's current from IREP there."""
    gains = list(params.kvco_hz_per_v)
    gains[band] = end["kvco"] / end["f"] * target
    return dataclasses.replace(params, kvco_hz_per_v=gains, icp_a=end["icp"])


def end_figures(setup, params, band, ratio, calibrated, ends):
    """The loop's figures on the band used at each end of Vd, with K over the calibrated
    point's K as k_ratio (review W1)."""
    figures = []
    for end in sorted(ends):
        at_end = end_params(params, band, TARGETS_HZ[ratio], ends[end])
        result = dict(phase_model.figures(at_end, band, ratio))
        result["k_ratio"] = result["k_per_s"] / calibrated["k_per_s"]
        result["vd_v"] = end
        setup.say(f"/{ratio} band {band} at Vd {end:+.2f} V: Kvco "
                  f"{at_end.kvco_hz_per_v[band] / 1e6:.0f} MHz/V at the target, Icp "
                  f"{at_end.icp_a * 1e6:.3f} uA, K {result['k_per_s']:.3e} /s "
                  f"({result['k_ratio']:.3f} of the calibrated point), fc {result['fc_mhz']:.2f} "
                  f"MHz, bw {result['bw_mhz']:.2f} MHz, PM {result['pm_deg']:.1f} deg")
        figures.append((ratio, band, f"Vd = {end:+.2f} V", result))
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
    runs, kicks, vco_power = ring_runs(setup, code, vd)
    fm_grid, fm, _ = fm_noise(setup, code, vd, runs)
    frequency = same_grid(frequency, pump_grid, fm_grid)
    shared = extra["shared_voltages"] = dict(runs[0][1])
    phases, sensitivity, cycle, coverage = kicks
    white, flicker = node_noise(setup, code, vd, cycle, shared)
    points = np.arange(NOISE_POINTS_CYCLE) / NOISE_POINTS_CYCLE
    ring = phase_noise.ring_phase(frequency, periodic_interp(phases, sensitivity, points),
                                  white, flicker, nodes=len(RING_NODES))
    # the free ring's own figure of merit, before the loop shapes its noise
    f0 = runs[0][0]
    ring_l = phase_noise.spot_dbc(frequency, ring["white"] + ring["flicker"], FOM_OFFSET_HZ)
    fom = phase_noise.ring_fom(ring_l, f0, vco_power, FOM_OFFSET_HZ)
    setup.say(f"ring: L({FOM_OFFSET_HZ / 1e6:g} MHz) {ring_l:.1f} dBc/Hz free-running at "
              f"{f0 / 1e6:.1f} MHz (white and flicker of its nodes), vco {vco_power * 1e3:.3f} mW, "
              f"figure of merit {fom:.1f} dBc/Hz (estimate)")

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
                                      "isf_mean": float(np.mean(sensitivity)),
                                      "isf_coverage": coverage, "ring_l_dbc": ring_l,
                                      "ring_fom_dbc": fom, "vco_w": vco_power}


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
    """The model's figures: bw_mhz and pm_deg at each ratio and band (bw_end_mhz and
    pm_end_deg at the ends of ring_drift's Vd), lock_us at each ratio,
    rj_ps when the noise was run, then the parameters."""
    lock_band = extra["used"][8]
    for ratio, band, label, result in figures:
        print(f"# /{ratio} band {band} ({label})", flush=True)
        if "k_ratio" in result:
            # the ends of ring_drift's Vd go to their own rows, so that the rows of the
            # calibrated point keep judging it alone
            side = "high" if result["vd_v"] > 0 else "low"
            print_figures({"bw_end_mhz": result["bw_mhz"], "pm_end_deg": result["pm_deg"],
                           f"k_ratio_vd_{side}": result["k_ratio"]})
        else:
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
                       "isf_mean_rad_per_pc": jitter[3]["isf_mean"] * 1e-12,
                       "isf_coverage": jitter[3]["isf_coverage"]})
        print("# the free ring's figure of merit, an estimate: L(1 MHz) of its nodes' white "
              "and flicker noise through the ISF, and the vco's power from its own supply in "
              "the ring deck", flush=True)
        print_figures({"ring_fom_dbc": jitter[3]["ring_fom_dbc"],
                       "ring_l1m_dbc": jitter[3]["ring_l_dbc"],
                       "vco_mw": jitter[3]["vco_w"] * 1e3})
    at_lock = [result for ratio, band, label, result in figures
               if ratio == 8 and band == lock_band and label == "used"][0]
    print_figures({
        "k_per_s": at_lock["k_per_s"], "fc_mhz": at_lock["fc_mhz"], "fz_mhz": at_lock["fz_mhz"],
        "fp_mhz": at_lock["fp_mhz"], "b": at_lock["b"], "delay_ns": at_lock["delay_ns"],
        "peaking_db": at_lock["peaking_db"],
        "band_at_800": lock_band, "band_at_700": extra["used"][7], "band_at_600": extra["used"][6],
        "icp_ua": params.icp_a * 1e6, "icp_dc_ua": extra["icp_dc_a"][lock_band] * 1e6,
        "icp_lock_ratio": extra["icp_lock_ratio"],
        "kvco_mhz_per_v": params.kvco_hz_per_v[lock_band] / 1e6,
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
        cpu_summary(setup)
        sys.exit(1)
    cpu_summary(setup)


def cpu_summary(setup):
    """The CPU seconds that each deck took, largest first, and their sum."""
    spent = getattr(setup, "cpu", {})
    ranked = sorted(spent.items(), key=lambda item: -item[1])
    setup.say(f"CPU: {sum(spent.values()):.0f} s in ngspice: "
              + ", ".join(f"{name} {seconds:.0f}" for name, seconds in ranked))


if __name__ == "__main__":
    main()
