#!/usr/bin/env python3
"""Charge pump and loop filter bench."""
import os
import sys

import numpy as np

from ngbench import (BenchError, Run, bias_lines, print_figures, pulse_points, pwl_text,
                     read_wrdata, run_ngspice, window_mean)

# UP and DN drivers: 50 ohm, 100 ps edges (0 to 100 %)
EDGE_S = 100e-12
DRIVE_OHM = 50

# The pump's IREP comes from the vco itself (review W1: Icp at Vd = +0.4 V), its control
# inputs held at VD_VCO_V about the op-amp's output common mode (VCM). IREP does not depend
# on the band (band 0 here). One ring node is held by a DC source, so the ring does not
# oscillate and the transients stay as cheap as with a replica; IREP's mirror is not on the
# ring's nodes. Icp is also read with the vco's inputs at Vd = 0.
VD_VCO_V = 0.4
RING_HOLD = "S1P"

# the vco's V-to-I inputs on each op-amp output (estimate: gates of the V-to-I slices)
VCO_LOAD_F = 200e-15

# LOOPEN rises from the parked state; Vd is compared before and after it settles
LOOPEN_AT_S = 30e-9
HANDOVER_BEFORE_S = (LOOPEN_AT_S - 6e-9, LOOPEN_AT_S - 1e-9)
HANDOVER_AFTER_S = (LOOPEN_AT_S + 95e-9, LOOPEN_AT_S + 100e-9)

# alternating full-width UP and DN, one 10 ns REF cycle each pair; CM judged on the last half
BURST_AT_S = 140e-9
BURST_PERIOD_S = 10e-9
BURST_CYCLES = 60
BURST_JUDGED = 30
CM_WINDOW = 0.005

# pump current sweep for the headroom, one run each: IREP scaled by a current source beside
# the vco's, (scale - 1) times the vco's IREP at VD_VCO_V
SCALES = [1.0, 1.5, 2.0, 2.25, 2.5, 3.0, 3.5, 4.0]

# UP then DN pulse of each width, each followed by 12 time constants of R3 C1 C2/(C1+C2)
WIDTHS_S = [50e-12, 75e-12, 100e-12, 125e-12, 150e-12, 200e-12, 300e-12, 500e-12,
            1000e-12, 2000e-12]
PULSES_AT_S = 900e-9
PULSE_GAP_S = 150e-9
STEP_WINDOW_S = 5e-9
LINEAR_TOLERANCE = 0.10
SLOPE_WIDTHS_S = (1000e-12, 2000e-12)
SYMMETRY_FROM_S = 150e-12

PROBES = ["v(vcp)", "v(vcn)", "v(xcpf.inp)", "v(xcpf.inn)", "v(vcm)"]
NAMES = ["vcp", "vcn", "inp", "inn", "vcm"]


# ---------------------------------------------------------------- stimulus

def schedule():
    """Pulse points of UP and DN: the burst, then an UP and a DN pulse of each width."""
    up, dn = [], []
    for cycle in range(BURST_CYCLES):
        start = BURST_AT_S + cycle * BURST_PERIOD_S
        half = BURST_PERIOD_S / 2
        up.append((start - EDGE_S / 2, half))
        dn.append((start + half - EDGE_S / 2, half))
    marks = []
    start = PULSES_AT_S
    for width in WIDTHS_S:
        up.append((start, width))
        marks.append(("up", width, start))
        start += PULSE_GAP_S
        dn.append((start, width))
        marks.append(("dn", width, start))
        start += PULSE_GAP_S
    return up, dn, marks, start


def pin_points(pulses, vdd):
    points = []
    for start, width in pulses:
        points += pulse_points(start, width, vdd, EDGE_S)
    return points


def op_lines(extra, names=("irep_a", "icp_a")):
    """An operating point, then IREP (the vco's and `extra`, an expression for the source
    beside it) and Icp printed."""
    irep, icp = names
    return ["op", f"let {irep} = @virep[i] + {extra}",
            f"let {icp} = @m.xcpf.xcp.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]",
            f"print {irep} {icp}"]


