#!/usr/bin/env python3
"""Phase bench: quadrature and duty of the four outputs at 800 MHz."""
import argparse
import os
import re
import resource
import sys

import numpy as np

from ngbench import (BenchError, Run, crossings, level_pwl, mean_frequency, pin_sources,
                     print_figures, read_wrdata, run_ngspice)

TARGET_HZ = 800e6
BANDS = 8
VD_LIMIT_V = 0.4

# band search: one band every SEARCH_SEGMENT_S at Vd = 0, frequency over its last SEARCH_MEASURE_S;
# the low bands first, the rest only when the target lies above them
SEARCH_BLOCKS = ((0, 1, 2, 3), (4, 5, 6, 7))
SEARCH_SEGMENT_S = 5e-9
SEARCH_MEASURE_S = 3.5e-9
SEARCH_STEP_S = 25e-12

# first Vd from df/f = Vd / Vg, then a secant through the measured points
GAIN_VOLTAGE_V = 1.2
FREQ_TOLERANCE = 0.02
MEASURE_TRIES = 3

# measuring run: 200 steps a cycle, OE off and on again while the ring settles
STEPS_PER_CYCLE = 200
SETTLE_S = 10e-9
MEASURE_CYCLES = 12
OE_OFF_S = 3.07e-9
OE_ON_S = 6.91e-9
RUNT_SHARE = 0.4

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


