"""Phases bench measurements"""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phases  # noqa: E402
from ngbench import BenchError, read_wrdata  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
PERIOD = 1.25e-9


def known():
    wave = read_wrdata(os.path.join(CASES, "phases_known.dat"), list(phases.PROBES))
    with open(os.path.join(CASES, "phases_known.json")) as handle:
        return wave, json.load(handle)


def test_known_waveforms_give_their_answers():
    wave, answer = known()
    start, stop = answer["window_s"]
    figures = phases.phase_figures(wave, VDD, start, stop)
    assert figures["quad_err_ps"] == pytest.approx(answer["quad_err_ps"], abs=0.05)
    assert figures["duty_pct"] == pytest.approx(answer["duty_pct"], abs=0.01)
    assert figures["freq_mhz"] == pytest.approx(answer["freq_mhz"], rel=1e-4)
    assert figures["ring_quad_err_ps"] == pytest.approx(answer["ring_quad_err_ps"], abs=0.05)
    # the N side is the P side mirrored about VDD/2: its falls are the differential crossings
    assert figures["ring_node_quad_err_ps"] == pytest.approx(answer["ring_quad_err_ps"], abs=0.05)
    spacings = [figures[f"spacing_{name}_ps"] for name in ("0_90", "90_180", "180_270", "270_0")]
    assert spacings == pytest.approx(answer["spacing_ps"], abs=0.05)
    assert phases.buffer_power(wave, VDD, start, stop) * 1e3 == pytest.approx(answer["phbuf_mw"])


def test_ring_nodes_read_at_their_own_middle():
    """CML stages swing below VDD: the single-ended falls are read at the middle of each node's
    swing, so the known ring, moved to 1.3..1.8 V, gives the same answers."""
    wave, answer = known()
    for node in ("s1p", "s1n", "s3p", "s3n"):
        wave[node] = 1.3 + wave[node] * 0.5 / VDD
    start, stop = answer["window_s"]
    figures = phases.phase_figures(wave, VDD, start, stop)
    assert figures["ring_quad_err_ps"] == pytest.approx(answer["ring_quad_err_ps"], abs=0.05)
    assert figures["ring_node_quad_err_ps"] == pytest.approx(answer["ring_quad_err_ps"], abs=0.05)
    assert figures["quad_err_ps"] == pytest.approx(answer["quad_err_ps"], abs=0.05)


def test_garbled_waveforms_fail():
    with pytest.raises(BenchError):
        read_wrdata(os.path.join(CASES, "phases_garbled.dat"), list(phases.PROBES))


def quadrature(offsets, cycles=10):
    """Rising edges of four phases, each moved by its offset in s."""
    base = PERIOD * np.arange(1, cycles)
    return [base + index * PERIOD / 4 + offset for index, offset in enumerate(offsets)]


@pytest.mark.parametrize("late", [4e-12, -4e-12])
def test_spacing_error_sign_follows_the_late_phase(late):
    errors = phases.spacing_errors(quadrature([0, 0, late, 0]), PERIOD)
    assert errors * 1e12 == pytest.approx([0, late * 1e12, -late * 1e12, 0], abs=1e-6)


def test_spacing_refuses_swapped_phases():
    edges = quadrature([0, 0, 0, 0])
    edges[1], edges[2] = edges[2], edges[1]
    with pytest.raises(BenchError):
        phases.spacing_errors(edges, PERIOD)
    with pytest.raises(BenchError):
        phases.spacing_errors(edges[:3], PERIOD)


@pytest.mark.parametrize("values, centre, expected", [
    ([49.0, 52.0, 47.5], 50, 47.5),
    ([47.5, 52.0, 49.0], 50, 47.5),
    ([-3.0, 2.0], 0, -3.0),
    ([2.0, -3.0], 0, -3.0),
])
def test_farthest_keeps_sign_in_either_order(values, centre, expected):
    assert phases.farthest(values, centre) == expected


def test_farthest_refuses_empty_or_nan():
    with pytest.raises(BenchError):
        phases.farthest([], 0)
    with pytest.raises(BenchError):
        phases.farthest([1.0, float("nan")], 0)


def test_duty_cycle_known_and_broken():
    rises = PERIOD * np.arange(6)
    assert phases.duty_cycle(rises, rises + 0.3 * PERIOD) == pytest.approx(0.3)
    assert phases.duty_cycle(rises, rises + 0.7 * PERIOD) == pytest.approx(0.7)
    doubled = np.sort(np.concatenate([rises + 0.2 * PERIOD, rises + 0.4 * PERIOD]))
    with pytest.raises(BenchError):
        phases.duty_cycle(rises, doubled)


