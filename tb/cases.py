"""Cases of the logic bench, one a simulation."""
import json
import math
import os
import traceback
from dataclasses import replace
from pathlib import Path

import cocotb

from harness import (ACQUIRE, BAND, BAND_OVERRIDE, BIAS, CAUSE_HIGH, CAUSE_LOST, CAUSE_LOW,
                     CAUSE_NO_FB, CTRL, CTRL_AUTO_RELOCK, CTRL_EN, CTRL_OE_FORCE, CTRL_RESTART,
                     DUTY, FAILED, HOLDOVER, LOCKED, OFF, PERIOD_PS, RATIO_CODE, SEARCH,
                     STATUS, STATUS_LOL, Loop, load_params, status_fields)
from measure import settle_time

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "model" / "corners"

LOCK_LIMIT_US = 5.0
SETTLED_PS = 100.0
BIAS_CYCLES = 32
STEP_CYCLES = 40
RETRY_EN_LOW = 4
COUNT_WINDOW = 32
REACH = 8
CTRL_RESET = CTRL_EN | (RATIO_CODE[8] << 1) | CTRL_AUTO_RELOCK
RATIO_REFUSED = 3 << 1
LOCK_HELD_CYCLES = 4096
# FB's edges around REF's in a locked loop, as the logic's branch sees them
LOCKED_JITTER_PS = 100


def corner(name):
    return load_params(CORNERS / f"{name}.json")


def ctrl_word(ratio, extra=0):
    return CTRL_EN | CTRL_AUTO_RELOCK | (RATIO_CODE[ratio] << 1) | extra


def band_counts(params, ratio):
    """FB count of each band at Vd = 0 over the search's window."""
    return [COUNT_WINDOW * f / (ratio * params.fref_hz) for f in params.band_hz]


def fitting_bands(params, ratio):
    """Bands the search may keep: nearest the target within the count's one-count resolution."""
    errors = [abs(c - COUNT_WINDOW) for c in band_counts(params, ratio)]
    best = min(errors)
    return {b for b, e in enumerate(errors) if e <= best + 1}


def geometric_plan(params, ratio, band, fraction, step=1.16):
    """Bands a step apart with the target fraction of a step above band `band`;
    Kvco keeps its ratio to frequency."""
    target = ratio * params.fref_hz
    bands = [target * step ** (b - band - fraction) for b in range(8)]
    per_volt = params.kvco_hz_per_v[2] / params.band_hz[2]
    return replace(params, band_hz=bands, kvco_hz_per_v=[per_volt * f for f in bands])


def scaled(params, factor, kvco=True):
    bands = [f * factor for f in params.band_hz]
    gains = [k * factor for k in params.kvco_hz_per_v] if kvco else list(params.kvco_hz_per_v)
    return replace(params, band_hz=bands, kvco_hz_per_v=gains)


def band_at(params, band, hz):
    """Every band scaled so that band `band` sits at hz, whatever the corner file's band plan."""
    return scaled(params, hz / params.band_hz[band])


def off_target(params, target, factor):
    """Every band scaled so that the band nearest target sits at factor times target."""
    nearest = min(range(len(params.band_hz)), key=lambda b: abs(params.band_hz[b] - target))
    return band_at(params, nearest, factor * target)


def shift_bands(loop, factor):
    """Move every band of the running plant, as a temperature drift would."""
    loop.plant.params.band_hz[:] = [f * factor for f in loop.plant.params.band_hz]


# ---------------------------------------------------------------- steps

async def boot(loop, ratio=8):
    """Reset, and select the ratio as early as the registers allow; returns the time
    that the sequence starts from (RSTN release, or the end of the RATIO write)."""
    await loop.start()
    if ratio == 8:
        return loop.reset_released_ps
    await loop.cycles(2)
    error = await loop.write(CTRL, ctrl_word(ratio))
    loop.checks.check(error == 0, f"CTRL write of ratio {ratio} accepted", f"PSLVERR = {error}")
    return loop.now_ps


async def run_to_lock(loop, limit_us=LOCK_LIMIT_US, after_ps=None):
    start = loop.now_ps if after_ps is None else after_ps
    count = int(limit_us * 1e6 / PERIOD_PS) - (loop.now_ps - start) // PERIOD_PS + 1
    await loop.cycles(max(count, 1), until=lambda o: o["LOCK"] == 1)
    return loop.outputs["LOCK"] == 1


def transitions(loop, name, after_ps=0):
    """(time, old, new) of each change of one traced signal."""
    changes, last = [], None
    for entry in loop.trace:
        if entry["t_ps"] < after_ps:
            last = entry[name]
            continue
        if last is not None and entry[name] != last:
            changes.append((entry["t_ps"], last, entry[name]))
        last = entry[name]
    return changes


def check_always(loop, what, predicate, after_ps=0, before_ps=None):
    for entry in loop.trace:
        if entry["t_ps"] < after_ps or (before_ps is not None and entry["t_ps"] > before_ps):
            continue
        if not predicate(entry):
            return loop.checks.check(False, what, f"not so at {entry['t_ps'] * 1e-6:.3f} us: "
                                     + ", ".join(f"{k}={entry[k]}" for k in
                                                 ("EN", "FAST", "LOOPEN", "PFDEN", "B", "OE",
                                                  "LOCK", "FAIL", "CAUSE", "STATE")))
    return loop.checks.check(True, what)


def check_common(loop):
    """Rules that hold at every REF edge of every case."""
    check_always(loop, "LOCK never 1 while FAIL is 1", lambda e: not (e["LOCK"] and e["FAIL"]))
    check_always(loop, "LOCK only in the locked state", lambda e: not e["LOCK"] or e["STATE"] == LOCKED)
    check_always(loop, "PFDEN only with LOOPEN", lambda e: not e["PFDEN"] or e["LOOPEN"])
    check_always(loop, "PREADY high", lambda e: e["PREADY"] == 1)


