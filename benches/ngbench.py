"""Bench helpers: decks, ngspice runs and edges."""
import os
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = ["bias", "pfd", "cp", "opamp", "lfrc", "vco", "phbuf", "div"]
LEVELS = ["spice/cpfilter.spice", "spice/pll_analog.spice", "spice/pll.spice"]
LOAD_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The logic's branch of FB (review V3): the clock pin of one kit flip-flop and a route estimate
FBL_ROUTE_F = 30e-15


class BenchError(RuntimeError):
    """A simulation or measurement that cannot give a figure."""


# ---------------------------------------------------------------- edges

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError("waveform needs matching time and value vectors of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise BenchError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise BenchError("waveform time runs backwards")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges, t_from, t_to):
    """Average frequency of the edges that lie in [t_from, t_to]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    if inside.size < 3:
        raise BenchError("too few edges to measure a frequency")
    return (inside.size - 1) / (inside[-1] - inside[0])


# ---------------------------------------------------------------- decks

@dataclass
class Run:
    """One bench run: its models, cells, folder and corner."""
    bench: str
    header: str
    netlists: list
    run_dir: str
    vdd: float
    temp: float
    corner: str
    seed: str = ""
    log: list = field(default_factory=list)

    @classmethod
    def from_env(cls, bench, header=None, netlists=None, run_dir=None):
        """The run that signoff describes in its environment; arguments override it."""
        try:
            header = header or os.environ["SIGNOFF_HEADER"]
            run_dir = run_dir or os.environ["SIGNOFF_DIR"]
            if netlists is None:
                netlists = [os.environ["SIGNOFF_NETLIST"]]
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run the bench through signoff") from None
        os.makedirs(run_dir, exist_ok=True)
        return cls(bench=bench, header=os.path.abspath(header),
                   netlists=[os.path.abspath(path) for path in netlists],
                   run_dir=os.path.abspath(run_dir),
                   vdd=float(os.environ.get("SIGNOFF_VDD", "1.8")),
                   temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
                   corner=os.environ.get("SIGNOFF_CORNER", "dev"),
                   seed=os.environ.get("SIGNOFF_SEED", ""))

    def say(self, text):
        sample = f" sample {self.seed}" if self.seed else ""
        print(f"[{self.bench} {self.corner}{sample}] {text}", flush=True)

    def includes(self, levels=(), load_cells=False):
        """Include lines: models, cells, the levels above and the kit's logic cells."""
        lines = [f".include {self.header}"]
        lines += [f".include {path}" for path in self.netlists]
        lines += [f".include {os.path.join(ROOT, level)}" for level in levels]
        if load_cells:
            lines.append(f".include {LOAD_CELLS}")
        return lines


def logic_load(node="FBL", supply="VDDL", route_f=FBL_ROUTE_F):
    """Deck lines that load the divider's logic branch: a flip-flop's clock pin and its route."""
    return ["* the logic's branch of FB: one flip-flop clock pin and the route estimate",
            f"xfblff {node} 0 {supply} 0 0 {supply} {supply} FBL_Q sky130_fd_sc_hd__dfrtp_1",
            f"cfblroute {node} 0 {route_f:.4g}"]


def bias_lines(vdd, drive_ohm=50):
    """Deck lines: the supply and the bias cell, enabled from the operating point."""
    return [
        f"vdd vdd 0 {vdd}",
        "* bias cell, enabled from the operating point",
        f"ven en_drv 0 {vdd}",
        f"ren en_drv en {drive_ohm}",
        "vfast fast_drv 0 0",
        f"rfast fast_drv fast {drive_ohm}",
        "xbias en fast nb_oa nb_vi nb_buf vcm vdd 0 bias",
    ]


def level_pwl(steps, vdd, edge=100e-12):
    """PWL text for a logic pin given (time, 0 or 1) steps."""
    points = []
    level = steps[0][1]
    points.append(f"0 {vdd * level:g}")
    for time, new in steps[1:]:
        if new == level:
            continue
        points.append(f"{time:.6e} {vdd * level:g}")
        points.append(f"{time + edge:.6e} {vdd * new:g}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def pin_sources(pins, resistance=50):
    """Control pins, each from a source through a 50 ohm driver."""
    lines = []
    for pin, level in pins.items():
        lines.append(f"v{pin.lower()} {pin}_drv 0 {level}")
        lines.append(f"r{pin.lower()} {pin}_drv {pin} {resistance}")
    return lines


# ---------------------------------------------------------------- ngspice

FAILURE_MARKS = ("simulation interrupted", "timestep too small", "no convergence",
                 "singular matrix", "could not find a valid modelname")


def run_ngspice(run, name, text, outputs=()):
    """Write a deck into the run folder, run ngspice on it and return its log.

    Any error line, a non-zero exit or a missing output file fails the run."""
    deck = os.path.join(run.run_dir, f"{name}.spice")
    log_path = os.path.join(run.run_dir, f"{name}.log")
    outputs = [os.path.join(run.run_dir, path) for path in outputs]
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(text)
    run.say(f"{name}: ngspice")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run.run_dir,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    failed = [line for line in log.splitlines()
              if line.lower().lstrip().startswith("error")
              or any(mark in line.lower() for mark in FAILURE_MARKS)]
    missing = [path for path in outputs if not os.path.exists(path)]
    if result.returncode != 0 or failed or missing:
        detail = "; ".join(failed[:3]) or (f"no {missing[0]}" if missing else f"see {log_path}")
        raise BenchError(f"ngspice failed in {name} (exit {result.returncode}): {detail}")
    run.log.append(log_path)
    return log


def log_values(log, names):
    """Values printed as 'name = number' in an ngspice log, one for each name asked.

    A name printed twice keeps its last value; a missing or unparsed one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", log,
                           re.MULTILINE | re.IGNORECASE)
        if not found:
            raise BenchError(f"ngspice printed no value for {name}")
        values[name] = float(found[-1])
    return values


def read_wrdata(path, names):
    """Read an ngspice wrdata file: a time column before each vector."""
    try:
        data = np.loadtxt(path, comments=None)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read simulation data {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise BenchError(f"simulation data {path} has shape {data.shape}, not {2 * len(names)} columns")
    wave = {"time": data[:, 0]}
    for index, name in enumerate(names):
        wave[name] = data[:, 2 * index + 1]
    return wave


def print_figures(figures, stream=None):
    """Print figures as signoff reads them; a value that is not finite fails."""
    for name, value in figures.items():
        if isinstance(value, (float, np.floating)):
            if not np.isfinite(value):
                raise BenchError(f"{name} has no finite value")
            print(f"{name} = {value:.6g}", file=stream, flush=True)
        else:
            print(f"{name} = {value}", file=stream, flush=True)


# ---------------------------------------------------------------- waveform windows and PWL points

def window_mean(time, value, t_from, t_to):
    """Time average of a waveform over [t_from, t_to], trapezoidal on its own samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError("waveform needs matching time and value vectors of two points or more")
    if t_to <= t_from or t_from < time[0] or t_to > time[-1]:
        raise BenchError(f"window {t_from:.3e} to {t_to:.3e} s lies outside the run")
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    v = np.interp(t, time, value)
    return np.trapezoid(v, t) / (t_to - t_from)


def pulse_points(start, width, high, edge=100e-12):
    """PWL points of one pulse from 0 to high whose 50 % crossings are width apart.

    A pulse no longer than the edge is a triangle that rises and falls at the edge's slope."""
    if width <= 0:
        raise BenchError("a pulse needs a positive width")
    if width > edge:
        return [(start, 0.0), (start + edge, high), (start + width, high),
                (start + width + edge, 0.0)]
    peak = high * (0.5 + width / (2 * edge))
    return [(start, 0.0), (start + (edge + width) / 2, peak), (start + edge + width, 0.0)]


def pwl_text(points, high, invert=False):
    """PWL source text from 0 V at time 0 through (time, level) points; invert gives high - level."""
    out = [f"0 {high if invert else 0.0:g}"]
    last = 0.0
    for time, level in points:
        if time <= last:
            raise BenchError("PWL points must follow one another in time")
        last = time
        out.append(f"{time:.6e} {high - level if invert else level:.6g}")
    return "pwl(" + " ".join(out) + ")"


# ---------------------------------------------------------------- raw files

def read_raw(path):
    """Every vector of an ngspice ASCII raw file (set filetype=ascii; write FILE), by name.

    Complex values keep their real part only when every imaginary part is zero."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read raw file {path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        if ":" in lines[index]:
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"raw file {path} has no variable or point count") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise BenchError(f"raw file {path} has a garbled variable line: {line!r}")
        names.append(fields[1])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise BenchError(f"raw file {path} has no values after its {count} variables")
    numbers = " ".join(lines[values_at + 1:]).split()
    complex_data = "complex" in header.get("Flags", "")
    width = count + 1
    if len(numbers) != points * width:
        raise BenchError(f"raw file {path} holds {len(numbers)} numbers, not {points * width}")
    table = np.array(numbers, dtype=object).reshape(points, width)[:, 1:]
    vectors = {}
    for column, name in enumerate(names):
        try:
            if complex_data:
                pairs = [complex(*map(float, item.split(","))) for item in table[:, column]]
                vector = np.array(pairs)
                if np.all(vector.imag == 0):
                    vector = vector.real
            else:
                vector = table[:, column].astype(float)
        except ValueError:
            raise BenchError(f"raw file {path} holds a value that is not a number") from None
        vectors[name] = vector
    return vectors


# ---------------------------------------------------------------- netlists

def netlist_lines(path):
    """A netlist's lines with its includes read in place and continuations joined."""
    lines = []
    with open(path, errors="replace") as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.lower().startswith(".include"):
                lines += netlist_lines(line.split(None, 1)[1].strip().strip('"'))
            elif line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def subcircuit_nodes(paths, name):
    """The ports and inner nodes of subcircuit `name` (lower case), from its netlists."""
    nodes, inside = set(), False
    for path in paths:
        for line in netlist_lines(path):
            fields = re.sub(r"'[^']*'", "", line).split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = len(fields) > 1 and fields[1].lower() == name
                if inside:
                    nodes.update(field.lower() for field in fields[2:] if "=" not in field)
            elif keyword == ".ends":
                inside = False
            elif inside and not keyword.startswith("."):
                # every plain field after the element's name: nodes, and the model or value
                nodes.update(field.lower() for field in fields[1:] if "=" not in field)
    if not nodes:
        raise BenchError(f"no subcircuit {name} in the netlists")
    return nodes


# The eight phase buffers of the analog core, as every deck of the ring names them
BUFFERS = ["xclk0", "xclk180", "xclk90", "xclk270", "xdivbuf", "xdum2", "xdum4p", "xdum4n"]
# Each buffer's AC-coupled inverter pair and its weak cross-coupled keeper put a chain of
# high-gain stages at their trip points in the operating point: Newton and dynamic gmin
# stepping failed on every ring deck, and at fast, -40 C some decks found no point at all and
# fell to ngspice's transient operating point. The keeper's nodes, high and low:
BUFFER_LATCH = ("ap", "an")


def buffer_start(netlists, vdd, prefix="", buffers=BUFFERS):
    """Initial conditions that start each phase buffer's keeper latched, when the buffer has
    the nodes. Without them the operating point is only slower to find, or not found. The
    keeper's state is lost at the first input edge, but the AC-coupled inputs' capacitors keep
    the charge of that start for longer than a short run: at slow it moved the outputs' duty by
    about 4 % in the phases bench, which therefore does not use it. The loop decks measure the
    ring's frequency and FB's edges only (band 1 at tt: 606.777 against 606.674 MHz)."""
    if not set(BUFFER_LATCH) <= subcircuit_nodes(netlists, "phbuf"):
        return []
    high, low = BUFFER_LATCH
    return ["* the phase buffers' keepers start latched, for a quick operating point",
            ".ic " + " ".join(f"v({prefix}{name}.{high})={vdd:g} v({prefix}{name}.{low})=0"
                              for name in buffers)]