def pulses(widths, peaks, start=1e-9, ramp=20e-12):
    """A wave of pulses one period apart with given widths at VDD/2 and peak levels."""
    time, value = [0.0], [0.0]
    for index, (width, peak) in enumerate(zip(widths, peaks)):
        t = start + index * PERIOD
        # a triangle when the pulse is a runt, a trapezoid otherwise
        if peak < VDD:
            time += [t, t + ramp, t + 2 * ramp]
            value += [0.0, peak, 0.0]
        else:
            time += [t - ramp / 2, t + ramp / 2, t + width - ramp / 2, t + width + ramp / 2]
            value += [0.0, VDD, VDD, 0.0]
    time.append(start + len(widths) * PERIOD)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_narrowest_pulse_sees_a_runt_and_a_short_pulse():
    time, value = pulses([0.5 * PERIOD] * 4, [VDD, VDD, VDD, VDD])
    assert phases.narrowest_pulse(time, value, VDD, 0, 10e-9) == pytest.approx(0.5 * PERIOD)
    time, value = pulses([0.5 * PERIOD, 0.2 * PERIOD, 0.5 * PERIOD], [VDD, VDD, VDD])
    assert phases.narrowest_pulse(time, value, VDD, 0, 10e-9) == pytest.approx(0.2 * PERIOD)
    time, value = pulses([0.5 * PERIOD, 0.0, 0.5 * PERIOD], [VDD, 0.6, VDD])
    assert phases.narrowest_pulse(time, value, VDD, 0, 10e-9) == 0.0
    assert phases.narrowest_pulse(time, value, VDD, 20e-9, 30e-9) is None


def enable_wave(third_peak):
    time, value = pulses([0.5 * PERIOD, 0.5 * PERIOD, 0.5 * PERIOD] + [0.0] * 4
                         + [0.5 * PERIOD] * 3, [VDD, VDD, third_peak] + [0.0] * 4 + [VDD] * 3)
    return {"time": time, **{phase: value for phase in phases.PHASES}}


def test_enable_figures_flag_a_runt_only():
    oe_off, oe_on = 1e-9 + 2.6 * PERIOD, 1e-9 + 6.6 * PERIOD
    clean = phases.enable_figures(enable_wave(VDD), VDD, oe_off, oe_on, PERIOD)
    assert clean["oe_runt"] == 0 and clean["oe_off_max_v"] == pytest.approx(0.0)
    runt = phases.enable_figures(enable_wave(0.7), VDD, oe_off, oe_on, PERIOD)
    assert runt["oe_runt"] == 1


class FakeRun:
    run_dir = "/nowhere"
    vdd = VDD


def walk(table):
    """Bands the generated search visits for a table of band frequencies."""
    lines = [line.strip() for line in phases.band_walk(FakeRun(), 4)]
    runs, stack, band = [], [True], None
    decided = []
    for line in lines:
        if line.startswith("if $above"):
            wanted = line.endswith("= 1")
            taken = stack[-1] and ((table[band] > phases.TARGET_HZ) == wanted)
            stack.append(taken)
            decided.append((stack[-2], taken))
        elif line.startswith("if "):
            stack.append(stack[-1])
            decided.append((stack[-2], stack[-1]))
        elif line == "else":
            parent, taken = decided[-1]
            stack[-1] = parent and not taken
        elif line == "end":
            stack.pop()
            decided.pop()
        elif stack[-1] and line.startswith("echo band_"):
            band = int(line.split("_")[1])
            runs.append(band)
    return runs


@pytest.mark.parametrize("table, expected", [
    # rising bands, target between 5 and 6: up from the start band until passed
    ([400e6, 470e6, 540e6, 610e6, 680e6, 750e6, 820e6, 890e6], [4, 5, 6]),
    # target between 1 and 2: down from the start band until passed
    ([700e6, 780e6, 850e6, 920e6, 990e6, 1060e6, 1130e6, 1200e6], [4, 3, 2, 1]),
    # target beyond the top: every band above the start
    ([300e6, 350e6, 400e6, 450e6, 500e6, 550e6, 600e6, 650e6], [4, 5, 6, 7]),
    # target below the bottom: every band below the start
    ([900e6, 950e6, 1000e6, 1050e6, 1100e6, 1150e6, 1200e6, 1250e6], [4, 3, 2, 1, 0]),
])
def test_band_walk_stops_once_the_target_is_passed(table, expected):
    assert walk(table) == expected