def deck_text(run, name, bands, vd, fast, oe, stop, step, probes, fingerprints):
    """Bias, vco on its eight buffers, divider and output loads, as the analog core has them."""
    vdd = run.vdd
    data = os.path.join(run.run_dir, f"{name}.dat")
    lines = [f"* zinjectdramclock phases bench, {name}"]
    lines += run.includes(load_cells=True)

    lines.append("* supplies: the IP's own, the four output buffers' and the output loads'")
    lines += [f"vdd VDD 0 {vdd}", f"vddb VDDB 0 {vdd}", f"vddl VDDL 0 {vdd}"]

    lines.append("* control pins")
    pins = {"EN": f"{vdd}", "FAST": f"{vdd * fast}", "R6": "0", "R7": "0", "R8": f"{vdd}",
            "RSTN": level_pwl([(0, 0), (2e-9, 1)], vdd),
            "D0": "0", "D1": "0", "D2": "0", "D3": "0", "OE": oe}
    for bit in range(3):
        pins[f"B{bit}"] = level_pwl([(t, (code >> bit) & 1) for t, code in bands], vdd)
    lines += pin_sources(pins)

    lines.append("* bias, and Vd about the bias cell's VCM as the op-amp outputs drive it")
    lines.append("xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD 0 bias")
    for side, sign in (("VCP", 1), ("VCN", -1)):
        lines.append(f"vvd{side.lower()} {side}_src VCM dc {sign * vd / 2:.6f}")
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
    lines.append(f".ic v(s1p)={vdd} v(s1n)=0")

    names = {"ivddb": "i(vddb)"}
    vectors = " ".join(names.get(p, f"v({p})") for p in probes)
    lines += [".options method=trap wnflag=1", ".control", "set num_threads=1"]
    for index, (cell, (device, model)) in enumerate(sorted(fingerprints.items())):
        instance = "xvco" if cell == "vco" else "xclk0"
        lines.append(f"let fingerprint = @m.{instance}.{device}.m{model}[delvto]")
        lines.append(f"echo fingerprint{index} = $&fingerprint")
    lines += [f"save {vectors}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              "set wr_singlescale=false", f"wrdata {data} {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", data


class Sample:
    """The ngspice runs of one sample, which must all see the same mismatch draw."""

    def __init__(self, run):
        self.run = run
        self.fingerprints = fingerprint_devices(run.netlists)
        self.draw = None

    def simulate(self, name, bands, vd, fast, oe, stop, step, probes):
        text, data = deck_text(self.run, name, bands, vd, fast, oe, stop, step, probes,
                               self.fingerprints)
        log = run_ngspice(self.run, name, text, outputs=[os.path.basename(data)])
        draw = re.findall(r"^fingerprint\d+ = (\S+)", log, re.MULTILINE)
        if len(draw) != len(self.fingerprints):
            raise BenchError(f"{name}: the mismatch fingerprint was not printed")
        if self.draw is None:
            self.draw = draw
        elif draw != self.draw:
            raise BenchError(f"{name}: the mismatch draw differs from the first run's "
                             f"({draw} against {self.draw})")
        return read_wrdata(data, list(probes))


def search_bands(sample, codes):
    """Frequency of each band at Vd = 0, one band after another in one run."""
    run = sample.run
    bands = [(index * SEARCH_SEGMENT_S, code) for index, code in enumerate(codes)]
    stop = len(codes) * SEARCH_SEGMENT_S
    run.say(f"band search: bands {list(codes)}, {SEARCH_SEGMENT_S * 1e9:.0f} ns each")
    wave = sample.simulate(f"search{codes[0]}", bands, 0.0, 0, f"{run.vdd}", stop, SEARCH_STEP_S,
                           ("s1p", "s1n"))
    # both directions of the differential crossing: a band's window holds as little as two periods
    difference = wave["s1p"] - wave["s1n"]
    edges = np.sort(np.concatenate([crossings(wave["time"], difference, 0),
                                    crossings(wave["time"], difference, 0, rising=False)]))
    frequencies = {}
    for index, code in enumerate(codes):
        end = (index + 1) * SEARCH_SEGMENT_S
        frequencies[code] = mean_frequency(edges, end - SEARCH_MEASURE_S, end) / 2
        run.say(f"band {code}: {frequencies[code] / 1e6:.1f} MHz")
    return frequencies


def choose_band(sample):
    """The band nearest the target at Vd = 0, searching the higher bands only when needed."""
    frequencies = {}
    for codes in SEARCH_BLOCKS:
        frequencies.update(search_bands(sample, codes))
        if frequencies[codes[-1]] >= TARGET_HZ:
            break
    band = min(frequencies, key=lambda code: abs(np.log(frequencies[code] / TARGET_HZ)))
    return band, frequencies[band]


def next_vd(points):
    """Vd for the target from measured (Vd, frequency) points: a secant through the two nearest."""
    if len(points) == 1:
        vd0, f0 = points[0]
        return vd0 + GAIN_VOLTAGE_V * (TARGET_HZ / f0 - 1)
    (v0, f0), (v1, f1) = sorted(points, key=lambda p: abs(p[1] - TARGET_HZ))[:2]
    if f1 == f0 or v1 == v0:
        raise BenchError("the frequency does not move with Vd")
    return v0 + (TARGET_HZ - f0) * (v1 - v0) / (f1 - f0)


def measure(sample, band, f_zero):
    """The measuring run at the band, with Vd searched to the target."""
    run = sample.run
    period = 1 / TARGET_HZ
    step = period / STEPS_PER_CYCLE
    stop = SETTLE_S + (MEASURE_CYCLES + 1) * period
    oe = level_pwl([(0, 1), (OE_OFF_S, 0), (OE_ON_S, 1)], run.vdd)
    points = [(0.0, f_zero)]
    for attempt in range(MEASURE_TRIES):
        vd = next_vd(points)
        if abs(vd) > VD_LIMIT_V:
            raise BenchError(f"band {band} needs Vd = {vd:+.3f} V, beyond the control's reach")
        run.say(f"measuring run {attempt}: band {band}, Vd = {vd:+.4f} V")
        wave = sample.simulate(f"measure{attempt}", [(0, band)], vd, 0, oe, stop, step, PROBES)
        figures = phase_figures(wave, run.vdd, SETTLE_S, stop)
        frequency = figures["freq_mhz"] * 1e6
        run.say(f"{frequency / 1e6:.2f} MHz")
        if abs(frequency / TARGET_HZ - 1) <= FREQ_TOLERANCE:
            return wave, figures, vd
        points.append((vd, frequency))
    raise BenchError(f"no Vd within {FREQ_TOLERANCE:.1%} of {TARGET_HZ / 1e6:.0f} MHz "
                     f"after {MEASURE_TRIES} runs")


def enable_figures(wave, vdd, period):
    """oe_runt: 1 when a pulse narrower than RUNT_SHARE of a period follows OE off or on."""
    time = wave["time"]
    narrowest = []
    for phase in PHASES:
        width = narrowest_pulse(time, wave[phase], vdd, OE_OFF_S - period, OE_ON_S + 3 * period)
        if width is not None:
            narrowest.append(width)
    if not narrowest:
        raise BenchError("no output pulse around the OE toggle")
    low = [np.max(wave[p][(time > OE_OFF_S + 2 * period) & (time < OE_ON_S)]) for p in PHASES]
    return {"oe_runt": int(min(narrowest) < RUNT_SHARE * period),
            "oe_off_max_v": float(max(low))}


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
    args = parser.parse_args()
    try:
        run = Run.from_env("phases", header=args.header, netlists=args.netlist, run_dir=args.dir)
        sample = Sample(run)
        band, f_zero = choose_band(sample)
        wave, figures, vd = measure(sample, band, f_zero)
        stop = wave["time"][-1]
        figures.update(enable_figures(wave, run.vdd, 1 / TARGET_HZ))
        figures["phbuf_mw"] = buffer_power(wave, run.vdd, SETTLE_S, stop) * 1e3
        figures["band"] = band
        figures["vd_v"] = vd
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    except BenchError as error:
        sys.exit(f"phases bench: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
