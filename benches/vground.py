#!/usr/bin/env python3
"""Virtual-ground common mode in lock: PFD, pump and filter."""
import sys

import numpy as np

from ngbench import (BenchError, Run, crossings, print_figures, pwl_text, window_mean)
from pfdcp import (DRIVE_OHM, QUIET_S, REF_HZ, SOLVERS, bias_irep_lines, capacitor_ratio,
                   charge_state, loop_lines, ref_points, simulate, transient_lines)

# REF and FB each leave a kit clock buffer; the loop starts closed and in phase
FIRST_REF_S = 5e-9

# each run presets the virtual grounds' common mode (and C2's plates with it) at one level
# about VCM, then holds REF and FB in phase: the first cycles settle the preset, the next ones
# give the drift. Two cycles with FB early and two with FB late follow, for the gain there
SETTLE_CYCLES = 20
DRIFT_CYCLES = 40
OFFSETS_S = [-40e-12, -40e-12, 40e-12, 40e-12]
END_MARGIN_S = 1e-9

# levels from VCM in steps of LEVEL_STEP_V, in the direction of the drift at VCM, until the
# drift turns; the search stops at LEVEL_RANGE_V, where the level reached is printed as a bound
LEVEL_STEP_V = 0.05
LEVEL_RANGE_V = (-0.6, 0.3)

# largest time step: at -0.3 V at fast, 20 ps read the drift 1.5 times as fast as 10 ps and
# 50 ps four times; 5 ps read as 10 ps
TRAN_STEP_S = 10e-12

PROBES = ["v(ref)", "v(fb)", "v(vcp)", "v(vcn)", "v(xcpf.inp)", "v(xcpf.inn)",
          "v(xcpf.xrc.midp)", "v(xcpf.xrc.midn)", "v(vcm)"]
NAMES = ["ref", "fb", "vcp", "vcn", "inp", "inn", "midp", "midn", "vcm"]


# ---------------------------------------------------------------- deck

def plan():
    """FB - REF of each REF cycle of a run: in phase, then the offsets."""
    return [0.0] * (SETTLE_CYCLES + DRIFT_CYCLES) + list(OFFSETS_S)


def deck(run, level, data, solver=SOLVERS[0]):
    """PFD on REF and FB from kit clock buffers, into the pump, op-amp and filter, with the
    virtual grounds' common mode preset `level` volts from VDD/2."""
    vdd = run.vdd
    offsets = np.array(plan())
    refs = FIRST_REF_S + np.arange(offsets.size) / REF_HZ
    stop = refs[-1] + QUIET_S[1] + END_MARGIN_S
    preset = f"{{{vdd / 2:.6g} + {level:.6g}}}"
    lines = ["* vground bench: PFD, pump, op-amp and filter in lock, common mode preset"]
    lines += run.includes(["spice/cpfilter.spice"], load_cells=True)
    lines += bias_irep_lines(vdd)
    lines += [
        "* REF and FB: 50 ohm, 100 ps edges, each through a kit clock buffer",
        f"vref ref_drv 0 {pwl_text(ref_points(refs, vdd), vdd)}",
        f"rref ref_drv ref_in {DRIVE_OHM}",
        "xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2",
        f"vfb fb_drv 0 {pwl_text(ref_points(refs + offsets, vdd), vdd)}",
        f"rfb fb_drv fb_in {DRIVE_OHM}",
        "xfbbuf fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2",
        "* the loop closed and the PFD on from the start",
        f"vpfden pfden_drv 0 {vdd}",
        f"rpfden pfden_drv pfden {DRIVE_OHM}",
        f"vloopen loopen_drv 0 {vdd}",
        f"rloopen loopen_drv loopen {DRIVE_OHM}",
    ]
    lines += loop_lines()
    lines += [
        "* the preset: the virtual grounds and C2's plates, released at the start",
        ".ic " + " ".join(f"v({node})={preset}" for node in
                          ("xcpf.inp", "xcpf.inn", "xcpf.xrc.midp", "xcpf.xrc.midn")),
    ]
    lines += transient_lines(solver, PROBES, TRAN_STEP_S, stop, data)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measures

def ref_edges(wave, vdd, count):
    """REF's first `count` rising edges at the PFD, one for each cycle of the plan."""
    edges = crossings(wave["time"], wave["ref"], vdd / 2)
    if edges.size < count:
        raise BenchError(f"REF gave {edges.size} edges, not {count}")
    return edges[:count]


def drift(wave, edges, first, count):
    """Mean level of the virtual grounds' common mode from VCM over cycles first to
    first + count - 1, and its rate of change there (V/s), from a straight line through the
    cycle averages."""
    ground = (wave["inp"] + wave["inn"]) / 2 - wave["vcm"]
    if first + count >= edges.size:
        raise BenchError("the drift cycles run past the last REF edge")
    centres, means = [], []
    for k in range(first, first + count):
        centres.append((edges[k] + edges[k + 1]) / 2)
        means.append(window_mean(wave["time"], ground, edges[k], edges[k + 1]))
    rate, _ = np.polyfit(centres, means, 1)
    if not np.isfinite(rate):
        raise BenchError("the common mode's drift is not a number")
    return float(np.mean(means)), float(rate)


