#!/usr/bin/env python3
"""Phase bench: quadrature and duty of the four outputs at 800 MHz."""
import argparse
import json
import os
import re
import resource
import sys

import numpy as np

from ngbench import (BUFFERS, NUMBER, BenchError, Run, crossings, level_pwl,
                     log_values, logic_load, mean_frequency, pin_sources, print_figures,
                     read_wrdata, run_ngspice, subcircuit_nodes)

TARGET_HZ = 800e6
BANDS = 8
VD_LIMIT_V = 0.4

# every run starts from the operating point with EN = FAST = 1: the bias lines and the replica
# loop at the state that tens of ns of EN with FAST = 1 reach (from EN itself the ring is not
# yet running at 60 ns at tt), and the CML ring at its balanced state, which has no latched
# alternative. Left alone it leaves that state on numerical noise only (5 ns at tt on band 2,
# not within 8 ns at slow on band 0), so a 2 fC kick into S1P at 0.1 ns starts it within
# 1 ns; there is no .ic. With AP and AN at their trip points each buffer's OE flops
# (transmission gates and keepers half on) are latches that Newton wanders between: a
# .nodeset of them was released before the point was final, left the enabled buffers' E low
# (tt sample 1) and found no point at fast sample 7 in any of three starts. The flops are
# therefore held at the state OE holds (FLOP_STATE) through 1 kohm switches that open at the
# transient's first step (start_holds): every fast sample converges, in 200 to 650 Newton
# iterations where the .nodeset took 440 at tt and 3,700 at fast (samples 1 and 12), and AP,
# AN, XP, XN and the ring nodes are the same to 1e-12 V as with the .nodeset (tt sample 1),
# since the flops load them with gates alone. Starting the keepers latched
# (ngbench.buffer_start, an .ic) left the AC-coupled inputs' capacitors charged off balance
# and moved duty about 4 % at slow (docs/failures.md)
KICK_A = 40e-6
KICK_AT_S = 0.1e-9
KICK_WIDTH_S = 0.1e-9

# band search at Vd = 0, each band from its own operating point: from the band of the corner's
# band plan (model/corners) nearest 800 MHz, one band at a time towards the target until it is
# passed, so the two bands either side of it are measured; mismatch moves a band by up to 13 %
# (tt, 12 samples), so some samples walk three bands. Frequency over one period (both
# crossings of S1P - S1N) from SEARCH_FROM_S, by when it has settled to 0.3 %: in the 73 search
# runs of the three corners' 12 samples one period read within 0.09 % of two and changed no
# band's choice. A search run ends at the last crossing it needs (ngspice's autostop on the
# deck's own .meas), at SEARCH_RUN_S at the latest
PLANS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model",
                     "corners")
SEARCH_RUN_S = 7.0e-9
SEARCH_FROM_S = 3.0e-9
SEARCH_STEP_S = 25e-12
SEARCH_HALF_PERIODS = 2

# Vd from df/f = Vd / Vg (Vg of the corner, from the ring bench's Kvco/f near 800 MHz), then,
# if the measuring run misses FREQ_TOLERANCE, by secant through the band's point and the
# measuring run's, in at most MEASURE_TRIES measuring runs
GAIN_VOLTAGE_V = {"tt": 1.2, "slow": 1.25, "ss": 1.25, "fast": 1.1, "ff": 1.1}
FREQ_TOLERANCE = 0.01
MEASURE_TRIES = 2

# measuring run: OE off and on again while the ring settles (the flops take two cycles each
# way; OE falls once the start's short cycles are over, 2.8 ns in at slow), then
# MEASURE_CYCLES measured from SETTLE_S. The spacings drift by about 2 ps over the first 10 ns
# as the buffers' AC coupling settles, and by up to 0.35 ps more from 11 to 30 ns (30 ns runs of
# tt samples 1 and 7, slow 3, fast 3); three cycles from 11 ns moved the spacings by 0.07 ps and
# duty by 0.01 % at most against four. Steps of 12.5 ps moved no spacing by more than 0.1 ps and
# duty by 0.03 % against 6.25 ps (tt, seed 1), at 0.55 of the CPU; 25 ps moved spacings by up
# to 0.9 ps
SETTLE_S = 11e-9
MEASURE_CYCLES = 3
MEASURE_STEP_S = 12.5e-12
OE_OFF_S = 3.5e-9
OE_ON_S = 7.5e-9
RUNT_SHARE = 0.4

# Vd as the loop applies it: each op-amp output is a source at VCM +- Vd/2 behind its output
# resistance, with C1 of the filter to the virtual ground
VD_SOURCE_OHM = 1000
VD_SOURCE_FARAD = 1e-12

