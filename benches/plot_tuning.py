#!/usr/bin/env python3
"""Tuning curves of the eight bands at tt, slow and fast."""
import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = "build/signoff/pll.sim.ring/spec/ring"
CORNERS = {"tt": (27.0, 1.8), "slow": (105.0, 1.71), "fast": (-40.0, 1.89)}
COMMAND = "signoff sim signoff/pll.toml ring --corner {corner}"


def read_table(path, temp, vdd):
    """{band: (vd, f_mhz)} at one temperature and supply from a ring bench tuning.txt."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {path}: {error}")
    if data.shape[1] != 5:
        raise SystemExit(f"{path} has {data.shape[1]} columns, not 5")
    here = data[(np.abs(data[:, 0] - temp) < 1e-6) & (np.abs(data[:, 1] - vdd) < 1e-6)]
    if here.size == 0:
        raise SystemExit(f"{path} holds no point at {temp:g} C, {vdd:g} V")
    bands = {}
    for band in sorted(set(here[:, 2].astype(int))):
        rows = here[here[:, 2] == band]
        order = np.argsort(rows[:, 3])
        bands[band] = (rows[order, 3], rows[order, 4])
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=RUNS, help="the ring bench's run folders, one a corner")
    parser.add_argument("--out", default="docs/img/tuning.png")
    parser.add_argument("--run", default=COMMAND,
                        help="the command that made the runs, printed on each panel ({corner} is filled in)")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(9.6, 3.8), dpi=100)
    for axis, (corner, (temp, vdd)) in zip(axes, CORNERS.items()):
        path = os.path.join(args.runs, corner, "tuning.txt")
        print(f"reading {path}")
        bands = read_table(path, temp, vdd)
        colours = plt.cm.viridis(np.linspace(0, 0.9, len(bands)))
        for (band, (vd, frequency)), colour in zip(bands.items(), colours):
            axis.plot(vd, frequency, ".-", color=colour, label=f"band {band}")
        axis.axhspan(600, 800, color="tab:green", alpha=0.12)
        axis.set_title(f"{corner}: {temp:g} C, {vdd:g} V", fontsize=9)
        axis.set_xlabel("Vd (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=7, loc="lower right")
    figure.suptitle("vco tuning, schematic, on its eight phase buffers and the divider "
                    "(shaded: 600 to 800 MHz)", fontsize=9)
    figure.text(0.5, 0.01, "run: " + args.run.format(corner="tt, slow, fast"), ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
