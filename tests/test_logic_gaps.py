"""REF-gap measures and FB edge offsets of the logic bench."""
import math
import random
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from cases import gap_outcome, longest_period  # noqa: E402
from harness import ACQUIRE, HOLDOVER, LOCKED, fb_delays  # noqa: E402

PERIOD_PS = 10_000
GAP_PS = 100 * PERIOD_PS


def loop_of(states, pfden, perr, errors):
    """A finished case: one trace entry a REF edge from t = 0, and the plant's phase errors."""
    trace = [{"t_ps": k * PERIOD_PS, "STATE": s, "PFDEN": p, "perr": e}
             for k, (s, p, e) in enumerate(zip(states, pfden, perr))]
    return SimpleNamespace(trace=trace, plant=SimpleNamespace(phase_errors=errors))


def decay(initial_s, tau_s, count, start_ps=GAP_PS):
    return [((start_ps + k * PERIOD_PS) * 1e-12, initial_s * math.exp(-k * PERIOD_PS * 1e-12 / tau_s))
            for k in range(1, count + 1)]


def ridden(count=400):
    return [LOCKED] * count, [1] * count


# ---------------------------------------------------------------- gap_outcome

def test_ride_through_settles_where_the_decay_crosses_100_ps():
    # 2 ns decaying with 200 ns: within 100 ps from 200 ns * ln 20 = 599.1 ns, so the 60th edge
    states, pfden = ridden()
    perr = [0] * 101 + [1] * 30 + [0] * 269
    held, worst_ns, perr_cycles, settle_us = gap_outcome(
        loop_of(states, pfden, perr, decay(2e-9, 200e-9, 300)), GAP_PS)
    assert not held
    assert worst_ns == pytest.approx(2 * math.exp(-10e-9 / 200e-9), rel=1e-9)
    assert perr_cycles == 30
    assert settle_us == pytest.approx(0.60)


def test_samples_before_the_gap_are_left_out():
    states, pfden = ridden()
    perr = [1] * 100 + [0] * 300
    errors = [(k * PERIOD_PS * 1e-12, 8e-9) for k in range(1, 100)] + decay(1e-9, 100e-9, 300)
    held, worst_ns, perr_cycles, settle_us = gap_outcome(loop_of(states, pfden, perr, errors), GAP_PS)
    assert worst_ns < 1.0
    assert perr_cycles == 0
    assert settle_us == pytest.approx(0.24)


@pytest.mark.parametrize("first, second", [(-3e-9, 2e-9), (3e-9, -2e-9), (2e-9, -3e-9), (-2e-9, 3e-9)])
def test_worst_phase_is_the_largest_magnitude_either_sign(first, second):
    states, pfden = ridden()
    errors = [((GAP_PS + PERIOD_PS) * 1e-12, first), ((GAP_PS + 2 * PERIOD_PS) * 1e-12, second)]
    errors += decay(50e-12, 100e-9, 100, GAP_PS + 2 * PERIOD_PS)
    worst_ns = gap_outcome(loop_of(states, pfden, [0] * 400, errors), GAP_PS)[1]
    assert worst_ns == pytest.approx(3.0)


def test_pfden_dropped_in_lock_is_a_holdover():
    states, pfden = ridden()
    pfden[150] = 0
    assert gap_outcome(loop_of(states, pfden, [0] * 400, decay(1e-9, 100e-9, 300)), GAP_PS)[0]


def test_holdover_state_is_a_holdover():
    states, pfden = ridden()
    states[150] = HOLDOVER
    assert gap_outcome(loop_of(states, pfden, [0] * 400, decay(1e-9, 100e-9, 300)), GAP_PS)[0]


def test_pfden_low_outside_lock_or_before_the_gap_is_no_holdover():
    states, pfden = ridden()
    states[150], pfden[150] = ACQUIRE, 0
    pfden[50] = 0
    assert not gap_outcome(loop_of(states, pfden, [0] * 400, decay(1e-9, 100e-9, 300)), GAP_PS)[0]