# the simulator's options; simulate() gives the reasons
OPTIONS = ".options method=trap wnflag=1 reltol=3e-3 gmin=1e-11 rshunt=1e12"
# Starts tried in turn, each a whole run from its own operating point with the flops held: the
# solver. ngspice's own last resort, a transient start, ran past the bench's 10 minutes, so it
# is turned off (OPTRAN_OFF) and a start that finds no point fails at once, after gmin and
# source stepping
STARTS = ("klu", "")
OPTRAN_OFF = "optran 1 1 1 0 10u 0"
NO_POINT = re.compile(r"operating point could not be simulated|source stepping failed",
                      re.IGNORECASE)
# after each transient: a run whose operating point failed ends there
NO_POINT_QUIT = ["if $sim_status > 0", "  echo no_operating_point", "  quit", "end"]

PHASES = ("clk0", "clk90", "clk180", "clk270")
RING_PHASES = (("s1p", "s1n"), ("s3p", "s3n"), ("s1n", "s1p"), ("s3n", "s3p"))
# the ring node whose fall leads each output's rise, read single-ended at the middle of its own
# swing (the CML stages swing about 0.5 V below VDD): the part of the spacing that a one-sided
# input would see
RING_FALLS = ("s1n", "s3n", "s1p", "s3p")
PROBES = ("clk0", "clk90", "clk180", "clk270", "s1p", "s1n", "s3p", "s3n", "ivddb")

# the OE flops of each phase buffer with OE held high: OE passes to MA, each stage inverts
# (MAB, SA, SAB, MC, MCB, ED, E) and each F node inverts its stage's output; held low, the
# opposite. Buffers whose OE is tied high in circuit(), and the rest tied low
FLOP_STATE = {"ma": 1, "mab": 0, "fa": 1, "sa": 0, "sab": 1, "fb": 0, "mc": 1, "mcb": 0,
              "fc": 1, "ed": 0, "e": 1, "fd": 0}
OE_HIGH = ("xclk0", "xclk180", "xclk90", "xclk270", "xdivbuf")
# the holds: 1 kohm against the flops' few nA in the operating point; 1 Tohm once open, as rshunt
HOLD_OHM = 1e3
HOLD_OFF_OHM = 1e12
HOLD_RELEASE_S = 1e-12


# ---------------------------------------------------------------- measurements

def edges_between(time, wave, level, t_from, t_to, rising=True):
    """Crossings of level in [t_from, t_to]."""
    edges = crossings(time, wave, level, rising)
    return edges[(edges >= t_from) & (edges <= t_to)]


def spacing_errors(edges, period):
    """Mean spacing of each phase's rising edge to the next phase's, less a quarter period.

    edges holds the rising edges of the four phases in order (0, 90, 180, 270); the spacing
    from 270 is taken to the next edge of 0."""
    if len(edges) != 4 or not period > 0:
        raise BenchError("spacing needs four phases and a period")
    errors = []
    for index, first in enumerate(edges):
        following = np.asarray(edges[(index + 1) % 4], dtype=float)
        first = np.asarray(first, dtype=float)
        spacings = []
        for edge in first:
            later = following[following > edge]
            if later.size:
                spacings.append(later[0] - edge)
        if len(spacings) < 2:
            raise BenchError(f"too few edges of phase {index} and the next to measure a spacing")
        spacings = np.array(spacings)
        if np.any(spacings > 0.75 * period):
            raise BenchError(f"phase {(index + 1) % 4} does not follow phase {index} within a cycle")
        errors.append(spacings.mean() - period / 4)
    return np.array(errors)


def duty_cycle(rises, falls):
    """Mean share of each whole cycle, rise to rise, that the signal is high."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise BenchError("a cycle holds no falling edge or more than one")
        shares.append((inside[0] - start) / (end - start))
    if len(shares) < 2:
        raise BenchError("too few whole cycles to measure a duty cycle")
    return float(np.mean(shares))


def farthest(values, centre):
    """The value farthest from centre, with its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values - centre))])


def narrowest_pulse(time, wave, vdd, t_from, t_to):
    """Width at VDD/2 of the narrowest excursion above VDD/10 that starts in [t_from, t_to].

    An excursion that never reaches VDD/2 has width 0; None when there is no excursion."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    starts = crossings(time, wave, 0.1 * vdd, True)
    ends = crossings(time, wave, 0.1 * vdd, False)
    mids_up = crossings(time, wave, 0.5 * vdd, True)
    mids_down = crossings(time, wave, 0.5 * vdd, False)
    widths = []
    for start in starts[(starts >= t_from) & (starts <= t_to)]:
        later = ends[ends > start]
        if later.size == 0:
            continue
        end = later[0]
        up = mids_up[(mids_up > start) & (mids_up < end)]
        down = mids_down[(mids_down > start) & (mids_down < end)]
        widths.append(down[-1] - up[0] if up.size and down.size else 0.0)
    return min(widths) if widths else None


def mid_level(time, wave, t_from, t_to):
    """Middle of a node's swing over [t_from, t_to]."""
    inside = (np.asarray(time) >= t_from) & (np.asarray(time) <= t_to)
    if not np.any(inside):
        raise BenchError("no samples in the measuring window")
    values = np.asarray(wave, dtype=float)[inside]
    return (values.max() + values.min()) / 2