def write_plan(folder, corner, bands):
    with open(os.path.join(folder, f"{corner}.json"), "w") as handle:
        json.dump({"band_hz": bands}, handle)


@pytest.mark.parametrize("bands, expected", [
    ([500e6, 600e6, 700e6, 790e6, 900e6, 1000e6, 1100e6, 1200e6], 3),
    ([500e6, 600e6, 700e6, 750e6, 810e6, 1000e6, 1100e6, 1200e6], 4),
    ([300e6, 350e6, 400e6, 450e6, 500e6, 550e6, 600e6, 650e6], 7),
])
def test_start_band_is_the_plans_nearest(tmp_path, bands, expected):
    run = FakeRun()
    run.corner = "slow"
    write_plan(tmp_path, "slow", bands)
    assert phases.start_band(run, str(tmp_path)) == expected


def test_start_band_without_a_plan_and_with_a_garbled_one(tmp_path):
    run = FakeRun()
    run.corner = "dev"
    assert phases.start_band(run, str(tmp_path)) == phases.BANDS // 2
    write_plan(tmp_path, "dev", [800e6] * 7)
    with pytest.raises(BenchError, match="positive frequencies"):
        phases.start_band(run, str(tmp_path))
    (tmp_path / "dev.json").write_text("{\"band_hz\": [")
    with pytest.raises(BenchError, match="cannot read"):
        phases.start_band(run, str(tmp_path))


@pytest.mark.parametrize("frequencies, expected", [
    ({3: 760e6, 4: 850e6}, 3),
    ({4: 850e6, 3: 760e6}, 3),
    ({3: 730e6, 4: 830e6}, 4),
    ({2: 700e6, 3: 780e6, 1: 620e6, 4: 880e6}, 3),
    # the top band below the target and the bottom one above it have no neighbour to measure
    ({6: 700e6, 7: 760e6}, 7),
    ({0: 850e6, 1: 950e6}, 0),
])
def test_nearest_band_either_order(frequencies, expected):
    assert phases.nearest_band(frequencies) == expected


def test_nearest_band_refuses_an_unmeasured_neighbour_or_falling_bands():
    with pytest.raises(BenchError, match="band 4, on the target's side"):
        phases.nearest_band({2: 700e6, 3: 790e6})
    with pytest.raises(BenchError, match="band 2, on the target's side"):
        phases.nearest_band({3: 820e6, 4: 950e6})
    with pytest.raises(BenchError, match="do not rise"):
        phases.nearest_band({3: 850e6, 4: 760e6})
    with pytest.raises(BenchError):
        phases.nearest_band({})


class HoldRun(FakeRun):
    def __init__(self, netlist):
        self.netlists = [netlist]


def phbuf_netlist(folder, nodes):
    path = os.path.join(folder, "phbuf.spice")
    body = "\n".join(f"R{index} {node} VSS 1k" for index, node in enumerate(nodes))
    with open(path, "w") as handle:
        handle.write(f".subckt phbuf INP INN OE VDD VSS\n{body}\n.ends\n")
    return path


def test_holds_put_each_flop_at_the_state_its_oe_holds(tmp_path):
    run = HoldRun(phbuf_netlist(tmp_path, phases.FLOP_STATE))
    lines = phases.start_holds(run)
    switches = {line.split()[1]: line.split()[2] for line in lines if line.startswith("shold")}
    assert len(switches) == len(phases.FLOP_STATE) * len(phases.BUFFERS)
    assert switches["xclk0.e"] == "HOLD_HIGH" and switches["xclk0.ed"] == "HOLD_LOW"
    assert switches["xdum2.e"] == "HOLD_LOW" and switches["xdum2.ed"] == "HOLD_HIGH"
    assert switches["xdivbuf.ma"] == "HOLD_HIGH" and switches["xdum4n.ma"] == "HOLD_LOW"
    control = next(line for line in lines if line.startswith("vholdon"))
    assert control.endswith(f"pwl(0 1 {phases.HOLD_RELEASE_S:.4e} 0)")


def test_holds_refuse_a_buffer_without_its_flops(tmp_path):
    run = HoldRun(phbuf_netlist(tmp_path, [node for node in phases.FLOP_STATE if node != "e"]))
    with pytest.raises(BenchError, match="OE flop"):
        phases.start_holds(run)