def test_never_settled_gives_no_time():
    states, pfden = ridden()
    errors = [((GAP_PS + k * PERIOD_PS) * 1e-12, 1e-9) for k in range(1, 300)]
    assert gap_outcome(loop_of(states, pfden, [0] * 400, errors), GAP_PS)[3] is None


def test_too_short_a_settled_run_gives_no_time():
    states, pfden = ridden()
    assert gap_outcome(loop_of(states, pfden, [0] * 400, decay(1e-9, 10e-9, 60)), GAP_PS)[3] is None


@pytest.mark.parametrize("errors", [
    [((GAP_PS + PERIOD_PS) * 1e-12, float("nan"))] + decay(1e-10, 1e-8, 100, GAP_PS + PERIOD_PS),
    [((GAP_PS + PERIOD_PS) * 1e-12,)] + decay(1e-10, 1e-8, 100, GAP_PS + PERIOD_PS),
    [],
])
def test_garbled_or_missing_phase_errors_give_no_time(errors):
    states, pfden = ridden()
    try:
        settle = gap_outcome(loop_of(states, pfden, [0] * 400, errors), GAP_PS)[3]
    except (ValueError, TypeError):
        return
    assert settle is None


def test_garbled_trace_fails():
    with pytest.raises(KeyError):
        gap_outcome(SimpleNamespace(trace=[{"t_ps": GAP_PS + 1}],
                                    plant=SimpleNamespace(phase_errors=[])), GAP_PS)


# ---------------------------------------------------------------- longest_period

def test_longest_period_after_the_gap():
    edges = [k * PERIOD_PS for k in range(10)] + [10 * PERIOD_PS + 1_200, 11 * PERIOD_PS + 3_000,
                                                     12 * PERIOD_PS + 4_000, 13 * PERIOD_PS + 4_500]
    assert longest_period(edges, 5 * PERIOD_PS) == 11_800


def test_longest_period_ignores_a_stretch_before_the_gap():
    edges = [0, 30_000] + [30_000 + k * PERIOD_PS for k in range(1, 5)] + [80_000]
    assert longest_period(edges, 20_000) == 10_000
    assert longest_period(edges, -1) == 30_000


@pytest.mark.parametrize("edges", [[], [GAP_PS + 1], [GAP_PS + 2, GAP_PS + 1], [GAP_PS + 1, GAP_PS + 1]])
def test_too_few_or_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        longest_period(edges, GAP_PS)


# ---------------------------------------------------------------- fb_delays

def test_jitter_centred_on_ref_and_causal():
    delays, lead = fb_delays(20_000, 0, 100, random.Random(1))
    assert lead == 100
    offsets = [d - lead for d in delays]
    assert min(delays) >= 0
    assert min(offsets) == -100 and max(offsets) == 100
    assert abs(sum(offsets) / len(offsets)) < 2


def test_fixed_offset_is_late_and_needs_no_lead():
    delays, lead = fb_delays(10, 300, 0, random.Random(1))
    assert lead == 0
    assert delays == [300] * 10


def test_offset_smaller_than_jitter():
    delays, lead = fb_delays(20_000, 40, 100, random.Random(2))
    assert lead == 60
    offsets = [d - lead for d in delays]
    assert min(delays) >= 0
    assert min(offsets) == -60 and max(offsets) == 140


def test_same_seed_same_edges_other_seed_other_edges():
    first = fb_delays(50, 0, 100, random.Random(5))
    assert first == fb_delays(50, 0, 100, random.Random(5))
    assert first != fb_delays(50, 0, 100, random.Random(6))


@pytest.mark.parametrize("offset, jitter", [(-1, 0), (0, -1)])
def test_negative_offset_or_jitter_fails(offset, jitter):
    with pytest.raises(ValueError):
        fb_delays(1, offset, jitter, random.Random(1))
