"""Lock bench measurements"""
import json
import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngbench  # noqa: E402
import loop  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_phase_error_sign_and_pairing():
    ref = np.array([10.0, 20.0, 30.0])
    fb = np.array([9.0, 20.2, 29.9])
    times, errors = loop.phase_errors(ref, fb, start=15.0)
    assert times == pytest.approx([20.0, 30.0])
    assert errors == pytest.approx([0.2, -0.1])


def test_phase_error_beyond_half_a_cycle_keeps_its_sign():
    # FB leads REF by 5.7, 5.6 and 4.9 ns, then settles: the first two are nearer the next FB
    ref = 10.0 * np.arange(1, 7)
    fb = np.array([4.3, 14.4, 25.1, 37.0, 49.5, 60.0, 70.0])
    times, errors = loop.phase_errors(ref, fb, start=5.0)
    assert errors == pytest.approx([-5.7, -5.6, -4.9, -3.0, -0.5, 0.0])
    # and lagging by more than half a cycle, the other way round
    lag = np.array([5.7, 5.6, 4.9, 3.0, 0.5, 0.0])
    times, errors = loop.phase_errors(ref, np.concatenate(([0.5], ref + lag)), start=5.0)
    assert errors == pytest.approx(lag)


def test_phase_error_needs_edges():
    with pytest.raises(ngbench.BenchError):
        loop.phase_errors([1.0, 2.0], [], start=0.0)
    with pytest.raises(ngbench.BenchError):
        loop.phase_errors([1.0, 2.0], [1.0], start=5.0)
    # a first REF edge with no FB edge left to pair
    with pytest.raises(ngbench.BenchError):
        loop.phase_errors([10.0, 20.0, 30.0], [20.0, 30.0], start=5.0)


@pytest.mark.parametrize("errors, expected", [
    ([-1.0, -0.5, 0.05, 0.2, 0.05, 0.0], 4.0),
    ([1.0, 0.5, -0.05, -0.2, 0.05, 0.0], 4.0),
    ([0.05, -0.05, 0.0], 0.0),
    ([0.05, 0.0, 0.5], None),
])
def test_settling_time(errors, expected):
    times = np.arange(len(errors), dtype=float)
    result = loop.settling_time(times, errors, 0.1, start=0.0)
    assert result == (None if expected is None else pytest.approx(expected))


def test_timing_error_pp_removes_slope_only():
    edges = 1.25e-9 * np.arange(80) + 3e-9
    assert loop.timing_error_pp(edges) == pytest.approx(0.0, abs=1e-18)
    bumped = edges.copy()
    bumped[40] += 4e-12
    bumped[10] -= 2e-12
    assert loop.timing_error_pp(bumped) == pytest.approx(6e-12, rel=0.05)
    bumped[10], bumped[40] = bumped[40] - edges[40] + edges[10], bumped[10] - edges[10] + edges[40]
    assert loop.timing_error_pp(bumped) == pytest.approx(6e-12, rel=0.05)
    with pytest.raises(ngbench.BenchError):
        loop.timing_error_pp(edges[:2])


def test_average_power_sign_and_scale():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3, -1e-3])
    assert loop.average_power(time, current, 1.8, 1e-9, 3e-9) == pytest.approx(1.8 * 2.5e-3)
    assert loop.average_power(time, current, 1.8, 2e-9, 3e-9) == pytest.approx(1.8 * 3e-3)
    with pytest.raises(ngbench.BenchError):
        loop.average_power(time, current, 1.8, 3e-9, 5e-9)


KNOWN_RUNS = ["lock_locked", "lock_offset", "lock_wobble", "lock_perr_late", "lock_small"]


def known_answer(name):
    with open(os.path.join(CASES, f"{name}.json")) as handle:
        return json.load(handle)


def known_run(name):
    """A known run's waveforms and its answers."""
    wave = ngbench.read_wrdata(os.path.join(CASES, f"{name}.dat"), list(loop.PROBES))
    return wave, known_answer(name)


