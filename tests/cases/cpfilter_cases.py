#!/usr/bin/env python3
"""Synthetic cpfilter bench data with known answers."""
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "benches"))
import cpfilter  # noqa: E402

VCM = 0.9
SLOPE = 1.2e6            # V of Vd per second of UP pulse
HANDOVER_V = 0.5e-3
HANDOVER_CM_V = 1.0e-3
GAINS = {50e-12: 0.2, 75e-12: 0.5, 100e-12: 0.85, 125e-12: 0.92}
DN_ERROR = {500e-12: 0.015, 300e-12: 0.005}
CURRENTS = [10e-6, 10e-6, 15e-6, 20e-6, 22.5e-6, 25e-6, 30e-6, 35e-6, 40e-6]
# IREP and Icp with the vco at Vd = 0, unequal to those at +0.4 V
ZERO_IREP = 12e-6
ZERO_ICP = 7.5e-6
CM_ERRORS = [0.001, 0.002, 0.003, 0.004, 0.0045, 0.006, 0.004, 0.003]
WORST_CYCLE = 0.0055


def wrdata(path, time, columns):
    """Write columns in ngspice wrdata layout: a time column before each vector."""
    data = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, data, fmt="%.10e")


def steps_to_wave(time, events):
    """A waveform that steps by each (time, step) event, 1 ps wide."""
    value = np.zeros_like(time)
    for at, step in events:
        value += step * np.clip((time - at) / 1e-12, 0.0, 1.0)
    return value


def pulses_case(folder):
    _, _, marks, stop = cpfilter.schedule()
    grid = [0.0, stop]
    events = [(cpfilter.LOOPEN_AT_S, HANDOVER_V)]
    answers_up = {}
    for kind, width, start in marks:
        up = SLOPE * width * GAINS.get(width, 1.0)
        answers_up[width] = up
        step = up if kind == "up" else -up * (1 - DN_ERROR.get(width, 0.0))
        events.append((start + 0.5e-9, step))
        grid += [start + 0.5e-9, start + 0.5e-9 + 1e-12]
    grid += [cpfilter.LOOPEN_AT_S, cpfilter.LOOPEN_AT_S + 1e-12]
    time = np.unique(np.concatenate((np.array(grid), np.linspace(0.0, stop, 301))))
    vd = steps_to_wave(time, events)
    ground = VCM + HANDOVER_CM_V * np.clip((time - cpfilter.LOOPEN_AT_S) / 1e-12, 0.0, 1.0)
    vcm = np.full_like(time, VCM)
    wrdata(os.path.join(folder, "pulses.dat"), time,
           [VCM + vd / 2, VCM - vd / 2, ground, ground, vcm])


def burst_case(folder, scale, error, worst=None):
    """Virtual-ground CM off VCM by error (a share), one judged cycle at worst if given."""
    stop = cpfilter.BURST_AT_S + (cpfilter.BURST_CYCLES + 0.5) * cpfilter.BURST_PERIOD_S
    cycle = cpfilter.BURST_AT_S + (cpfilter.BURST_CYCLES - 3) * cpfilter.BURST_PERIOD_S
    edges = [cycle - 1e-12, cycle, cycle + cpfilter.BURST_PERIOD_S - 1e-12,
             cycle + cpfilter.BURST_PERIOD_S]
    time = np.unique(np.concatenate((np.linspace(0.0, stop, 201), edges)))
    ground = np.full_like(time, VCM * (1 - error))
    if worst is not None:
        inside = (time >= cycle) & (time < cycle + cpfilter.BURST_PERIOD_S)
        ground[inside] = VCM * (1 - worst)
    output = np.full_like(time, VCM)
    vcm = np.full_like(time, VCM)
    wrdata(os.path.join(folder, f"burst_{scale:g}.dat"), time, [output, output, ground, ground, vcm])


def log_text():
    lines = []
    for current in CURRENTS:
        lines += [f"irep_a = {current / 0.625:.6e}", f"icp_a = {current:.6e}"]
    lines += [f"irep0_a = {ZERO_IREP:.6e}", f"icp0_a = {ZERO_ICP:.6e}"]
    return "\n".join(lines) + "\n"


def main():
    folder = os.path.join(HERE, "cpfilter_known")
    os.makedirs(folder, exist_ok=True)
    pulses_case(folder)
    for index, scale in enumerate(cpfilter.SCALES):
        worst = WORST_CYCLE if index == 4 else None
        burst_case(folder, scale, CM_ERRORS[index], worst)
    with open(os.path.join(folder, "cpfilter.log"), "w") as handle:
        handle.write(log_text())
    answers = {
        "imax_ratio": CURRENTS[4] / CURRENTS[1],
        "min_pulse_ps": 125.0,
        "sym_pct": 100 * DN_ERROR[500e-12],
        "handover_mv": 1e3 * HANDOVER_V,
        "handover_cm_mv": 1e3 * HANDOVER_CM_V,
        "icp_ua": 10.0,
        "alpha": 0.625,
        "gain_150ps": 1.0,
    }
    with open(os.path.join(folder, "answers.json"), "w") as handle:
        json.dump(answers, handle, indent=1)

    garbled = os.path.join(HERE, "cpfilter_garbled")
    os.makedirs(garbled, exist_ok=True)
    with open(os.path.join(folder, "pulses.dat")) as source:
        lines = source.readlines()
    with open(os.path.join(garbled, "pulses.dat"), "w") as handle:
        handle.writelines(lines[:len(lines) // 2])
        handle.write(lines[len(lines) // 2][:40] + "\n")
    with open(os.path.join(garbled, "cpfilter.log"), "w") as handle:
        handle.write(log_text())
    print(f"wrote {folder} and {garbled}")


if __name__ == "__main__":
    main()
