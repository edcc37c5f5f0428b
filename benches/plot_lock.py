#!/usr/bin/env python3
"""Lock transient plot."""
import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="lock_trace.txt written by benches/loop.py lock in its run folder")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="docs/img/lock_tt.png")
    args = parser.parse_args()

    print(f"reading {args.trace}")
    try:
        time, error, model, vd = np.loadtxt(args.trace, unpack=True)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {args.trace}: {error}")

    # draw the transistor loop and the model over it
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.plot(time, error, ".-", markersize=3, label="transistors (schematic)")
    top.plot(time, model, "-", color="tab:red", linewidth=1.2, label="phase-domain model")
    top.axhspan(-60, 60, color="tab:green", alpha=0.15, label="lock window, +-60 ps")
    top.set_ylabel("FB - REF at REF edges (ps)")
    top.legend(loc="lower right", fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(time, vd * 1e3, ".-", markersize=3, color="tab:orange")
    bottom.set_ylabel("Vd at REF edges (mV)")
    bottom.set_xlabel("time from the first compare (ns)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Lock at {args.corner}, /8, 800 MHz, from the hand-over (Vd = 0, REF at a "
                    f"fixed phase), schematic\n{args.run}", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
