#!/usr/bin/env python3
"""Synthetic phases-bench waveforms with known answers."""
import json
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
PERIOD = 1.25e-9
CYCLES = 20
RAMP = 30e-12
NAMES = ["clk0", "clk90", "clk180", "clk270", "s1p", "s1n", "s3p", "s3n", "ivddb"]

# rising edge offset from its ideal place and high time, in s, for each output
OUTPUTS = {
    "clk0": (0.0, 0.50 * PERIOD),
    "clk90": (3e-12, 0.48 * PERIOD),
    "clk180": (-2e-12, 0.515 * PERIOD),
    "clk270": (5e-12, 0.50 * PERIOD),
}
# ring stages: rising edge offset and falling edge offset of the P side
RING = {"s1": (0.0, 3e-12), "s3": (-4e-12, 1e-12)}
SUPPLY_A = -0.1e-3


def clock(rises, high):
    """PWL points of a 0/VDD clock crossing VDD/2 at each rise and rise + high."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                   (fall - RAMP / 2, VDD), (fall + RAMP / 2, 0.0)]
    return points


def signals():
    """Every probe of the bench as PWL points."""
    cycles = np.arange(1, CYCLES)
    waves = {}
    for index, (name, (offset, high)) in enumerate(OUTPUTS.items()):
        waves[name] = clock(cycles * PERIOD + index * PERIOD / 4 + offset, high)
    for stage, quarter in (("s1", 0), ("s3", 1)):
        rise, fall = RING[stage]
        rises = cycles * PERIOD + quarter * PERIOD / 4 + rise
        p_side = clock(rises, PERIOD / 2 + fall - rise)
        waves[f"{stage}p"] = p_side
        waves[f"{stage}n"] = [(t, VDD - v) for t, v in p_side]
    waves["ivddb"] = [(0.0, SUPPLY_A), (CYCLES * PERIOD, SUPPLY_A)]
    return waves


def answers():
    """What the bench must find in the window from 2 to CYCLES - 2 periods."""
    ideal = [i * PERIOD / 4 for i in range(4)]
    rises = [ideal[i] + OUTPUTS[name][0] for i, name in enumerate(OUTPUTS)] + [PERIOD]
    spacing = [(rises[i + 1] - rises[i] - PERIOD / 4) * 1e12 for i in range(4)]
    ring = [0.0, PERIOD / 4 + RING["s3"][0], PERIOD / 2 + RING["s1"][1],
            3 * PERIOD / 4 + RING["s3"][1], PERIOD]
    ring_spacing = [(ring[i + 1] - ring[i] - PERIOD / 4) * 1e12 for i in range(4)]
    duties = [OUTPUTS[name][1] / PERIOD * 100 for name in OUTPUTS]
    return {
        "window_s": [2 * PERIOD, (CYCLES - 2) * PERIOD],
        "spacing_ps": spacing,
        "quad_err_ps": max(spacing, key=abs),
        "duty_pct": max(duties, key=lambda d: abs(d - 50)),
        "freq_mhz": 1e-6 / PERIOD,
        "ring_quad_err_ps": max(ring_spacing, key=abs),
        "phbuf_mw": -SUPPLY_A * VDD / 4 * 1e3,
    }


def write(name, waves, stop):
    """Sample the PWL signals on the union of their breakpoints, in ngspice wrdata layout."""
    grid = {0.0, stop}
    for points in waves.values():
        grid.update(t for t, _ in points if 0 <= t <= stop)
    grid = np.array(sorted(grid))
    columns = []
    for signal in NAMES:
        t, v = zip(*waves[signal])
        columns += [grid, np.interp(grid, t, v)]
    path = os.path.join(HERE, f"{name}.dat")
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def main():
    stop = CYCLES * PERIOD
    write("phases_known", signals(), stop)
    with open(os.path.join(HERE, "phases_known.json"), "w") as handle:
        json.dump(answers(), handle, indent=1, sort_keys=True)
        handle.write("\n")
    path = write("phases_garbled", signals(), stop)
    with open(path) as handle:
        rows = handle.read().splitlines()
    with open(path, "w") as handle:
        cut = len(rows) // 2
        handle.write("\n".join(rows[:cut]) + "\n" + rows[cut][: len(rows[cut]) // 2] + "\n")
    print("wrote phases_known.dat, phases_known.json, phases_garbled.dat")


if __name__ == "__main__":
    main()
