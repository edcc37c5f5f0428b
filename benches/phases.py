#!/usr/bin/env python3
"""Phase bench: quadrature and duty of the four outputs at 800 MHz."""
import argparse
import os
import re
import resource
import sys

import numpy as np

from ngbench import (NUMBER, BenchError, Run, crossings, level_pwl, log_values, mean_frequency,
                     pin_sources, print_figures, read_wrdata, run_ngspice)

TARGET_HZ = 800e6
BANDS = 8
VD_LIMIT_V = 0.4

# band search at Vd = 0: each band for SEARCH_RUN_S, its frequency from SEARCH_FROM_S on; the
# middle bands first, then those beyond when the target lies outside them
SEARCH_FIRST = (2, 3, 4)
SEARCH_BELOW = (1, 0)
SEARCH_ABOVE = (5, 6, 7)
SEARCH_RUN_S = 4.5e-9
SEARCH_FROM_S = 1.2e-9
SEARCH_STEP_S = 40e-12
# OE off and on again on the chosen band (the flops take two cycles each way)
OE_OFF_S = 3.5e-9
OE_ON_S = 7.5e-9
OE_RUN_S = 11.5e-9
RUNT_SHARE = 0.4

# first Vd from df/f = Vd / Vg, then a secant through the measured points
GAIN_VOLTAGE_V = 1.2
FREQ_TOLERANCE = 0.02
MEASURE_TRIES = 3

# measuring run: 200 steps a cycle, the ring started by a short current pulse into S1P (a
# symmetric operating point, so every buffer's coupling capacitors start balanced)
STEPS_PER_CYCLE = 200
SETTLE_S = 6e-9
MEASURE_CYCLES = 8
KICK = "pulse(0 20u 0.1n 50p 50p 200p 1)"

# Vd as the loop applies it: each op-amp output is a source at VCM +- Vd/2 behind its output
# resistance, with C1 of the filter to the virtual ground
VD_SOURCE_OHM = 1000
VD_SOURCE_FARAD = 1e-12

PHASES = ("clk0", "clk90", "clk180", "clk270")
RING_PHASES = (("s1p", "s1n"), ("s3p", "s3n"), ("s1n", "s1p"), ("s3n", "s3p"))
PROBES = ("clk0", "clk90", "clk180", "clk270", "s1p", "s1n", "s3p", "s3n", "ivddb")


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


def phase_figures(wave, vdd, t_from, t_to):
    """Quadrature, duty and frequency of the four outputs, and the ring's own spacing."""
    time = wave["time"]
    rises = [edges_between(time, wave[p], vdd / 2, t_from, t_to) for p in PHASES]
    falls = [edges_between(time, wave[p], vdd / 2, t_from, t_to, rising=False) for p in PHASES]
    frequency = mean_frequency(rises[0], t_from, t_to)
    period = 1 / frequency
    errors = spacing_errors(rises, period)
    duties = np.array([duty_cycle(r, f) for r, f in zip(rises, falls)]) * 100
    ring = [edges_between(time, wave[p] - wave[n], 0, t_from, t_to) for p, n in RING_PHASES]
    ring_errors = spacing_errors(ring, 1 / mean_frequency(ring[0], t_from, t_to))
    figures = {
        "quad_err_ps": farthest(errors, 0) * 1e12,
        "duty_pct": farthest(duties, 50),
        "freq_mhz": frequency / 1e6,
        "ring_quad_err_ps": farthest(ring_errors, 0) * 1e12,
    }
    for name, error, ring_error in zip(("0_90", "90_180", "180_270", "270_0"), errors, ring_errors):
        figures[f"spacing_{name}_ps"] = error * 1e12
        figures[f"ring_spacing_{name}_ps"] = ring_error * 1e12
    for name, duty in zip(PHASES, duties):
        figures[f"duty_{name}_pct"] = duty
    return figures


# ---------------------------------------------------------------- decks

def fingerprint_devices(netlists, cells=("vco", "phbuf")):
    """One kit transistor in each named subcircuit, as an ngspice path to its threshold shift."""
    found = {}
    for path in netlists:
        with open(path) as handle:
            text = handle.read()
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

    lines.append("* control pins; the run sets B0-B2 and OE")
    pins = {"EN": f"{vdd}", "FAST": "0", "R6": "0", "R7": "0", "R8": f"{vdd}",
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

    lines.append("* ring; IREP into a pump-like input diode")
    lines.append("xvco VCP VCN B0 B1 B2 EN NB_VI IREP S1P S1N S2P S2N S3P S3N S4P S4N VDD 0 vco")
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
        "xdiv DCK R6 R7 R8 RSTN FB VDD 0 div",
    ]
    lines.append("* output loads: a clock buffer and 30 fF of wire each")
    for clock in PHASES:
        lines.append(f"xload{clock} {clock.upper()} 0 0 VDDL VDDL {clock.upper()}_L "
                     "sky130_fd_sc_hd__clkbuf_8")
        lines.append(f"cwire{clock} {clock.upper()} 0 30f")
    lines.append("* start the ring: 20 uA for 200 ps out of S1P")
    lines.append(f"ikick S1P 0 {KICK}")
    return lines


