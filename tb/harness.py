"""Control logic closed around the loop plant."""
import json
import random
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer

from model.params import LoopParams
from model.plant import Controls, Plant

PERIOD_PS = 10_000
PS = 1e-12

# Addresses and fields of the register map
CTRL, BAND, DUTY, STATUS = 0x0, 0x4, 0x8, 0xC
CTRL_EN, CTRL_RESTART, CTRL_AUTO_RELOCK, CTRL_OE_FORCE = 1 << 0, 1 << 3, 1 << 4, 1 << 5
RATIO_CODE = {6: 0, 7: 1, 8: 2}
BAND_OVERRIDE = 1 << 4
STATUS_LOL = 1 << 4

# Sequencer states as STATUS reads them
OFF, BIAS, SEARCH, ACQUIRE, LOCKED, HOLDOVER, FAILED, RETRY = range(8)
CAUSE_LOST, CAUSE_LOW, CAUSE_HIGH, CAUSE_NO_FB = range(4)

OUTPUTS = ("EN", "FAST", "LOOPEN", "PFDEN", "B", "R6", "R7", "R8", "D", "OE", "LOCK",
           "PRDATA", "PREADY", "PSLVERR")
INPUTS = ("REF", "FB", "PERR", "PSEL", "PENABLE", "PWRITE", "PADDR", "PWDATA", "RSTN")
INTERNAL = {"FAIL": "seq.fail", "CAUSE": "seq.cause", "STATE": "seq.state_code",
            "RELOCKS": "seq.relocks"}
ORDER = {"RSTN": 0, "PSEL": 1, "PENABLE": 1, "PWRITE": 1, "PADDR": 1, "PWDATA": 1,
         "PERR": 2, "REF": 3, "FB": 4, "NONE": 5, "APB_SAMPLE": 6, "PROBE": 6}


def load_params(path):
    with open(path) as handle:
        return LoopParams.from_json(handle.read())


def ratio_of(outputs):
    """Divider modulus from the one-hot R6/R7/R8, or None."""
    select = (outputs["R6"], outputs["R7"], outputs["R8"])
    return {(1, 0, 0): 6, (0, 1, 0): 7, (0, 0, 1): 8}.get(select)


def fb_delays(count, offset_ps, jitter_ps, rng):
    """Delays of the logic's FB edges after the plant's, and the lead of the plant's REF
    edge on the logic's, that put the logic's FB offset_ps after its REF, each edge moved by
    a uniform draw within +-jitter_ps. Both delays are causal: the plant's REF leads by what
    the jitter could take an edge ahead of its own."""
    if offset_ps < 0 or jitter_ps < 0:
        raise ValueError(f"offset {offset_ps} ps and jitter {jitter_ps} ps must not be negative")
    lead = max(0, jitter_ps - offset_ps)
    delays = [offset_ps + lead + (rng.randint(-jitter_ps, jitter_ps) if jitter_ps else 0)
              for _ in range(count)]
    return delays, lead


def status_fields(word):
    return {"LOCK": word & 1, "FAIL": (word >> 1) & 1, "CAUSE": (word >> 2) & 3,
            "LOL": (word >> 4) & 1, "REFLOST": (word >> 5) & 1,
            "BAND_NOW": (word >> 8) & 7, "STATE": (word >> 12) & 7}


class Checks:
    """Named checks of one case; a failed check is kept with its reason."""

    def __init__(self):
        self.items = []

    def check(self, ok, what, detail=""):
        self.items.append({"what": what, "ok": bool(ok), "detail": str(detail)})
        return bool(ok)

    @property
    def failures(self):
        return [item for item in self.items if not item["ok"]]