def check_sequence(loop, start_ps, ratio, params, expect_band=None, lock_from_ps=None):
    """Bias, search and closing timed from start_ps; returns (kept band, LOCK time in us
    from lock_from_ps, by default start_ps)."""
    checks = loop.checks
    fast_fall = next((t for t, old, new in transitions(loop, "FAST", start_ps) if new == 0), None)
    loop_rise = next((t for t, old, new in transitions(loop, "LOOPEN", start_ps) if new == 1), None)
    pfd_rise = next((t for t, old, new in transitions(loop, "PFDEN", start_ps) if new == 1), None)
    lock = loop.first(lambda e: e["LOCK"] == 1, start_ps)
    if not checks.check(fast_fall is not None and loop_rise is not None and pfd_rise is not None,
                        "FAST falls, LOOPEN and PFDEN rise",
                        f"FAST fall {fast_fall}, LOOPEN rise {loop_rise}, PFDEN rise {pfd_rise} ps"):
        return None, None
    bias = (fast_fall - start_ps) / PERIOD_PS
    checks.check(BIAS_CYCLES <= bias <= BIAS_CYCLES + 2, "bias with FAST for 32 REF cycles",
                 f"{bias:.1f} cycles from the start")
    search = (loop_rise - fast_fall) // PERIOD_PS
    kept = loop.first(lambda e: e["t_ps"] >= loop_rise)["B"]
    expected = 3 * STEP_CYCLES if kept == 7 else 4 * STEP_CYCLES
    checks.check(search == expected, "search of three steps and the neighbour, 40 cycles each",
                 f"{search} cycles")
    checks.check(pfd_rise - loop_rise == PERIOD_PS, "PFDEN one REF cycle after LOOPEN",
                 f"{(pfd_rise - loop_rise) / PERIOD_PS:.0f} cycles")
    check_always(loop, "loop open during bias and search", lambda e: not e["LOOPEN"] and not e["PFDEN"],
                 start_ps + 2 * PERIOD_PS, loop_rise - 1)
    allowed = {expect_band} if expect_band is not None else fitting_bands(params, ratio)
    counts = ", ".join(f"{c:.1f}" for c in band_counts(params, ratio))
    checks.check(kept in allowed, "kept band nearest the target",
                 f"kept {kept}, expected {sorted(allowed)}; counts at Vd = 0: {counts}")
    if not checks.check(lock is not None, "LOCK", "LOCK never rose"):
        return kept, None
    lock_us = (lock["t_ps"] - (start_ps if lock_from_ps is None else lock_from_ps)) * 1e-6
    checks.check(lock_us <= LOCK_LIMIT_US, "LOCK within 5 us", f"{lock_us:.3f} us")
    return kept, lock_us


async def check_status(loop, what, **expected):
    word, error = await loop.read(STATUS)
    fields = status_fields(word or 0)
    wrong = {k: fields[k] for k, v in expected.items() if fields[k] != v}
    loop.checks.check(word is not None and error == 0 and not wrong, what,
                      f"STATUS = {word:#06x}: " + ", ".join(f"{k}={v}" for k, v in fields.items())
                      if word is not None else "STATUS unknown")
    return fields


def final_phase_ok(loop, what, count=20):
    errors = loop.plant.phase_errors[-count:]
    worst = max((abs(e) for _, e in errors), default=math.inf) * 1e12
    return loop.checks.check(len(errors) == count and worst <= SETTLED_PS, what,
                             f"largest |phase error| of the last {count} REF edges {worst:.1f} ps")


# ---------------------------------------------------------------- cases

async def case_reset(loop):
    """Every register starts unknown; RSTN alone sets every output."""
    await loop.start()
    first = loop.trace[0]
    expected = {"EN": 1, "FAST": 1, "LOOPEN": 0, "PFDEN": 0, "B": 4, "R6": 0, "R7": 0, "R8": 1,
                "D": 0, "OE": 0, "LOCK": 0, "PRDATA": 0, "PREADY": 1, "PSLVERR": 0}
    wrong = {k: first[k] for k, v in expected.items() if first[k] != v}
    loop.checks.check(not wrong and not loop.unknown, "outputs at their reset values with RSTN low",
                      f"wrong {wrong}, unknown {sorted(loop.unknown)}")
    await loop.cycles(2)
    for address, value, name in ((CTRL, CTRL_RESET, "CTRL"), (BAND, 0, "BAND"), (DUTY, 0, "DUTY")):
        word, error = await loop.read(address)
        loop.checks.check(word == value and error == 0, f"{name} reads its reset value",
                          f"{word!r}, PSLVERR {error}")
    await check_status(loop, "STATUS after reset", LOCK=0, FAIL=0, LOL=0, REFLOST=0, BAND_NOW=4,
                       STATE=BIAS)
    locked = await run_to_lock(loop)
    loop.checks.check(locked, "LOCK with no writes")

    # RSTN asserts without REF: outputs go to reset between REF edges
    loop.events.append((loop.now_ps + 2_000, "RSTN", 0))
    loop.events.append((loop.now_ps + 3_000, "PROBE", None))
    await loop.cycle()
    probe = loop.probes[-1]
    wrong = {k: probe[k] for k, v in expected.items() if probe[k] != v}
    loop.checks.check(not wrong, "RSTN asserts asynchronously", f"1 ns after RSTN fell: wrong {wrong}")
    loop.events.append((loop.now_ps + 4_000, "RSTN", 1))
    loop.reset_released_ps = loop.now_ps + 4_000
    again = loop.now_ps
    await loop.cycles(2)
    locked = await run_to_lock(loop, after_ps=again)
    loop.checks.check(locked, "LOCK again after a second reset")
    check_common(loop)


def case_lock(corner_name, ratio):
    async def run(loop):
        start = await boot(loop, ratio)
        await run_to_lock(loop, after_ps=start)
        kept, lock_us = check_sequence(loop, start, ratio, loop.plant.params,
                                       lock_from_ps=loop.reset_released_ps)
        check_always(loop, "OE follows LOCK", lambda e: e["OE"] == e["LOCK"])
        if lock_us is None:
            check_common(loop)
            return {}
        locked_at = loop.now_ps
        await loop.cycles(200)
        check_always(loop, "LOCK held for 200 cycles", lambda e: e["LOCK"] == 1, locked_at)
        check_always(loop, "PERR low in lock", lambda e: e["perr"] == 0, locked_at + 20 * PERIOD_PS)
        final_phase_ok(loop, "phase error settled within 100 ps")
        await check_status(loop, "STATUS in lock", LOCK=1, FAIL=0, LOL=0, REFLOST=0,
                           BAND_NOW=kept, STATE=LOCKED)
        check_common(loop)
        return {"lock_us": round(lock_us, 3), "band": kept}
    run.__doc__ = (f"Reset to LOCK at {corner_name}, /{ratio}, "
                   + ("no register write." if ratio == 8 else "RATIO written, no other write."))
    return run


