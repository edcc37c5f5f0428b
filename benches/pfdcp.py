#!/usr/bin/env python3
"""Static phase error bench: PFD, pump and filter, FB from the divider."""
import os
import sys

import numpy as np

from ngbench import (FBL_ROUTE_F, BenchError, Run, bias_lines, crossings, log_values,
                     logic_load, print_figures, pwl_text, read_wrdata, run_ngspice, window_mean)

REF_HZ = 100e6
RATIO = 8
EDGE_S = 100e-12
DRIVE_OHM = 50

# the vco's IREP device: units of nfet W=2 L=1 on NB_VI
IREP_UNITS = 10

# the divider's clock: 8 x REF through a kit clock buffer, standing in for the phase buffer;
# RSTN rises midway between a falling and a rising clock edge at the divider, so both runs
# release it in the same count phase
CK_DELAY_S = 0.3e-9
RSTN_AT_S = 1.4e-9
PHASE_TOLERANCE_S = 100e-12

# start-up as the sequencer does it: LOOPEN, then PFD EN one REF cycle later, both mid-cycle
# and after ENABLE_AFTER_S. Before LOOPEN only the divider moves, so LOOPEN may follow RSTN:
# against 8 ns (one REF cycle later at every corner), 3 ns with KLU moved no spe_ps of the 36
# samples by more than 0.006 ps
ENABLE_AFTER_S = 3e-9

# the first run finds FB's edges with the PFD held off; REF is then placed against the last two,
# which any span of two REF periods holds (the run ends FIND_MARGIN_S after it). With fewer
# instances before it, its divider draws other mismatch than the second run's, so FB comes up to
# tens of ps off the plan there; the fit takes the offsets at the pins. When the zero-charge
# offset then lies outside the offsets sampled, the second run is made again with REF moved by
# FB's measured shift (its draws are the same), and a zero still outside them is refused
FIND_CYCLES = 2
FIND_FROM_S = 5e-9
FIND_MARGIN_S = 0.5e-9

# REF leads FB by each offset for CYCLES_EACH cycles, after WARM_CYCLES at the first offset;
# then two long UP pulses give the pump's gain where it is linear, for comparison
OFFSETS_S = [-40e-12, -15e-12, 15e-12, 40e-12]
WARM_CYCLES = 1
CYCLES_EACH = 1
LONG_OFFSETS_S = [1000e-12, 2000e-12]

# largest time step: the PFD pulses are 200 ps; finding FB's phase needs less. The 10 ps run
# is not converged in its step (tt sample 1: -5.37 ps, at 5 ps -5.98, at 20 ps -6.31), so every
# run keeps this one step everywhere
TRAN_STEP_S = 10e-12
FIND_STEP_S = 25e-12

# KLU, and the sparse solver if KLU stops
SOLVERS = ("klu", "")

# charge of each side, C1 V1 + C2 V2 over C1, read in the quiet part of each cycle: from 3 ns
# after the later of REF and FB to 8 ns after REF
QUIET_S = (3e-9, 8e-9)
END_MARGIN_S = 50e-12
RATIO_RANGE = (5.0, 50.0)

# the vco's V-to-I inputs on each op-amp output (estimate), PERR to one logic gate
VCO_LOAD_F = 200e-15
PERR_LOAD_F = 5e-15
FB_WIRE_F = 10e-15

# Development only (review V3): PFDCP_FBL_ROUTE_FF=0 or 60 loads the logic's branch of FB
# with that route in place of the 30 fF estimate. Every figure of such a run carries the route in
# its name (spe_ps_fbl60ff), so no row reads it: a CI run is always the estimate
ROUTE_VARIABLE = "PFDCP_FBL_ROUTE_FF"
ROUTE_RANGE_FF = (0.0, 200.0)

PROBES = ["v(ref)", "v(fb)", "v(vcp)", "v(vcn)", "v(xcpf.inp)", "v(xcpf.inn)",
          "v(xcpf.xrc.midp)", "v(xcpf.xrc.midn)", "v(up)", "v(dn)"]
NAMES = ["ref", "fb", "vcp", "vcn", "inp", "inn", "midp", "midn", "up", "dn"]

# ---------------------------------------------------------------- decks

def ck_source(vdd):
    period = 1 / (RATIO * REF_HZ)
    return (f"pulse(0 {vdd} {CK_DELAY_S:.4e} {EDGE_S:.3e} {EDGE_S:.3e} "
            f"{period / 2 - EDGE_S:.6e} {period:.6e})")


