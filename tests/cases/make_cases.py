#!/usr/bin/env python3
"""Synthetic lock-bench waveforms with known answers."""
import json
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
RAMP = 50e-12
NAMES = ["ref", "fb", "clk0", "ivdd", "vcp", "vcn", "perr"]


def clock_points(rises, period_high):
    """PWL points of a 0/VDD clock whose rising edges cross VDD/2 at the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period_high
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                   (fall - RAMP / 2, VDD), (fall + RAMP / 2, 0.0)]
    return points


def write_case(name, signals, stop, answers):
    """Sample every PWL signal on the union of breakpoints, in ngspice wrdata layout."""
    grid = set([0.0, stop])
    for points in signals.values():
        grid.update(t for t, _ in points if 0 <= t <= stop)
    grid = np.array(sorted(grid))
    columns = []
    for name_ in NAMES:
        t, v = zip(*signals[name_])
        columns += [grid, np.interp(grid, t, v)]
    np.savetxt(os.path.join(HERE, f"{name}.dat"), np.column_stack(columns), fmt="%.9e")
    with open(os.path.join(HERE, f"{name}.json"), "w") as handle:
        json.dump(answers, handle, indent=1, sort_keys=True)
        handle.write("\n")


def lock_case(name, errors_of, perr_cycles, clock_hz, dj_amplitude, perr_window=0.55e-9):
    """REF at 100 MHz from 1 ns, FB at errors_of(k) from REF after the enable (k = 0 at the
    first compare), PERR high over the REF cycles in perr_cycles, CLK0 with a sine timing
    error. The known answers are worked from the construction, as lock_figures defines them."""
    enable = 39e-9
    stop = enable + 400e-9
    refs = 1e-9 + 10e-9 * np.arange(64)
    refs = refs[refs < stop - 2e-9]
    after = refs > enable
    k = np.cumsum(after) - 1
    error = np.where(after, [errors_of(max(index, 0)) for index in k], 0.0)
    fbs = refs + error

    # CLK0: its own frequency, timing error 2*dj_amplitude peak to peak over every 8 edges
    count = int((stop - 2e-9) * clock_hz)
    index = np.arange(1, count)
    phase = 2 * np.pi * index / 8
    clk = index / clock_hz + dj_amplitude * np.sin(phase)

    # supply: 5 mA drawn, with a 1 mA square ripple at the REF rate
    ripple = clock_points(refs, 5e-9)
    ivdd = [(t, -5e-3 - 1e-3 * (v / VDD - 0.5) * 2) for t, v in ripple]

    # PERR rises 3 ns after a flagged cycle's REF edge and falls 3 ns after the next one's;
    # flagged cycles in a row make one pulse
    compares = refs[after]
    perr_cycles = sorted(perr_cycles)
    pulses = []
    for cycle in perr_cycles:
        if pulses and pulses[-1][1] == cycle - 1:
            pulses[-1][1] = cycle
        else:
            pulses.append([cycle, cycle])
    perr = [(0, 0)]
    for first, last_cycle in pulses:
        rise, fall = compares[first] + 3e-9, compares[last_cycle] + 13e-9
        perr += [(rise, 0), (rise + RAMP, VDD), (fall, VDD), (fall + RAMP, 0)]
    perr.append((stop, 0))
    signals = {
        "ref": clock_points(refs, 5e-9),
        "fb": clock_points(fbs, 5e-9),
        "clk0": clock_points(clk, 0.5 / clock_hz),
        "ivdd": ivdd,
        "vcp": [(0, 0.95), (stop, 0.95)],
        "vcn": [(0, 0.85), (stop, 0.85)],
        "perr": perr,
    }

    # known answers, worked from the construction
    errors = error[after]
    window = 60e-12
    outside = np.nonzero(np.abs(errors) > window)[0]
    if outside.size == 0:
        settle = compares[0] - enable
    elif outside[-1] == errors.size - 1:
        settle = None
    else:
        settle = compares[outside[-1] + 1] - enable
    last = errors[-20:]
    inside = bool(np.all(np.abs(last) <= window))
    locked = inside and abs(clock_hz / 800e6 - 1) <= 1e-3
    beyond = np.nonzero(np.abs(errors) > perr_window)[0]
    # PERR flags the excursion when a flagged cycle starts before the last one beyond the window
    flagged = bool(beyond.size) and any(cycle <= beyond[-1] for cycle in perr_cycles)
    # REF edges that find PERR high: the cycle after each flagged one
    high = sorted({cycle + 1 for cycle in perr_cycles})
    held = run = 0
    for index in range(len(compares)):
        run = run + 1 if index in high else 0
        held = max(held, run)
    # over any 10 REF cycles the sine is sampled at all eight phases
    dj = dj_amplitude * (np.sin(2 * np.pi * 2 / 8) - np.sin(2 * np.pi * 6 / 8))
    answers = {
        "generated_by": "tests/cases/make_cases.py",
        "enable_s": enable,
        "perr_window_s": perr_window,
        "locked": int(locked),
        "settled": int(inside and np.ptp(last) <= 10e-12),
        "settle_ns": None if settle is None else settle * 1e9,
        "settling_residue_ps": float(np.mean(last)) * 1e12,
        "settled_span_ps": float(np.ptp(last)) * 1e12,
        "freq_mhz": clock_hz / 1e6,
        "dj_pp_ps": dj * 1e12,
        "power_mw": 5e-3 * VDD * 1e3,
        "perr_at_step": int(flagged),
        "perr_held_cycles": held,
        "perr_in_lock": int(any(compares[last_cycle] + 13e-9 + RAMP / 2 > compares[-20]
                                for _, last_cycle in pulses)),
        "first_err_ps": errors[0] * 1e12,
        "excursion_ps": float(errors[np.argmax(np.abs(errors))]) * 1e12,
        "run_ns": (compares[-1] - enable) * 1e9,
    }
    write_case(name, signals, stop, answers)


def acquisition(first, peak, settled_error, decay=0.8, ripple=0.0):
    """A phase error from `first` through `peak` at the third compare, then decaying to
    settled_error, with a small alternating ripple on top."""
    def error(k):
        if k < 3:
            return first + (peak - first) * k / 3
        return settled_error + (peak - settled_error) * decay ** (k - 3) + ripple * (-1) ** k
    return error


def garbled_case():
    """A data file cut off in the middle of a row."""
    with open(os.path.join(HERE, "lock_locked.dat")) as handle:
        lines = handle.readlines()[:40]
    lines[-1] = lines[-1][: len(lines[-1]) // 2] + "\n"
    lines.insert(20, "Error: timestep too small\n")
    with open(os.path.join(HERE, "garbled.dat"), "w") as handle:
        handle.writelines(lines)


def plant_case():
    """A loop parameter set with round, first-loop-like values for the plant's tests."""
    bands = [505e6, 667e6, 832e6, 975e6, 1090e6, 1180e6, 1255e6, 1320e6]
    params = {
        "corner": "test", "band_hz": bands,
        "kvco_hz_per_v": [round(f * 662 / 832 / 1e5) * 1e5 for f in bands],
        "icp_a": 14.1e-6, "r3_ohm": 12593.0, "c1_f": 1.05e-12, "c2_f": 15.8e-12,
        "loop_delay_s": 0.5e-9, "vco_pole_hz": 150e6, "reset_pulse_s": 212e-12,
        "perr_window_s": 0.5e-9, "vd_limit_v": 0.5, "fref_hz": 100e6, "bias_settle_s": 172e-9,
        "ring_filter_s": 0.5e-6,
        "source": {"generated_by": "tests/cases/make_cases.py",
                   "note": "round values after the first loop's figures, for tests only"},
    }
    with open(os.path.join(HERE, "model_plant.json"), "w") as handle:
        json.dump(params, handle, indent=1, sort_keys=True)
        handle.write("\n")