def deck(run, stop):
    """The bench deck: bias cell, the vco's IREP at Vd = VD_VCO_V, pump, op-amp and filter on
    the vco's load."""
    vdd = run.vdd
    up, dn, _, _ = schedule()
    up_points = pin_points(up, vdd)
    dn_points = pin_points(dn, vdd)
    loopen = [(LOOPEN_AT_S, 0.0), (LOOPEN_AT_S + EDGE_S, vdd)]
    data = {scale: f"burst_{scale:g}.dat" for scale in SCALES}
    lines = ["* cpfilter bench: pump, op-amp and filter"]
    lines += run.includes(["spice/cpfilter.spice"])
    lines += bias_lines(vdd, DRIVE_OHM)
    lines += [
        f"* IREP from the vco: EN = 1, FAST = 0, band 0, Vd = {VD_VCO_V:+.2f} V about VCM",
        "evcop vco_vcp vdp vcm 0 1",
        f"vvdp vdp 0 dc {VD_VCO_V / 2:.6g}",
        "evcon vco_vcn vdn vcm 0 1",
        f"vvdn vdn 0 dc {-VD_VCO_V / 2:.6g}",
        "xvco vco_vcp vco_vcn 0 0 0 en fast nb_vi irep_vco s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 vco",
        f"* the ring held still at {RING_HOLD}, so that the transients stay cheap",
        f"vhold {RING_HOLD.lower()} 0 dc {vdd / 2:.6g}",
        "virep irep irep_vco 0",
        "* the headroom sweep's extra IREP, beside the vco's",
        "iextra irep 0 dc 0",
        "* UP, DN, their complements and LOOPEN: 50 ohm drivers, 100 ps edges",
        f"vup up_drv 0 {pwl_text(up_points, vdd)}",
        f"vupb upb_drv 0 {pwl_text(up_points, vdd, invert=True)}",
        f"vdn dn_drv 0 {pwl_text(dn_points, vdd)}",
        f"vdnb dnb_drv 0 {pwl_text(dn_points, vdd, invert=True)}",
        f"vloopen loopen_drv 0 {pwl_text(loopen, vdd)}",
    ]
    for pin in ("up", "upb", "dn", "dnb", "loopen"):
        lines.append(f"r{pin} {pin}_drv {pin} {DRIVE_OHM}")
    lines += [
        "xcpf up upb dn dnb irep loopen vcm nb_oa vcp vcn vdd 0 cpfilter",
        "* the vco's V-to-I inputs (estimate)",
        f"cvcp vcp 0 {VCO_LOAD_F:.3e}",
        f"cvcn vcn 0 {VCO_LOAD_F:.3e}",
        ".options method=trap wnflag=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale=false",
    ]
    lines += op_lines(0)
    lines += [
        "* the vco's IREP, kept for the sweep's extra current",
        "set irep_vco = \"$&irep_a\"",
        f"save {' '.join(PROBES)}",
        f"tran 0.1n {stop:.6e}",
        f"wrdata pulses.dat {' '.join(PROBES)}",
    ]
    burst_stop = BURST_AT_S + (BURST_CYCLES + 0.5) * BURST_PERIOD_S
    for scale in SCALES:
        extra = f"{scale - 1:g} * $irep_vco"
        lines += [f"let extra = {extra}", "alter iextra dc = $&extra"]
        lines += op_lines(extra)[:-1]
        lines += [
            f"echo \"scale {scale:g}\"",
            "print irep_a icp_a",
            f"save {' '.join(PROBES)}",
            f"tran 0.1n {burst_stop:.6e}",
            f"wrdata {data[scale]} {' '.join(PROBES)}",
        ]
    lines += ["* Icp with the vco's inputs at Vd = 0", "alter iextra dc = 0",
              "alter vvdp dc = 0", "alter vvdn dc = 0"]
    lines += op_lines(0, ("irep0_a", "icp0_a"))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["pulses.dat"] + list(data.values())


# ---------------------------------------------------------------- measures

def cycle_means(time, value, start, period, count):
    """Average of each of count cycles of a waveform from start."""
    return np.array([window_mean(time, value, start + k * period, start + (k + 1) * period)
                     for k in range(count)])


def cm_error(wave, start, period, count):
    """Largest cycle-averaged |CM - VCM| / VCM of the virtual ground and of the outputs."""
    vcm = cycle_means(wave["time"], wave["vcm"], start, period, count)
    grounds = cycle_means(wave["time"], (wave["inp"] + wave["inn"]) / 2, start, period, count)
    outputs = cycle_means(wave["time"], (wave["vcp"] + wave["vcn"]) / 2, start, period, count)
    if np.any(vcm <= 0):
        raise BenchError("VCM is not positive")
    return np.max(np.abs(grounds - vcm) / vcm), np.max(np.abs(outputs - vcm) / vcm), \
        np.mean(grounds - vcm), np.mean(outputs - vcm)


