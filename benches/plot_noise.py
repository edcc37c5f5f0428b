#!/usr/bin/env python3
"""Phase noise by source plot."""
import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_spectra(path):
    """Frequency and each source's spectrum from phase_noise.txt of benches/loop.py model."""
    with open(path) as handle:
        header = handle.readline()
    if "|" not in header:
        raise SystemExit(f"{path} has no source names in its header")
    names = [name.strip() for name in header.split(":", 1)[1].split("|")]
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise SystemExit(f"{path} has {table.shape} values for {len(names)} names")
    return table[:, 0], dict(zip(names[1:], table[:, 1:].T))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", help="phase_noise.txt written by benches/loop.py model")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--out", default="docs/img/phase_noise_slow.png")
    args = parser.parse_args()

    print(f"reading {args.spectra}")
    frequency, spectra = read_spectra(args.spectra)
    keep = (frequency >= 1e4) & (frequency <= 1e8)

    # draw L(f) = S/2 of each source that reaches -150 dBc/Hz somewhere, and the total
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for name, spectrum in spectra.items():
        level = 10 * np.log10(np.maximum(spectrum[keep], 1e-30) / 2)
        if name == "total":
            axes.semilogx(frequency[keep], level, "k-", linewidth=2, label="total")
        elif level.max() > -150:
            axes.semilogx(frequency[keep], level, "-", linewidth=1, label=name)
    axes.axvspan(1e4, 5e7, color="tab:green", alpha=0.07, label="10 kHz to 50 MHz")
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz), estimate")
    axes.set_ylim(-170, -50)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.suptitle(f"Phase noise by source at {args.corner}, /8, schematic: an estimate\n"
                    f"{args.run}", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
