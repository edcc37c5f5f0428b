"""Lock bench measurements"""
import dataclasses
import json
import os
import sys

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


def test_phase_error_needs_edges():
    with pytest.raises(ngbench.BenchError):
        loop.phase_errors([1.0, 2.0], [], start=0.0)
    with pytest.raises(ngbench.BenchError):
        loop.phase_errors([1.0, 2.0], [1.0], start=5.0)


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


@pytest.mark.parametrize("name", ["lock_locked", "lock_offset"])
def test_figures_on_known_runs(name):
    wave = ngbench.read_wrdata(os.path.join(CASES, f"{name}.dat"), list(loop.PROBES))
    with open(os.path.join(CASES, f"{name}.json")) as handle:
        answer = json.load(handle)
    print(f"measuring {name}")
    result = loop.lock_figures(wave, answer["enable_s"], 1.8)
    assert result["locked"] == answer["locked"]
    assert result["perr_at_step"] == answer["perr_at_step"]
    assert result["perr_in_lock"] == answer["perr_in_lock"]
    assert result["freq_mhz"] == pytest.approx(answer["freq_mhz"], rel=1e-4)
    assert result["power_mw"] == pytest.approx(answer["power_mw"], rel=0.01)
    assert result["dj_pp_ps"] == pytest.approx(answer["dj_pp_ps"], rel=0.1)
    assert result["settling_residue_ps"] == pytest.approx(answer["settling_residue_ps"], abs=0.5)
    assert result["first_err_ps"] == pytest.approx(answer["first_err_ps"], abs=0.5)
    if answer["settle_ns"] is None:
        assert np.isnan(result["settle_ns"])
    else:
        assert result["settle_ns"] == pytest.approx(answer["settle_ns"], abs=0.01)


def plant_params(**changes):
    """The plant's test parameters, with changes."""
    from model.params import LoopParams
    with open(os.path.join(CASES, "model_plant.json")) as handle:
        params = LoopParams.from_json(handle.read())
    return dataclasses.replace(params, **changes)


def test_closed_run_length_is_the_model_settling_and_the_window():
    # the plant's parameters on band 2 at /8 settle within 60 ps of a 1 ns step at 280 ns
    params = plant_params()
    period = 1 / loop.REF_HZ
    times = np.arange(60) * period
    predicted = loop.phase_model.phase_step_response(params, 2, 8, loop.STEP_S, times)
    assert loop.settling_time(times, predicted, loop.LOCK_WINDOW_S, 0.0) == pytest.approx(
        280e-9, abs=1e-12)
    expected = 280e-9 + (loop.LOCK_CYCLES + loop.SETTLE_MARGIN_CYCLES) * period
    assert loop.closed_run_length(params, 2) == pytest.approx(expected, abs=1e-12)


def test_closed_run_length_held_between_its_bounds():
    # a tenth of the pump current settles slowly: the longest run
    slow = plant_params(icp_a=plant_params().icp_a / 10)
    assert loop.closed_run_length(slow, 2) == pytest.approx(loop.SETTLE_RUN_S, abs=1e-12)
    # half the zero's time constant settles within 70 ns: the shortest run
    base = plant_params()
    quick = plant_params(r3_ohm=base.r3_ohm * 3, c2_f=base.c2_f / 6, c1_f=base.c1_f / 6)
    assert loop.closed_run_length(quick, 2) == pytest.approx(loop.SETTLE_RUN_MIN_S, abs=1e-12)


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
