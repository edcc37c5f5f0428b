"""Ring bench measures"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ring  # noqa: E402
from ngbench import BenchError  # noqa: E402

VG = 1.2


def differential(segments, step_s=1e-12):
    """A differential sine whose frequency is held over each (duration, Hz) segment."""
    time, phase, values = [0.0], 0.0, [0.0]
    for duration, frequency in segments:
        count = int(round(duration / step_s))
        for _ in range(count):
            phase += 2 * np.pi * frequency * step_s
            time.append(time[-1] + step_s)
            values.append(0.5 * np.sin(phase))
    return np.array(time), np.array(values)


def linear_band(f0, vd_points=(-0.4, -0.2, 0.0, 0.2, 0.4), vg=VG):
    return {vd: f0 * (1 + vd / vg) for vd in vd_points}


def point(centres, scale=1.0):
    """Frequencies {(band, vd): Hz} of bands with Vd = 0 centres, all moved by scale."""
    return {(band, vd): f for band, f0 in enumerate(centres)
            for vd, f in linear_band(f0 * scale).items()}


def test_vd_major_moves_one_step_at_a_time():
    steps = ring.vd_major((0, 1, 2), ring.VD_LEVELS, 1.8)
    print(steps)
    measured = [(s.band, s.vd) for s in steps if s.measure]
    assert len(measured) == 9 and len(set(measured)) == 9
    for before, after in zip(steps[:-1], steps[1:]):
        moved = (before.band != after.band) + (before.vd != after.vd)
        assert moved <= 1
        if before.vd != after.vd:
            assert not after.measure and after.length == ring.VD_DWELL_S


def test_step_frequencies_known_answer():
    steps = [ring.Step(0, 0.0, 1.8), ring.Step(1, 0.0, 1.8, measure=False),
             ring.Step(1, 0.0, 1.89), ring.Step(1, 0.2, 1.89)]
    start = 5e-9
    time, diff = differential([(start, 700e6), (10e-9, 700e6), (10e-9, 750e6), (10e-9, 800e6),
                               (10e-9, 933e6)])
    found, spread = ring.step_frequencies(time, diff, steps, start)
    print(found, spread)
    assert set(found) == {(0, 0.0, 1.8), (1, 0.0, 1.89), (1, 0.2, 1.89)}
    assert found[(0, 0.0, 1.8)] == pytest.approx(700e6, rel=2e-3)
    assert found[(1, 0.0, 1.89)] == pytest.approx(800e6, rel=2e-3)
    assert found[(1, 0.2, 1.89)] == pytest.approx(933e6, rel=2e-3)
    assert spread < 0.01


def test_step_frequencies_flags_period_spread():
    # half-periods of 600 and 700 ps in turn: whole periods of 1.3 ns, no spread; then every
    # other whole period 200 ps longer: spread 200/1400
    time, values, t, sign = [0.0], [0.0], 0.0, 1.0
    for index in range(60):
        half = 600e-12 if index % 2 else 700e-12
        for k in range(1, 11):
            time.append(t + half * k / 10)
            values.append(sign * 0.5 * np.sin(np.pi * k / 10))
        t += half
        sign = -sign
    found, spread = ring.step_frequencies(np.array(time), np.array(values), [ring.Step(0, 0.0, 1.8)],
                                          20e-9)
    print(found, spread)
    assert found[(0, 0.0, 1.8)] == pytest.approx(1 / 1.3e-9, rel=1e-2)
    assert spread < 0.01
    time, values, t, sign = [0.0], [0.0], 0.0, 1.0
    for index in range(60):
        half = 650e-12 + (100e-12 if index % 4 in (0, 1) else 0.0)
        for k in range(1, 11):
            time.append(t + half * k / 10)
            values.append(sign * 0.5 * np.sin(np.pi * k / 10))
        t += half
        sign = -sign
    _, spread = ring.step_frequencies(np.array(time), np.array(values), [ring.Step(0, 0.0, 1.8)], 30e-9)
    assert spread == pytest.approx(200 / 1400, rel=0.05)


def test_step_frequencies_refuse_a_dead_ring():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(BenchError):
        ring.step_frequencies(time, np.zeros_like(time), [ring.Step(0, 0.0, 1.8)], 10e-9)


def divided(ring_hz, ratios, length, vdd=1.8, step_s=2e-12):
    """A ring sine and an FB square wave that toggles every ratio/2 ring periods; ratios
    change every length, and an extra ring period can be slipped into one FB period."""
    time = np.arange(0, length * len(ratios), step_s)
    diff = np.sin(2 * np.pi * ring_hz * time)
    rises = (np.arange(1, int(ring_hz * time[-1]) + 1) + 0.25) / ring_hz
    fb_rises, count = [], 0
    for edge in rises:
        ratio = ratios[min(int(edge // length), len(ratios) - 1)]
        count += 1
        if count >= ratio:
            fb_rises.append(edge + 50e-12)
            count = 0
    fb = np.zeros_like(time)
    for first, second in zip(fb_rises[:-1], fb_rises[1:]):
        fb[(time >= first) & (time < (first + second) / 2)] = vdd
    dck = np.where(np.sin(2 * np.pi * ring_hz * (time - 30e-12)) > 0, vdd, 0.0)
    return time, diff, fb, dck


def test_division_counts_each_ratio():
    steps = [ring.Step(7, 0.4, 1.8, ratio, length=ring.RATIO_STEP_S) for ratio in (8, 6, 7)]
    time, diff, fb, dck = divided(2e9, (8, 6, 7), ring.RATIO_STEP_S)
    errors, checked, lost = ring.division_errors(time, diff, fb, dck, steps, 0.0, 1.8)
    print(errors, checked, lost)
    assert errors == 0 and checked >= 9 and lost == 0
    wrong = [ring.Step(7, 0.4, 1.8, ratio, length=ring.RATIO_STEP_S) for ratio in (8, 8, 7)]
    errors, checked, lost = ring.division_errors(time, diff, fb, dck, wrong, 0.0, 1.8)
    assert errors >= 3


def test_division_reports_a_dead_divider():
    time, diff, _, dck = divided(2e9, (8,), ring.STEP_S)
    errors, checked, lost = ring.division_errors(time, diff, np.zeros_like(time), dck,
                                                 [ring.Step(7, 0.4, 1.8)], 0.0, 1.8)
    assert (errors, checked) == (0, 0)


def test_division_finds_a_buffer_that_drops_edges():
    steps = [ring.Step(7, 0.4, 1.8, 8, length=ring.RATIO_STEP_S)]
    time, diff, fb, dck = divided(2e9, (8,), ring.RATIO_STEP_S)
    half_rate = np.where(np.sin(np.pi * 2e9 * time) > 0, 1.8, 0.0)
    _, _, lost = ring.division_errors(time, diff, fb, half_rate, steps, 0.0, 1.8)
    assert lost == 1


def test_pin_follows_the_supply():
    supply = [(0.0, 1.71), (100e-9, 1.89)]
    text = ring.on_supply([(0.0, 0), (10e-9, 1)], supply)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(5e-9, times, levels) == pytest.approx(0.0)
    assert np.interp(50e-9, times, levels) == pytest.approx(1.71)
    assert np.interp(100e-9 + ring.SUPPLY_EDGE_S / 2, times, levels) == pytest.approx(1.80)
    assert np.interp(200e-9, times, levels) == pytest.approx(1.89)


def test_overlap_known_answer_both_orders():
    # bands 0-1 overlap by 50 of a 100 MHz span, bands 1-2 by 20 of 100
    low = [500e6, 550e6, 630e6]
    high = [600e6, 650e6, 730e6]
    assert ring.overlap_pct(low, high) == pytest.approx(20.0)
    low_r = [500e6, 580e6, 630e6]
    high_r = [600e6, 680e6, 730e6]
    assert ring.overlap_pct(low_r, high_r) == pytest.approx(20.0)
    assert ring.overlap_pct([500e6, 700e6], [600e6, 800e6]) == pytest.approx(-100.0)


@pytest.mark.parametrize("low, high", [([500e6], [600e6]), ([500e6, 550e6], [600e6]),
                                       ([500e6, 650e6], [600e6, 640e6])])
def test_overlap_refuses_garbled_bands(low, high):
    with pytest.raises(BenchError):
        ring.overlap_pct(low, high)


def test_vd_for_interpolates_and_extends():
    band = [(vd, f) for vd, f in linear_band(800e6, (-0.4, 0.0, 0.4)).items()]
    assert ring.vd_for(band, 800e6) == pytest.approx(0.0, abs=1e-9)
    assert ring.vd_for(band, 900e6) == pytest.approx(0.15)
    assert ring.vd_for(band, 500e6) == pytest.approx(-0.45)
    assert ring.vd_for(band, 1200e6) == pytest.approx(0.6)


@pytest.mark.parametrize("band", [[(0.0, 800e6)], [(-0.4, 800e6), (0.0, 700e6), (0.4, 900e6)]])
def test_vd_for_refuses_garbled_curves(band):
    with pytest.raises(BenchError):
        ring.vd_for(band, 800e6)


def test_chosen_band_is_the_nearest():
    frequencies = point([600e6, 700e6, 800e6])
    assert ring.chosen_band(frequencies, 640e6) == 0
    assert ring.chosen_band(frequencies, 660e6) == 1
    assert ring.chosen_band(frequencies, 790e6) == 2
    with pytest.raises(BenchError):
        ring.chosen_band(frequencies, 850e6)


def test_chosen_band_refuses_an_unmeasured_neighbour_on_either_side():
    # bands 1 to 3 measured, 16 % steps: band 0 would sit at 517, band 4 at 931 MHz
    frequencies = {key: f for key, f in point([600e6, 696e6, 807e6]).items()}
    frequencies = {(band + 1, vd): f for (band, vd), f in frequencies.items()}
    steps = [1.16] * 7
    assert ring.chosen_band(frequencies, 700e6, steps) == 2
    # 800 MHz: band 3 (807) is nearest and above; 850: band 4 (936) lies farther than band 3
    assert ring.chosen_band(frequencies, 850e6, steps) == 3
    # 880 MHz: band 4 at 936 is nearer than band 3 at 807
    with pytest.raises(BenchError, match="band 4 was not measured"):
        ring.chosen_band(frequencies, 880e6, steps)
    # 580 MHz: band 0 at 517 lies farther than band 1 at 600; 550 MHz: band 0 is nearer
    assert ring.chosen_band(frequencies, 580e6, steps) == 1
    with pytest.raises(BenchError, match="band 0 was not measured"):
        ring.chosen_band(frequencies, 550e6, steps)
    # without the band steps nothing beyond the measured bands can be ruled out
    with pytest.raises(BenchError):
        ring.chosen_band(frequencies, 580e6)


def test_chosen_band_refuses_a_gap():
    frequencies = {(band, vd): f for (band, vd), f in point([600e6, 700e6, 800e6]).items()
                   if band != 1}
    with pytest.raises(BenchError, match="not adjacent"):
        ring.chosen_band(frequencies, 800e6, [1.16] * 7)


def test_every_end_point_measures_every_near_band():
    for temp, vdd in ((27.0, 1.8), (105.0, 1.71), (-40.0, 1.89)):
        points = ring.other_points(temp, vdd)
        ends = {(t, v) for t in ring.TEMPS_C for v in ring.SUPPLIES_V}
        assert set(points) == ends - {(temp, vdd)}
        assert len(set(ring.point_name(*p) for p in points)) == len(points)
    measured = {(s.band, s.vd) for s in ring.point_steps(1.71) if s.measure}
    assert measured == {(b, v) for b in ring.NEAR_BANDS for v in ring.VD_LEVELS}
    corner = {(s.band, s.vd) for a in ring.corner_analyses(1.71) for s in a.steps if s.measure}
    assert measured <= corner
    assert {(b, v) for b in ring.BANDS for v in ring.VD_ENDS} <= corner


def dev_run(tmp_path, vdd=1.71, temp=-40.0):
    from ngbench import Run
    return Run(bench="ring", header="h.spice", netlists=["c.spice"], run_dir=str(tmp_path), vdd=vdd,
               temp=temp, corner="dev")


def test_settled_deck_starts_enabled_with_a_kick(tmp_path):
    run = dev_run(tmp_path)
    text, data = ring.deck(run, "p", [ring.point_analysis(-40.0, 1.71, (1, 2, 3), 28e-12)], -40.0)
    assert data == ["point_m40c_1v71.dat"]
    assert (start_level(text, "ven"), start_level(text, "vfast")) == (1.71, 1.71)
    assert max(pwl_levels(text, "ikick")) == pytest.approx(ring.KICK_A)
    text, _ = ring.deck(run, "s", ring.start_analyses(1.71, (3,)))
    assert max(pwl_levels(text, "ikick")) == 0.0
    assert (start_level(text, "ven"), start_level(text, "vfast")) == (0.0, 0.0)
    assert (start_level(text, "vb0"), start_level(text, "vb1"), start_level(text, "vb2")) == (1.71, 1.71, 0.0)


def test_corner_fast_falls_within_the_band_step_it_fell_in_before():
    # the EN-started corner run of 9677969: steps from 170 ns, FAST low at 325 ns, 2 ns into the
    # window of band 2 at +0.4 V
    (corner,) = ring.corner_analyses(1.8)
    assert corner.step_max == ring.STEP_MAX_S and corner.settled
    times, _ = ring.step_times(corner.steps, corner.start)
    index = int(np.searchsorted(times, corner.fast_fall, side="right")) - 1
    assert (corner.steps[index].band, corner.steps[index].vd) == (2, 0.4)
    window = times[index] + corner.steps[index].length - ring.MEASURE_S
    assert corner.fast_fall - window == pytest.approx(2e-9)
    assert corner.fast_fall - corner.start == pytest.approx(325e-9 - 170e-9)
    falls = [t for t, v in zip(*pwl_points(ring.stimulus(corner)["vfast"])) if v == 0.0]
    assert falls and falls[0] == pytest.approx(corner.fast_fall + ring.PIN_EDGE_S)
    measured = {(s.band, s.vd) for s in corner.steps if s.measure}
    assert measured == ({(b, v) for b in ring.BANDS for v in ring.VD_ENDS}
                        | {(b, 0.0) for b in ring.NEAR_BANDS})
    assert {s.ratio for s in corner.steps} == set(ring.RATIOS)


def test_point_step_gives_its_steps_a_cycle_to_the_fastest_step():
    frequencies = {(b, v, 1.8): TT_CENTRES[b] * (1 + v) for b in ring.NEAR_BANDS for v in ring.VD_LEVELS}
    # bands 1 to 3 at the ends and 0 to 4 at 0: band 3 at +0.4 V, 1133 MHz, is the fastest
    step = ring.point_step(frequencies, (1, 2, 3), 1.8, deviation=0.08)
    assert step == pytest.approx(1 / (ring.POINT_STEPS_A_CYCLE * 809.4e6 * 1.4 * 1.08), abs=1e-13)
    assert step <= 1 / (ring.POINT_STEPS_A_CYCLE * 809.4e6 * 1.4 * 1.08)
    slow = {key: f / 4 for key, f in frequencies.items()}
    assert ring.point_step(slow, (1, 2, 3), 1.8) == ring.POINT_STEP_MAX_S
    with pytest.raises(KeyError):
        ring.point_step({k: f for k, f in frequencies.items() if k[0] != 4}, (1, 2, 3), 1.8)


def test_one_netlist_many_analyses_alter_only_what_moves(tmp_path):
    run = dev_run(tmp_path)
    analyses = [ring.point_analysis(-40.0, 1.71, (1, 2, 3), 28e-12),
                ring.point_analysis(-40.0, 1.89, (1, 2, 3), 28e-12)]
    text, data = ring.deck(run, "points", analyses, -40.0)
    lines = text.splitlines()
    assert data == ["point_m40c_1v71.dat", "point_m40c_1v89.dat"]
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert sum(line.startswith(".include") for line in lines) == 3
    altered = [line.split()[1] for line in lines if line.startswith("alter")]
    # the supply moves and every pin that follows it; the band bits' and Vd's timing stays
    assert {"@vddv[pwl]", "@vdd[pwl]", "@vddl[pwl]", "@ven[pwl]", "@vb0[pwl]"} <= set(altered)
    assert "@vvdp[pwl]" not in altered and "@ikick[pwl]" not in altered
    first = ring.stimulus(analyses[1])["vddv"]
    line = next(line for line in lines if line.startswith("alter @vddv[pwl]"))
    assert line == f"alter @vddv[pwl] = [ {first[4:-1]} ]"
    assert "1.89" in line and "1.71" not in line


def test_start_deck_ends_the_others_past_the_first_swing(tmp_path):
    run = dev_run(tmp_path)
    text, data = ring.deck(run, "start", ring.start_analyses(1.71), probe=True)
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == len(ring.BANDS) == len(data)
    assert float(trans[0].split()[2]) == pytest.approx(ring.START_PROBE_S)
    assert all(line.split()[2] == "$start_stop" for line in trans[1:])
    assert text.index("echo start_stop") < text.index(trans[1])
    assert "option reltol=" not in text


def test_start_undecided():
    stop = 113e-9
    early = stop - ring.EN_AT_S - ring.START_MARGIN_S - 1e-9
    late = early + 2e-9
    assert not ring.start_undecided({"ok": True, "first_s": late, "stop": stop})
    assert not ring.start_undecided({"ok": False, "first_s": early, "stop": stop})
    assert ring.start_undecided({"ok": False, "first_s": late, "stop": stop})
    assert ring.start_undecided({"ok": False, "first_s": float("nan"), "stop": stop})


def write_wave(path, time, diff):
    columns = [time, diff / 2, time, -diff / 2] + [time, np.zeros_like(time)] * (len(ring.PROBES) - 2)
    np.savetxt(path, np.column_stack(columns))


def test_simulate_refuses_a_run_that_stopped_short(tmp_path, monkeypatch):
    run = dev_run(tmp_path)
    analyses = ring.start_analyses(1.71, (0, 1))
    monkeypatch.setattr(ring, "REUSE", [True])
    time = np.linspace(0, ring.START_PROBE_S, 2001)
    write_wave(tmp_path / "start_b0.dat", time, np.sin(2e9 * time))
    short = np.linspace(0, 100e-9, 2001)
    write_wave(tmp_path / "start_b1.dat", short, np.sin(2e9 * short))
    (tmp_path / "start.log").write_text("start_stop = 1.0000E-07\n")
    waves = ring.simulate(run, "start", analyses, probe=True)
    assert waves[1]["time"][-1] == pytest.approx(100e-9)
    (tmp_path / "start.log").write_text("start_stop = 1.2000E-07\n")
    with pytest.raises(BenchError, match="ends at"):
        ring.simulate(run, "start", analyses, probe=True)
    (tmp_path / "start.log").write_text("no value\n")
    with pytest.raises(BenchError):
        ring.simulate(run, "start", analyses, probe=True)
    (tmp_path / "start_b1.dat").write_text("1 2 3\n")
    (tmp_path / "start.log").write_text("start_stop = 1.0000E-07\n")
    with pytest.raises(BenchError):
        ring.simulate(run, "start", analyses, probe=True)


def start_level(text, source):
    """A PWL source's level at t = 0 in a deck."""
    times, levels = pwl_points(next(line for line in text.splitlines() if line.split()[0] == source))
    assert times[0] == 0.0
    return levels[0]