def headroom(scales, currents, errors, limit=CM_WINDOW):
    """Largest pump current, as a ratio to the first, reached before any CM error exceeds limit.

    scales must rise; a level past the first failing one never counts."""
    scales = np.asarray(scales, dtype=float)
    currents = np.asarray(currents, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if scales.size == 0 or scales.shape != currents.shape or scales.shape != errors.shape:
        raise BenchError("headroom needs one current and one error for each scale")
    if np.any(np.diff(scales) <= 0):
        raise BenchError("headroom scales must rise")
    if not np.all(np.isfinite(errors)) or np.any(currents <= 0):
        raise BenchError("headroom has a bad current or error")
    passing = 0
    for error in errors:
        if error > limit:
            break
        passing += 1
    if passing == 0:
        return 0.0
    return currents[passing - 1] / currents[0]


def pulse_steps(time, vd, marks, gap=PULSE_GAP_S, window=STEP_WINDOW_S):
    """Settled Vd step of each marked pulse: the mean over the window before the next pulse
    minus the mean over the window before this one."""
    steps = []
    for kind, width, start in marks:
        before = window_mean(time, vd, start - window - 1e-9, start - 1e-9)
        after = window_mean(time, vd, start + gap - window - 1e-9, start + gap - 1e-9)
        steps.append((kind, width, after - before))
    return steps


def linear_slope(widths, steps, pair=SLOPE_WIDTHS_S):
    """Vd step per second of pulse, from the two long pulses (edges cancel)."""
    lookup = dict(zip(widths, steps))
    try:
        short, long = lookup[pair[0]], lookup[pair[1]]
    except KeyError:
        raise BenchError("the slope pulses are missing") from None
    slope = (long - short) / (pair[1] - pair[0])
    if not np.isfinite(slope) or slope <= 0:
        raise BenchError(f"UP pulses moved Vd by {slope:.3g} V/s, not up")
    return slope


def min_pulse(widths, steps, slope, tolerance=LINEAR_TOLERANCE):
    """Shortest width from which every longer width steps within tolerance of slope * width."""
    order = np.argsort(widths)
    widths = np.asarray(widths, dtype=float)[order]
    steps = np.asarray(steps, dtype=float)[order]
    gain = steps / (slope * widths)
    good = np.abs(gain - 1) <= tolerance
    if not good[-1]:
        raise BenchError("even the longest pulse is not linear")
    first = widths.size - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return widths[first], dict(zip(widths, gain))


def symmetry(up_steps, dn_steps, widths, from_width=SYMMETRY_FROM_S):
    """Largest |UP step + DN step| / UP step over widths from from_width, in percent."""
    worst = None
    for width, up, dn in zip(widths, up_steps, dn_steps):
        if width < from_width:
            continue
        if up <= 0:
            raise BenchError(f"the {width * 1e12:.0f} ps UP pulse did not raise Vd")
        error = 100 * abs(up + dn) / up
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise BenchError("no pulse pair to judge symmetry")
    return worst


def op_currents(log):
    """IREP and Icp printed after each operating point at Vd = VD_VCO_V, in order, and the
    pair printed once at Vd = 0."""
    values = []
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in ("irep_a", "icp_a", "irep0_a", "icp0_a"):
            try:
                values.append((parts[0], float(parts[1])))
            except ValueError:
                raise BenchError(f"the log's {parts[0]} is not a number: {parts[1]}") from None
    irep = [v for name, v in values if name == "irep_a"]
    icp = [v for name, v in values if name == "icp_a"]
    if len(irep) != len(SCALES) + 1 or len(icp) != len(SCALES) + 1:
        raise BenchError("the log lacks an operating-point current")
    at_zero = []
    for wanted in ("irep0_a", "icp0_a"):
        found = [v for name, v in values if name == wanted]
        if len(found) != 1:
            raise BenchError(f"the log prints {wanted} (Vd = 0) {len(found)} times, not once")
        at_zero.append(found[0])
    return irep, icp, tuple(at_zero)


# ---------------------------------------------------------------- bench

def measure(run_dir, log, say=print):
    """Every figure from the bench's data files and log in run_dir."""
    _, _, marks, _ = schedule()
    irep, icp, (irep_zero, icp_zero) = op_currents(log)

    wave = read_wrdata(os.path.join(run_dir, "pulses.dat"), NAMES)
    vd = wave["vcp"] - wave["vcn"]
    before = window_mean(wave["time"], vd, *HANDOVER_BEFORE_S)
    after = window_mean(wave["time"], vd, *HANDOVER_AFTER_S)
    ground = (wave["inp"] + wave["inn"]) / 2
    ground_before = window_mean(wave["time"], ground, *HANDOVER_BEFORE_S)
    ground_after = window_mean(wave["time"], ground, *HANDOVER_AFTER_S)

    steps = pulse_steps(wave["time"], vd, marks)
    up = {width: step for kind, width, step in steps if kind == "up"}
    dn = {width: step for kind, width, step in steps if kind == "dn"}
    slope = linear_slope(list(up), list(up.values()))
    shortest, gain = min_pulse(list(up), list(up.values()), slope)
    for width in WIDTHS_S:
        say(f"{width * 1e12:5.0f} ps: UP {up[width] * 1e3:8.3f} mV ({gain[width]:.3f} of linear),"
            f" DN {dn[width] * 1e3:8.3f} mV")
    sym = symmetry([up[w] for w in WIDTHS_S], [dn[w] for w in WIDTHS_S], WIDTHS_S)

    judged_from = BURST_AT_S + (BURST_CYCLES - BURST_JUDGED) * BURST_PERIOD_S
    errors, means = [], []
    for index, scale in enumerate(SCALES):
        burst = read_wrdata(os.path.join(run_dir, f"burst_{scale:g}.dat"), NAMES)
        ground_error, output_error, ground_mean, output_mean = cm_error(
            burst, judged_from, BURST_PERIOD_S, BURST_JUDGED)
        errors.append(max(ground_error, output_error))
        means.append((ground_mean, output_mean))
        say(f"Icp {icp[index + 1] * 1e6:6.2f} uA: virtual ground CM {ground_mean * 1e3:+.3f} mV,"
            f" output CM {output_mean * 1e3:+.3f} mV, worst cycle {100 * errors[-1]:.3f} % of VCM")
    ratio = headroom(SCALES, icp[1:], errors)

    say(f"Vd = {VD_VCO_V:+.2f} V: IREP {irep[0] * 1e6:.3f} uA, Icp {icp[0] * 1e6:.3f} uA; "
        f"Vd = 0: IREP {irep_zero * 1e6:.3f} uA, Icp {icp_zero * 1e6:.3f} uA")
    return {
        "imax_ratio": ratio,
        "min_pulse_ps": shortest * 1e12,
        "sym_pct": sym,
        "handover_mv": 1e3 * abs(after - before),
        "handover_cm_mv": 1e3 * abs(ground_after - ground_before),
        "icp_ua": icp[0] * 1e6,
        "irep_ua": irep[0] * 1e6,
        "alpha": icp[0] / irep[0],
        "ctot_pf": 2 * icp[0] / slope * 1e12,
        "ground_cm_mv": 1e3 * means[0][0],
        "output_cm_mv": 1e3 * means[0][1],
        "gain_150ps": gain[150e-12],
    }, {"icp_ua": icp_zero * 1e6, "irep_ua": irep_zero * 1e6}


def print_measured(figures, at_zero, stream=None):
    """The figures at Vd = VD_VCO_V, then Icp and IREP at Vd = 0, each under its comment."""
    print(f"# the pump's IREP from the vco at Vd = {VD_VCO_V:+.2f} V; imax_ratio is over this Icp",
          file=stream, flush=True)
    print_figures(figures, stream)
    print("# the vco at Vd = 0", file=stream, flush=True)
    print_figures(at_zero, stream)


def main():
    run = Run.from_env("cpfilter")
    run.say(f"VDD {run.vdd} V, {run.temp} C")
    _, _, _, stop = schedule()
    text, outputs = deck(run, stop)
    log = run_ngspice(run, "cpfilter", text, outputs=outputs)
    print_measured(*measure(run.run_dir, log, run.say))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"cpfilter: {error}", file=sys.stderr)
        sys.exit(1)