def case_between(ratio, band, fraction, expect, step=1.16):
    async def run(loop):
        start = await boot(loop, ratio)
        await run_to_lock(loop, after_ps=start)
        kept, lock_us = check_sequence(loop, start, ratio, loop.plant.params, expect_band=expect,
                                       lock_from_ps=loop.reset_released_ps)
        check_common(loop)
        return {"band": kept, "lock_us": lock_us}
    run.__doc__ = (f"/{ratio}: target {fraction:.0%} of a {step - 1:.0%} step above band {band}; "
                   f"band {expect} is nearer")
    return run


async def case_r1(loop):
    """Bands 3 and 4 at 705 and 805 MHz, /8: band 4 counts 32.2 and must be kept."""
    start = await boot(loop)
    await run_to_lock(loop, after_ps=start)
    check_sequence(loop, start, 8, loop.plant.params, expect_band=4)
    check_common(loop)


def case_no_band(ratio, cause, band):
    async def run(loop):
        start = await boot(loop, ratio)
        await loop.cycles(400, until=lambda o: o["FAIL"] == 1)
        fail = loop.first(lambda e: e["FAIL"] == 1)
        if loop.checks.check(fail is not None, "FAIL set"):
            fail_at = fail["t_ps"]
            await loop.cycles(100)
            fast_fall = next((t for t, _, new in transitions(loop, "FAST", start) if new == 0), 0)
            steps = (fail_at - fast_fall) / PERIOD_PS
            loop.checks.check(steps in (3 * STEP_CYCLES, 4 * STEP_CYCLES),
                              "FAIL at the end of the search", f"{steps:.0f} cycles after FAST fell")
            loop.checks.check(fail["CAUSE"] == cause, "FAIL with its cause",
                              f"CAUSE {fail['CAUSE']}, expected {cause}")
            loop.checks.check(fail["B"] == band, "FAIL reports the band it ended on",
                              f"band {fail['B']}, expected {band}")
            check_always(loop, "sequence stops in FAIL",
                         lambda e: e["STATE"] == FAILED and e["FAIL"] == 1 and e["B"] == band, fail_at)
            await check_status(loop, "STATUS reads FAIL", FAIL=1, CAUSE=cause, LOCK=0,
                               BAND_NOW=band, STATE=FAILED)
        check_always(loop, "LOCK never 1", lambda e: e["LOCK"] == 0)
        check_always(loop, "outputs gated", lambda e: e["OE"] == 0)
        check_always(loop, "loop kept open", lambda e: e["LOOPEN"] == 0 and e["PFDEN"] == 0)
        check_common(loop)
    run.__doc__ = f"/{ratio}: no band within reach; FAIL cause {cause} on band {band}"
    return run


async def case_fb_dead(loop):
    """Divider dead from reset: EN toggled once, bias again with FAST, recount, FAIL no FB."""
    start = await boot(loop)
    await loop.cycles(400, until=lambda o: o["FAIL"] == 1)
    await loop.cycles(50)
    checks = loop.checks
    en = transitions(loop, "EN", start)
    falls = [t for t, _, new in en if new == 0]
    rises = [t for t, _, new in en if new == 1]
    if checks.check(len(falls) == 1 and len(rises) == 1, "EN toggled once", f"EN changes {en}"):
        low = (rises[0] - falls[0]) / PERIOD_PS
        checks.check(low == RETRY_EN_LOW, "EN low for 4 REF cycles", f"{low:.0f} cycles")
        first_fast_fall = next(t for t, _, new in transitions(loop, "FAST", start) if new == 0)
        checks.check((falls[0] - first_fast_fall) / PERIOD_PS == STEP_CYCLES,
                     "retry after one count", f"{(falls[0] - first_fast_fall) / PERIOD_PS:.0f} cycles")
        fast = [(t, new) for t, _, new in transitions(loop, "FAST", rises[0])]
        checks.check(len(fast) == 1 and fast[0][1] == 0 and (fast[0][0] - rises[0]) / PERIOD_PS == BIAS_CYCLES,
                     "FAST again for 32 REF cycles after EN returns", f"FAST changes {fast}")
        check_always(loop, "FAST high while EN is low", lambda e: e["FAST"] == 1 or e["EN"] == 1)
        fail = loop.first(lambda e: e["FAIL"] == 1)
        if checks.check(fail is not None, "FAIL set"):
            checks.check(fail["CAUSE"] == CAUSE_NO_FB, "FAIL cause no FB", f"CAUSE {fail['CAUSE']}")
            if fast:
                checks.check((fail["t_ps"] - fast[0][0]) / PERIOD_PS == STEP_CYCLES,
                             "FAIL after the recount", f"{(fail['t_ps'] - fast[0][0]) / PERIOD_PS:.0f} cycles")
    await check_status(loop, "STATUS reads FAIL, no FB", FAIL=1, CAUSE=CAUSE_NO_FB, LOCK=0,
                       REFLOST=0, STATE=FAILED)
    check_always(loop, "LOCK never 1", lambda e: e["LOCK"] == 0)
    check_always(loop, "outputs gated", lambda e: e["OE"] == 0)
    check_always(loop, "loop kept open", lambda e: e["LOOPEN"] == 0 and e["PFDEN"] == 0)
    check_common(loop)


