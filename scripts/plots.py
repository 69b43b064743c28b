#!/usr/bin/env python3
"""Datasheet plots from the transfer curves kept in a run folder."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from photocounter.linearity import endpoint_errors  # noqa: E402

CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def read_curves(path):
    """Counts by (source, corner, clocks), each a list of (input in nA, count)."""
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            key = (row["source"], row["corner"], int(row["clocks"]))
            curves[key].append((float(row["input_na"]), float(row["count"])))
    if not curves:
        raise SystemExit(f"{path}: no transfer points")
    return {key: sorted(points) for key, points in curves.items()}


def transfer_plot(curves, clocks, run, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for (source, corner, frame_clocks), points in sorted(curves.items()):
        if frame_clocks != clocks:
            continue
        inputs = [p[0] for p in points]
        counts = [p[1] for p in points]
        errors = endpoint_errors(inputs, counts)
        style = dict(color=CORNER_COLOURS.get(corner, "black"),
                     marker="o" if source == "transistors" else "x",
                     linestyle="-" if source == "transistors" else ":")
        upper.plot(inputs, counts, label=f"{source}, {corner}", **style)
        lower.plot(inputs, errors, **style)
    upper.set_ylabel("count")
    upper.set_title(f"{clocks}-clock frame, run {run}")
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.set_xlabel("photocurrent (nA)")
    lower.set_ylabel("error from endpoint line (counts)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plots: {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="run folder under runs/ holding transfer.csv")
    args = parser.parse_args()
    curves = read_curves(Path("runs") / args.run / "transfer.csv")

    # draw each frame length that the run holds
    for clocks in sorted({key[2] for key in curves}):
        transfer_plot(curves, clocks, args.run, Path("doc") / f"transfer_{clocks}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