@pytest.mark.parametrize("name", KNOWN_RUNS)
def test_figures_on_known_runs(name):
    wave, answer = known_run(name)
    print(f"measuring {name}")
    result = loop.lock_figures(wave, answer["enable_s"], 1.8, answer["perr_window_s"])
    for flag in ("locked", "settled", "perr_at_step", "perr_held_cycles", "perr_in_lock"):
        assert result[flag] == answer[flag], flag
    assert result["freq_mhz"] == pytest.approx(answer["freq_mhz"], rel=1e-4)
    assert result["power_mw"] == pytest.approx(answer["power_mw"], rel=0.01)
    assert result["dj_pp_ps"] == pytest.approx(answer["dj_pp_ps"], rel=0.1)
    for name_ps in ("settling_residue_ps", "settled_span_ps", "first_err_ps", "excursion_ps"):
        assert result[name_ps] == pytest.approx(answer[name_ps], abs=0.5), name_ps
    assert result["run_ns"] == pytest.approx(answer["run_ns"], abs=0.01)
    if answer["settle_ns"] is None:
        assert np.isnan(result["settle_ns"])
    else:
        assert result["settle_ns"] == pytest.approx(answer["settle_ns"], abs=0.01)


def test_known_runs_cover_each_outcome():
    # the cases hold a run of each kind the figures tell apart
    answers = {name: known_answer(name) for name in KNOWN_RUNS}
    assert answers["lock_locked"]["settled"] == 1 and answers["lock_locked"]["perr_at_step"] == 1
    assert answers["lock_wobble"]["locked"] == 1 and answers["lock_wobble"]["settled"] == 0
    assert answers["lock_offset"]["locked"] == 0
    assert answers["lock_perr_late"]["perr_at_step"] == 0
    assert answers["lock_perr_late"]["perr_in_lock"] == 1
    assert answers["lock_small"]["perr_at_step"] == 0
    # the largest excursion keeps its sign, either way round
    assert answers["lock_locked"]["excursion_ps"] < 0 < answers["lock_offset"]["excursion_ps"]


def test_model_error_over_the_largest_excursion():
    times = np.arange(4) * 1e-8
    errors = np.array([0.1e-9, 1.5e-9, 0.3e-9, 0.0])
    predicted = np.array([0.1e-9, 1.2e-9, 0.3e-9, 0.0])
    # 0.3 ns off at the peak of 1.5 ns, not over the first error of 0.1 ns
    assert loop.model_error(times, errors, predicted) == pytest.approx(0.2)
    assert loop.model_error(times, -errors, -predicted) == pytest.approx(0.2)
    late = np.array([0.1e-9, 1.5e-9, 0.3e-9, 0.6e-9])
    assert loop.model_error(times, errors, late) == pytest.approx(0.4)


def test_longest_run():
    assert loop.longest_run([0, 1, 1, 0, 1]) == 2
    assert loop.longest_run([1, 1, 1]) == 3
    assert loop.longest_run([]) == 0


def test_handover_times_follow_ref():
    loopen, pfden = loop.handover_times()
    period = 1 / loop.REF_HZ
    # LOOPEN a logic delay after the first REF edge at or after the hand-over, PFDEN a cycle on
    first = loop.REF_DELAY_S + np.ceil((loop.HANDOVER_AFTER_S - loop.REF_DELAY_S) / period) * period
    assert loopen == pytest.approx(first + loop.LOGIC_DELAY_S, abs=1e-15)
    assert pfden - loopen == pytest.approx(period, abs=1e-15)
    assert loop.ref_edge_after(loop.REF_DELAY_S + 3 * period) == pytest.approx(
        loop.REF_DELAY_S + 3 * period, abs=1e-15)
    assert loop.ref_edge_after(loop.REF_DELAY_S + 3.01 * period) == pytest.approx(
        loop.REF_DELAY_S + 4 * period, abs=1e-15)


def test_settle_checks_start_with_a_full_window():
    period = 1 / loop.REF_HZ
    pfden = loop.REF_DELAY_S + 5.05 * period
    checks = loop.settle_checks(pfden, 30 * period)
    # the first compare is REF edge 6; the first check has as many compares behind it as
    # lock_figures reads, so a run that the deck ends is never too short for the figures
    assert checks[0] == 6 + loop.LEAST_COMPARES - 1
    assert loop.LEAST_COMPARES >= loop.LOCK_CYCLES
    assert np.all(np.diff(checks) == loop.CHECK_CYCLES)
    assert loop.check_time(checks[-1]) <= pfden + 30 * period
    assert loop.check_time(checks[0]) == pytest.approx(
        loop.REF_DELAY_S + (checks[0] + 0.9) * period, abs=1e-15)


