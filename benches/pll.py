#!/usr/bin/env python3
"""PLL lock bench."""
import argparse
import os
import sys

import numpy as np

from ngbench import (CELLS, LEVELS, ROOT, BenchError, Run, crossings, level_pwl,
                     mean_frequency, pin_sources, read_wrdata, run_ngspice)

REF_HZ = 100e6
RATIO = 8
TARGET_HZ = RATIO * REF_HZ
STEP_S = 1e-9
LOCK_WINDOW_S = 60e-12
LOCK_CYCLES = 20
FREQ_TOLERANCE = 1e-3
POWER_CYCLES = 10
JITTER_CYCLES = 10
STEPS_PER_CYCLE = 50

# open-loop search: one code every CODE_STEP_S, frequency over its last CODE_MEASURE_S
CODE_START_S = 10e-9
CODE_STEP_S = 12e-9
CODE_MEASURE_S = 7e-9
KVCO_PROBE_V = 0.2
VD_LIMIT_V = 0.4
PRESET_TRIES = 3
PRESET_TOLERANCE = 0.01

# REF: 100 ps edges, first edge at OPEN_REF_START_S in the open-loop runs
REF_EDGE_S = 100e-12
OPEN_REF_START_S = 5e-9

# closed loop: the PFD is enabled 2 ns before the first FB edge after this time
ENABLE_AFTER_S = 40e-9
SETTLE_RUN_S = 1.0e-6
RESET_RELEASE_S = 5e-9

# development only: cells taken from benches/behavioural.spice
BEHAVIOURAL = []

# probes at the PFD's inputs, the output, the supply and the filter
PROBES = {
    "ref": "v(ref)",
    "fb": "v(fb)",
    "clk0": "v(clk0)",
    "ivdd": "i(vdd)",
    "vcp": "v(xpll.xana.vcp)",
    "vcn": "v(xpll.xana.vcn)",
    "perr": "v(perr)",
}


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


# ---------------------------------------------------------------- running