def set_band(code, vdd):
    """Control lines that put a band code on B0-B2."""
    return [f"alter @vb{bit}[dc] = {vdd * ((code >> bit) & 1):g}" for bit in range(3)]


def search_lines(run, code):
    """One band at Vd = 0: a short transient, its data, its frequency and the nearest so far.

    Values that outlive a transient are shell variables (set): a vector (let) belongs to the plot
    of the analysis that made it."""
    data = os.path.join(run.run_dir, f"search_{code}.dat")
    return set_band(code, run.vdd) + [
        f"tran {SEARCH_STEP_S:.4e} {SEARCH_RUN_S:.4e} 0 {SEARCH_STEP_S:.4e}",
        f"wrdata {data} v(s1p) v(s1n)",
        f"meas tran first when v(s1p)=v(s1n) cross=1 td={SEARCH_FROM_S:.4e}",
        f"meas tran third when v(s1p)=v(s1n) cross=3 td={SEARCH_FROM_S:.4e}",
        "let frequency = 1 / (third - first)",
        f"echo band_{code}_hz = $&frequency",
        f'set f{code} = "$&frequency"',
        f"let cost = abs(ln(frequency / {TARGET_HZ:g}))",
        "if cost < $best_cost",
        '  set best_cost = "$&cost"',
        '  set best_hz = "$&frequency"',
        f"  set best_band = {code}",
        "end",
    ]


def control_lines(run, fingerprints, enable):
    """The whole run: band search, Vd, the OE toggle and the measuring runs, in one ngspice
    process, so that every transient sees the same mismatch draw.

    ngspice picks the band and Vd as the Python below would; the script checks each choice
    again from the data."""
    vdd = run.vdd
    period = 1 / TARGET_HZ
    step = period / STEPS_PER_CYCLE
    stop = SETTLE_S + (MEASURE_CYCLES + 1) * period
    vectors = " ".join("i(vddb)" if p == "ivddb" else f"v({p})" for p in PROBES)
    lines = [".control", "set num_threads=1", "set wr_singlescale=false", f"save {vectors}"]

    def fingerprint(tag):
        out = []
        for index, (cell, (device, model)) in enumerate(sorted(fingerprints.items())):
            instance = "xvco" if cell == "vco" else "xclk0"
            out.append(f"let fingerprint = @m.{instance}.{device}.m{model}[delvto]")
            out.append(f"echo fingerprint_{tag}{index} = $&fingerprint")
        return out

    lines += fingerprint("start")
    lines += ["set best_cost = 1e9", "set best_hz = 0", "set best_band = -1"]
    for code in SEARCH_FIRST:
        lines += search_lines(run, code)
    lines.append(f"if $f{SEARCH_FIRST[0]} > {TARGET_HZ:g}")
    for code in SEARCH_BELOW:
        lines += ["  " + line for line in search_lines(run, code)]
    lines.append("end")
    lines.append(f"if $f{SEARCH_FIRST[-1]} < {TARGET_HZ:g}")
    for code in SEARCH_ABOVE:
        lines += ["  " + line for line in search_lines(run, code)]
    lines.append("end")
    lines.append("echo best_band = $best_band")

    lines.append("* the chosen band, and Vd from df/f = dVd / Vg")
    lines += ["let b2 = floor($best_band / 4)", "let b1 = floor($best_band / 2) - 2 * b2",
              "let b0 = $best_band - 4 * b2 - 2 * b1"]
    lines += [f"alter @vb{bit}[dc] = $&b{bit} * {vdd:g}" for bit in range(3)]
    lines += [f"let vd = {GAIN_VOLTAGE_V:g} * ({TARGET_HZ:g} / $best_hz - 1)", 'set vd = "$&vd"']

    if enable:
        data = os.path.join(run.run_dir, "enable.dat")
        clocks = " ".join(f"v({p})" for p in PHASES)
        lines.append("* OE off and on again on the chosen band")
        lines += ["alter @vvdvcp[dc] = $vd / 2", "alter @vvdvcn[dc] = -$vd / 2"]
        lines.append(f"alter @voe[pwl] = [ 0 {vdd:g} {OE_OFF_S:.4e} {vdd:g} "
                     f"{OE_OFF_S + 100e-12:.4e} 0 {OE_ON_S:.4e} 0 {OE_ON_S + 100e-12:.4e} {vdd:g} ]")
        lines += [f"tran {SEARCH_STEP_S:.4e} {OE_RUN_S:.4e} 0 {SEARCH_STEP_S:.4e}",
                  f"wrdata {data} {clocks}",
                  f"alter @voe[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]"]

    lines.append("* measuring runs: Vd moved by df/f = dVd / Vg until the frequency is in tolerance")
    lines.append("set done = 0")
    for attempt in range(MEASURE_TRIES):
        data = os.path.join(run.run_dir, f"measure_{attempt}.dat")
        lines += [
            "if $done = 0",
            f"  if abs($vd) > {VD_LIMIT_V:g}",
            "    echo vd_beyond_reach = $vd",
            "    set done = 2",
            "  end",
            "end",
            "if $done = 0",
            "  alter @vvdvcp[dc] = $vd / 2",
            "  alter @vvdvcn[dc] = -$vd / 2",
            f"  tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            f"  wrdata {data} {vectors}",
            f"  meas tran first when v(s1p)=v(s1n) rise=1 td={SETTLE_S:.4e}",
            f"  meas tran last when v(s1p)=v(s1n) rise={MEASURE_CYCLES + 1} td={SETTLE_S:.4e}",
            f"  let frequency = {MEASURE_CYCLES} / (last - first)",
            f"  echo measure_{attempt}_vd = $vd",
            f"  echo measure_{attempt}_hz = $&frequency",
            f"  if abs(frequency / {TARGET_HZ:g} - 1) > {FREQ_TOLERANCE:g}",
            f"    let vd = $vd + {GAIN_VOLTAGE_V:g} * ({TARGET_HZ:g} / frequency - 1)",
            '    set vd = "$&vd"',
            "  else",
            "    set done = 1",
            "  end",
            "end",
        ]
    lines += fingerprint("end")
    lines += ["quit", ".endc", ".end"]
    return lines