def test_a_run_ended_at_the_first_check_has_enough_compares():
    # as many compares as the first check sees, one a REF cycle: lock_figures reads them
    wave, answer = known_run("lock_locked")
    times, _ = loop.phase_trace(wave, answer["enable_s"], 1.8)
    keep = wave["time"] <= times[loop.LEAST_COMPARES - 1] + 1e-9
    short = {name: values[keep] for name, values in wave.items()}
    loop.lock_figures(short, answer["enable_s"], 1.8, answer["perr_window_s"])
    fewer = wave["time"] <= times[loop.LEAST_COMPARES - 2] + 1e-9
    with pytest.raises(loop.BenchError):
        loop.lock_figures({name: values[fewer] for name, values in wave.items()},
                          answer["enable_s"], 1.8, answer["perr_window_s"])


def test_perr_rises_at_the_window_less_the_reset_pulse():
    # the earlier pulse lasts the phase error and the reset pulse
    params = SimpleNamespace(perr_window_s=550e-12, reset_pulse_s=190e-12)
    assert loop.perr_phase(params) == pytest.approx(360e-12, abs=1e-15)
    for reset in (550e-12, 600e-12):
        with pytest.raises(loop.BenchError):
            loop.perr_phase(SimpleNamespace(perr_window_s=550e-12, reset_pulse_s=reset))


HALTED = """Circuit: test
1 : condition met: stop  when time > 1e-08
doAnalyses: pause requested

tran simulation interrupted
cycle = 1.25e-09
"""


def test_a_requested_halt_is_no_failure():
    assert loop.halt_failures(HALTED) == []
    # an interruption that no stop condition asked for fails, and so does an error
    assert loop.halt_failures("tran simulation interrupted\n")
    assert loop.halt_failures(HALTED + "tran simulation interrupted\n")
    assert loop.halt_failures(HALTED + "Error: measure  fb_at  when(WHEN) : out of interval\n")
    assert loop.halt_failures(HALTED.replace("cycle", "timestep too small, cycle"))


VCO_TOP = """* cells
.include "{inner}"
"""
VCO_INNER = """.subckt vco VCP VCN B0 B1 B2 EN NB_VI IREP S1P S1N VDD VSS
XMHEAD S1P VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1
XMVI VBV VCP VSS VSS
+ sky130_fd_pr__nfet_01v8 L=2 W=2
.ends
.subckt other A VBX
R1 A VBX 1k
.ends
"""


def test_shared_nodes_found_through_includes_and_continuations(tmp_path):
    inner = tmp_path / "vco.spice"
    inner.write_text(VCO_INNER)
    top = tmp_path / "cells.spice"
    top.write_text(VCO_TOP.format(inner=inner))
    nodes = loop.subcircuit_nodes([str(top)], "vco")
    assert {"vbp", "vbv", "s1p", "nb_vi"} <= nodes
    assert "vbx" not in nodes
    assert not {"*", "w/nf", "(w/nf"} & nodes
    loop.check_shared_nodes([str(top)], ["NB_VI", "xvco.VBP", "xvco.VBV"])


@pytest.mark.parametrize("nodes", [["xvco.VBX"], ["VBP"], ["NB_VI", "xvco.VPL"]])
def test_shared_nodes_not_in_the_vco_fail(tmp_path, nodes):
    inner = tmp_path / "vco.spice"
    inner.write_text(VCO_INNER)
    with pytest.raises(ngbench.BenchError):
        loop.check_shared_nodes([str(inner)], nodes)


