"""Static phase error bench measurements"""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngbench  # noqa: E402
import pfdcp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_known_case_gives_its_answers():
    folder = os.path.join(CASES, "pfdcp_known")
    with open(os.path.join(folder, "answers.json")) as handle:
        answers = json.load(handle)
    wave = ngbench.read_wrdata(os.path.join(folder, "offsets.dat"), pfdcp.NAMES)
    figures = pfdcp.measure(wave, answers["pfden_at"], answers["vdd"], say=lambda text: None)
    for name in ("spe_ps", "pfd_extra_pulses", "reset_ps", "gain_ratio", "c2_over_c1",
                 "gain_uv_per_ps"):
        print(f"{name}: {figures[name]:.6g} against {answers[name]}")
        assert figures[name] == pytest.approx(answers[name], rel=1e-3, abs=1e-9), name


def test_garbled_data_fails():
    with pytest.raises(ngbench.BenchError):
        ngbench.read_wrdata(os.path.join(CASES, "pfdcp_garbled", "offsets.dat"), pfdcp.NAMES)


def test_too_few_edges_fail():
    folder = os.path.join(CASES, "pfdcp_known")
    wave = ngbench.read_wrdata(os.path.join(folder, "offsets.dat"), pfdcp.NAMES)
    with pytest.raises(ngbench.BenchError):
        pfdcp.measure(wave, 60e-9, 1.8, say=lambda text: None)


@pytest.mark.parametrize("sign", [1, -1])
def test_zero_charge_offset_of_a_line(sign):
    offsets = np.array([-40e-12, -15e-12, 15e-12, 40e-12])[::sign]
    charges = 3e7 * (offsets - 6e-12)
    zero, slope, residual = pfdcp.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(6e-12)
    assert slope == pytest.approx(3e7)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_zero_charge_offset_refuses_a_falling_line_and_too_few_points():
    offsets = np.array([-40e-12, 0.0, 40e-12])
    with pytest.raises(ngbench.BenchError):
        pfdcp.zero_charge_offset(offsets, -3e7 * offsets)
    with pytest.raises(ngbench.BenchError):
        pfdcp.zero_charge_offset(offsets[:2], 3e7 * offsets[:2])
    with pytest.raises(ngbench.BenchError):
        pfdcp.zero_charge_offset(np.zeros(3), np.array([1.0, 2.0, 3.0]))


def test_a_zero_outside_the_offsets_sampled_is_refused_with_fb_shift():
    planned = np.array([-40e-12, -15e-12, 15e-12, 40e-12])
    sampled = planned + 33e-12
    # inside the sampled span, next to either end too: accepted
    for zero in (-6.99e-12, 72.99e-12, 10e-12):
        pfdcp.check_sampled(zero, sampled, planned)
    # below or above it: refused, with FB's mean shift from the plan
    for zero in (-18.8e-12, 80e-12):
        with pytest.raises(pfdcp.OffCentre) as refused:
            pfdcp.check_sampled(zero, sampled, planned)
        assert refused.value.shift == pytest.approx(33e-12)
    with pytest.raises(pfdcp.OffCentre) as refused:
        pfdcp.check_sampled(50e-12, planned - 12e-12, planned)
    assert refused.value.shift == pytest.approx(-12e-12)
    with pytest.raises(ngbench.BenchError):
        pfdcp.check_sampled(0.0, sampled[:3], planned)


def test_long_gain():
    assert pfdcp.long_gain([1e-9, 2e-9], [12e-3, 24e-3]) == pytest.approx(1.2e7)
    with pytest.raises(ngbench.BenchError):
        pfdcp.long_gain([1e-9, 2e-9], [24e-3, 12e-3])
    with pytest.raises(ngbench.BenchError):
        pfdcp.long_gain([1e-9], [12e-3])


def test_predict_fb_needs_regular_edges():
    edges = np.array([5e-9, 15e-9, 25e-9])
    assert pfdcp.predict_fb(edges, 2) == pytest.approx([35e-9, 45e-9])
    with pytest.raises(ngbench.BenchError):
        pfdcp.predict_fb(np.array([5e-9, 15e-9, 24e-9]), 2)
    with pytest.raises(ngbench.BenchError):
        pfdcp.predict_fb(np.array([5e-9]), 2)


def test_charge_state_counts_both_capacitors():
    wave = {"inp": np.array([0.9]), "inn": np.array([0.9]), "vcp": np.array([0.91]),
            "vcn": np.array([0.89]), "midp": np.array([0.895]), "midn": np.array([0.905])}
    state = pfdcp.charge_state(wave, 15.0)
    assert state == pytest.approx([0.02 + 15 * 0.01])


def test_capacitor_ratio_from_a_decay_and_its_range():
    time = np.linspace(0.0, 10e-9, 501)
    v1 = 1e-3 * np.exp(-time / 12e-9)
    zero = np.zeros_like(time)
    wave = {"time": time, "inp": zero + 0.9, "inn": zero + 0.9, "vcp": 0.9 + zero,
            "vcn": 0.9 - v1, "midp": 0.9 - v1 + (1e-3 - v1) / 15, "midn": zero + 0.9}
    assert pfdcp.capacitor_ratio(wave, [(1e-9, 9e-9)]) == pytest.approx(15.0, rel=1e-6)
    wave["midp"] = 0.9 - v1 + (1e-3 - v1) / 80
    with pytest.raises(ngbench.BenchError):
        pfdcp.capacitor_ratio(wave, [(1e-9, 9e-9)])