def pwl_points(text):
    values = [float(x) for x in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    return values[0::2], values[1::2]


def pwl_levels(text, source):
    line = next(line for line in text.splitlines() if line.split()[0] == source)
    return pwl_points(line)[1]


def test_step_frequencies_read_a_slow_ring_over_its_last_period():
    # 240 MHz: a 5 ns window holds two or three crossings, the last period is used
    steps = [ring.Step(0, -0.4, 1.71)]
    time, diff = differential([(30e-9, 240e6)])
    found, _ = ring.step_frequencies(time, diff, steps, 20e-9)
    assert found[(0, -0.4, 1.71)] == pytest.approx(240e6, rel=2e-3)
    time, diff = differential([(30e-9, 100e6)])
    with pytest.raises(BenchError):
        ring.step_frequencies(time, diff, steps, 20e-9)


def test_drift_known_answer_both_orders():
    centres = [600e6, 700e6, 800e6]
    cold, hot = (-40.0, 1.8), (105.0, 1.8)
    # the ring runs 10 % faster hot: calibrated cold on 800 MHz at Vd = 0, held hot it needs
    # 800 = 880 (1 + Vd / 1.2), Vd = -0.109 V; calibrated hot on 800 MHz band 2 at 880 MHz...
    points = {cold: point(centres), hot: point(centres, 1.1)}
    worst, case, residual = ring.drift(points, [cold, hot], targets=(800e6,))
    print(worst, case, residual)
    # hot, 800 MHz is nearest band 1 (770): cold it needs 800 = 700 (1 + Vd/1.2), Vd = 0.1714
    assert worst == pytest.approx(0.2 * 1.2 * 5 / 7, rel=1e-6)
    assert case == (hot, 800e6, 1, cold)
    assert residual == pytest.approx(100 * 30 / 800)
    swapped = {cold: point(centres, 1.1), hot: point(centres)}
    worst_s, case_s, _ = ring.drift(swapped, [cold, hot], targets=(800e6,))
    assert worst_s == pytest.approx(worst)
    assert case_s == (cold, 800e6, 1, hot)


def test_drift_refuses_a_missing_band():
    points = {(-40.0, 1.8): point([600e6, 700e6, 800e6]), (105.0, 1.8): point([600e6, 700e6])}
    with pytest.raises(BenchError):
        ring.drift(points, [(-40.0, 1.8)], targets=(800e6,))


def test_pushing_and_temperature_drift_known_answers():
    points = {(27.0, 1.71): point([800e6]), (27.0, 1.89): point([800e6], 1.02),
              (-40.0, 1.8): point([800e6]), (105.0, 1.8): point([800e6], 0.9)}
    push = ring.pushing(points, 0, 27.0)
    assert push == pytest.approx((16 / 808) / (0.18 / 1.8))
    assert ring.temperature_drift_pct(points, 0, 1.8) == pytest.approx(-10.0)
    reverse = {(27.0, 1.71): point([800e6], 1.02), (27.0, 1.89): point([800e6])}
    assert ring.pushing(reverse, 0, 27.0) == pytest.approx(-push)


def test_started_needs_a_swing_near_the_band():
    time, diff = differential([(180e-9, 800e6)], step_s=5e-12)
    stop = time[-1]
    assert ring.started(time, diff, stop, 800e6)
    assert ring.started(time, diff, stop, 1400e6)
    assert not ring.started(time, diff, stop, 2400e6)
    assert not ring.started(time, diff, stop, 400e6)
    assert not ring.started(time, 0.05 * diff, stop, 800e6)
    assert not ring.started(time, np.zeros_like(diff), stop, 800e6)


def test_first_swing():
    time = np.linspace(0, 100e-9, 1001)
    diff = np.where(time > 60e-9, 0.5 * np.sin(2 * np.pi * 1e9 * time), 0.0)
    assert ring.first_swing(time, diff) == pytest.approx(60e-9, abs=0.5e-9)
    assert np.isnan(ring.first_swing(time, np.zeros_like(time)))


def test_each_deck_keeps_its_steps_a_cycle():
    # the fastest steps of the runs before the shared decks (fast): band 7 at +0.4 V in the corner
    # run, band 4 at +0.4 V, -40 C, 1.89 V among the near bands
    assert ring.steps_a_cycle({(7, 0.4, 1.89): 2316.9e6}, ring.STEP_MAX_S) >= ring.MIN_STEPS_A_CYCLE
    assert ring.steps_a_cycle({(4, 0.4, 1.89): 1450.3e6}, 22e-12) >= ring.MIN_STEPS_A_CYCLE
    assert ring.steps_a_cycle({(0, 0.0, 1.8): 1e9, (1, 0.0, 1.8): 2e9}, 25e-12) == pytest.approx(20)


def test_sweep_refuses_a_deck_too_coarse_for_its_fastest_step():
    steps = (ring.Step(4, 0.0, 1.89), ring.Step(4, 0.4, 1.89))
    start = ring.POINT_START_S
    time, diff = differential([(start + ring.STEP_S, 1.2e9), (ring.STEP_S, 1.6e9)], step_s=2e-12)
    wave = {"time": time, "diff": diff, "s1p": diff / 2, "s1n": -diff / 2, "fb": np.zeros_like(time),
            "dck": np.zeros_like(time), "ivco": np.full_like(time, -1e-3), "irep": np.full_like(time, 16e-6)}
    analysis = ring.Analysis("p", steps, start, 22e-12)
    result = ring.sweep_result(analysis, wave)
    assert result["frequencies"][(4, 0.4, 1.89)] == pytest.approx(1.6e9, rel=2e-3)
    assert result["irep_ua"] == pytest.approx(16.0) and result["vco_ma"] == pytest.approx(1.0)
    with pytest.raises(BenchError, match="steps a cycle"):
        ring.sweep_result(ring.Analysis("p", steps, start, 30e-12), wave)


TT_CENTRES = {0: 494.4e6, 1: 608.4e6, 2: 714.0e6, 3: 809.4e6, 4: 925.0e6}


def test_point_bands_known_answer():
    # spans where each band is nearest: b1 551-661, b2 661-761.7, b3 761.7-867.2 MHz
    assert ring.point_bands(TT_CENTRES, deviation=0.06) == (1, 2, 3)
    assert ring.point_bands(TT_CENTRES, deviation=0.0) == (1, 2, 3)
    # 600 / 1.09 = 550.5 reaches band 0's span, 800 * 1.09 = 872 band 4's
    assert ring.point_bands(TT_CENTRES, deviation=0.09) == (0, 1, 2, 3, 4)
    assert ring.point_bands(TT_CENTRES, targets=(800e6,), deviation=0.0) == (3,)
    # one band between two kept ones is kept too
    assert ring.point_bands(TT_CENTRES, targets=(600e6, 800e6), deviation=0.0) == (1, 2, 3)
    reversed_order = dict(reversed(list(TT_CENTRES.items())))
    assert ring.point_bands(reversed_order, deviation=0.06) == (1, 2, 3)


@pytest.mark.parametrize("centres", [{0: 500e6, 1: 600e6, 3: 800e6}, {0: 500e6, 1: 480e6, 2: 700e6}, {}])
def test_point_bands_refuse_garbled_centres(centres):
    with pytest.raises(BenchError):
        ring.point_bands(centres)


@pytest.mark.parametrize("bands, walks", [((1, 2, 3), 0), ((0, 1, 2), 1), ((2, 3, 4), 1), ((0, 1), 2),
                                          (ring.NEAR_BANDS, 0)])
def test_point_steps_measure_every_near_band_at_zero_and_the_kept_ones_at_the_ends(bands, walks):
    steps = ring.point_steps(1.71, bands)
    measured = [(s.band, s.vd) for s in steps if s.measure]
    assert sorted(measured) == sorted([(b, v) for b in bands for v in ring.VD_ENDS]
                                      + [(b, 0.0) for b in ring.NEAR_BANDS])
    for before, after in zip(steps[:-1], steps[1:]):
        assert abs(before.band - after.band) <= 1
        if before.vd != after.vd:
            assert not after.measure and after.length == ring.VD_DWELL_S
        elif before.band != after.band and not after.measure:
            assert after.length == ring.WALK_S
        if after.measure:
            assert (before.band == after.band) != (before.vd == after.vd) or not before.measure
    assert sum(s.length == ring.WALK_S for s in steps) == walks
    assert ring.step_times(steps, 0.0)[1] == pytest.approx(len(measured) * ring.STEP_S + 2 * ring.VD_DWELL_S
                                                           + walks * ring.WALK_S)


def test_drift_refuses_a_band_measured_at_zero_only():
    cold, hot = (-40.0, 1.8), (105.0, 1.8)
    points = {cold: point([600e6, 700e6, 800e6]), hot: point([600e6, 700e6, 800e6], 1.01)}
    points[hot] = {key: f for key, f in points[hot].items() if key[0] != 2 or key[1] == 0.0}
    with pytest.raises(ring.UnmeasuredBand, match="band 2"):
        ring.drift(points, [cold, hot], targets=(800e6,))
    worst, _, _ = ring.drift(points, [cold, hot], targets=(700e6,))
    assert worst == pytest.approx(1.2 * (1 - 1 / 1.01))


def test_figures_refuse_a_point_run_that_left_out_a_band_the_search_keeps():
    centres = [494e6, 608e6, 714e6, 809e6, 925e6, 1050e6, 1200e6, 1350e6]
    here = (27.0, 1.8)
    points = {here: point(centres)}
    for (temp, vdd), scale in zip([(t, v) for t in ring.TEMPS_C for v in ring.SUPPLIES_V],
                                  (0.95, 0.97, 0.96, 1.0)):
        points[(temp, vdd)] = {key: f for key, f in point(centres[:5], scale).items()
                               if key[1] == 0.0 or key[0] in (1, 2, 3)}
    corner = {"irep_ua": 16.5, "vco_ma": 1.0}
    starts = {band: {"ok": True, "first_s": 80e-9} for band in ring.BANDS}
    figures, _ = ring.figures_of(points, here, corner, 0.01, (0, 10, 0), starts, 1.8)
    assert figures["start_ok"] == 1 and figures["iunit_ua"] == 16.5
    assert figures["f_low_mhz"] == pytest.approx(494 * (1 - 0.4 / VG))
    # 800 MHz at 0.95: band 3 (768.6) and band 4 (878.8); at 1.0 band 3 is kept everywhere
    assert figures["drift_vd_v"] == pytest.approx(VG * (800 / (809 * 0.95) - 1), rel=1e-6)
    cut = {label: {key: f for key, f in measured.items() if label == here or key[0] != 3 or key[1] == 0.0}
           for label, measured in points.items()}
    with pytest.raises(ring.UnmeasuredBand):
        ring.figures_of(cut, here, corner, 0.01, (0, 10, 0), starts, 1.8)
    starts[4] = {"ok": False, "first_s": 80e-9}
    figures, _ = ring.figures_of(points, here, corner, 0.01, (0, 10, 0), starts, 1.8)
    assert figures["start_ok"] == 0


# ---------------------------------------------------------------- gamma

def test_step_currents_known_answer():
    steps = [ring.Step(0, -0.4, 1.8), ring.Step(0, 0.0, 1.8, measure=False), ring.Step(0, 0.4, 1.8)]
    time = np.linspace(0, 40e-9, 4001)
    # 10 uA over the first step's end, 99 uA while unmeasured, 14 uA over the last step's end
    current = np.where(time < 20.5e-9, 10e-6, np.where(time < 30e-9, 99e-6, 14e-6))
    found = ring.step_currents(time, current, steps, 10e-9)
    assert found == {(0, -0.4, 1.8): pytest.approx(10e-6), (0, 0.4, 1.8): pytest.approx(14e-6)}
    # a run whose last point falls within its step of the end, and one that stopped short
    short = ring.step_currents(time[:-2], current[:-2], steps, 10e-9, slack=30e-12)
    assert short[(0, 0.4, 1.8)] == pytest.approx(14e-6)
    with pytest.raises(BenchError):
        ring.step_currents(time[:-2], current[:-2], steps, 10e-9)
    with pytest.raises(BenchError):
        ring.step_currents(time[:2000], current[:2000], steps, 10e-9, slack=30e-12)


def test_gamma_known_answer_and_sign():
    assert ring.gamma(500e6, 500e6 * 1.3 ** 0.7, 20e-6, 26e-6) == pytest.approx(0.7)
    # the same points in the other direction give the same exponent
    assert ring.gamma(500e6 * 1.3 ** 0.7, 500e6, 26e-6, 20e-6) == pytest.approx(0.7)
    # a ring that slows as IREP rises gives a negative exponent, not its magnitude
    assert ring.gamma(500e6, 500e6 / 1.3 ** 0.7, 20e-6, 26e-6) == pytest.approx(-0.7)
    # currents of the other sign, as the source's direction may give them
    assert ring.gamma(500e6, 500e6 * 1.3 ** 0.5, -20e-6, -26e-6) == pytest.approx(0.5)


@pytest.mark.parametrize("args", [
    (500e6, 600e6, 20e-6, 20e-6 * 1.0009),      # IREP does not move with Vd
    (500e6, 600e6, 20e-6, 20e-6 * 1.022),       # the DC-only IREP's largest move
    (500e6, 600e6, 20e-6, 20e-6),
    (500e6, 600e6, 0.0, 20e-6),                 # no current at one point
    (500e6, 600e6, -20e-6, 26e-6),              # a sign change
    (500e6, float("nan"), 20e-6, 26e-6),
    (0.0, 600e6, 20e-6, 26e-6),
])
def test_gamma_refuses_a_still_or_garbled_current(args):
    with pytest.raises(BenchError):
        ring.gamma(*args)


def gamma_points(exponents, vdd=1.8, i0=20e-6, moves=0.25):
    """Frequencies and currents keyed (band, vd, vdd) of bands whose f ~ I^gamma with gamma
    exponents[band] = (below 0 V, above 0 V); IREP moves by moves over 0.4 V."""
    frequencies, currents = {}, {}
    for band, (low, high) in exponents.items():
        f0 = 500e6 * 1.16 ** band
        for vd, exponent in ((-0.4, low), (0.0, low), (0.4, high)):
            current = i0 * (1 + moves * vd / 0.4)
            currents[(band, vd, vdd)] = current
            frequencies[(band, vd, vdd)] = f0 * (current / i0) ** exponent
    return frequencies, currents


def test_gamma_figures_every_band_and_the_spread_in_both_orders():
    exponents = {band: (0.8 - 0.02 * band, 0.7 + 0.01 * band) for band in ring.BANDS}
    exponents[3] = (0.45, 0.9)
    frequencies, currents = gamma_points(exponents)
    figures, missing = ring.gamma_figures(frequencies, currents, 1.8)
    assert not missing
    for band, (low, high) in exponents.items():
        assert figures[f"gamma_b{band}_low"] == pytest.approx(low)
        assert figures[f"gamma_b{band}_high"] == pytest.approx(high)
    assert (figures["gamma_min"], figures["gamma_max"]) == (pytest.approx(0.45), pytest.approx(0.9))
    exponents[3] = (0.9, 0.45)
    exponents[6] = (0.95, 0.4)
    figures, _ = ring.gamma_figures(*gamma_points(exponents), 1.8)
    assert (figures["gamma_min"], figures["gamma_max"]) == (pytest.approx(0.4), pytest.approx(0.95))


def test_gamma_figures_say_why_one_is_missing_and_give_no_spread():
    frequencies, currents = gamma_points({band: (0.7, 0.7) for band in ring.BANDS})
    del frequencies[(6, 0.0, 1.8)]
    figures, missing = ring.gamma_figures(frequencies, currents, 1.8)
    assert len(missing) == 2 and all("b6" in line and "0.0 V" in line for line in missing)
    assert "gamma_b5_low" in figures and "gamma_min" not in figures and "gamma_max" not in figures
    # a DC-only IREP: no gamma on any band, each saying so
    frequencies, currents = gamma_points({band: (0.7, 0.7) for band in ring.BANDS})
    still = {key: 20e-6 for key in currents}
    figures, missing = ring.gamma_figures(frequencies, still, 1.8)
    assert figures == {} and len(missing) == 16
    assert all("does not move with Vd" in line for line in missing)


def test_the_corner_deck_gives_every_band_at_three_levels():
    measured = {(s.band, s.vd) for a in ring.corner_analyses(1.8) + [ring.upper_analysis(1.8)]
                for s in a.steps if s.measure}
    assert {(b, v) for b in ring.BANDS for v in ring.VD_LEVELS} <= measured
    upper = ring.upper_analysis(1.8)
    assert {(s.band, s.vd) for s in upper.steps if s.measure} == {(b, 0.0) for b in ring.UPPER_BANDS}
    assert upper.step_max == ring.STEP_MAX_S and upper.settled and upper.fast_fall == float("inf")


# ---------------------------------------------------------------- the start case

def test_rtl_parameter_reads_the_sequencer(tmp_path):
    assert ring.rtl_parameter("BIAS_CYCLES") == 32
    path = tmp_path / "seq.sv"
    path.write_text("module m #(\n    parameter int BIAS_CYCLES = 48,\n    parameter int COUNT = 32\n) ();\n")
    assert ring.rtl_parameter("BIAS_CYCLES", str(path)) == 48
    with pytest.raises(BenchError):
        ring.rtl_parameter("SETTLE_CYCLES", str(path))
    path.write_text("parameter int BIAS_CYCLES = 48;\nparameter int BIAS_CYCLES = 64;\n")
    with pytest.raises(BenchError):
        ring.rtl_parameter("BIAS_CYCLES", str(path))
    with pytest.raises(BenchError):
        ring.rtl_parameter("BIAS_CYCLES", str(tmp_path / "none.sv"))


def test_window_frequency_known_answer():
    time, diff = differential([(20e-9, 700e6), (20e-9, 800e6)], step_s=2e-12)
    assert ring.window_frequency(time, diff, 25e-9, 40e-9) == pytest.approx(800e6, rel=1e-3)
    assert ring.window_frequency(time, diff, 2e-9, 19e-9) == pytest.approx(700e6, rel=1e-3)
    with pytest.raises(BenchError):
        ring.window_frequency(time, np.zeros_like(time), 2e-9, 19e-9)


def test_settled_error_pct_picks_the_worst_in_both_orders():
    settled = {0: 500e6, 1: 600e6}
    assert ring.settled_error_pct({0: 501e6, 1: 597e6}, settled) == pytest.approx(0.5)
    assert ring.settled_error_pct({0: 497.5e6, 1: 601.2e6}, settled) == pytest.approx(0.5)
    assert ring.settled_error_pct({0: 500e6, 1: 600e6, 2: 9e9}, settled) == 0.0
    with pytest.raises(BenchError):
        ring.settled_error_pct({0: 500e6}, settled)
    with pytest.raises(BenchError):
        ring.settled_error_pct({0: 500e6}, {})


def test_start_case_figures_take_the_worse_temperature_in_both_orders():
    figures = ring.start_case_figures({-40.0: (0.3, 0.1), 105.0: (0.2, 0.4)})
    assert figures == {"start_fall_pct": 0.3, "start_count_pct": 0.4, "start_settled_pct": 0.4}
    figures = ring.start_case_figures({-40.0: (0.2, 0.6), 105.0: (0.7, 0.1)})
    assert figures == {"start_fall_pct": 0.7, "start_count_pct": 0.6, "start_settled_pct": 0.7}
    with pytest.raises(BenchError):
        ring.start_case_figures({-40.0: (0.2, 0.6)})


def test_start_case_times_follow_the_sequencer(tmp_path):
    reference, start, window = ring.start_case_analyses(1.71, 32, 8, 32)
    fall = ring.EN_AT_S + 320e-9
    assert start.fast_fall == pytest.approx(fall) and start.start == pytest.approx(fall)
    assert window == (pytest.approx(fall + 80e-9), pytest.approx(fall + 400e-9))
    assert start.end == pytest.approx(fall + 400e-9)
    for analysis in (reference, start):
        assert [s.band for s in analysis.steps] == list(ring.BANDS) + [ring.START_TRIAL_BAND]
        assert all(s.vd == 0.0 and s.vdd == 1.71 for s in analysis.steps)
        assert [s.length for s in analysis.steps[:-1]] == [ring.START_BAND_S] * 8
        assert not analysis.steps[-1].measure
    assert reference.steps[-1].length == ring.START_HOLD_S
    assert reference.step_max == start.step_max == ring.START_STEP_MAX_S
    run = dev_run(tmp_path)
    text, data = ring.deck(run, "sc", [reference, start], -40.0)
    assert data == ["start_case_reference.dat", "start_case_run.dat"]
    assert ".temp -40" in text
    # the reference: EN high and FAST low from the operating point, with a kick
    assert (start_level(text, "ven"), start_level(text, "vfast")) == (1.71, 0.0)
    assert max(pwl_levels(text, "vfast")) == 0.0 and max(pwl_levels(text, "ikick")) > 0
    # the start run: EN and FAST rise at EN_AT_S, FAST falls after the bias wait, no kick
    waves = ring.stimulus(start)
    times, levels = pwl_points(waves["vfast"])
    assert levels[0] == 0.0 and max(levels) == pytest.approx(1.71)
    assert np.interp(ring.EN_AT_S + 1e-9, times, levels) == pytest.approx(1.71)
    assert np.interp(fall - 1e-9, times, levels) == pytest.approx(1.71)
    assert np.interp(fall + 1e-9, times, levels) == 0.0
    assert pwl_points(waves["ikick"])[1] == [0.0]
    with pytest.raises(BenchError):
        ring.start_case_analyses(1.71, 32, 6, 32)
    # BIAS_CYCLES moves FAST's fall and the count with it
    _, later, window = ring.start_case_analyses(1.71, 48, 8, 32)
    assert later.fast_fall == pytest.approx(ring.EN_AT_S + 480e-9)
    assert window[0] == pytest.approx(ring.EN_AT_S + 560e-9)


def band_sweep_wave(analysis, band_hz, hold_hz, before_hz=400e6, step_s=4e-12):
    """A ring's differential output over one start-case analysis: before_hz until its steps,
    band_hz[band] over each band step, then hold_hz(t) over the held trial band."""
    segments = [(analysis.start, before_hz)]
    for step in analysis.steps[:-1]:
        segments.append((step.length, band_hz[step.band]))
    begin = analysis.start + sum(s.length for s in analysis.steps[:-1])
    slices = 40
    for k in range(slices):
        length = analysis.steps[-1].length / slices
        segments.append((length, hold_hz(begin + (k + 0.5) * length)))
    time, diff = differential(segments, step_s)
    return {"time": time, "diff": diff}


def test_start_case_result_known_answer():
    reference, start, window = ring.start_case_analyses(1.71, 32, 8, 32)
    settled = {band: 400e6 * 1.16 ** band for band in ring.BANDS}
    moved = dict(settled)
    moved[2] *= 1.012
    moved[6] *= 0.994
    # the trial band reads 0.8 % high until 40 ns into the count window and settled after it
    held = settled[ring.START_TRIAL_BAND]
    slow_end = window[0] + 40e-9
    waves = [band_sweep_wave(reference, settled, lambda t: held),
             band_sweep_wave(start, moved, lambda t: held * (1.008 if t < slow_end else 1.0))]
    result = ring.start_case_result(reference, start, window, waves)
    assert result["fall_pct"] == pytest.approx(1.2, abs=0.03)
    assert result["count_pct"] == pytest.approx(0.8 * 40 / 320, abs=0.02)
    waves[1] = band_sweep_wave(start, settled, lambda t: held / 1.005)
    result = ring.start_case_result(reference, start, window, waves)
    assert result["fall_pct"] == pytest.approx(0.0, abs=0.03)
    assert result["count_pct"] == pytest.approx(0.5, abs=0.02)
    dead = {"time": waves[1]["time"], "diff": np.zeros_like(waves[1]["time"])}
    with pytest.raises(BenchError):
        ring.start_case_result(reference, start, window, [waves[0], dead])


# ---------------------------------------------------------------- the divider at the top

def test_div_test_hz_known_answer():
    frequencies = {(7, 0.4, 1.89): 2317e6, (7, -0.4, 1.89): 1500e6, (6, 0.4, 1.89): 2000e6}
    assert ring.div_test_hz(frequencies, 1.89) == pytest.approx(1.1 * 2317e6 * 4 / 3)
    with pytest.raises(KeyError):
        ring.div_test_hz(frequencies, 1.8)


def test_step_levels_known_answer():
    steps = [ring.Step(7, -0.4, 1.89), ring.Step(7, 0.4, 1.89), ring.Step(6, 0.4, 1.89, measure=False)]
    time = np.linspace(0, 40e-9, 40001)
    sine = np.sin(2 * np.pi * 2e9 * time)
    value = np.where(time < 20e-9, 0.9 + 0.1 * sine, 1.2 + 0.3 * sine)
    low, high = ring.step_levels(time, value, steps, 10e-9, 7, 0.4)
    assert (low, high) == (pytest.approx(0.9, abs=1e-3), pytest.approx(1.5, abs=1e-3))
    with pytest.raises(BenchError):
        ring.step_levels(time, value, steps, 10e-9, 6, 0.4)
    with pytest.raises(BenchError):
        ring.step_levels(time, np.full_like(time, 0.9), steps, 10e-9, 7, 0.4)
    with pytest.raises(BenchError):
        ring.step_levels(time, np.full_like(time, np.nan), steps, 10e-9, 7, 0.4)


def test_top_division_errors_counts_miscounts_and_missing_periods():
    clock = 3e9
    steps = [ring.Step(7, 0.4, 1.89, ratio, length=ring.RATIO_STEP_S) for ratio in (8, 6, 7)]
    time, diff, fb, dck = divided(clock, (8, 6, 7), ring.RATIO_STEP_S)
    errors, checked = ring.top_division_errors(time, diff, fb, dck, steps, 0.0, 1.8, clock)
    assert errors == 0 and checked >= 17
    time, diff, fb, dck = divided(clock, (8, 8, 7), ring.RATIO_STEP_S)
    errors, _ = ring.top_division_errors(time, diff, fb, dck, steps, 0.0, 1.8, clock)
    assert errors >= 5
    # a divider that stops: no miscount, but the periods it owes count
    dead = np.where(time < ring.RATIO_STEP_S, fb, 0.0)
    errors, checked = ring.top_division_errors(time, diff, dead, dck, steps, 0.0, 1.8, clock)
    assert errors >= 10
    with pytest.raises(BenchError):
        ring.top_division_errors(time, diff, np.full_like(fb, np.nan), dck, steps, 0.0, 1.8, clock)


def test_divider_deck_drives_one_buffer_from_the_ring_levels(tmp_path):
    run = dev_run(tmp_path, vdd=1.89)
    analysis = ring.divider_analysis(1.89, 3400e6)
    assert analysis.step_max <= 1 / (ring.DIV_STEPS_A_CYCLE * 3400e6)
    assert analysis.step_max > 0.95 / (ring.DIV_STEPS_A_CYCLE * 3400e6)
    assert [s.ratio for s in analysis.steps] == [8, 6, 7]
    text, data = ring.divider_deck(run, analysis, [(0.8, 1.4), (0.7, 1.5)], 3400e6)
    lines = text.splitlines()
    assert data == "div_top.dat"
    source = {line.split()[0]: line for line in lines if line.split() and line.split()[0] in ("vs2p", "vs2n")}
    assert source["vs2p"].split(None, 3)[3] == "sin(1.1 0.3 3.400000e+09 0 0 0)"
    assert source["vs2n"].split(None, 3)[3] == "sin(1.1 0.4 3.400000e+09 0 0 180)"
    assert "rs2p S2P_drv S2P 50" in lines and "rs2n S2N_drv S2N 50" in lines
    assert sum(line.endswith(" phbuf") for line in lines) == 1
    assert sum(line.endswith(" div") for line in lines) == 1
    assert not any(line.endswith(" vco") for line in lines)
    assert (start_level(text, "ven"), start_level(text, "vfast")) == (1.89, 0.0)
    assert ".temp" not in text
