#!/usr/bin/env python3
"""Synthetic pfdcp bench data with known answers."""
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "benches"))
import pfdcp  # noqa: E402

VDD = 1.8
VCM = 0.9
EDGE = 100e-12
PERIOD = 10e-9
FIRST_REF = 10e-9
PFDEN_AT = 15e-9
SPE = 7.5e-12            # FB - REF at which no charge moves
GAIN = 2.0e7             # V of C1 per second of offset near lock
LINEAR_GAIN = 1.2e7      # the same with long UP pulses
RATIO = 15.0             # C2/C1
TAU = 12e-9              # R3 C1 C2 / (C1 + C2)


def edge_wave(time, rises, high_for=PERIOD / 2):
    """A 0 to VDD pulse train whose rising edges cross VDD/2 at rises, each high for high_for."""
    value = np.zeros_like(time)
    for rise, high in zip(rises, np.broadcast_to(high_for, np.shape(rises))):
        up = np.clip((time - rise) / EDGE + 0.5, 0.0, 1.0)
        down = np.clip((time - rise - high) / EDGE + 0.5, 0.0, 1.0)
        value += VDD * (up - down)
    return value


def filter_charges(time, refs, fbs, charges):
    """Differential voltages of C1 and C2 (in V of C1) after each cycle's charge, put on C1
    0.3 ns after the later of REF and FB and shared with C2 through R3."""
    v1 = np.zeros_like(time)
    v2 = np.zeros_like(time)
    for charge, ref, fb in zip(charges, refs, fbs):
        at = max(ref, fb) + 0.3e-9
        after = time >= at
        decay = np.exp(-(time[after] - at) / TAU)
        v1[after] += charge / (1 + RATIO) + charge * RATIO / (1 + RATIO) * decay
        v2[after] += charge / (1 + RATIO) * (1 - decay)
    return v1, v2


def offsets_case(folder):
    warm = [pfdcp.OFFSETS_S[0]] * (pfdcp.WARM_CYCLES + 1)
    plan = warm + list(pfdcp.OFFSETS_S) + list(pfdcp.LONG_OFFSETS_S)
    refs = FIRST_REF + PERIOD * np.arange(len(plan))
    fbs = refs + np.array(plan)
    stop = refs[-1] + 9e-9
    marks = np.concatenate([refs, fbs, refs + PERIOD / 2, fbs + PERIOD / 2,
                            np.maximum(refs, fbs) + 150e-12])
    time = np.unique(np.concatenate((np.linspace(0.0, stop, 1001), marks - EDGE / 2,
                                     marks + EDGE / 2, np.maximum(refs, fbs) + 0.3e-9)))
    charges = [0.0 if ref < PFDEN_AT else
               (LINEAR_GAIN if offset in pfdcp.LONG_OFFSETS_S else GAIN) * (offset - SPE)
               for offset, ref in zip(plan, refs)]
    v1, v2 = filter_charges(time, refs, fbs, charges)
    vcp = VCM + v1 / 2
    vcn = VCM - v1 / 2
    ground = np.full_like(time, VCM)
    # UP from REF to a reset 150 ps after the later edge, DN from FB to the same reset; one
    # spurious UP pulse in the last cycle when MISFIRE is set
    reset = np.maximum(refs, fbs) + 150e-12
    up = edge_wave(time, refs, reset - refs)
    dn = edge_wave(time, fbs, reset - fbs)
    columns = [edge_wave(time, refs), edge_wave(time, fbs), vcp, vcn, ground, ground,
               vcn + v2 / 2, vcp - v2 / 2, up, dn]
    data = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(os.path.join(folder, "offsets.dat"), data, fmt="%.9e")


def main():
    folder = os.path.join(HERE, "pfdcp_known")
    os.makedirs(folder, exist_ok=True)
    offsets_case(folder)
    answers = {"spe_ps": SPE * 1e12, "pfd_extra_pulses": 0, "reset_ps": 150.0, "gain_ratio": GAIN / LINEAR_GAIN, "c2_over_c1": RATIO,
               "gain_uv_per_ps": GAIN * 1e-6, "pfden_at": PFDEN_AT, "vdd": VDD}
    with open(os.path.join(folder, "answers.json"), "w") as handle:
        json.dump(answers, handle, indent=1)

    garbled = os.path.join(HERE, "pfdcp_garbled")
    os.makedirs(garbled, exist_ok=True)
    with open(os.path.join(folder, "offsets.dat")) as source:
        lines = source.readlines()
    with open(os.path.join(garbled, "offsets.dat"), "w") as handle:
        handle.writelines(lines[:len(lines) // 3])
        handle.write(lines[len(lines) // 3][:30] + "\n")
    print(f"wrote {folder} and {garbled}")


if __name__ == "__main__":
    main()