async def case_ref_lost(loop):
    """REF stops for 1 us while locked and comes back: holdover, relock on the same band."""
    checks = loop.checks
    start = await boot(loop)
    if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK before REF stops"):
        return
    await loop.cycles(50)
    band = loop.outputs["B"]
    last_edge = loop.now_ps
    loop.ref_running = False
    await loop.cycles(100)
    gap = [e for e in loop.trace if e["t_ps"] > last_edge]
    pfd_off = next((e["t_ps"] for e in gap if e["PFDEN"] == 0), None)
    lock_off = next((e["t_ps"] for e in gap if e["LOCK"] == 0), None)
    if checks.check(pfd_off is not None, "PFDEN drops without REF"):
        # PFDEN falls on an FB edge inside the 10 ns step that first shows it low
        seen = sum(1 for t in loop.fb_edges if last_edge < t <= pfd_off)
        before = sum(1 for t in loop.fb_edges if last_edge < t <= pfd_off - PERIOD_PS)
        checks.check(before < 8 and seen >= 6,
                     "PFDEN off on the 6th to 8th FB edge without REF (4 after the synchroniser)",
                     f"PFDEN low after {before + 1} to {seen} FB edges")
    checks.check(lock_off is not None and lock_off <= pfd_off, "LOCK and OE clear with PFDEN",
                 f"LOCK off at {lock_off}, PFDEN off at {pfd_off} ps")
    check_always(loop, "holdover: loop closed, band kept, OE low",
                 lambda e: e["LOOPEN"] == 1 and e["B"] == band and e["OE"] == 0 and e["FAST"] == 0,
                 pfd_off or last_edge)
    # R3 and C1 share their charge with C2 over about 12 ns once the pump stops
    vd_held = [e["vd"] for e in gap if e["t_ps"] >= (pfd_off or 0) + 100_000]
    drift = (max(vd_held) - min(vd_held)) * 1e3 if vd_held else math.inf
    checks.check(drift < 1.0, "Vd held in holdover", f"Vd moved {drift:.3f} mV from 100 ns after "
                 f"PFDEN fell, {(gap[0]['vd'] - gap[-1]['vd']) * 1e3:+.1f} mV over the gap")

    back = loop.now_ps
    loop.ref_running = True
    relocked = await run_to_lock(loop, limit_us=3.0, after_ps=back)
    if checks.check(relocked, "LOCK again after REF returns"):
        states = [s for _, _, s in transitions(loop, "STATE", back)]
        checks.check(states[:3] == [HOLDOVER, ACQUIRE, LOCKED] or states[:2] == [ACQUIRE, LOCKED],
                     "resumes from holdover, no search", f"states {states}")
        check_always(loop, "same band, no bias rerun", lambda e: e["B"] == band and e["FAST"] == 0,
                     back)
        relock_us = (loop.now_ps - back) * 1e-6
    else:
        relock_us = None
    checks.check(int(loop.dut.seq.relocks.value) == 0, "REF loss uses no relock",
                 f"relocks {loop.dut.seq.relocks.value}")
    await check_status(loop, "STATUS: LOL and REFLOST set", LOL=1, REFLOST=1)
    error = await loop.write(STATUS, STATUS_LOL)
    checks.check(error == 0, "STATUS write accepted", f"PSLVERR {error}")
    await check_status(loop, "LOL write-1-to-clear clears LOL and REFLOST", LOL=0, REFLOST=0,
                       LOCK=1 if relocked else 0)
    check_common(loop)
    return {"relock_us": relock_us}


async def case_slip(loop):
    """Locked, the bands move 50 % up: the loop rails and slips, LOL, one search, LOCK."""
    checks = loop.checks
    start = await boot(loop)
    if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK before the drift"):
        return
    await loop.cycles(20)
    moved = loop.now_ps
    shift_bands(loop, 1.5)
    await loop.cycles(100, until=lambda o: o["LOCK"] == 0)
    lost = loop.first(lambda e: e["LOCK"] == 0, moved)
    if checks.check(lost is not None, "LOCK drops on a slip"):
        checks.check((lost["t_ps"] - moved) / PERIOD_PS <= 64, "slip seen within 64 REF cycles",
                     f"{(lost['t_ps'] - moved) / PERIOD_PS:.0f} cycles")
    relocked = await run_to_lock(loop, after_ps=moved)
    states = [s for _, _, s in transitions(loop, "STATE", moved)]
    checks.check(states.count(SEARCH) == 1 and BIAS not in states, "one search, no bias rerun",
                 f"states {states}")
    if checks.check(relocked, "LOCK again after the search"):
        bands = fitting_bands(loop.plant.params, 8)
        checks.check(loop.outputs["B"] in bands, "new band nearest the target",
                     f"band {loop.outputs['B']}, expected {sorted(bands)}")
        check_always(loop, "OE low while relocking", lambda e: e["OE"] == e["LOCK"], moved)
    await check_status(loop, "STATUS: LOL sticky", LOL=1, REFLOST=0, FAIL=0)
    check_common(loop)


async def case_railed(loop):
    """Op-amp limit of 20 mV: the loop rails and slips; LOCK never, LOL, two relocks, FAIL."""
    checks = loop.checks
    start = await boot(loop)
    await loop.cycles(2000, until=lambda o: o["FAIL"] == 1)
    fail = loop.first(lambda e: e["FAIL"] == 1)
    check_always(loop, "LOCK never 1", lambda e: e["LOCK"] == 0)
    searches = [t for t, _, s in transitions(loop, "STATE", start) if s == SEARCH]
    checks.check(len(searches) == 3, "search rerun twice", f"{len(searches)} searches")
    if checks.check(fail is not None, "FAIL after the relock limit"):
        checks.check(fail["CAUSE"] == CAUSE_LOST, "FAIL cause lock lost", f"CAUSE {fail['CAUSE']}")
        await loop.cycles(50)
        check_always(loop, "FAIL: loop open, outputs gated",
                     lambda e: e["LOOPEN"] == 0 and e["PFDEN"] == 0 and e["OE"] == 0, fail["t_ps"])
    await check_status(loop, "STATUS: LOL and FAIL", LOL=1, FAIL=1, CAUSE=CAUSE_LOST, LOCK=0)
    check_common(loop)


async def case_relock_cap(loop):
    """Each lock is followed by a drift that the band can't hold: two relocks, then FAIL."""
    checks = loop.checks
    start = await boot(loop)
    locks = 0
    for factor in (1.5, 1 / 2.25, 1.5):
        if not await run_to_lock(loop, after_ps=loop.now_ps):
            break
        locks += 1
        await loop.cycles(20)
        shift_bands(loop, factor)
        await loop.cycles(100, until=lambda o: o["LOCK"] == 0)
    checks.check(locks == 3, "three locks before the cap", f"{locks} locks")
    await loop.cycles(100, until=lambda o: o["FAIL"] == 1)
    fail = loop.first(lambda e: e["FAIL"] == 1)
    searches = [t for t, _, s in transitions(loop, "STATE", start) if s == SEARCH]
    checks.check(len(searches) == 3, "first search and two relocks", f"{len(searches)} searches")
    if checks.check(fail is not None, "FAIL on the third loss"):
        checks.check(fail["CAUSE"] == CAUSE_LOST, "FAIL cause lock lost", f"CAUSE {fail['CAUSE']}")
        await loop.cycles(50)
        check_always(loop, "FAIL: loop open, outputs gated, band kept",
                     lambda e: e["LOOPEN"] == 0 and e["OE"] == 0 and e["B"] == fail["B"], fail["t_ps"])
    check_common(loop)