if __name__ == "__main__":
    print("writing lock_locked: from +0.4 ns through -1.5 ns to 0, PERR over the excursion, "
          "800 MHz, 10 ps of timing error")
    lock_case("lock_locked", acquisition(0.4e-9, -1.5e-9, 0.0, decay=0.7), range(1, 7), 800e6,
              5e-12)
    print("writing lock_offset: from -0.3 ns through +1.2 ns to +80 ps, 801 MHz, 20 ps of "
          "timing error")
    lock_case("lock_offset", acquisition(-0.3e-9, 1.2e-9, 80e-12, decay=0.7), range(2, 5),
              801e6, 10e-12)
    print("writing lock_wobble: settles inside the window but still moves 16 ps cycle to cycle")
    lock_case("lock_wobble", acquisition(1.0e-9, 1.4e-9, 0.0, ripple=8e-12), range(0, 6),
              800e6, 5e-12)
    print("writing lock_perr_late: PERR flags only cycles after the excursion")
    lock_case("lock_perr_late", acquisition(0.4e-9, -1.5e-9, 0.0), range(20, 22), 800e6, 5e-12)
    print("writing lock_small: an excursion that never leaves PERR's window")
    lock_case("lock_small", acquisition(0.1e-9, 0.3e-9, 0.0), [], 800e6, 5e-12)
    print("writing garbled")
    garbled_case()
    print("writing model_plant: loop parameters for the plant's tests")
    plant_case()
