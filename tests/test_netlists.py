"""Netlists of the cells and levels above"""
import glob
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["bias", "pfd", "cp", "opamp", "lfrc", "vco", "phbuf", "div"]
OWN = set(CELLS) | {"cpfilter", "pll_analog", "pll"}
LEVELS = sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice")))


def elements(path):
    """Element lines of a netlist, continuation lines joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return [line for line in lines if not line.startswith(".")]


@pytest.mark.parametrize("path", [os.path.join(ROOT, "build", "cells", f"{cell}.spice")
                                  for cell in CELLS] + LEVELS)
def test_only_kit_devices_and_wire_capacitors(path):
    print(f"reading {os.path.relpath(path, ROOT)}")
    assert os.path.exists(path), "run make first"
    for line in elements(path):
        kind = line[0].upper()
        assert kind in "XC", f"{kind} element in {path}: {line}"
        if kind == "X":
            model = line.split()[-1] if "=" not in line else re.split(r"\s+\w+=", line)[0].split()[-1]
            assert model.startswith("sky130_fd_pr__") or model in OWN, f"unknown subcircuit: {line}"


@pytest.mark.parametrize("path", LEVELS)
def test_no_multiplier_on_own_subcircuits(path):
    for line in elements(path):
        if line[0].upper() == "X":
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_levels_name_every_cell():
    text = "".join(open(path).read() for path in LEVELS)
    for cell in CELLS:
        assert re.search(rf"\s{cell}\s*$", text, re.MULTILINE), f"{cell} is not instantiated"


@pytest.mark.parametrize("cell", ["vco", "bias", "div"])
def test_drawn_schematics_match_their_scripts(cell):
    import subprocess
    print(f"drawing {cell}")
    script = os.path.join(ROOT, "cells", "draw", f"{cell}.py")
    drawn = subprocess.run([sys.executable, script, "sch"], check=True, capture_output=True,
                           text=True).stdout
    with open(os.path.join(ROOT, "cells", f"{cell}.sch")) as handle:
        assert handle.read() == drawn, f"cells/{cell}.sch differs from cells/draw/{cell}.py: run make draw"