def case_kick(ratio, sign):
    async def run(loop):
        checks = loop.checks
        start = await boot(loop, ratio)
        if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK before the kick"):
            return
        await loop.cycles(100)
        kicked = loop.now_ps
        cycle_s = 1.0 / (ratio * loop.plant.params.fref_hz)
        loop.plant.kick(kicked * 1e-12 + 3e-9, sign * cycle_s)
        await loop.cycles(300)
        perr_cycles = sum(e["perr"] for e in loop.trace if e["t_ps"] > kicked)
        checks.check(perr_cycles > 0, "PERR flags the excursion", f"PERR in {perr_cycles} cycles")
        check_always(loop, "LOCK kept through the excursion", lambda e: e["LOCK"] == 1, kicked)
        final_phase_ok(loop, "phase error settles within 100 ps")
        await check_status(loop, "no LOL", LOL=0, LOCK=1, STATE=LOCKED)
        check_common(loop)
        return {"perr_cycles": perr_cycles}
    run.__doc__ = f"/{ratio}: phase step of one output cycle ({'late' if sign > 0 else 'early'})"
    return run


async def case_perr_held(loop):
    """PERR held for 60 REF cycles keeps LOCK; held for 70, LOL."""
    checks = loop.checks
    start = await boot(loop)
    if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK"):
        return
    await loop.cycles(20)
    held = loop.now_ps
    loop.perr_force = 1
    await loop.cycles(60)
    loop.perr_force = None
    await loop.cycles(20)
    check_always(loop, "LOCK kept over 60 cycles of PERR", lambda e: e["LOCK"] == 1, held)
    await check_status(loop, "no LOL after 60 cycles", LOL=0, LOCK=1)
    held = loop.now_ps
    loop.perr_force = 1
    await loop.cycles(70)
    loop.perr_force = None
    lost = loop.first(lambda e: e["LOCK"] == 0, held)
    if checks.check(lost is not None, "LOCK drops on PERR held"):
        cycles = (lost["t_ps"] - held) / PERIOD_PS
        checks.check(64 <= cycles <= 68, "after 64 cycles of PERR", f"{cycles:.0f} cycles")
    await run_to_lock(loop)
    await check_status(loop, "LOL set, relocked", LOL=1, LOCK=1)
    check_common(loop)


async def case_override(loop):
    """BAND override: no search, the written band; clearing it searches again."""
    checks = loop.checks
    await loop.start()
    await loop.cycles(2)
    for band in (2, 3):
        error = await loop.write(BAND, BAND_OVERRIDE | band)
        checks.check(error == 0, f"BAND write of {band}")
        start = loop.now_ps
        locked = await run_to_lock(loop, after_ps=start)
        fast_fall = next((t for t, _, new in transitions(loop, "FAST", start) if new == 0), None)
        checks.check(fast_fall is not None and (fast_fall - start) / PERIOD_PS in (BIAS_CYCLES, BIAS_CYCLES + 1),
                     f"band {band}: bias rerun for 32 cycles", f"FAST fell at {fast_fall}")
        checks.check(sum(1 for e in loop.trace if e["t_ps"] > start and e["STATE"] == SEARCH) == 1,
                     f"band {band}: no search", "")
        check_always(loop, f"band {band} held from the end of bias", lambda e: e["B"] == band,
                     (fast_fall or start) + PERIOD_PS)
        checks.check(locked, f"band {band}: LOCK")
        word, _ = await loop.read(BAND)
        checks.check(word == BAND_OVERRIDE | band, f"BAND reads {BAND_OVERRIDE | band:#x}", f"{word!r}")
        await check_status(loop, f"STATUS band {band}", BAND_NOW=band, LOCK=1 if locked else 0)
    error = await loop.write(BAND, 0)
    checks.check(error == 0, "BAND write of 0")
    start = loop.now_ps
    await run_to_lock(loop, after_ps=start)
    check_sequence(loop, start, 8, loop.plant.params)
    check_common(loop)


async def case_restart(loop):
    """RESTART reruns bias and search; a write of OE_FORCE alone does not restart."""
    checks = loop.checks
    start = await boot(loop)
    if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK"):
        return
    await loop.cycles(20)
    error = await loop.write(CTRL, ctrl_word(8, CTRL_OE_FORCE))
    checks.check(error == 0, "OE_FORCE write accepted", f"PSLVERR {error}")
    forced = loop.now_ps
    await loop.cycles(20)
    check_always(loop, "OE_FORCE: no restart, OE high", lambda e: e["LOCK"] == 1 and e["OE"] == 1, forced)
    await loop.write(CTRL, ctrl_word(8))
    error = await loop.write(CTRL, ctrl_word(8, CTRL_RESTART))
    restart = loop.now_ps
    checks.check(error == 0, "RESTART write accepted")
    word, _ = await loop.read(CTRL)
    checks.check(word == CTRL_RESET, "RESTART reads back 0", f"CTRL {word!r}")
    await run_to_lock(loop, after_ps=restart)
    lost = loop.first(lambda e: e["LOCK"] == 0, restart)
    checks.check(lost is not None and lost["t_ps"] - restart <= 2 * PERIOD_PS, "LOCK drops on RESTART",
                 f"{lost and (lost['t_ps'] - restart) / PERIOD_PS} cycles")
    check_sequence(loop, restart, 8, loop.plant.params)
    check_common(loop)


async def case_ratio_refused(loop):
    """RATIO = 3 is refused with PSLVERR and the old value kept; the loop stays locked."""
    checks = loop.checks
    start = await boot(loop)
    if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK"):
        return
    written = loop.now_ps
    error = await loop.write(CTRL, CTRL_EN | CTRL_AUTO_RELOCK | RATIO_REFUSED)
    checks.check(error == 1, "PSLVERR on RATIO = 3", f"PSLVERR {error}")
    word, error = await loop.read(CTRL)
    checks.check(word == CTRL_RESET and error == 0, "CTRL keeps its old value", f"CTRL {word!r}")
    error = await loop.write(0x2, 0)
    checks.check(error == 1, "PSLVERR on a misaligned address", f"PSLVERR {error}")
    await loop.cycles(20)
    check_always(loop, "no restart, /8 kept", lambda e: e["LOCK"] == 1 and e["R8"] == 1 and e["R6"] == 0
                 and e["R7"] == 0, written)
    check_common(loop)