def test_shared_nodes_need_a_vco(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(ngbench.BenchError):
        loop.subcircuit_nodes([str(other)], "vco")


PHBUF = """.subckt phbuf INP INN OE OUT VDD VSS
XMN11 AN XP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4
XMN12 AP XN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4
.ends
"""


def test_buffer_latches_start_set_on_every_buffer(tmp_path):
    cells = tmp_path / "phbuf.spice"
    cells.write_text(PHBUF)
    setup = ngbench.Run(bench="lock", header="h", netlists=[str(cells)], run_dir=str(tmp_path),
                        vdd=1.71, temp=105, corner="slow")
    lines = ngbench.buffer_start(setup.netlists, setup.vdd, "xpll.xana.")
    ic = [line for line in lines if line.startswith(".ic")]
    assert len(ic) == 1
    for name in ngbench.BUFFERS:
        assert f"v(xpll.xana.{name}.ap)=1.71" in ic[0]
        assert f"v(xpll.xana.{name}.an)=0" in ic[0]


def test_buffer_latches_left_free_without_their_nodes(tmp_path):
    cells = tmp_path / "phbuf.spice"
    cells.write_text(PHBUF.replace("AN", "QN").replace("AP", "QP"))
    setup = ngbench.Run(bench="model", header="h", netlists=[str(cells)], run_dir=str(tmp_path),
                        vdd=1.8, temp=27, corner="tt")
    assert ngbench.buffer_start(setup.netlists, setup.vdd) == []


def test_settle_control_is_balanced_and_checks_the_window():
    checks = loop.settle_checks(loop.handover_times()[1], 0.5e-6)
    lines = loop.settle_control(checks, 1.8)
    opened = sum(line.split()[0] in ("while", "if") for line in lines)
    closed = sum(line.strip() == "end" for line in lines)
    assert opened == closed == 5
    text = "\n".join(lines)
    assert f"let edge = {checks[0]}" in text and f"while edge <= {checks[-1]}" in text
    assert f"{loop.SETTLED_SPAN_S:.4e}" in text and f"{loop.LOCK_WINDOW_S:.4e}" in text
    # every halt that the loop asks for is deleted before the next is set
    assert text.count("delete all") == text.count("stop when") == 1


def test_isf_lines_place_each_kick_on_the_measured_period():
    lines = loop.isf_lines(1 / 800e6, "isf.dat", "v(s1p) v(s1n)")
    text = "\n".join(lines)
    quiet_from, halt = loop.kick_window(1 / 800e6)
    assert lines[0] == f"stop when time > {halt:.6e}"
    assert quiet_from < halt < loop.KICK_START_S
    # each pass measures the period, places the kick, sets the next halt and resumes
    body = text[text.index("while kick"):text.index("let kick = kick + 1")]
    order = ["rise=LAST", "let period_now", "let kick_at", "alter @ikick[pwl]", "delete all",
             "stop when time > $&next", "resume"]
    assert [body.index(mark) for mark in order] == sorted(body.index(mark) for mark in order)
    assert f"kick / {loop.KICK_COUNT}" in body
    opened = sum(line.split()[0] in ("while", "if") for line in lines)
    assert opened == sum(line.strip() == "end" for line in lines) == 2
    assert text.rstrip().endswith("wrdata isf.dat v(s1p) v(s1n)")


def test_printed_values_in_order():
    log = "kick_at = 1.5e-08\nperiod_now = 1.25e-09\nkick_at = 2.4e-08\nkick_at=3e-08\n"
    assert loop.printed_values(log, "kick_at") == [1.5e-08, 2.4e-08, 3e-08]
    assert loop.printed_values(log, "cycle") == []


def test_kick_charges_of_known_kicks():
    time = np.arange(0, 100e-12 * 300, 2e-12)
    kicks = np.array([5e-9, 12e-9, 19e-9])
    current = np.zeros(time.shape)
    for kick, scale in zip(kicks, (1.0, 0.5, 1.0)):
        # the kick's trapezoid, 2 ps edges over 10 ps, 0.25 fC at full scale
        current += scale * np.interp(time, kick + np.array([0, 2, 8, 10]) * 1e-12,
                                     [0, 31.25e-6, 31.25e-6, 0], left=0, right=0)
    charges = loop.kick_charges(time, current, kicks)
    assert charges == pytest.approx([0.25e-15, 0.125e-15, 0.25e-15], rel=1e-6)
    with pytest.raises(ngbench.BenchError):
        loop.kick_charges(time, current, [1.0])


def test_kick_source_breakpoints_span_the_run():
    lines = loop.kick_source(1 / 800e6)
    source = [line for line in lines if line.startswith("vkickbreak")][0]
    times = [float(value) for value in source[source.index("(") + 1:-1].split()[::2]]
    assert times[0] == pytest.approx(loop.kick_window(1 / 800e6)[1])
    assert np.diff(times) == pytest.approx(loop.KICK_BREAK_CYCLES / 800e6)
    assert times[-1] > loop.kick_longest(1 / 800e6) - loop.KICK_BREAK_CYCLES / 800e6