def offset_gain(wave, edges, first, vdd):
    """Charge per cycle (V of C1) per second of FB - REF, over the offset cycles from `first`,
    each against the cycle before it; also the offsets measured at the PFD's pins."""
    fb_at = crossings(wave["time"], wave["fb"], vdd / 2)
    if fb_at.size == 0:
        raise BenchError("FB gave no edge")
    windows, offsets = [], []
    for edge in edges[first - 1:first + len(OFFSETS_S)]:
        nearest = fb_at[np.argmin(np.abs(fb_at - edge))]
        offsets.append(nearest - edge)
        later = max(edge, nearest)
        windows.append((later + QUIET_S[0], edge + QUIET_S[1]))
    ratio = capacitor_ratio(wave, windows)
    state = charge_state(wave, ratio)
    levels = [window_mean(wave["time"], state, *window) for window in windows]
    charges = np.diff(levels)
    offsets = np.array(offsets[1:])
    if np.ptp(offsets) <= 0:
        raise BenchError("the offset cycles' FB - REF do not differ")
    gain, _ = np.polyfit(offsets, charges, 1)
    if not np.isfinite(gain):
        raise BenchError("the offset cycles' gain is not a number")
    return float(gain), offsets


def measure(wave, vdd):
    """Level, drift rate and gain of one run."""
    edges = ref_edges(wave, vdd, len(plan()))
    level, rate = drift(wave, edges, SETTLE_CYCLES, DRIFT_CYCLES)
    gain, offsets = offset_gain(wave, edges, SETTLE_CYCLES + DRIFT_CYCLES, vdd)
    planned = np.array(OFFSETS_S)
    if np.any(np.abs(offsets - planned) > 10e-12):
        raise BenchError(f"FB - REF came out {offsets * 1e12} ps, not {planned * 1e12} ps")
    return {"level": level, "rate": rate, "gain": gain}


def next_level(tried, step=LEVEL_STEP_V, bounds=LEVEL_RANGE_V):
    """The next preset level of the search, or None once the drift has turned or the search
    has reached its bound. `tried` holds (preset, result) in the order run; the first run is
    at VCM and every later one steps in the direction of the drift there."""
    if not tried:
        return 0.0
    direction = 1.0 if tried[0][1]["rate"] > 0 else -1.0
    if len(tried) > 1 and np.sign(tried[-1][1]["rate"]) != np.sign(tried[0][1]["rate"]):
        return None
    if tried[0][1]["rate"] == 0:
        return None
    preset = tried[-1][0] + direction * step
    if not bounds[0] - 1e-9 <= preset <= bounds[1] + 1e-9:
        return None
    return preset


def rest_point(tried):
    """Level at which the drift stops and the gain there over the gain at VCM.

    The level is interpolated between the last two runs when their drifts have opposite
    signs; otherwise the search ended at its bound and the last level reached stands as a
    bound (the flag is False). The gain is interpolated at that level."""
    if not tried:
        raise BenchError("no run to judge")
    reference = tried[0][1]
    if reference["gain"] <= 0:
        raise BenchError(f"the gain at VCM is {reference['gain']:.3g}, not positive")
    if reference["rate"] == 0:
        return reference["level"], 1.0, True
    last = tried[-1][1]
    if len(tried) < 2 or np.sign(last["rate"]) == np.sign(reference["rate"]):
        return last["level"], last["gain"] / reference["gain"], False
    before = tried[-2][1]
    share = before["rate"] / (before["rate"] - last["rate"])
    level = before["level"] + share * (last["level"] - before["level"])
    gain = before["gain"] + share * (last["gain"] - before["gain"])
    return level, gain / reference["gain"], True


# ---------------------------------------------------------------- bench

def main():
    run = Run.from_env("vground")
    run.say(f"VDD {run.vdd} V, {run.temp} C")
    tried = []
    preset = next_level(tried)
    while preset is not None:
        name = f"level_{preset * 1e3:+.0f}mv".replace("+", "p").replace("-", "m")
        wave = simulate(run, name, lambda data, solver: deck(run, preset, data, solver),
                        f"{name}.dat", NAMES)
        result = measure(wave, run.vdd)
        run.say(f"preset {preset * 1e3:+.0f} mV: common mode {result['level'] * 1e3:+.1f} mV"
                f" from VCM, drifting {result['rate'] * 1e-3:+.2f} mV/us; gain"
                f" {result['gain'] * 1e-6:.3f} uV of C1 a ps")
        tried.append((preset, result))
        preset = next_level(tried)
    level, ratio, found = rest_point(tried)
    if not found:
        run.say(f"the drift had not turned at {level * 1e3:+.0f} mV, the search's bound: "
                "rest_mv is that bound")
    print_figures({
        "rest_mv": level * 1e3,
        "gain_ratio": ratio,
        "rest_found": int(found),
        "drift_vcm_mv_per_us": tried[0][1]["rate"] * 1e-3,
        "gain_vcm_uv_per_ps": tried[0][1]["gain"] * 1e-6,
        "levels_run": len(tried),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"vground: {error}", file=sys.stderr)
        sys.exit(1)