async def case_registers(loop):
    """DUTY to D, EN off and on, STATUS W1C, a write to a read-only field."""
    checks = loop.checks
    start = await boot(loop)
    if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK"):
        return
    locked_at = loop.now_ps
    for trim in (0x5, 0xA):
        await loop.write(DUTY, trim)
        word, _ = await loop.read(DUTY)
        checks.check(loop.outputs["D"] == trim and word == trim, f"DUTY {trim:#x} to D",
                     f"D {loop.outputs['D']:#x}, reads {word!r}")
    check_always(loop, "DUTY writes keep LOCK", lambda e: e["LOCK"] == 1, locked_at)
    await loop.write(STATUS, 0xFFFF)
    await check_status(loop, "STATUS ignores writes but LOL", LOCK=1, FAIL=0, STATE=LOCKED)
    await loop.write(CTRL, CTRL_AUTO_RELOCK | (RATIO_CODE[8] << 1))
    off = loop.now_ps
    await loop.cycles(10)
    check_always(loop, "EN = 0: all off", lambda e: e["EN"] == 0 and e["FAST"] == 0 and e["LOOPEN"] == 0
                 and e["PFDEN"] == 0 and e["OE"] == 0 and e["STATE"] == OFF, off + PERIOD_PS)
    await loop.write(CTRL, ctrl_word(8))
    on = loop.now_ps
    await run_to_lock(loop, after_ps=on)
    check_sequence(loop, on, 8, loop.plant.params)
    check_common(loop)


def case_lock_time(ratio):
    async def run(loop):
        hold = int(os.environ.get("LOGIC_HOLD", "64"))
        limit = int(os.environ.get("LOGIC_LIMIT_CYCLES", "2000"))
        await boot(loop, ratio)
        release = loop.reset_released_ps

        def done(outputs):
            errors = loop.plant.phase_errors
            return (outputs["LOCK"] == 1 and len(errors) >= hold
                    and all(abs(e) * 1e12 <= SETTLED_PS for _, e in errors[-hold:]))

        await loop.cycles(limit, until=done)
        lock = loop.first(lambda e: e["LOCK"] == 1, release)
        figures = {"ratio": ratio, "band": loop.outputs["B"]}
        figures["lock_us"] = None if lock is None else (lock["t_ps"] - release) * 1e-6
        try:
            settled = settle_time(loop.plant.phase_errors, SETTLED_PS * 1e-12, hold)
            figures["settle_us"] = settled * 1e6 - release * 1e-6
        except ValueError as error:
            figures["settle_us"] = None
            figures["settle_error"] = str(error)
        loop.checks.check(figures["lock_us"] is not None, "LOCK", f"no LOCK in {limit} REF cycles")
        loop.checks.check(figures["settle_us"] is not None, "phase error settled within 100 ps",
                          figures.get("settle_error", ""))
        return figures
    run.__doc__ = f"/{ratio}: RSTN release to LOCK and to a phase error settled within 100 ps"
    return run


async def ref_gap(loop, pulses):
    """REF misses `pulses` pulses in a row."""
    loop.ref_running = False
    await loop.cycles(pulses)
    loop.ref_running = True


def gap_outcome(loop, gap_ps):
    """Whether the watchdog held the loop over (PFDEN dropped in lock, or the holdover state)
    after gap_ps, the largest |phase error| (ns) and PERR cycles of the plant since, and the
    time from gap_ps to the phase error settling within 100 ps for good (us, None if not)."""
    held = any(e["STATE"] == HOLDOVER or (e["STATE"] == LOCKED and e["PFDEN"] == 0)
               for e in loop.trace if e["t_ps"] > gap_ps)
    errors = [(t, e) for t, e in loop.plant.phase_errors if t * 1e12 > gap_ps]
    perr = sum(e["perr"] for e in loop.trace if e["t_ps"] > gap_ps)
    try:
        settled = settle_time(errors, SETTLED_PS * 1e-12, 64) * 1e6 - gap_ps * 1e-6
    except ValueError:
        settled = None
    return held, max((abs(e) for _, e in errors), default=math.inf) * 1e9, perr, settled


def longest_period(edges_ps, after_ps):
    """Longest interval (ps) between consecutive edges, both after after_ps."""
    times = [t for t in edges_ps if t > after_ps]
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{len(times)} edges after {after_ps} ps, or not rising in time")
    return max(b - a for a, b in zip(times, times[1:]))


def check_after_gap(loop, gap_ps, band, relocks, what):
    """The rules of every REF gap while locked: no search, the band and the relock count kept,
    the running difference re-zeroed, LOCK on the same band, the phase settled."""
    check_always(loop, f"{what}: no search, no bias rerun, band kept",
                 lambda e: e["STATE"] not in (SEARCH, BIAS) and e["B"] == band, gap_ps)
    check_always(loop, f"{what}: relocks unchanged", lambda e: e["RELOCKS"] == relocks, gap_ps)
    loop.checks.check(loop.outputs["LOCK"] == 1 and loop.outputs["STATE"] == LOCKED,
                      f"{what}: LOCK on the same band", f"LOCK {loop.outputs['LOCK']}, "
                      f"STATE {loop.outputs['STATE']}")
    difference = int(loop.dut.lockdet.difference.value.to_signed())
    loop.checks.check(difference == 0, f"{what}: FB - REF difference re-zeroed",
                      f"difference {difference}")
    final_phase_ok(loop, f"{what}: phase error settled within 100 ps")