def ref_points(rises, vdd):
    """PWL points of REF whose rising edges cross VDD/2 at the given times, half a cycle high."""
    points = []
    half = 0.5 / REF_HZ
    for rise in rises:
        points += [(rise - EDGE_S / 2, 0.0), (rise + EDGE_S / 2, vdd),
                   (rise + half - EDGE_S / 2, vdd), (rise + half + EDGE_S / 2, 0.0)]
    return points


def deck(run, ref_rises, stop, pfden_at, data, route_f=FBL_ROUTE_F, solver=SOLVERS[0]):
    """PFD on a REF source and on the divider's FB, into the pump, op-amp and filter."""
    vdd = run.vdd
    loopen_at = pfden_at - 1 / REF_HZ
    loopen = [(loopen_at, 0.0), (loopen_at + EDGE_S, vdd)]
    pfden = [(pfden_at, 0.0), (pfden_at + EDGE_S, vdd)]
    rstn = [(RSTN_AT_S, 0.0), (RSTN_AT_S + EDGE_S, vdd)]
    lines = ["* pfdcp bench: PFD, pump, op-amp and filter, FB from the divider"]
    lines += run.includes(["spice/cpfilter.spice"], load_cells=True)
    lines += bias_irep_lines(vdd)
    lines += [
        "* REF: 50 ohm, 100 ps edges",
        f"vref ref_drv 0 {pwl_text(ref_points(ref_rises, vdd), vdd)}",
        f"rref ref_drv ref {DRIVE_OHM}",
        "* divider clock through a kit clock buffer, /8, reset released early",
        f"vck ck_drv 0 {ck_source(vdd)}",
        f"rck ck_drv ck_in {DRIVE_OHM}",
        "xckbuf ck_in 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4",
        f"vr6 r6 0 0",
        f"vr7 r7 0 0",
        f"vr8 r8 0 {vdd}",
        f"vrstn rstn_drv 0 {pwl_text(rstn, vdd)}",
        f"rrstn rstn_drv rstn {DRIVE_OHM}",
        "xdiv ck r6 r7 r8 rstn fb fbl vdd 0 div",
        f"cfbwire fb 0 {FB_WIRE_F:.3e}",
        *logic_load("fbl", "vdd", route_f),
        "* PFD EN and LOOPEN as the sequencer drives them",
        f"vpfden pfden_drv 0 {pwl_text(pfden, vdd)}",
        f"rpfden pfden_drv pfden {DRIVE_OHM}",
        f"vloopen loopen_drv 0 {pwl_text(loopen, vdd)}",
        f"rloopen loopen_drv loopen {DRIVE_OHM}",
    ]
    lines += loop_lines()
    lines += transient_lines(solver, PROBES, TRAN_STEP_S, stop, data)
    return "\n".join(lines) + "\n"


def bias_irep_lines(vdd):
    """Deck lines: the supply, the bias cell enabled from the operating point and IREP's replica."""
    return bias_lines(vdd, DRIVE_OHM) + [
        "* IREP: a replica of the vco's IREP device, 10 NB_VI units (nfet W=2 L=1) without its",
        "* cascode",
        f"xirep irep nb_vi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        f" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult={IREP_UNITS} m={IREP_UNITS}",
    ]


def loop_lines():
    """Deck lines: the PFD into the pump, op-amp and filter, on their loads."""
    return [
        "xpfd ref fb pfden up upb dn dnb perr vdd 0 pfd",
        "xcpf up upb dn dnb irep loopen vcm nb_oa vcp vcn vdd 0 cpfilter",
        "* loads: the vco's V-to-I inputs (estimate) and PERR's logic gate",
        f"cvcp vcp 0 {VCO_LOAD_F:.3e}",
        f"cvcn vcn 0 {VCO_LOAD_F:.3e}",
        f"cperr perr 0 {PERR_LOAD_F:.3e}",
    ]