def deck_text(setup, name, stop, code_steps, vd, pfden_at, ref_start, probes):
    """One whole-transistor (or development) deck of the PLL on its loads."""
    vdd = setup.vdd
    vcm = vdd / 2
    lines = [f"* zinjectdramclock lock bench, {name}"]
    lines += setup.includes(LEVELS, load_cells=True)

    lines.append("* supplies: the IP's own, and one for the output loads")
    lines.append(f"vdd VDD 0 {vdd}")
    lines.append(f"vddl VDDL 0 {vdd}")

    lines.append("* reference: 50 ohm and 100 ps edges")
    half = 0.5 / REF_HZ
    lines.append(f"vrefs REF_drv 0 pulse(0 {vdd} {ref_start:.6e} {REF_EDGE_S:.3e} {REF_EDGE_S:.3e} "
                 f"{half - REF_EDGE_S:.6e} {1 / REF_HZ:.6e})")
    lines.append("rref REF_drv REF 50")

    lines.append("* control pins")
    bits = {f"B{bit}": level_pwl([(t, (code >> bit) & 1) for t, code in code_steps], vdd)
            for bit in range(3)}
    pins = {
        "EN": f"{vdd}", "FAST": "0", "LOOPEN": f"{vdd}",
        "PFDEN": level_pwl([(0, 0)] + ([(pfden_at, 1)] if pfden_at is not None else []), vdd),
        "R6": "0", "R7": "0", "R8": f"{vdd}",
        "RSTN": level_pwl([(0, 0), (RESET_RELEASE_S, 1)], vdd),
        "D0": "0", "D1": "0", "D2": "0", "D3": "0", "OE": f"{vdd}",
    }
    pins.update(bits)
    lines += pin_sources(pins)

    lines.append("* the IP")
    lines.append("xpll REF EN FAST LOOPEN PFDEN B0 B1 B2 R6 R7 R8 RSTN D0 D1 D2 D3 OE")
    lines.append("+ CLK0 CLK90 CLK180 CLK270 FB PERR VDD 0 pll")

    lines.append("* output loads: a clock buffer and 30 fF of wire each")
    for clock in ("CLK0", "CLK90", "CLK180", "CLK270"):
        lines.append(f"xload{clock.lower()} {clock} 0 0 VDDL VDDL {clock}_L sky130_fd_sc_hd__clkbuf_8")
        lines.append(f"cwire{clock.lower()} {clock} 0 30f")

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
    if "vco" not in BEHAVIOURAL:
        lines.append(f".ic v(xpll.xana.s1p)={vdd} v(xpll.xana.s1n)=0")

    step = 1 / (TARGET_HZ * STEPS_PER_CYCLE)
    data = os.path.join(setup.run_dir, f"{name}.dat")
    vectors = " ".join(PROBES[p] for p in probes)
    lines += [
        ".options method=trap wnflag=1",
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


def simulate(setup, name, stop, code_steps, vd, pfden_at=None, ref_start=OPEN_REF_START_S,
             probes=("ref", "fb", "clk0")):
    """Run one deck in the run folder and return its waveforms."""
    text, data = deck_text(setup, name, stop, code_steps, vd, pfden_at, ref_start, probes)
    setup.say(f"{name}: {stop * 1e9:.0f} ns")
    run_ngspice(setup, name, text, outputs=[os.path.basename(data)])
    return read_wrdata(data, list(probes))


def open_loop_codes(setup):
    """Frequency of each band at Vd = 0, all codes in one run."""
    steps = [(0, 0)] + [(CODE_START_S + code * CODE_STEP_S, code) for code in range(1, 8)]
    stop = CODE_START_S + 8 * CODE_STEP_S
    wave = simulate(setup, "open_codes", stop, steps, 0.0)
    edges = crossings(wave["time"], wave["clk0"], setup.vdd / 2)
    frequency = []
    for code in range(8):
        end = CODE_START_S + (code + 1) * CODE_STEP_S
        frequency.append(mean_frequency(edges, end - CODE_MEASURE_S, end))
    return frequency


def open_loop_point(setup, name, code, vd, stop=30e-9, probes=("ref", "fb", "clk0")):
    """Frequency at one code and preset Vd, with the loop open at the PFD."""
    wave = simulate(setup, name, stop, [(0, code)], vd, probes=probes)
    edges = crossings(wave["time"], wave["clk0"], setup.vdd / 2)
    return mean_frequency(edges, stop - 15e-9, stop), wave


def preset(setup):
    """Band and Vd for the target from open-loop runs at this corner."""
    bands = open_loop_codes(setup)
    for code, frequency in enumerate(bands):
        setup.say(f"band {code}: {frequency / 1e6:.1f} MHz at Vd = 0")
    code = int(np.argmin([abs(f - TARGET_HZ) for f in bands]))
    f_zero = bands[code]
    probe = KVCO_PROBE_V if f_zero < TARGET_HZ else -KVCO_PROBE_V
    f_probe, _ = open_loop_point(setup, "open_kvco", code, probe)
    kvco = (f_probe - f_zero) / probe
    setup.say(f"band {code}, Kvco {kvco / 1e6:.0f} MHz/V")
    if kvco <= 0:
        raise BenchError(f"frequency does not rise with Vd at band {code}")
    points = [(0.0, f_zero), (probe, f_probe)]
    vd = float(np.clip((TARGET_HZ - f_zero) / kvco, -VD_LIMIT_V, VD_LIMIT_V))
    for attempt in range(PRESET_TRIES):
        frequency, wave = open_loop_point(setup, f"open_preset{attempt}", code, vd,
                                          stop=ENABLE_AFTER_S + 25e-9)
        setup.say(f"preset Vd = {vd:+.3f} V gives {frequency / 1e6:.2f} MHz")
        if abs(frequency / TARGET_HZ - 1) <= PRESET_TOLERANCE:
            return code, vd, kvco, wave
        (v0, f0), (v1, f1) = sorted(points + [(vd, frequency)], key=lambda p: abs(p[1] - TARGET_HZ))[:2]
        points.append((vd, frequency))
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else kvco
        vd = float(np.clip(v0 + (TARGET_HZ - f0) / slope, -VD_LIMIT_V, VD_LIMIT_V))
    raise BenchError(f"no preset Vd within {PRESET_TOLERANCE:.0%} of the target at band {code}")


def closed_loop(setup, code, vd, open_wave):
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
    stop = enable + SETTLE_RUN_S
    setup.say(f"closed loop: PFD enabled at {enable * 1e9:.2f} ns, first FB at {first_fb * 1e9:.2f} ns")
    wave = simulate(setup, "closed", stop, [(0, code)], vd, pfden_at=enable, ref_start=ref_start,
                    probes=tuple(PROBES))
    return wave, enable


def phase_trace(wave, enable, vdd):
    """REF edge times after enable and the phase error at each, at the PFD's pins."""
    ref_edges = crossings(wave["time"], wave["ref"], vdd / 2)
    fb_edges = crossings(wave["time"], wave["fb"], vdd / 2)
    return phase_errors(ref_edges, fb_edges, enable)


def figures(wave, enable, vdd):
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
              and abs(frequency / TARGET_HZ - 1) <= FREQ_TOLERANCE)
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
        "phase_err_ps": float(np.mean(errors[last])) * 1e12,
        "settle_ns": (settle * 1e9) if settle is not None else float("nan"),
        "freq_mhz": frequency / 1e6,
        "perr_at_step": int(np.max(wave["perr"][step_window]) > perr_level),
        "perr_in_lock": int(np.max(wave["perr"][lock_window]) > perr_level),
        "first_err_ps": errors[0] * 1e12,
    }