def phase_figures(wave, vdd, t_from, t_to):
    """Quadrature, duty and frequency of the four outputs, and the ring's own spacing: at the
    differential crossings, and at the single-ended falls, each through the middle of its
    node's swing, that lead each output's rise."""
    time = wave["time"]
    rises = [edges_between(time, wave[p], vdd / 2, t_from, t_to) for p in PHASES]
    falls = [edges_between(time, wave[p], vdd / 2, t_from, t_to, rising=False) for p in PHASES]
    frequency = mean_frequency(rises[0], t_from, t_to)
    period = 1 / frequency
    errors = spacing_errors(rises, period)
    duties = np.array([duty_cycle(r, f) for r, f in zip(rises, falls)]) * 100
    ring = [edges_between(time, wave[p] - wave[n], 0, t_from, t_to) for p, n in RING_PHASES]
    ring_errors = spacing_errors(ring, 1 / mean_frequency(ring[0], t_from, t_to))
    falls_se = [edges_between(time, wave[node], mid_level(time, wave[node], t_from, t_to),
                              t_from, t_to, rising=False) for node in RING_FALLS]
    node_errors = spacing_errors(falls_se, 1 / mean_frequency(falls_se[0], t_from, t_to))
    figures = {
        "quad_err_ps": farthest(errors, 0) * 1e12,
        "duty_pct": farthest(duties, 50),
        "freq_mhz": frequency / 1e6,
        "ring_quad_err_ps": farthest(ring_errors, 0) * 1e12,
        "ring_node_quad_err_ps": farthest(node_errors, 0) * 1e12,
    }
    for name, error, ring_error in zip(("0_90", "90_180", "180_270", "270_0"), errors, ring_errors):
        figures[f"spacing_{name}_ps"] = error * 1e12
        figures[f"ring_spacing_{name}_ps"] = ring_error * 1e12
    for name, duty in zip(PHASES, duties):
        figures[f"duty_{name}_pct"] = duty
    return figures


# ---------------------------------------------------------------- decks