def transient_lines(solver, probes, step, stop, data):
    """Deck lines from the options to the end: one transient, its probes written to data."""
    return [
        f".options method=trap wnflag=1 {solver}".rstrip(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale=false",
        f"save {' '.join(probes)}",
        f"tran {step:.3e} {stop:.6e}",
        f"wrdata {data} {' '.join(probes)}",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]


def find_deck(run, stop, data, route_f=FBL_ROUTE_F, solver=SOLVERS[0]):
    """The divider alone on its clock, loaded by the PFD held off: FB's phase, cheaply."""
    vdd = run.vdd
    rstn = [(RSTN_AT_S, 0.0), (RSTN_AT_S + EDGE_S, vdd)]
    lines = ["* pfdcp bench: the divider's FB phase"]
    lines += run.includes(load_cells=True)
    lines += [
        f"vdd vdd 0 {vdd}",
        f"vck ck_drv 0 {ck_source(vdd)}",
        f"rck ck_drv ck_in {DRIVE_OHM}",
        "xckbuf ck_in 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4",
        "vr6 r6 0 0",
        "vr7 r7 0 0",
        f"vr8 r8 0 {vdd}",
        f"vrstn rstn_drv 0 {pwl_text(rstn, vdd)}",
        f"rrstn rstn_drv rstn {DRIVE_OHM}",
        "xdiv ck r6 r7 r8 rstn fb fbl vdd 0 div",
        f"cfbwire fb 0 {FB_WIRE_F:.3e}",
        *logic_load("fbl", "vdd", route_f),
        "vref ref 0 0",
        "vpfden pfden 0 0",
        "xpfd ref fb pfden up upb dn dnb perr vdd 0 pfd",
    ]
    lines += transient_lines(solver, ["v(fb)"], FIND_STEP_S, stop, data)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measures

def fb_edges(wave, vdd, t_from):
    edges = crossings(wave["time"], wave["fb"], vdd / 2)
    return edges[edges >= t_from]


def predict_fb(edges, count, period=1 / REF_HZ, tolerance=5e-12):
    """FB edges extended from a found run: its last edge plus whole REF periods.

    The found edges must already be one REF period apart."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise BenchError("FB gave fewer than two edges")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > tolerance):
        raise BenchError(f"FB edges are {spacing * 1e9} ns apart, not one REF period")
    return edges[-1] + period * np.arange(1, count + 1)


def charge_state(wave, ratio):
    """Differential C1 V1 + C2 V2 over C1 of the two sides, in volts."""
    side_p = (wave["inp"] - wave["vcn"]) + ratio * (wave["midp"] - wave["vcn"])
    side_n = (wave["inn"] - wave["vcp"]) + ratio * (wave["midn"] - wave["vcp"])
    return side_p - side_n


def capacitor_ratio(wave, windows):
    """C2/C1 that makes the charge state flat while no pump current flows.

    Within a quiet window only R3 moves charge from C1 to C2, so C1 dV1 + C2 dV2 = 0."""
    v1 = (wave["inp"] - wave["vcn"]) - (wave["inn"] - wave["vcp"])
    v2 = (wave["midp"] - wave["vcn"]) - (wave["midn"] - wave["vcp"])
    time = wave["time"]
    cross, square = 0.0, 0.0
    for t_from, t_to in windows:
        inside = (time >= t_from) & (time <= t_to)
        if inside.sum() < 3:
            raise BenchError("a quiet window holds too few samples")
        d1 = v1[inside] - v1[inside].mean()
        d2 = v2[inside] - v2[inside].mean()
        cross += np.sum(d1 * d2)
        square += np.sum(d2 * d2)
    if square <= 0:
        raise BenchError("R3 moved no charge in the quiet windows")
    ratio = -cross / square
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise BenchError(f"C2/C1 came out as {ratio:.3g}")
    return ratio


def zero_charge_offset(offsets, charges):
    """Offset at which a straight line through (offset, charge) crosses zero, its slope and the
    largest residual; the line must rise with the offset (REF first gives UP)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 3 or offsets.shape != charges.shape:
        raise BenchError("the fit needs three or more offsets with a charge each")
    if np.ptp(offsets) <= 0:
        raise BenchError("the offsets do not differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not np.isfinite(slope) or slope <= 0:
        raise BenchError(f"charge falls as REF leads more (slope {slope:.3g})")
    residual = np.max(np.abs(charges - (slope * offsets + intercept)))
    return -intercept / slope, slope, residual


class OffCentre(BenchError):
    """The zero-charge offset lies outside the offsets sampled; `shift` is how far FB came
    from the plan, on average."""

    def __init__(self, zero, sampled, shift):
        super().__init__(f"the zero-charge offset {zero * 1e12:+.2f} ps lies outside the offsets "
                         f"sampled, {min(sampled) * 1e12:+.2f} to {max(sampled) * 1e12:+.2f} ps "
                         f"(FB {shift * 1e12:+.2f} ps off the plan)")
        self.shift = shift


def check_sampled(zero, sampled, planned):
    """Refuse a zero-charge offset found outside the offsets sampled (an extrapolation)."""
    sampled = np.asarray(sampled, dtype=float)
    planned = np.asarray(planned, dtype=float)
    if sampled.shape != planned.shape or sampled.size < 2:
        raise BenchError("the sampled and planned offsets do not pair")
    if not sampled.min() <= zero <= sampled.max():
        raise OffCentre(zero, sampled, float(np.mean(sampled - planned)))


def extra_pulses(wave, vdd, t_from, t_to):
    """UP pulses beyond one a REF edge and DN pulses beyond one an FB edge in [t_from, t_to]."""
    counts = {}
    for name in ("ref", "fb", "up", "dn"):
        edges = crossings(wave["time"], wave[name], vdd / 2)
        counts[name] = int(np.sum((edges > t_from) & (edges < t_to)))
    return abs(counts["up"] - counts["ref"]) + abs(counts["dn"] - counts["fb"])


def pulse_width(wave, name, vdd, after):
    """Width at VDD/2 of the first pulse of a waveform that rises after a time."""
    rises = crossings(wave["time"], wave[name], vdd / 2)
    falls = crossings(wave["time"], wave[name], vdd / 2, rising=False)
    rises = rises[rises > after]
    if rises.size == 0:
        raise BenchError(f"{name} gave no pulse after {after * 1e9:.2f} ns")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError(f"the {name} pulse at {rises[0] * 1e9:.2f} ns never ended")
    return falls[0] - rises[0]


def long_gain(offsets, charges):
    """Charge per second of offset between two long UP pulses, where the pump is linear."""
    if len(offsets) != 2 or len(charges) != 2:
        raise BenchError("the linear gain needs two long pulses")
    span = offsets[1] - offsets[0]
    gain = (charges[1] - charges[0]) / span if span > 0 else float("nan")
    if not np.isfinite(gain) or gain <= 0:
        raise BenchError(f"long UP pulses gave a gain of {gain:.3g}")
    return gain


def measure(wave, pfden_at, vdd, say=print):
    """Offset at the pins and charge moved in each judged cycle, then the figures."""
    cycles_small = WARM_CYCLES + CYCLES_EACH * len(OFFSETS_S)
    cycles_after = cycles_small + len(LONG_OFFSETS_S)
    ref_at = crossings(wave["time"], wave["ref"], vdd / 2)
    fb_at = crossings(wave["time"], wave["fb"], vdd / 2)
    cycle_refs = ref_at[ref_at > pfden_at]
    if cycle_refs.size < cycles_after or fb_at.size == 0:
        raise BenchError("REF or FB gave too few edges with the PFD on")
    windows = []
    for edge in cycle_refs[:cycles_after]:
        later = max(edge, fb_at[np.argmin(np.abs(fb_at - edge))])
        windows.append((later + QUIET_S[0], edge + QUIET_S[1]))
    ratio = capacitor_ratio(wave, windows[:cycles_small])
    state = charge_state(wave, ratio)
    levels = [window_mean(wave["time"], state, *window) for window in windows]
    offsets, charges = [], []
    for k in range(WARM_CYCLES, cycles_after):
        nearest = fb_at[np.argmin(np.abs(fb_at - cycle_refs[k]))]
        offsets.append(nearest - cycle_refs[k])
        charges.append(levels[k] - levels[k - 1])
        say(f"cycle {k}: FB - REF {offsets[-1] * 1e12:+8.2f} ps,"
            f" charge {charges[-1] * 1e6:+9.3f} uV of C1")
    small = cycles_small - WARM_CYCLES
    planned = np.repeat(OFFSETS_S, CYCLES_EACH)
    if np.any(np.abs(np.array(offsets[:small]) - planned) > PHASE_TOLERANCE_S):
        raise BenchError("FB did not come where the first run put it (the divider took another phase)")
    spe, slope, residual = zero_charge_offset(offsets[:small], charges[:small])
    check_sampled(spe, offsets[:small], planned)
    linear = long_gain(offsets[small:], charges[small:])
    shorter = [min(pulse_width(wave, "up", vdd, edge - 1e-9), pulse_width(wave, "dn", vdd, edge - 1e-9))
               for edge in cycle_refs[WARM_CYCLES:cycles_small]]
    misfires = extra_pulses(wave, vdd, pfden_at + 1e-9, cycle_refs[cycles_after - 1] + QUIET_S[1])
    if misfires:
        say(f"{misfires} UP or DN pulses came without their REF or FB edge")
    return {
        "spe_ps": spe * 1e12,
        "pfd_extra_pulses": misfires,
        "reset_ps": float(np.mean(shorter)) * 1e12,
        "gain_ratio": slope / linear,
        "gain_uv_per_ps": slope * 1e-6,
        "fit_residual_ps": residual / slope * 1e12,
        "c2_over_c1": ratio,
    }


# ---------------------------------------------------------------- bench

def route_setting(environ):
    """The logic branch's route capacitance and the suffix of every figure's name: the estimate
    and no suffix unless ROUTE_VARIABLE is set (a development run)."""
    text = environ.get(ROUTE_VARIABLE)
    if text is None:
        return FBL_ROUTE_F, ""
    try:
        route_ff = float(text)
    except ValueError:
        raise BenchError(f"{ROUTE_VARIABLE}={text!r} is not a number of fF") from None
    if not ROUTE_RANGE_FF[0] <= route_ff <= ROUTE_RANGE_FF[1]:
        raise BenchError(f"{ROUTE_VARIABLE}={text} lies outside {ROUTE_RANGE_FF[0]:g} to"
                         f" {ROUTE_RANGE_FF[1]:g} fF")
    return route_ff * 1e-15, f"_fbl{route_ff:g}ff"


def simulate(run, name, make_deck, data, names):
    """Run a deck with each solver of SOLVERS in turn until one finishes; say its counts."""
    for index, solver in enumerate(SOLVERS):
        tag = name if index == 0 else f"{name}_{solver or 'sparse'}"
        try:
            log = run_ngspice(run, tag, make_deck(data, solver), outputs=[data])
        except BenchError as error:
            if index == len(SOLVERS) - 1:
                raise
            run.say(f"{tag}: {error}; again with the {SOLVERS[index + 1] or 'sparse'} solver")
            continue
        counts = log_values(log, ["Transient timepoints", "Transient iterations"])
        run.say(f"{tag}: {counts['Transient timepoints']:.0f} time points,"
                f" {counts['Transient iterations']:.0f} iterations ({solver or 'sparse'})")
        return read_wrdata(os.path.join(run.run_dir, data), names)
    raise BenchError("no solver to try")


def main():
    run = Run.from_env("pfdcp")
    route_f, suffix = route_setting(os.environ)
    run.say(f"VDD {run.vdd} V, {run.temp} C, FBL route {route_f * 1e15:g} fF"
            + (f" ({ROUTE_VARIABLE}, a development run)" if suffix else ""))
    period = 1 / REF_HZ

    # find FB's phase on the divider alone; the figure comes from the second run only
    find_stop = FIND_FROM_S + FIND_CYCLES * period + FIND_MARGIN_S
    found = simulate(run, "find",
                     lambda data, solver: find_deck(run, find_stop, data, route_f, solver),
                     "find.dat", ["fb"])
    edges = fb_edges(found, run.vdd, FIND_FROM_S)

    # FB's edges to come, PFD EN half a cycle before one of them, REF placed against each
    cycles_small = WARM_CYCLES + CYCLES_EACH * len(OFFSETS_S)
    cycles_after = cycles_small + len(LONG_OFFSETS_S)
    grid = predict_fb(edges[-2:], 1)[0] + period * np.arange(-40, 40)
    grid = grid[grid > 2 * EDGE_S]
    start = np.nonzero(grid - period / 2 >= ENABLE_AFTER_S + period)[0][0]
    pfden_at = grid[start] - period / 2
    plan = np.full(grid.size, OFFSETS_S[0])
    for index, offset in enumerate(OFFSETS_S):
        low = start + WARM_CYCLES + index * CYCLES_EACH
        plan[low:low + CYCLES_EACH] = offset
    plan[start + cycles_small:start + cycles_after] = LONG_OFFSETS_S
    run.say(f"FB edges found; PFD EN at {pfden_at * 1e9:.2f} ns, {cycles_after} cycles")

    shift = 0.0
    for name in ("offsets", "offsets_again"):
        rises = (grid + shift - plan)[:start + cycles_after]
        stop = rises[-1] + QUIET_S[1] + END_MARGIN_S
        wave = simulate(run, name,
                        lambda data, solver: deck(run, rises, stop, pfden_at, data, route_f,
                                                  solver),
                        f"{name}.dat", NAMES)
        try:
            figures = measure(wave, pfden_at, run.vdd, run.say)
            break
        except OffCentre as error:
            if name == "offsets_again":
                raise
            run.say(f"{error}; REF moved by that much and the run made again")
            shift = error.shift
    print_figures({name + suffix: value for name, value in figures.items()})


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
