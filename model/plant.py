"""Time-domain loop plant."""
import bisect
import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from model.params import BANDS, RATIOS, LoopParams

# Settling to 1 % takes ln(100) time constants
SETTLE_TIME_CONSTANTS = math.log(100)
EDGE_TOLERANCE_S = 1e-16


# ---------------------------------------------------------------- signals

def _moment(power, rate, t):
    """Integral of s**power * exp(-rate * s) over s in [0, t]."""
    x = rate * t
    if abs(x) < 0.5:
        # series: the closed form cancels badly for a slow rate
        total, term, n = 0.0, 1.0, 0
        while True:
            piece = term * t ** (power + n + 1) / (power + n + 1)
            total += piece
            if abs(piece) <= 1e-17 * abs(total) or n > 40:
                return total
            n += 1
            term *= -rate / n
    factorial = math.factorial(power)
    tail = sum(factorial / math.factorial(j) * t ** j / rate ** (power + 1 - j)
               for j in range(power + 1))
    return factorial / rate ** (power + 1) - math.exp(-x) * tail


class Signal:
    """A sum of terms c * t**k * exp(-a * t), with t from the start of a segment."""

    def __init__(self, terms=None):
        self.terms = {}
        for key, coefficient in (terms or {}).items():
            if coefficient != 0.0:
                self.terms[key] = coefficient

    @classmethod
    def constant(cls, value):
        return cls({(0, 0.0): value})

    @classmethod
    def exponential(cls, value, rate):
        return cls({(0, rate): value})

    def __add__(self, other):
        other = other if isinstance(other, Signal) else Signal.constant(other)
        terms = dict(self.terms)
        for key, coefficient in other.terms.items():
            terms[key] = terms.get(key, 0.0) + coefficient
        return Signal(terms)

    __radd__ = __add__

    def __mul__(self, other):
        if not isinstance(other, Signal):
            return Signal({key: c * other for key, c in self.terms.items()})
        terms = {}
        for (k1, a1), c1 in self.terms.items():
            for (k2, a2), c2 in other.terms.items():
                key = (k1 + k2, a1 + a2)
                terms[key] = terms.get(key, 0.0) + c1 * c2
        return Signal(terms)

    __rmul__ = __mul__

    def __call__(self, t):
        return sum(c * t ** k * math.exp(-a * t) for (k, a), c in self.terms.items())

    def integral(self, t):
        """Integral from the segment's start to t."""
        return sum(c * _moment(k, a, t) for (k, a), c in self.terms.items())

    def lowpass(self, tau, initial):
        """Output y of tau * y' = x - y from y(0) = initial, x being this signal."""
        pole = 1.0 / tau
        terms = {(0, pole): initial}
        for (k, a), c in self.terms.items():
            rate = a - pole
            if abs(rate) < 1e-6 * pole:
                # the input's rate equals the pole: nudge it to keep the closed form
                rate = 1e-6 * pole
            # y = pole * exp(-pole t) * c * moment(k, rate, t), in closed form
            factorial = math.factorial(k)
            terms[(0, pole)] = terms.get((0, pole), 0.0) + pole * c * factorial / rate ** (k + 1)
            for j in range(k + 1):
                key = (j, rate + pole)
                terms[key] = terms.get(key, 0.0) - pole * c * factorial / (
                    math.factorial(j) * rate ** (k + 1 - j))
        return Signal(terms)


# ---------------------------------------------------------------- interface

@dataclass
class Controls:
    """The logic's outputs to the analog, held over one call of Plant.run."""
    en: int = 1
    fast: int = 1
    loopen: int = 0
    pfden: int = 0
    band: int = 0
    ratio: int = 8

    def __post_init__(self):
        for name in ("en", "fast", "loopen", "pfden"):
            if getattr(self, name) not in (0, 1):
                raise ValueError(f"{name} = {getattr(self, name)!r} is not 0 or 1")
        if self.band not in range(BANDS):
            raise ValueError(f"band = {self.band!r} is not 0 to {BANDS - 1}")
        if self.ratio not in RATIOS:
            raise ValueError(f"ratio = {self.ratio!r} is not one of {RATIOS}")