def test_autostop_on_in_search_runs_and_off_in_measuring_runs():
    search = phases.coarse_frequency_lines("search.dat")
    assert search.index("option autostop") < next(
        index for index, line in enumerate(search) if line.startswith("tran "))
    run = FakeRun()
    run.corner = "tt"
    measure = phases.measure_lines(run, 0, "v(s1p)")
    assert measure.index("option autostop=0") < next(
        index for index, line in enumerate(measure) if line.startswith("tran "))
    # the deck's .meas that stop a search run end at the crossing its own meas reads last
    deck_last = phases.search_measures()[-1].split("cross=")[1]
    control_last = next(line for line in search if line.startswith("meas tran last"))
    assert control_last.split("cross=")[1] == deck_last


def test_run_counts_read_the_last_totals_and_refuse_none():
    log = ("Total iterations = 120\nTransient timepoints = 30\n"
           "Total iterations = 9725\nTransient timepoints = 1989\n")
    assert phases.run_counts(log) == {"newton_iterations": 9725, "time_points": 1989}
    with pytest.raises(BenchError, match="time points|timepoints"):
        phases.run_counts("Total iterations = 120\n")


def write_search(folder, code, frequency):
    time = np.linspace(0, phases.SEARCH_RUN_S, 2000)
    s1p = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    np.savetxt(os.path.join(folder, f"search_{code}.dat"),
               np.column_stack([time, s1p, time, VDD - s1p]))


def test_results_check_the_band_choice_again(tmp_path):
    folder = str(tmp_path)
    write_search(folder, 4, 700e6)
    write_search(folder, 5, 810e6)
    run = FakeRun()
    run.run_dir = folder
    run.say = lambda text: None
    log = ("band_4_hz = 7.0e8\nband_5_hz = 8.1e8\nbest_band = 4\nmeasure_0_vd = 0.1\n"
           "measure_0_hz = 8.0e8\ndone = 1\n")
    with pytest.raises(BenchError, match="chose band"):
        phases.results(run, log)
    log = log.replace("best_band = 4", "best_band = 5")
    with pytest.raises(BenchError, match="Vd beyond"):
        phases.results(run, log.replace("done = 1", "vd_beyond_reach = 0.45\ndone = 2"))
    with pytest.raises(BenchError, match="did not land"):
        phases.results(run, log.replace("done = 1", "measure_1_vd = 0.2\nmeasure_1_hz = 7.0e8\n"
                                        "done = 0"))
    with pytest.raises(BenchError, match="no measuring run"):
        phases.results(run, "band_4_hz = 7.0e8\nband_5_hz = 8.1e8\nbest_band = 5\ndone = 2\n")
    with pytest.raises(BenchError, match="data give"):
        phases.results(run, log.replace("band_5_hz = 8.1e8", "band_5_hz = 6.0e8"))


def test_band_frequency_over_whole_periods(tmp_path):
    """A stage whose two half periods differ (a differential offset) still reads its frequency."""
    period = 1 / 760e6
    time = np.linspace(0, phases.SEARCH_RUN_S, 20001)
    phase = np.mod(time, period)
    # the first half period 46 % of the cycle long, the second 54 %, edges smoothed
    difference = np.where(phase < 0.46 * period, 0.3, -0.3)
    smooth = np.convolve(difference, np.ones(21) / 21, mode="same")
    np.savetxt(tmp_path / "search_3.dat", np.column_stack([time, 1.5 + smooth / 2, time,
                                                          1.5 - smooth / 2]))
    assert phases.band_frequency(str(tmp_path / "search_3.dat")) == pytest.approx(760e6, rel=2e-3)
    np.savetxt(tmp_path / "search_4.dat", np.column_stack([time, np.full_like(time, 1.5), time,
                                                          np.full_like(time, 1.5)]))
    with pytest.raises(BenchError, match="too few"):
        phases.band_frequency(str(tmp_path / "search_4.dat"))


def test_devices_found_through_includes(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt phbuf A B\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n"
                    ".subckt vco A\nXM2 A A 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=1\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{cell}"\n')
    found = phases.fingerprint_devices([str(top)])
    assert found == {"phbuf": ("xm1", "sky130_fd_pr__nfet_01v8"),
                     "vco": ("xm2", "sky130_fd_pr__pfet_01v8")}
    assert phases.buffer_devices([str(top)]) == [("xm1", "sky130_fd_pr__nfet_01v8")]
    (tmp_path / "broken.spice").write_text('.include "nowhere.spice"\n')
    with pytest.raises(BenchError):
        phases.fingerprint_devices([str(tmp_path / "broken.spice")])