def netlist_text(path, depth=0):
    """A netlist's text with its .include files read in place (signoff's cell list includes)."""
    if depth > 4:
        raise BenchError(f"includes nest too deep at {path}")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read netlist {path}: {error}") from error
    out = []
    for line in lines:
        match = re.match(r'^\.include\s+"?([^"\s]+)"?', line.strip(), re.IGNORECASE)
        if match:
            included = match.group(1)
            if not os.path.isabs(included):
                included = os.path.join(os.path.dirname(path), included)
            out.append(netlist_text(included, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def fingerprint_devices(netlists, cells=("vco", "phbuf")):
    """One kit transistor in each named subcircuit, as an ngspice path to its threshold shift."""
    found = {}
    for path in netlists:
        text = netlist_text(path)
        for cell in cells:
            if cell in found:
                continue
            match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text,
                              re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not match:
                continue
            device = re.search(r"^(x\S+)\s.*?(sky130_fd_pr__[np]fet_01v8)\s",
                               match.group(0), re.MULTILINE | re.IGNORECASE)
            if device:
                found[cell] = (device.group(1).lower(), device.group(2).lower())
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise BenchError(f"no kit transistor found in the netlist of {missing}")
    return found


def circuit(run):
    """Bias, vco on its eight buffers, divider and output loads, as the analog core has them."""
    vdd = run.vdd
    lines = run.includes(load_cells=True)

    lines.append("* supplies: the IP's own, the four output buffers' and the output loads'")
    lines += [f"vdd VDD 0 {vdd}", f"vddb VDDB 0 {vdd}", f"vddl VDDL 0 {vdd}"]

    lines.append("* control pins: EN and FAST high, as the sequencer holds them in the band search;"
                 " the run sets B0-B2 and OE")
    pins = {"EN": f"{vdd}", "FAST": f"{vdd}", "R6": "0", "R7": "0", "R8": f"{vdd}",
            "RSTN": level_pwl([(0, 0), (2e-9, 1)], vdd),
            "D0": "0", "D1": "0", "D2": "0", "D3": "0", "OE": f"{vdd}",
            "B0": "0", "B1": "0", "B2": "0"}
    lines += pin_sources(pins)

    lines.append("* bias, and Vd about the bias cell's VCM as the op-amp outputs drive it")
    lines.append("xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias")
    for side in ("VCP", "VCN"):
        lines.append(f"vvd{side.lower()} {side}_src VCM dc 0")
        lines.append(f"rvd{side.lower()} {side}_src {side} {VD_SOURCE_OHM}")
        lines.append(f"cvd{side.lower()} {side} 0 {VD_SOURCE_FARAD:g}")

    lines.append("* ring from its balanced operating point, started by a charge kick into S1P;"
                 " IREP into a pump-like input diode")
    lines.append(f"ikick S1P 0 pwl(0 0 {KICK_AT_S:.4e} 0 {KICK_AT_S + KICK_WIDTH_S / 2:.4e} "
                 f"{KICK_A:g} {KICK_AT_S + KICK_WIDTH_S:.4e} 0)")
    lines.append("xvco VCP VCN B0 B1 B2 EN FAST NB_VI IREP S1P S1N S2P S2N S3P S3N S4P S4N VDD 0 vco")
    lines.append("xirep IREP IREP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10")

    lines.append("* output phases on their own supply; divider clock and dummies as in the analog core")
    lines += [
        "xclk0 S1P S1N D0 D1 D2 D3 OE NB_BUF CLK0 VDDB 0 phbuf",
        "xclk180 S1N S1P D0 D1 D2 D3 OE NB_BUF CLK180 VDDB 0 phbuf",
        "xclk90 S3P S3N D0 D1 D2 D3 OE NB_BUF CLK90 VDDB 0 phbuf",
        "xclk270 S3N S3P D0 D1 D2 D3 OE NB_BUF CLK270 VDDB 0 phbuf",
        "xdivbuf S2P S2N 0 0 0 0 VDD NB_BUF DCK VDD 0 phbuf",
        "xdum2 S2N S2P 0 0 0 0 0 NB_BUF DUM2 VDD 0 phbuf",
        "xdum4p S4P S4N 0 0 0 0 0 NB_BUF DUM4P VDD 0 phbuf",
        "xdum4n S4N S4P 0 0 0 0 0 NB_BUF DUM4N VDD 0 phbuf",
        "xdiv DCK R6 R7 R8 RSTN FB FBL VDD 0 div",
    ]
    lines.append("* output loads: a clock buffer and 30 fF of wire each")
    for clock in PHASES:
        lines.append(f"xload{clock} {clock.upper()} 0 0 VDDL VDDL {clock.upper()}_L "
                     "sky130_fd_sc_hd__clkbuf_8")
        lines.append(f"cwire{clock} {clock.upper()} 0 30f")
    lines.append("* the PFD's receiver on FB, as in the ring bench")
    lines += ["xfbrx FB 0 0 VDDL VDDL FB_L sky130_fd_sc_hd__inv_2", "cwirefb FB 0 10f"]
    lines += logic_load()
    return lines


def start_holds(run):
    """Each buffer's OE flops held at the state that its OE holds (FLOP_STATE) through a switch
    that opens at the transient's first step, so that the operating point has one solution there."""
    if not set(FLOP_STATE) <= subcircuit_nodes(run.netlists, "phbuf"):
        raise BenchError("the phbuf subcircuit lacks the OE flop nodes")
    lines = ["* the buffers' OE flops held for the operating point, released at the first step",
             f"vholdhigh HOLD_HIGH 0 {run.vdd:g}", "vholdlow HOLD_LOW 0 0",
             f"vholdon HOLD_ON 0 pwl(0 1 {HOLD_RELEASE_S:.4e} 0)",
             f".model holdswitch sw vt=0.5 vh=0 ron={HOLD_OHM:g} roff={HOLD_OFF_OHM:g}"]
    for buffer in BUFFERS:
        enabled = buffer in OE_HIGH
        for node, level in FLOP_STATE.items():
            rail = "HOLD_HIGH" if (level if enabled else 1 - level) else "HOLD_LOW"
            lines.append(f"shold{buffer}{node} {buffer}.{node} {rail} HOLD_ON 0 holdswitch")
    return lines


def measuring_window():
    """Start and stop of the measured cycles, and the measuring run's time step."""
    period = 1 / TARGET_HZ
    return SETTLE_S, SETTLE_S + (MEASURE_CYCLES + 1) * period, MEASURE_STEP_S


def set_band(code, vdd):
    """Control lines that put a band code on B0-B2."""
    return [f"alter @vb{bit}[dc] = {vdd * ((code >> bit) & 1):g}" for bit in range(3)]


def search_measures():
    """The deck's own .meas of the crossings that a search run's meas reads: with autostop on, the
    run ends at the last of them (ngspice keeps no vector of a deck's .meas, so the control
    block measures them again); the measuring runs turn autostop off."""
    return ["* the crossings a search run measures, so that autostop ends it at the last",
            f".meas tran search_first when v(s1p)=v(s1n) cross=1 td={SEARCH_FROM_S:.4e}",
            f".meas tran search_last when v(s1p)=v(s1n) cross={SEARCH_HALF_PERIODS + 1} "
            f"td={SEARCH_FROM_S:.4e}"]


def coarse_frequency_lines(data, vectors="v(s1p) v(s1n)"):
    """A coarse run from the operating point and its kick, its data and its frequency as
    `frequency`, over whole periods of both crossings (a stage's two half periods differ)."""
    return [
        "option autostop",
        f"tran {SEARCH_STEP_S:.4e} {SEARCH_RUN_S:.4e} 0 {SEARCH_STEP_S:.4e}",
    ] + NO_POINT_QUIT + [
        f"wrdata {data} {vectors}",
        f"meas tran first when v(s1p)=v(s1n) cross=1 td={SEARCH_FROM_S:.4e}",
        f"meas tran last when v(s1p)=v(s1n) cross={SEARCH_HALF_PERIODS + 1} "
        f"td={SEARCH_FROM_S:.4e}",
        f"let frequency = {SEARCH_HALF_PERIODS / 2:g} / (last - first)",
    ]


def search_lines(run, code):
    """One band at Vd = 0: its frequency, and the nearest to the target so far.

    Values that outlive a transient are shell variables (set): a vector (let) belongs to the plot
    of the analysis that made it."""
    data = os.path.join(run.run_dir, f"search_{code}.dat")
    return set_band(code, run.vdd) + coarse_frequency_lines(data) + [
        f"echo band_{code}_hz = $&frequency",
        f"let cost = abs(ln(frequency / {TARGET_HZ:g}))",
        "if cost < $best_cost",
        '  set best_cost = "$&cost"',
        '  set best_hz = "$&frequency"',
        f"  set best_band = {code}",
        "end",
        f"let above = frequency gt {TARGET_HZ:g}",
        'set above = "$&above"',
    ]


def gain_voltage(run):
    """The corner's Vg in df/f = Vd / Vg."""
    return GAIN_VOLTAGE_V.get(run.corner, 2.0)


def start_band(run, plans=PLANS):
    """The band of the corner's band plan nearest the target, the first to search; the middle
    band for a corner without a plan (the walk and results() make the choice either way)."""
    path = os.path.join(plans, f"{run.corner}.json")
    if not os.path.exists(path):
        return BANDS // 2
    try:
        with open(path) as handle:
            plan = np.asarray(json.load(handle)["band_hz"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the band plan {path}: {error}") from error
    if plan.shape != (BANDS,) or not np.all(np.isfinite(plan)) or not np.all(plan > 0):
        raise BenchError(f"the band plan {path} does not hold {BANDS} positive frequencies")
    return int(np.argmin(np.abs(np.log(plan / TARGET_HZ))))


def band_walk(run, code, direction=0, depth=0):
    """Search code, then step down while the bands are above the target, or up while below."""
    pad = "  " * depth
    lines = [pad + line for line in search_lines(run, code)]
    if direction == 0:
        lines += ([pad + "if $above = 1"] + walk_step(run, code, -1, depth) + [pad + "else"]
                  + walk_step(run, code, 1, depth) + [pad + "end"])
    elif 0 <= code + direction < BANDS:
        lines += ([pad + ("if $above = 1" if direction < 0 else "if $above = 0")]
                  + walk_step(run, code, direction, depth) + [pad + "end"])
    return lines


def walk_step(run, code, direction, depth):
    """The next band in direction, if there is one."""
    following = code + direction
    if not 0 <= following < BANDS:
        return []
    return band_walk(run, following, direction, depth + 1)


def measure_lines(run, attempt, vectors):
    """One measuring run at $vd, with OE off and on while the ring settles; its frequency
    over the measured cycles, and a secant Vd for the next attempt when it is off."""
    vdd = run.vdd
    start, stop, step = measuring_window()
    data = os.path.join(run.run_dir, f"measure_{attempt}.dat")
    return [
        "alter @vvdvcp[dc] = $vd / 2",
        "alter @vvdvcn[dc] = -$vd / 2",
        f"alter @voe[pwl] = [ 0 {vdd:g} {OE_OFF_S:.4e} {vdd:g} {OE_OFF_S + 100e-12:.4e} 0 "
        f"{OE_ON_S:.4e} 0 {OE_ON_S + 100e-12:.4e} {vdd:g} ]",
        "option autostop=0",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
    ] + NO_POINT_QUIT + [
        f"wrdata {data} {vectors}",
        f"meas tran first when v(s1p)=v(s1n) rise=1 td={start:.4e}",
        f"meas tran last when v(s1p)=v(s1n) rise={MEASURE_CYCLES} td={start:.4e}",
        f"let frequency = {MEASURE_CYCLES - 1} / (last - first)",
        f"echo measure_{attempt}_vd = $vd",
        f"echo measure_{attempt}_hz = $&frequency",
        f"if abs(frequency / {TARGET_HZ:g} - 1) > {FREQ_TOLERANCE:g}",
        f"  let fallback = {TARGET_HZ:g} / {gain_voltage(run):g}",
        "  let slope = fallback",
        "  if abs($vd) > 0.005",
        "    let slope = (frequency - $best_hz) / $vd",
        "  end",
        "  if slope < 0.1 * fallback",
        "    let slope = fallback",
        "  end",
        f"  let vd = $vd + ({TARGET_HZ:g} - frequency) / slope",
        '  set vd = "$&vd"',
        "else",
        "  set done = 1",
        "end",
    ]


def control_lines(run, fingerprints):
    """The whole run: band search, Vd and the measuring run with its OE toggle, in one ngspice
    process, so that every transient sees the same mismatch draw.

    ngspice picks the band and Vd as the Python below would; the script checks each choice
    again from the data."""
    vdd = run.vdd
    vectors = " ".join("i(vddb)" if p == "ivddb" else f"v({p})" for p in PROBES)
    lines = [".control", "set num_threads=1", OPTRAN_OFF, "set wr_singlescale=false",
             f"save {vectors}"]

    def fingerprint(tag):
        out = []
        for index, (cell, (device, model)) in enumerate(sorted(fingerprints.items())):
            instance = "xvco" if cell == "vco" else "xclk0"
            out.append(f"let fingerprint = @m.{instance}.{device}.m{model}[delvto]")
            out.append(f"echo fingerprint_{tag}{index} = $&fingerprint")
        return out

    lines += fingerprint("start")
    lines += ["set best_cost = 1e9", "set best_hz = 0", "set best_band = -1"]
    lines += band_walk(run, start_band(run))
    lines.append("echo best_band = $best_band")

    lines.append("* the chosen band, and Vd from df/f = Vd / Vg")
    lines += ["let b2 = floor($best_band / 4)", "let b1 = floor($best_band / 2) - 2 * b2",
              "let b0 = $best_band - 4 * b2 - 2 * b1"]
    lines += [f"alter @vb{bit}[dc] = $&b{bit} * {vdd:g}" for bit in range(3)]
    lines += [f"let vd = {gain_voltage(run):g} * ({TARGET_HZ:g} / $best_hz - 1)", 'set vd = "$&vd"',
              "set done = 0"]
    for attempt in range(MEASURE_TRIES):
        lines += ["if $done = 0",
                  f"  if abs($vd) > {VD_LIMIT_V:g}",
                  "    echo vd_beyond_reach = $vd",
                  "    set done = 2",
                  "  end",
                  "end",
                  "if $done = 0"]
        lines += ["  " + line for line in measure_lines(run, attempt, vectors)]
        lines.append("end")
    lines.append("echo done = $done")
    lines += fingerprint("end")
    lines += ["rusage totiter tranpoints", "quit", ".endc", ".end"]
    return lines


def buffer_devices(netlists):
    """Every kit transistor of the phbuf subcircuit, as (instance, model)."""
    for path in netlists:
        match = re.search(r"^\.subckt\s+phbuf\s.*?^\.ends", netlist_text(path),
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match:
            devices = re.findall(r"^(x\S+)\s.*?(sky130_fd_pr__[np]fet_01v8)\s",
                                 match.group(0), re.MULTILINE | re.IGNORECASE)
            if devices:
                return [(name.lower(), model.lower()) for name, model in devices]
    raise BenchError("no phbuf subcircuit with kit transistors in the netlists")


def matched_buffer_lines(run):
    """Development only: alter lines that give every phbuf transistor its threshold without
    mismatch, read from the same circuit under the header with MC_MM_SWITCH=0."""
    with open(run.header) as handle:
        header = handle.read()
    if not re.search(r"MC_MM_SWITCH\s*=\s*1", header):
        raise BenchError("the header has no MC_MM_SWITCH=1 to turn off")
    nominal = os.path.join(run.run_dir, "header_nominal.spice")
    with open(nominal, "w") as handle:
        handle.write(re.sub(r"MC_MM_SWITCH\s*=\s*1", "MC_MM_SWITCH=0", header))
    devices = buffer_devices(run.netlists)
    lines = [f"* phbuf thresholds without mismatch"] + circuit(run) + start_holds(run)
    lines[1] = f".include {nominal}"
    lines += [".control", "set num_threads=1", "op"]
    for index, (device, model) in enumerate(devices):
        lines.append(f"let value = @m.xclk0.{device}.m{model}[delvto]")
        lines.append(f"echo nominal_{index} = $&value")
    lines += ["quit", ".endc", ".end"]
    log = run_ngspice(run, "nominal", "\n".join(lines) + "\n")
    values = log_values(log, [f"nominal_{index}" for index in range(len(devices))])
    return [f"alter @m.{buffer}.{device}.m{model}[delvto] = {values[f'nominal_{index}']:.6e}"
            for buffer in BUFFERS for index, (device, model) in enumerate(devices)]


def simulate(run, matched=False):
    """Run the one deck from the first start of STARTS that finds an operating point; return
    its log and the start's index."""
    fingerprints = fingerprint_devices(run.netlists)
    alters = matched_buffer_lines(run) if matched else []
    control = control_lines(run, fingerprints)
    devices = circuit(run) + start_holds(run) + search_measures()
    # reltol 3e-3 moved no spacing or duty by 0.002 ps or 0.001 % against 1e-3 (tt, one sample);
    # gmin 1e-11 lets the operating point converge without source stepping; 1 Tohm from every
    # node (tool notes) let fast sample 3 converge where gmin and source stepping had failed and
    # the transient start ran past the bench's 10 minutes, and moved tt sample 1 by 0.011 ps and
    # 0.006 %. KLU (the first start) cut the CPU of tt sample 1 by 30 % (83 against 118 s side
    # by side) and moved no spacing by more than 0.003 ps nor duty by 0.001 %. Device bypass
    # (bypass=1) ran 2.5 times faster but moved that sample's frequency by 0.1 to 0.35 % and
    # its spacings by up to 0.34 ps at reltol 3e-4 to 3e-3, so it is off
    for index, solver in enumerate(STARTS):
        lines = [f"* zinjectdramclock phases bench, corner {run.corner}"]
        lines += devices
        lines.append(f"{OPTIONS} {solver}".rstrip())
        lines += control[:2] + alters + control[2:]
        run.say(f"one ngspice run: band search, Vd, measuring run with an OE toggle; start "
                f"{index}: {solver or 'sparse'} solver")
        name = "phases" if index == 0 else f"phases_start{index}"
        try:
            log = run_ngspice(run, name, "\n".join(lines) + "\n")
        except BenchError:
            with open(os.path.join(run.run_dir, f"{name}.log")) as handle:
                if not NO_POINT.search(handle.read()) or index == len(STARTS) - 1:
                    raise
            run.say(f"start {index} found no operating point")
            continue
        starts = re.findall(r"^fingerprint_start\d+ = (\S+)", log, re.MULTILINE)
        ends = re.findall(r"^fingerprint_end\d+ = (\S+)", log, re.MULTILINE)
        if len(starts) != len(fingerprints) or starts != ends:
            raise BenchError(f"the mismatch fingerprint changed or is missing ({starts} and {ends})")
        return log, index
    raise BenchError("no start to try")


def band_frequency(path):
    """Frequency of S1 in a search run, from both directions of its differential crossing, over
    the same whole periods as the run's own measure."""
    wave = read_wrdata(path, ["s1p", "s1n"])
    difference = wave["s1p"] - wave["s1n"]
    edges = np.sort(np.concatenate([crossings(wave["time"], difference, 0),
                                    crossings(wave["time"], difference, 0, rising=False)]))
    edges = edges[edges >= SEARCH_FROM_S][:SEARCH_HALF_PERIODS + 1]
    if edges.size < SEARCH_HALF_PERIODS + 1:
        raise BenchError(f"too few ring edges in {os.path.basename(path)} to measure a frequency")
    return SEARCH_HALF_PERIODS / 2 / (edges[-1] - edges[0])


def nearest_band(frequencies):
    """The measured band nearest the target, refused unless the band next to it on the target's
    side was measured too (or there is none) and the measured bands rise with their code."""
    codes = sorted(frequencies)
    if not codes:
        raise BenchError("no band was measured")
    if np.any(np.diff([frequencies[code] for code in codes]) <= 0):
        raise BenchError("the measured bands do not rise in frequency with their code")
    band = min(codes, key=lambda code: abs(np.log(frequencies[code] / TARGET_HZ)))
    toward = band - 1 if frequencies[band] > TARGET_HZ else band + 1
    if 0 <= toward < BANDS and toward not in frequencies:
        raise BenchError(f"band {band} may not be the nearest: band {toward}, on the target's "
                         "side, was not measured")
    return band


def results(run, log):
    """The band, Vd and waves that the run chose, each choice checked again here."""
    searched = {int(code): float(value) for code, value in
                re.findall(rf"^band_(\d)_hz = ({NUMBER})", log, re.MULTILINE)}
    if not searched:
        raise BenchError("the band search printed no frequency")
    frequencies = {}
    for code, printed in sorted(searched.items()):
        frequencies[code] = band_frequency(os.path.join(run.run_dir, f"search_{code}.dat"))
        run.say(f"band {code}: {frequencies[code] / 1e6:.1f} MHz")
        if abs(frequencies[code] / printed - 1) > 0.01:
            raise BenchError(f"band {code}: ngspice read {printed / 1e6:.1f} MHz, "
                             f"the data give {frequencies[code] / 1e6:.1f} MHz")
    band = nearest_band(frequencies)
    chosen = log_values(log, ["best_band"])["best_band"]
    if chosen != band:
        raise BenchError(f"ngspice chose band {chosen:g}, the data band {band}")
    if re.search(r"^vd_beyond_reach", log, re.MULTILINE):
        raise BenchError(f"band {band} needs Vd beyond the control's reach of {VD_LIMIT_V} V")
    attempts = [int(k) for k in re.findall(r"^measure_(\d)_hz", log, re.MULTILINE)]
    if not attempts:
        raise BenchError("no measuring run")
    last = max(attempts)
    if log_values(log, ["done"])["done"] != 1:
        raise BenchError(f"{len(attempts)} measuring runs did not land within "
                         f"{FREQ_TOLERANCE:.0%} of the target")
    vd = log_values(log, [f"measure_{last}_vd"])[f"measure_{last}_vd"]
    wave = read_wrdata(os.path.join(run.run_dir, f"measure_{last}.dat"), list(PROBES))
    return band, vd, wave, len(attempts)


def run_counts(log):
    """ngspice's Newton iterations and transient time points over the whole run, which the
    host's load does not move."""
    counts = {}
    for label, name in (("Total iterations", "newton_iterations"),
                        ("Transient timepoints", "time_points")):
        found = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", log, re.MULTILINE)
        if not found:
            raise BenchError(f"ngspice printed no {label.lower()}")
        counts[name] = int(found[-1])
    return counts


def enable_figures(wave, vdd, oe_off, oe_on, period):
    """oe_runt: 1 when a pulse narrower than RUNT_SHARE of a period follows OE off or on;
    oe_off_max_v: the highest output while OE has been off for three periods."""
    time = wave["time"]
    narrowest = []
    for phase in PHASES:
        width = narrowest_pulse(time, wave[phase], vdd, oe_off - period, oe_on + 4 * period)
        if width is not None:
            narrowest.append(width)
    if not narrowest:
        raise BenchError("no output pulse around the OE toggle")
    held = (time > oe_off + 3 * period) & (time < oe_on)
    if not np.any(held):
        raise BenchError("OE is off for too short a time to see the outputs held")
    return {"oe_runt": int(min(narrowest) < RUNT_SHARE * period),
            "oe_off_max_v": float(max(np.max(wave[p][held]) for p in PHASES))}


def buffer_power(wave, vdd, t_from, t_to):
    """Average power of one output buffer over [t_from, t_to]."""
    time = wave["time"]
    inside = (time >= t_from) & (time <= t_to)
    energy = -vdd * np.trapezoid(wave["ivddb"][inside], time[inside])
    return energy / (time[inside][-1] - time[inside][0]) / len(PHASES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="development only: model header instead of $SIGNOFF_HEADER")
    parser.add_argument("--netlist", action="append",
                        help="development only: cell netlists instead of $SIGNOFF_NETLIST")
    parser.add_argument("--dir", help="development only: run folder instead of $SIGNOFF_DIR")
    parser.add_argument("--matched-buffers", action="store_true",
                        help="development only: the buffers' transistors without mismatch")
    args = parser.parse_args()
    try:
        run = Run.from_env("phases", header=args.header, netlists=args.netlist, run_dir=args.dir)
        log, start_index = simulate(run, matched=args.matched_buffers)
        band, vd, wave, runs = results(run, log)
        start, stop, _ = measuring_window()
        figures = phase_figures(wave, run.vdd, start, stop)
        frequency = figures["freq_mhz"] * 1e6
        if abs(frequency / TARGET_HZ - 1) > FREQ_TOLERANCE:
            raise BenchError(f"the measuring run ran at {frequency / 1e6:.2f} MHz, "
                             f"outside {FREQ_TOLERANCE:.0%} of the target")
        run.say(f"band {band}, Vd = {vd:+.4f} V, {frequency / 1e6:.2f} MHz "
                f"in measuring run {runs}")
        figures.update(enable_figures(wave, run.vdd, OE_OFF_S, OE_ON_S, 1 / TARGET_HZ))
        figures["phbuf_mw"] = buffer_power(wave, run.vdd, start, stop) * 1e3
        figures["band"] = band
        figures["vd_v"] = vd
        figures["measuring_runs"] = runs
        figures["op_start"] = start_index
        figures.update(run_counts(log))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    except BenchError as error:
        sys.exit(f"phases bench: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
