"""Settling measure of the logic bench's lock time."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from measure import settle_time  # noqa: E402

PERIOD = 10e-9
LIMIT = 100e-12


def decay(initial, tau, count, sign=1.0):
    return [(k * PERIOD, sign * initial * math.exp(-k * PERIOD / tau)) for k in range(count)]


def test_exponential_settles_where_it_crosses_the_limit():
    # 1 ns decaying with 200 ns: within 100 ps from 200 ns * ln 10 = 460.5 ns, so at 470 ns
    errors = decay(1e-9, 200e-9, 200)
    assert settle_time(errors, LIMIT, 64) == pytest.approx(470e-9)


def test_negative_errors_settle_alike():
    assert settle_time(decay(1e-9, 200e-9, 200, -1.0), LIMIT, 64) == pytest.approx(470e-9)


def test_limit_twice_as_wide_settles_earlier():
    # 200 ps: 200 ns * ln 5 = 321.9 ns, so at 330 ns
    assert settle_time(decay(1e-9, 200e-9, 200), 2 * LIMIT, 64) == pytest.approx(330e-9)


def test_an_early_pass_through_the_band_is_not_settling():
    # ringing: the error crosses zero early, inside the band, and leaves it again
    errors = [(k * PERIOD, 1e-9 * math.cos(k * 0.3) * math.exp(-k * PERIOD / 300e-9))
              for k in range(300)]
    settled = settle_time(errors, LIMIT, 64)
    inside = [abs(e) <= LIMIT for t, e in errors]
    first_inside = inside.index(True) * PERIOD
    assert settled > first_inside
    assert all(abs(e) <= LIMIT for t, e in errors if t >= settled)
    before = [e for t, e in errors if t < settled]
    assert abs(before[-1]) > LIMIT


def test_late_excursion_moves_settling_after_it():
    errors = decay(1e-9, 200e-9, 200)
    errors[150] = (errors[150][0], -150e-12)
    assert settle_time(errors, LIMIT, 40) == pytest.approx(151 * PERIOD)


def test_too_short_a_hold_fails():
    errors = decay(1e-9, 200e-9, 60)
    with pytest.raises(ValueError, match="fewer than 64"):
        settle_time(errors, LIMIT, 64)


def test_never_settled_fails():
    with pytest.raises(ValueError):
        settle_time([(k * PERIOD, 1e-9) for k in range(100)], LIMIT, 10)


def test_empty_fails():
    with pytest.raises(ValueError):
        settle_time([], LIMIT, 1)


@pytest.mark.parametrize("errors", [
    [(0.0, 0.0), (PERIOD, float("nan"))],
    [(0.0, 0.0), (PERIOD,)],
    [(0.0, 0.0), (PERIOD, "0")],
    [(PERIOD, 0.0), (0.0, 0.0)],
    [(0.0, 0.0), (0.0, 0.0)],
])
def test_garbled_samples_fail(errors):
    with pytest.raises(ValueError):
        settle_time(errors, LIMIT, 1)


def test_bad_limit_or_hold_fails():
    with pytest.raises(ValueError):
        settle_time(decay(1e-9, 200e-9, 100), 0.0, 10)
    with pytest.raises(ValueError):
        settle_time(decay(1e-9, 200e-9, 100), LIMIT, 0)