@dataclass
class Step:
    """What one call of Plant.run produced."""
    fb_edges: list = field(default_factory=list)
    fb_falls: list = field(default_factory=list)
    perr: list = field(default_factory=list)


class Plant:
    """The loop's analog blocks between REF, FB and the logic's outputs, event by event.

    Between events the pump current is constant, so the filter, the V-to-I pole, the
    ring line and the ring's phase are advanced in closed form, and FB edges are found
    by root-finding the phase. Vd = VCP - VCN; each side's filter is C1 across R3 + C2,
    driven by +-Icp, so Vd = 2 v with v the voltage of one side."""

    def __init__(self, params: LoopParams, fb_dead=False):
        params.check()
        self.params = params
        self.fb_dead = fb_dead
        self.time = 0.0
        self.phase_errors = []

        # filter: charge on C1 + C2 and the voltage across R3, one side
        self._charge = 0.0
        self._across_r3 = 0.0
        self._clamp = 0
        self._vd_ring = 0.0
        self._line = 0.0
        self._controls = Controls(en=0, fast=1, loopen=0, pfden=0, band=0, ratio=8)

        # ring phase in cycles, and the divider's next edges in the same units
        self._phase = 0.0
        self._next_rise = None
        self._next_fall = None
        self._fb_high = False
        self._last_fb = None

        # phase detector and pump
        self._up = None
        self._down = None
        self._reset_at = None
        self._perr = 0
        self._current = 0.0
        self._current_changes = []
        self._pending_errors = []
        self._kicks = []

    # ------------------------------------------------------------ state

    @property
    def vd(self):
        """Vd = VCP - VCN now, volts."""
        return self._vd_now()

    @property
    def frequency(self):
        """The ring's frequency now, Hz."""
        return self._frequency(self._vd_ring, self._line)

    @property
    def perr(self):
        return self._perr

    def _vd_now(self):
        p = self.params
        if not self._controls.loopen:
            return 0.0
        if self._clamp:
            return self._clamp * p.vd_limit_v
        return 2 * (self._charge + p.c2_f * self._across_r3) / (p.c1_f + p.c2_f)

    def _frequency(self, vd_ring, line):
        p = self.params
        band = self._controls.band
        if not self._controls.en:
            return 0.0
        return line * (p.band_hz[band] + p.kvco_hz_per_v[band] * vd_ring)

    def kick(self, t, seconds):
        """Move the ring's output edges later by seconds from time t on (a disturbance)."""
        if t < self.time:
            raise ValueError(f"kick at {t:.6e} s is before the plant's time {self.time:.6e} s")
        bisect.insort(self._kicks, (t, seconds))

    # ------------------------------------------------------------ one call

    def run(self, t_end, controls: Controls, ref_edges):
        """Advance to t_end with these controls held and REF rising at ref_edges."""
        if not isinstance(controls, Controls):
            raise TypeError("controls must be a Controls")
        if t_end < self.time:
            raise ValueError(f"t_end {t_end:.6e} s is before the plant's time {self.time:.6e} s")
        edges = [float(t) for t in ref_edges]
        if any(t <= self.time or t > t_end for t in edges):
            raise ValueError("REF edges must lie in (plant.time, t_end]")
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise ValueError("REF edges must rise in time")

        step = Step()
        self._apply(controls, step)
        edges.reverse()
        while True:
            candidates = [t_end]
            if edges:
                candidates.append(edges[-1])
            if self._reset_at is not None:
                candidates.append(self._reset_at)
            if self._current_changes:
                candidates.append(self._current_changes[0][0])
            if self._kicks:
                candidates.append(self._kicks[0][0])
            target = min(candidates)
            self._advance(target, step)
            now = self.time

            # events due now, in a fixed order
            while self._current_changes and self._current_changes[0][0] <= now:
                self._current = self._current_changes.pop(0)[1]
            if self._reset_at is not None and self._reset_at <= now:
                self._reset(step)
            while self._kicks and self._kicks[0][0] <= now:
                seconds = self._kicks.pop(0)[1]
                self._phase -= seconds * self.frequency
            if edges and edges[-1] <= now:
                self._ref_edge(edges.pop(), step)
            if now >= t_end and not edges and not self._due(now):
                break
        self._resolve_errors()
        return step

    def _due(self, now):
        """Whether an event is still waiting at this instant."""
        return ((self._current_changes and self._current_changes[0][0] <= now)
                or (self._reset_at is not None and self._reset_at <= now)
                or (self._kicks and self._kicks[0][0] <= now))

    def _apply(self, controls, step):
        old = self._controls
        self._controls = controls
        if not controls.loopen:
            self._charge = 0.0
            self._across_r3 = 0.0
            self._clamp = 0
        if old.loopen and not controls.loopen:
            self._current_changes.clear()
            self._current = 0.0
        if not controls.pfden and (self._up is not None or self._down is not None
                                   or self._reset_at is not None):
            self._up = self._down = self._reset_at = None
            self._pump_change(self.time)
        if not controls.pfden and self._perr:
            self._perr = 0
            step.perr.append((self.time, 0))
        if self._next_rise is None:
            self._next_rise = self._phase + controls.ratio - controls.ratio // 2

    # ------------------------------------------------------------ phase detector

    def _pump_change(self, t):
        up = self._up is not None
        down = self._down is not None
        current = self.params.icp_a * (int(up) - int(down)) if self._controls.loopen else 0.0
        self._current_changes.append((t + self.params.loop_delay_s, current))

    def _ref_edge(self, t, step):
        if not self._controls.pfden:
            return
        self._pending_errors.append((t, self._last_fb))
        if self._reset_at is None and self._up is None:
            self._up = t
            self._pump_change(t)
            if self._down is not None:
                self._reset_at = t + self.params.reset_pulse_s

    def _fb_edge(self, t, step):
        step.fb_edges.append(t)
        self._last_fb = t
        self._resolve_errors()
        if not self._controls.pfden:
            return
        if self._reset_at is None and self._down is None:
            self._down = t
            self._pump_change(t)
            if self._up is not None:
                self._reset_at = t + self.params.reset_pulse_s

    def _reset(self, step):
        t = self._reset_at
        width = max(t - self._up, t - self._down)
        self._up = self._down = self._reset_at = None
        self._pump_change(t)
        level = int(width > self.params.perr_window_s)
        if level != self._perr:
            self._perr = level
            step.perr.append((t, level))

    def _resolve_errors(self):
        """Pair each REF edge with its nearest FB edge once that is known."""
        waiting = []
        for ref, before in self._pending_errors:
            after = self._last_fb
            if after is None or after < ref or (before is not None and after <= before):
                after = None
            if after is not None and (before is None or after - ref < ref - before):
                error = after - ref
            elif before is not None and (after is not None or self.time >= 2 * ref - before):
                error = before - ref
            else:
                waiting.append((ref, before))
                continue
            bisect.insort(self.phase_errors, (ref, error))
        self._pending_errors = waiting

    # ------------------------------------------------------------ closed-form segments

    def _segment(self):
        """Signals of Vd, the ring's Vd and the ring's frequency over the coming segment."""
        p = self.params
        c = self._controls
        total = p.c1_f + p.c2_f
        if not c.loopen:
            vd = Signal()
            across = Signal()
        elif self._clamp:
            across = Signal.exponential(self._across_r3, 1.0 / (p.r3_ohm * p.c2_f))
            vd = Signal.constant(self._clamp * p.vd_limit_v)
        else:
            filter_pole = total / (p.r3_ohm * p.c1_f * p.c2_f)
            final = self._current * p.r3_ohm * p.c2_f / total
            across = (Signal.constant(final)
                      + Signal.exponential(self._across_r3 - final, filter_pole))
            charge = Signal({(0, 0.0): self._charge, (1, 0.0): self._current})
            vd = (charge + across * p.c2_f) * (2.0 / total)
        vd_ring = vd.lowpass(1.0 / (2 * math.pi * p.vco_pole_hz), self._vd_ring)
        target = float(c.en)
        settle = (p.bias_settle_s / SETTLE_TIME_CONSTANTS if (c.fast or not c.en)
                  else p.ring_filter_s)
        line = Signal.constant(target) + Signal.exponential(self._line - target, 1.0 / settle)
        if c.en:
            frequency = line * (vd_ring * p.kvco_hz_per_v[c.band] + p.band_hz[c.band])
        else:
            frequency = Signal()
        return vd, across, vd_ring, line, frequency

    def _update_clamp(self):
        """Leave the limit when the net current into C1 turns inward; take it when at the
        limit and the net current turns outward."""
        p = self.params
        if not self._controls.loopen:
            return
        net = self._current - self._across_r3 / p.r3_ohm
        if self._clamp and net * self._clamp <= 0:
            self._charge = ((p.c1_f + p.c2_f) * self._clamp * p.vd_limit_v / 2
                            - p.c2_f * self._across_r3)
            self._clamp = 0
        elif not self._clamp:
            vd = self._vd_now()
            side = 1 if vd > 0 else -1
            if abs(vd) >= p.vd_limit_v * (1 - 1e-12) and net * side > 0:
                self._clamp = side

    def _limit_crossing(self, vd, span):
        """First time in (0, span] at which the free Vd reaches +-vd_limit_v, or None."""
        limit = self.params.vd_limit_v
        slope = vd.terms.get((1, 0.0), 0.0)
        points = [0.0, span]
        exponential = [(key, c) for key, c in vd.terms.items() if key[1] > 0]
        if exponential and slope != 0.0:
            (_, rate), c = exponential[0]
            # Vd' = slope - rate c exp(-rate t) vanishes once at most
            ratio = slope / (rate * c)
            if ratio > 0:
                turn = -math.log(ratio) / rate
                if 0.0 < turn < span:
                    points.insert(1, turn)
        first = None
        for sign in (1, -1):
            for left, right in zip(points, points[1:]):
                low, high = sign * vd(left) - limit, sign * vd(right) - limit
                if low < 0.0 <= high:
                    when = brentq(lambda t: sign * vd(t) - limit, left, right,
                                  xtol=EDGE_TOLERANCE_S)
                    if first is None or when < first[0]:
                        first = (when, sign)
                    break
        return first

    def _advance(self, t_to, step):
        """Advance the state toward t_to; stop early at an FB edge, which schedules events."""
        while self.time < t_to:
            self._update_clamp()
            span = t_to - self.time
            vd, across, vd_ring, line, frequency = self._segment()
            stop, event = span, None

            if self._controls.loopen and not self._clamp:
                crossing = self._limit_crossing(vd, span)
                if crossing is not None and crossing[0] < stop:
                    stop, event = crossing[0], ("limit", crossing[1])

            if not self.fb_dead:
                target = min(self._next_rise, self._next_fall) if self._fb_high else self._next_rise
                if self._phase + frequency.integral(stop) >= target:
                    when = brentq(lambda t: self._phase + frequency.integral(t) - target,
                                  0.0, stop, xtol=EDGE_TOLERANCE_S)
                    stop, event = when, ("fb", None)

            # state at the end of the segment
            self._phase += frequency.integral(stop)
            self._vd_ring = vd_ring(stop)
            self._line = line(stop)
            if self._controls.loopen:
                self._across_r3 = across(stop)
                if not self._clamp:
                    self._charge += self._current * stop
            self.time = t_to if stop == span else self.time + stop

            if event and event[0] == "limit":
                self._clamp = event[1]
            elif event and event[0] == "fb":
                self._divider_edge(step)
                break
        self._resolve_errors()

    def _divider_edge(self, step):
        ratio = self._controls.ratio
        if self._fb_high and self._next_fall <= self._next_rise:
            self._fb_high = False
            step.fb_falls.append(self.time)
            self._phase = max(self._phase, self._next_fall)
            return
        self._phase = max(self._phase, self._next_rise)
        rise = self._next_rise
        self._next_fall = rise + ratio // 2
        self._next_rise = rise + ratio
        self._fb_high = True
        self._fb_edge(self.time, step)