def test_fb_off_its_planned_phase_fails():
    folder = os.path.join(CASES, "pfdcp_known")
    wave = ngbench.read_wrdata(os.path.join(folder, "offsets.dat"), pfdcp.NAMES)
    wave["fb"] = np.interp(wave["time"] - 1.25e-9, wave["time"], wave["fb"])
    with pytest.raises(ngbench.BenchError):
        pfdcp.measure(wave, 15e-9, 1.8, say=lambda text: None)


def test_a_spurious_up_pulse_is_counted():
    folder = os.path.join(CASES, "pfdcp_known")
    wave = ngbench.read_wrdata(os.path.join(folder, "offsets.dat"), pfdcp.NAMES)
    assert pfdcp.extra_pulses(wave, 1.8, 15e-9, 100e-9) == 0
    time = wave["time"]
    wave["up"] = wave["up"] + 1.8 * ((time > 83e-9) & (time < 84e-9))
    assert pfdcp.extra_pulses(wave, 1.8, 15e-9, 100e-9) == 1
    wave["dn"] = np.zeros_like(time)
    assert pfdcp.extra_pulses(wave, 1.8, 15e-9, 100e-9) > 1


def test_pulse_width_and_a_pulse_that_never_ends():
    time = np.linspace(0.0, 10e-9, 1001)
    wave = {"time": time, "up": 1.8 * ((time > 2e-9) & (time < 2.2e-9)),
            "dn": 1.8 * (time > 5e-9)}
    assert pfdcp.pulse_width(wave, "up", 1.8, 1e-9) == pytest.approx(200e-12, abs=11e-12)
    with pytest.raises(ngbench.BenchError):
        pfdcp.pulse_width(wave, "dn", 1.8, 1e-9)
    with pytest.raises(ngbench.BenchError):
        pfdcp.pulse_width(wave, "up", 1.8, 3e-9)


def test_route_setting_is_the_estimate_unless_asked():
    assert pfdcp.route_setting({}) == (ngbench.FBL_ROUTE_F, "")
    route, suffix = pfdcp.route_setting({pfdcp.ROUTE_VARIABLE: "60"})
    assert route == pytest.approx(60e-15) and suffix == "_fbl60ff"
    route, suffix = pfdcp.route_setting({pfdcp.ROUTE_VARIABLE: "0"})
    assert route == 0.0 and suffix == "_fbl0ff"


@pytest.mark.parametrize("text", ["sixty", "", "60e-15x", "-1", "201", "nan"])
def test_route_setting_refuses_a_garbled_or_unlikely_route(text):
    with pytest.raises(ngbench.BenchError):
        pfdcp.route_setting({pfdcp.ROUTE_VARIABLE: text})


def fake_run(tmp_path):
    return ngbench.Run(bench="pfdcp", header=str(tmp_path / "header.spice"),
                       netlists=[str(tmp_path / "cells.spice")], run_dir=str(tmp_path),
                       vdd=1.8, temp=27.0, corner="tt")


def test_decks_carry_the_route_and_the_solver(tmp_path):
    run = fake_run(tmp_path)
    rises = [10e-9, 20e-9]
    text = pfdcp.deck(run, rises, 30e-9, 15e-9, "offsets.dat", 60e-15, "klu")
    assert "cfblroute fbl 0 6e-14" in text
    assert ".options method=trap wnflag=1 klu\n" in text
    assert "\nrusage all\n" in text
    text = pfdcp.find_deck(run, 30e-9, "find.dat", 0.0, "")
    assert "cfblroute fbl 0 0\n" in text
    assert ".options method=trap wnflag=1\n" in text
    assert pfdcp.deck(run, rises, 30e-9, 15e-9, "offsets.dat").count("6e-14") == 0
    assert "cfblroute fbl 0 3e-14" in pfdcp.deck(run, rises, 30e-9, 15e-9, "offsets.dat")


COUNTS = "Transient timepoints = 9788\nTransient iterations = 33823\n"


def test_a_solver_that_stops_hands_over_to_the_next(tmp_path, monkeypatch):
    source = os.path.join(CASES, "pfdcp_known", "offsets.dat")
    tried = []

    def ngspice(run, name, text, outputs=()):
        tried.append((name, text.splitlines()[-1]))
        if len(tried) == 1:
            raise ngbench.BenchError("ngspice failed in offsets (exit 1): timestep too small")
        with open(source) as handle, open(os.path.join(run.run_dir, outputs[0]), "w") as out:
            out.write(handle.read())
        return COUNTS

    monkeypatch.setattr(pfdcp, "run_ngspice", ngspice)
    said = []
    run = fake_run(tmp_path)
    run.say = said.append
    wave = pfdcp.simulate(run, "offsets", lambda data, solver: f"{data}\n{solver or 'sparse'}",
                          "offsets.dat", pfdcp.NAMES)
    assert [name for name, _ in tried] == ["offsets", "offsets_sparse"]
    assert [solver for _, solver in tried] == ["klu", "sparse"]
    assert wave["ref"].size > 100
    assert any("9788 time points, 33823 iterations (sparse)" in text for text in said)


def test_when_every_solver_stops_or_the_counts_are_missing_the_run_fails(tmp_path, monkeypatch):
    def stops(run, name, text, outputs=()):
        raise ngbench.BenchError("ngspice failed")

    monkeypatch.setattr(pfdcp, "run_ngspice", stops)
    run = fake_run(tmp_path)
    run.say = lambda text: None
    with pytest.raises(ngbench.BenchError):
        pfdcp.simulate(run, "find", lambda data, solver: "", "find.dat", ["fb"])

    def no_counts(run, name, text, outputs=()):
        return "No. of Data Rows : 1502\n"

    monkeypatch.setattr(pfdcp, "run_ngspice", no_counts)
    with pytest.raises(ngbench.BenchError):
        pfdcp.simulate(run, "find", lambda data, solver: "", "find.dat", ["fb"])