class Loop:
    """One REF period at a time: read the logic's outputs at the REF edge, ask the
    plant for FB and PERR up to the next edge, and drive them at their times.
    Times are ps from the case's own start, so that cases can share a simulation.

    fb_offset_ps and fb_jitter_ps put the logic's FB (its own branch from the divider) that
    far after REF in lock, each edge jittered by a seeded uniform draw; ref_duty is REF's high
    time over its period."""

    def __init__(self, dut, params, fb_dead=False, fb_offset_ps=0, fb_jitter_ps=0, seed=1,
                 ref_duty=0.5):
        if not 0 < ref_duty < 1:
            raise ValueError(f"REF's duty must lie between 0 and 1, not {ref_duty}")
        self.ref_high_ps = round(ref_duty * PERIOD_PS)
        self.dut = dut
        self.plant = Plant(params, fb_dead=fb_dead)
        self.fb_offset_ps = fb_offset_ps
        self.fb_jitter_ps = fb_jitter_ps
        self.random = random.Random(seed)
        self.ref_lead_ps = fb_delays(0, fb_offset_ps, fb_jitter_ps, self.random)[1]
        self.ref_high = False
        self.checks = Checks()
        self.trace = []
        self.unknown = set()
        self.ref_running = True
        self.reset_released_ps = None
        self.events = []
        self.apb_plan = []
        self.apb_result = None
        self.apb_idle = True
        self.perr_force = None
        self.perr_forced = False
        self.probes = []
        self.fb_edges = []
        self.plant_fb_edges = []
        self.fb_high = False
        self.now_ps = 0
        self.pins = {name: getattr(dut, name) for name in OUTPUTS + INPUTS}
        self.internal = {}
        for name, path in INTERNAL.items():
            handle = dut
            for part in path.split("."):
                handle = getattr(handle, part)
            self.internal[name] = handle

    # ------------------------------------------------------------ signals

    def sample(self):
        """Outputs now, as ints; an unknown bit is recorded and read as 0."""
        values = {}
        for name in OUTPUTS:
            value = self.pins[name].value
            if value.is_resolvable:
                values[name] = int(value)
            else:
                self.unknown.add(name)
                values[name] = 0
        for name, handle in self.internal.items():
            value = handle.value
            values[name] = int(value) if value.is_resolvable else -1
        return values

    async def start(self, reset_cycles=1, release_ps=3_000):
        """Inputs idle and RSTN low from the case's t = 0; RSTN rises release_ps after
        the REF edge that ends the reset_cycles-th cycle."""
        await Timer(1, "ps")
        for name in INPUTS:
            self.pins[name].value = 0
        await Timer(1, "ps")
        await ReadOnly()
        self.now_ps = 1
        self.outputs = self.sample()
        self.record()
        for _ in range(reset_cycles):
            await self.cycle()
        self.events.append((self.now_ps + release_ps, "RSTN", 1))
        self.reset_released_ps = self.now_ps + release_ps

    def record(self):
        entry = dict(self.outputs)
        entry["t_ps"] = self.now_ps
        entry["ref"] = int(self.ref_running)
        entry["perr"] = self.plant.perr
        entry["vd"] = self.plant.vd
        self.trace.append(entry)

    # ------------------------------------------------------------ one period

    def controls(self):
        outputs = self.outputs
        ratio = ratio_of(outputs)
        if ratio is None:
            self.checks.check(False, "one ratio select high", f"R6 R7 R8 = "
                              f"{outputs['R6']} {outputs['R7']} {outputs['R8']} at {self.now_ps} ps")
            ratio = 8
        return Controls(en=outputs["EN"], fast=outputs["FAST"], loopen=outputs["LOOPEN"],
                        pfden=outputs["PFDEN"], band=outputs["B"], ratio=ratio)

    async def cycle(self):
        """Advance one REF period (10 ns steps while REF is stopped)."""
        start = self.now_ps
        end = (start // PERIOD_PS + 1) * PERIOD_PS
        running = self.ref_running

        plant_ref = [(end - self.ref_lead_ps) * PS] if running else []
        step = self.plant.run(end * PS, self.controls(), plant_ref)
        delays, _ = fb_delays(len(step.fb_edges), self.fb_offset_ps, self.fb_jitter_ps, self.random)
        self.plant_fb_edges += [round(t / PS) for t in step.fb_edges]
        rises = [round(t / PS) + delay for t, delay in zip(step.fb_edges, delays)]
        self.fb_edges += rises
        self.events += [(t, "FB", 1) for t in rises]
        events = [item for item in self.events if item[0] <= end]
        self.events = [item for item in self.events if item[0] > end]
        if self.perr_force is None:
            events += [(round(t / PS), "PERR", level) for t, level in step.perr]
            if self.perr_forced:
                events.append((start + 1, "PERR", self.plant.perr))
                self.perr_forced = False
        else:
            events.append((start + 1, "PERR", self.perr_force))
            self.perr_forced = True

        # Bus: this period's phase, or idle
        if self.apb_plan:
            drive = self.apb_plan.pop(0)
            events += [(start + 1, name, value) for name, value in drive.items() if name != "sample"]
            if drive.get("sample"):
                events.append((end - 1, "APB_SAMPLE", None))
            self.apb_idle = False
        elif not self.apb_idle:
            events += [(start + 1, "PSEL", 0), (start + 1, "PENABLE", 0)]
            self.apb_idle = True

        # REF falls after its high time (mid-period at 50 %): the logic samples the FB count
        # on that edge, away from FB's edges in lock. FB falls with the next event after its
        # rise, or at mid-period, since the logic uses its rising edges only; this saves a timer.
        if self.ref_high:
            events.append((end - PERIOD_PS + self.ref_high_ps, "REF", 0))
        events = [(min(max(t, start + 1), end), name, value) for t, name, value in events]
        if not any(t < end for t, _, _ in events):
            events.append((end - PERIOD_PS // 2, "NONE", None))
        events.sort(key=lambda item: (item[0], ORDER[item[1]]))
        events = self._separate_fb(events, start)
        now = start
        for t, name, value in events:
            if t > now:
                await Timer(t - now, "ps")
                now = t
                if self.fb_high:
                    self.pins["FB"].value = 0
                    self.fb_high = False
            if name == "APB_SAMPLE":
                self.apb_result = (self._read_int("PRDATA"), self._read_int("PSLVERR"),
                                   self._read_int("PREADY"))
            elif name == "PROBE":
                await ReadOnly()
                probe = self.sample()
                probe["t_ps"] = t
                self.probes.append(probe)
                await Timer(1, "ps")
                now = t + 1
            elif name != "NONE":
                self.pins[name].value = value
                self.fb_high = self.fb_high or (name == "FB" and value == 1)
                self.ref_high = self.ref_high and name != "REF"
        if end > now:
            await Timer(end - now, "ps")
            if self.fb_high:
                self.pins["FB"].value = 0
                self.fb_high = False
        if running:
            self.pins["REF"].value = 1
            self.ref_high = True
        await ReadOnly()
        self.now_ps = end
        self.outputs = self.sample()
        self.record()

    def _separate_fb(self, events, start):
        """Add an FB fall between two FB rises that no other event separates."""
        high, last, spaced = self.fb_high, start, []
        for event in events:
            t, name, value = event
            if t > last:
                if name == "FB" and value == 1 and high:
                    spaced.append(((last + t) // 2, "FB", 0))
                high = False
                last = t
            if name == "FB" and value == 1:
                high = True
            spaced.append(event)
        return spaced

    def _read_int(self, name):
        value = self.pins[name].value
        return int(value) if value.is_resolvable else None

    async def cycles(self, count, until=None):
        """Run up to count periods, or until until(outputs) holds; return periods run."""
        for n in range(1, count + 1):
            await self.cycle()
            if until is not None and until(self.outputs):
                return n
        return count

    # ------------------------------------------------------------ bus

    async def write(self, address, data):
        """APB3 write; returns PSLVERR."""
        base = {"PADDR": address, "PWRITE": 1, "PWDATA": data}
        self.apb_plan = [dict(base, PSEL=1, PENABLE=0), dict(base, PSEL=1, PENABLE=1, sample=True)]
        await self.cycle()
        await self.cycle()
        return self.apb_result[1]

    async def read(self, address):
        """APB3 read; returns (PRDATA, PSLVERR)."""
        base = {"PADDR": address, "PWRITE": 0, "PWDATA": 0}
        self.apb_plan = [dict(base, PSEL=1, PENABLE=0), dict(base, PSEL=1, PENABLE=1, sample=True)]
        await self.cycle()
        await self.cycle()
        return self.apb_result[0], self.apb_result[1]

    # ------------------------------------------------------------ results

    def since_release_us(self, t_ps):
        return (t_ps - self.reset_released_ps) * 1e-6

    def first(self, predicate, after_ps=0):
        """First trace entry at or after after_ps where predicate holds, or None."""
        for entry in self.trace:
            if entry["t_ps"] >= after_ps and predicate(entry):
                return entry
        return None

    def write_result(self, path, case, figures=None, about="", crash=None):
        result = {"case": case, "about": about, "checks": self.checks.items,
                  "unknown": sorted(self.unknown), "periods": len(self.trace),
                  "figures": figures or {}, "crash": crash}
        with open(path, "w") as handle:
            json.dump(result, handle, indent=1)

    def write_changes(self, path):
        """One line for each REF edge at which an output or the state changed."""
        names = ("ref", "EN", "FAST", "LOOPEN", "PFDEN", "B", "OE", "LOCK", "FAIL", "CAUSE", "STATE")
        last = None
        with open(path, "w") as handle:
            handle.write("t_us " + " ".join(names) + " vd_v perr\n")
            for entry in self.trace:
                key = tuple(entry[name] for name in names)
                if key != last:
                    handle.write(f"{entry['t_ps'] * 1e-6:.3f} " + " ".join(str(v) for v in key)
                                 + f" {entry['vd']:+.4f} {entry['perr']}\n")
                    last = key
        with open(Path(path).with_name("phase.txt"), "w") as handle:
            handle.write("t_us error_ps\n")
            for time, error in self.plant.phase_errors:
                handle.write(f"{time * 1e6:.3f} {error * 1e12:+.1f}\n")