def case_gap(pulses, about=f"FB +-{LOCKED_JITTER_PS} ps around REF", holdover=None):
    """A gap of `pulses` REF pulses while locked; `holdover` True or False demands that
    outcome, None takes either where the rules allow both (gaps of 3 and 4)."""
    async def run(loop):
        checks = loop.checks
        start = await boot(loop)
        if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK before the gap"):
            check_common(loop)
            return {}
        await loop.cycles(100)
        band, relocks = loop.outputs["B"], loop.outputs["RELOCKS"]
        gap_at = loop.now_ps
        await ref_gap(loop, pulses)
        await loop.cycles(400)
        held, worst_ns, perr, settled = gap_outcome(loop, gap_at)
        checks.check(settled is not None, "phase error settled within 100 ps for 64 REF edges")
        if pulses <= 2:
            checks.check(not held, f"gap of {pulses}: no holdover (the watchdog needs 7 FB edges)")
        if pulses >= 5:
            checks.check(held, f"gap of {pulses}: holdover (the watchdog fires)")
        if holdover is not None:
            checks.check(held == holdover, f"gap of {pulses}: "
                         + ("holdover" if holdover else "ridden through, no holdover"))
        if held:
            lock_off = loop.first(lambda e: e["LOCK"] == 0, gap_at)
            pfd_off = loop.first(lambda e: e["PFDEN"] == 0, gap_at)
            checks.check(lock_off is not None and pfd_off is not None
                         and lock_off["t_ps"] <= pfd_off["t_ps"] and lock_off["OE"] == 0,
                         "holdover: LOCK and OE clear with PFDEN",
                         f"LOCK off at {lock_off and lock_off['t_ps']}, "
                         f"PFDEN off at {pfd_off and pfd_off['t_ps']} ps")
            states = [s for _, _, s in transitions(loop, "STATE", gap_at)]
            checks.check(states[:3] == [HOLDOVER, ACQUIRE, LOCKED], "holdover, then LOCK on the band",
                         f"states {states}")
            await check_status(loop, "STATUS: LOL and REFLOST", LOL=1, REFLOST=1, FAIL=0)
        else:
            check_always(loop, "ridden through: LOCK and OE kept",
                         lambda e: e["LOCK"] == 1 and e["OE"] == 1, gap_at)
            await check_status(loop, "STATUS: REFLOST without LOL", LOL=0, REFLOST=1, FAIL=0, LOCK=1)
        check_after_gap(loop, gap_at, band, relocks, f"gap of {pulses}")
        check_common(loop)
        period_ns = longest_period(loop.plant_fb_edges, gap_at) * 1e-3
        return {"holdover": int(held), "worst_phase_ns": round(worst_ns, 3), "perr_cycles": perr,
                "settle_us": None if settled is None else round(settled, 3),
                "fb_period_max_ns": round(period_ns, 3)}
    run.__doc__ = (f"/8, {about}: REF misses {pulses} pulse{'s' if pulses > 1 else ''} "
                   "while locked; REFLOST, no search, same band")
    return run


def case_gaps(spacing_cycles, about):
    async def run(loop):
        checks = loop.checks
        start = await boot(loop)
        if not checks.check(await run_to_lock(loop, after_ps=start), "LOCK before the gaps"):
            check_common(loop)
            return {}
        await loop.cycles(100)
        band, relocks = loop.outputs["B"], loop.outputs["RELOCKS"]
        first = loop.now_ps
        worst = []
        for number in (1, 2):
            at = loop.now_ps
            await ref_gap(loop, 1)
            await loop.cycles(spacing_cycles if number == 1 else 400)
            worst.append(gap_outcome(loop, at)[1])
            await check_status(loop, f"gap {number}: REFLOST without LOL", LOL=0, REFLOST=1, LOCK=1)
            if number == 1:
                # clear REFLOST, so that the second gap must set it again
                await loop.write(STATUS, STATUS_LOL)
                await check_status(loop, "REFLOST cleared between the gaps", REFLOST=0, LOL=0)
        check_always(loop, "both gaps ridden through: LOCK and OE kept",
                     lambda e: e["LOCK"] == 1 and e["OE"] == 1, first)
        check_after_gap(loop, first, band, relocks, "two gaps")
        check_common(loop)
        return {"worst_phase_ns": round(max(worst), 3)}
    run.__doc__ = (f"/8, {about}: two single-pulse gaps {spacing_cycles * PERIOD_PS * 1e-6:.0f} us "
                   "apart, both ridden through")
    return run


async def case_relock_spread(loop):
    """Three slips, each after more than the clear time locked: each relocks, no FAIL."""
    checks = loop.checks
    start = await boot(loop)
    losses = 0
    for factor in (1.5, 1 / 1.5, 1.5):
        if not await run_to_lock(loop, after_ps=loop.now_ps):
            break
        locked_at = loop.now_ps
        await loop.cycles(LOCK_HELD_CYCLES + 100)
        cleared = [t for t, old, new in transitions(loop, "RELOCKS", locked_at) if new == 0]
        if losses:
            held = (cleared[0] - locked_at) / PERIOD_PS if cleared else None
            checks.check(held is not None and LOCK_HELD_CYCLES - 2 <= held <= LOCK_HELD_CYCLES + 2,
                         f"loss {losses}: relock count cleared after {LOCK_HELD_CYCLES} cycles of LOCK",
                         f"cleared after {held} cycles")
        check_always(loop, f"lock {losses + 1} held", lambda e: e["LOCK"] == 1, locked_at)
        shift_bands(loop, factor)
        await loop.cycles(100, until=lambda o: o["LOCK"] == 0)
        losses += loop.outputs["LOCK"] == 0
    checks.check(losses == 3, "three losses", f"{losses} losses")
    relocked = await run_to_lock(loop, after_ps=loop.now_ps)
    checks.check(relocked, "LOCK after the third loss")
    searches = [t for t, _, s in transitions(loop, "STATE", start) if s == SEARCH]
    checks.check(len(searches) == 4, "first search and one for each loss", f"{len(searches)} searches")
    check_always(loop, "no FAIL", lambda e: e["FAIL"] == 0)
    check_always(loop, "relock count at most 1", lambda e: e["RELOCKS"] <= 1)
    await check_status(loop, "STATUS: LOL, no FAIL", LOL=1, FAIL=0, LOCK=1 if relocked else 0)
    check_common(loop)


# ---------------------------------------------------------------- table

def tt():
    return corner("tt")