def write_trace(path, wave, enable, vdd):
    """Phase error and Vd against time, for the lock plot."""
    times, errors = phase_trace(wave, enable, vdd)
    vd = np.interp(times, wave["time"], wave["vcp"] - wave["vcn"])
    np.savetxt(path, np.column_stack([(times - enable) * 1e9, errors * 1e12, vd]),
               header="time_ns phase_error_ps vd_v", fmt="%.6g")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="",
                        help="development only: comma-separated cells to take from benches/behavioural.spice")
    parser.add_argument("--header", help="development only: model header instead of $SIGNOFF_HEADER")
    parser.add_argument("--dir", help="development only: run folder instead of $SIGNOFF_DIR")
    args = parser.parse_args()

    behavioural = [cell for cell in args.behavioural.split(",") if cell]
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        sys.exit(f"unknown cells: {sorted(unknown)}")
    BEHAVIOURAL[:] = behavioural
    netlists = None
    if behavioural or args.header:
        netlists = [os.path.join(ROOT, "build/cells", f"{cell}.spice")
                    for cell in CELLS if cell not in behavioural]
        if behavioural:
            netlists.append(os.path.join(ROOT, "benches/behavioural.spice"))
    try:
        setup = Run.from_env("lock", header=args.header, netlists=netlists, run_dir=args.dir)
    except BenchError as error:
        sys.exit(f"lock bench: {error}")
    vdd = setup.vdd

    try:
        code, vd, kvco, open_wave = preset(setup)
        wave, enable = closed_loop(setup, code, vd, open_wave)
        result = figures(wave, enable, vdd)
        write_trace(os.path.join(setup.run_dir, "lock_trace.txt"), wave, enable, vdd)
    except BenchError as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"band = {code}")
    print(f"vd_preset_v = {vd:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    for name, value in result.items():
        if isinstance(value, float) and np.isnan(value):
            print(f"lock bench: {name} has no value, the error never stayed within the window",
                  file=sys.stderr)
        elif isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