def simulate(run, enable=True):
    """Run the one deck; return its log and the names of the data it wrote."""
    fingerprints = fingerprint_devices(run.netlists)
    lines = [f"* zinjectdramclock phases bench, corner {run.corner}"]
    lines += circuit(run)
    # reltol 3e-3 moved no spacing or duty by 0.002 ps or 0.001 % against 1e-3 (tt, one sample);
    # gmin 1e-11 lets the operating point converge without source stepping
    lines.append(".options method=trap wnflag=1 reltol=3e-3 gmin=1e-11")
    lines += control_lines(run, fingerprints, enable)
    run.say("one ngspice run: band search, OE toggle, measuring runs")
    log = run_ngspice(run, "phases", "\n".join(lines) + "\n")
    starts = re.findall(r"^fingerprint_start\d+ = (\S+)", log, re.MULTILINE)
    ends = re.findall(r"^fingerprint_end\d+ = (\S+)", log, re.MULTILINE)
    if len(starts) != len(fingerprints) or starts != ends:
        raise BenchError(f"the mismatch fingerprint changed or is missing ({starts} and {ends})")
    return log


def band_frequency(path):
    """Frequency of S1 in a search run, from both directions of its differential crossing."""
    wave = read_wrdata(path, ["s1p", "s1n"])
    difference = wave["s1p"] - wave["s1n"]
    edges = np.sort(np.concatenate([crossings(wave["time"], difference, 0),
                                    crossings(wave["time"], difference, 0, rising=False)]))
    return mean_frequency(edges, SEARCH_FROM_S, SEARCH_RUN_S) / 2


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
    band = min(frequencies, key=lambda code: abs(np.log(frequencies[code] / TARGET_HZ)))
    chosen = log_values(log, ["best_band"])["best_band"]
    if chosen != band:
        raise BenchError(f"ngspice chose band {chosen:g}, the data band {band}")
    if re.search(r"^vd_beyond_reach", log, re.MULTILINE):
        raise BenchError(f"band {band} needs Vd beyond the control's reach of {VD_LIMIT_V} V")
    attempts = [int(k) for k in re.findall(r"^measure_(\d)_hz", log, re.MULTILINE)]
    if not attempts:
        raise BenchError("no measuring run")
    last = max(attempts)
    values = log_values(log, [f"measure_{last}_hz", f"measure_{last}_vd"])
    wave = read_wrdata(os.path.join(run.run_dir, f"measure_{last}.dat"), list(PROBES))
    return band, values[f"measure_{last}_vd"], wave, last + 1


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
    parser.add_argument("--no-enable", action="store_true",
                        help="development only: leave out the OE toggle")
    args = parser.parse_args()
    try:
        run = Run.from_env("phases", header=args.header, netlists=args.netlist, run_dir=args.dir)
        log = simulate(run, enable=not args.no_enable)
        band, vd, wave, runs = results(run, log)
        stop = wave["time"][-1]
        figures = phase_figures(wave, run.vdd, SETTLE_S, stop)
        frequency = figures["freq_mhz"] * 1e6
        if abs(frequency / TARGET_HZ - 1) > FREQ_TOLERANCE:
            raise BenchError(f"{runs} measuring runs ended at {frequency / 1e6:.2f} MHz, "
                             f"outside {FREQ_TOLERANCE:.0%} of the target")
        run.say(f"band {band}, Vd = {vd:+.4f} V, {frequency / 1e6:.2f} MHz after {runs} runs")
        if not args.no_enable:
            enable = read_wrdata(os.path.join(run.run_dir, "enable.dat"), list(PHASES))
            figures.update(enable_figures(enable, run.vdd, OE_OFF_S, OE_ON_S, 1 / TARGET_HZ))
        figures["phbuf_mw"] = buffer_power(wave, run.vdd, SETTLE_S, stop) * 1e3
        figures["band"] = band
        figures["vd_v"] = vd
        figures["measuring_runs"] = runs
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    except BenchError as error:
        sys.exit(f"phases bench: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