CASES = {
    "reset": (case_reset, tt, {}),
    **{f"lock_{c}_{n}": (case_lock(c, n), lambda c=c: corner(c), {})
       for c in ("tt", "slow", "fast") for n in (6, 7, 8)},
    "between_6": (case_between(6, 1, 0.7, 2), lambda: geometric_plan(tt(), 6, 1, 0.7), {}),
    "between_7": (case_between(7, 3, 0.3, 3), lambda: geometric_plan(tt(), 7, 3, 0.3), {}),
    "between_8": (case_between(8, 4, 0.7, 5), lambda: geometric_plan(tt(), 8, 4, 0.7), {}),
    "between_wide": (case_between(8, 3, 0.45, 3, step=1.45),
                     lambda: geometric_plan(tt(), 8, 3, 0.45, step=1.45), {}),
    "between_r1": (case_r1, lambda: replace(tt(), band_hz=[440e6, 530e6, 615e6, 705e6, 805e6,
                                                           930e6, 1070e6, 1230e6]), {}),
    # band 0 put at 150 % of 600 MHz, beyond the reach, whatever the corner file's band plan
    "no_band_high": (case_no_band(6, CAUSE_HIGH, 0), lambda: band_at(tt(), 0, 1.5 * 600e6), {}),
    # band 7 put at 70 % of 800 MHz, beyond the reach, whatever the corner file's band plan
    "no_band_low": (case_no_band(8, CAUSE_LOW, 7), lambda: band_at(tt(), 7, 0.7 * 800e6), {}),
    "no_band_gap": (case_no_band(7, CAUSE_LOW, 3), lambda: replace(tt(), band_hz=[
        250e6, 310e6, 380e6, 455e6, 1000e6, 1150e6, 1300e6, 1450e6]), {}),
    "fb_dead": (case_fb_dead, tt, {"fb_dead": True}),
    "ref_lost": (case_ref_lost, tt, {}),
    "slip": (case_slip, tt, {}),
    # the band nearest 800 MHz put 6 % above it, about 50 mV of Vd away, beyond the 20 mV limit,
    # whatever the corner file's band plan
    "slip_railed": (case_railed, lambda: replace(off_target(tt(), 800e6, 1.06), vd_limit_v=0.02), {}),
    "relock_cap": (case_relock_cap, tt, {}),
    "relock_spread": (case_relock_spread, tt, {}),
    **{f"gap_{n}": (case_gap(n), tt, {"fb_jitter_ps": LOCKED_JITTER_PS, "seed": n})
       for n in (1, 2, 4, 5)},
    # FB 0.3 ns late on every edge: the watchdog's synchroniser sees REF back before the
    # 7th FB edge, so a gap of 3 rides through
    "gap_3_late": (case_gap(3, "FB a fixed 0.3 ns after REF", holdover=False), tt,
                   {"fb_offset_ps": 300}),
    # at slow a single gap is taken without giving back an FB cycle
    "gap_1_slow": (case_gap(1, f"slow, FB +-{LOCKED_JITTER_PS} ps around REF"),
                   lambda: corner("slow"), {"fb_jitter_ps": LOCKED_JITTER_PS, "seed": 12}),
    "gap_2_fast": (case_gap(2, f"fast, FB +-{LOCKED_JITTER_PS} ps around REF"),
                   lambda: corner("fast"), {"fb_jitter_ps": LOCKED_JITTER_PS, "seed": 13}),
    "gap_twice": (case_gaps(1000, f"FB +-{LOCKED_JITTER_PS} ps around REF"), tt,
                  {"fb_jitter_ps": LOCKED_JITTER_PS, "seed": 7}),
    "gap_late": (case_gaps(300, "FB a fixed 0.3 ns after REF"), tt, {"fb_offset_ps": 300}),
    # REF's duty at the ends of the datasheet's 25 to 80 %: the FB count is sampled on REF's
    # falling edge, 2.5 or 8 ns after its rise
    "gap_1_duty25": (case_gap(1, "REF duty 25 %, FB a fixed 0.3 ns after REF"), tt,
                     {"fb_offset_ps": 300, "ref_duty": 0.25}),
    "gap_2_duty25": (case_gap(2, f"fast, REF duty 25 %, FB +-{LOCKED_JITTER_PS} ps around REF"),
                     lambda: corner("fast"),
                     {"fb_jitter_ps": LOCKED_JITTER_PS, "seed": 14, "ref_duty": 0.25}),
    "gap_1_duty80": (case_gap(1, "REF duty 80 %, FB a fixed 0.3 ns after REF"), tt,
                     {"fb_offset_ps": 300, "ref_duty": 0.8}),
    "gap_2_duty80": (case_gap(2, f"slow, REF duty 80 %, FB +-{LOCKED_JITTER_PS} ps around REF"),
                     lambda: corner("slow"),
                     {"fb_jitter_ps": LOCKED_JITTER_PS, "seed": 15, "ref_duty": 0.8}),
    # a sudden slip with FB jittered: still LOL, and REFLOST stays 0
    "slip_jitter": (case_slip, tt, {"fb_jitter_ps": LOCKED_JITTER_PS, "seed": 11}),
    "kick_6": (case_kick(6, +1), tt, {}),
    "kick_8": (case_kick(8, -1), tt, {}),
    "perr_held": (case_perr_held, tt, {}),
    "band_override": (case_override, tt, {}),
    "restart": (case_restart, tt, {}),
    "ratio_refused": (case_ratio_refused, tt, {}),
    "registers": (case_registers, tt, {}),
}


def describe(name):
    return (CASES[name][0].__doc__ or "").strip().splitlines()[0]


def report(index, total, name, result):
    """Progress lines of one finished case."""
    missed = [item for item in result["checks"] if not item["ok"]]
    figures = " ".join(f"{k} {v:.3f}" if isinstance(v, float) else f"{k} {v}"
                       for k, v in result["figures"].items() if v is not None)
    verdict = "pass" if not missed and not result["unknown"] else "MISS"
    if result.get("crash"):
        verdict = "DID NOT RUN"
    lines = [f"[{index}/{total}] {name}: {verdict}, {len(result['checks'])} checks"
             + (f", {figures}" if figures else "") + f" ({result['about']})"]
    lines += [f"    missed: {item['what']}: {item['detail']}" for item in missed]
    if result["unknown"]:
        lines.append(f"    unknown after reset: {' '.join(result['unknown'])}")
    if result.get("crash"):
        lines.append(f"    {result['crash']}")
    return "\n".join(lines)


@cocotb.test()
async def logic_cases(dut):
    """The cases named in LOGIC_CASES, one after another, each from its own reset."""
    names = os.environ["LOGIC_CASES"].split(",")
    folder = Path(os.environ["LOGIC_RESULTS"])
    first = int(os.environ.get("LOGIC_FIRST", "1"))
    total = int(os.environ.get("LOGIC_TOTAL", str(len(names))))
    for index, name in enumerate(names, first):
        work = folder / name
        work.mkdir(parents=True, exist_ok=True)
        loop, figures, crash, about = None, {}, None, name
        try:
            if name.startswith("lock_time_"):
                run, options = case_lock_time(int(name.rsplit("_", 1)[1])), {}
                params = load_params(os.environ["LOGIC_PARAMS"])
            else:
                run, make_params, options = CASES[name]
                params = make_params()
            about = (run.__doc__ or "").strip().splitlines()[0]
            loop = Loop(dut, params, **options)
            figures = await run(loop) or {}
        except Exception:
            crash = traceback.format_exc(limit=4).strip().replace("\n", "\n    ")
        if loop is None:
            result = {"case": name, "about": about, "checks": [], "unknown": [], "periods": 0,
                      "figures": {}, "crash": crash}
            (work / "result.json").write_text(json.dumps(result, indent=1))
        else:
            loop.write_changes(work / "changes.txt")
            loop.write_result(work / "result.json", name, figures, about=about, crash=crash)
        print(report(index, total, name, json.loads((work / "result.json").read_text())), flush=True)
