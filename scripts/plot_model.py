#!/usr/bin/env python3
"""make model-test: DNL and INL against code of every model run in a sign-off folder, both ranges,
with the worst figures of each corner."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

COLOURS = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def worst_curves(folder):
    """For each range, the DNL and INL of the trim and hold condition with the worst |DNL|, and
    the worst |DNL| and |INL| over both trims and every hold condition."""
    results = [bench.read_model_results(os.path.join(folder, f"model_{name}.txt")) for name in ("plus", "minus")]
    worst = []
    for r in (0, 1):
        candidates = [(bench.linearity(results[sign][3][r, c]), results[sign][3][r, c])
                      for sign in (0, 1) for c in range(9)]
        figures, curve = max(candidates, key=lambda item: item[0][0])
        inl = (curve - curve[0]) / ((curve[-1] - curve[0]) / 1023) - np.arange(1024)
        worst.append((figures[2], inl, max(item[0][0] for item in candidates),
                      max(item[0][1] for item in candidates)))
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's folder of sign-off runs")
    parser.add_argument("picture")
    args = parser.parse_args()

    runs = sorted(name for name in os.listdir(args.runs) if os.path.isdir(os.path.join(args.runs, name)))
    if not runs:
        sys.exit(f"{args.runs}: no runs")
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex=True)
    summary = {}
    missing = []
    for name in runs:
        corner = name.split("_")[0]
        try:
            curves = worst_curves(os.path.join(args.runs, name))
        except MeasureError as error:
            missing.append(f"{name}: {error}")
            continue
        for r, (dnl, inl, worst_dnl, worst_inl) in enumerate(curves):
            axes[0, r].plot(np.arange(1, 1024), dnl, color=COLOURS.get(corner, "k"), lw=0.3, antialiased=False)
            axes[1, r].plot(np.arange(1024), inl, color=COLOURS.get(corner, "k"), lw=0.3, antialiased=False)
            worst = summary.setdefault((corner, r), [0.0, 0.0, 0])
            worst[0] = max(worst[0], worst_dnl)
            worst[1] = max(worst[1], worst_inl)
            worst[2] += 1
    for r, title in enumerate(("1 mA range", "250 uA range")):
        axes[0, r].set_title(title)
        axes[0, r].axhline(0.5, color="k", lw=0.6, ls="--")
        axes[0, r].axhline(-0.5, color="k", lw=0.6, ls="--")
        axes[1, r].axhline(1.0, color="k", lw=0.6, ls="--")
        axes[1, r].axhline(-1.0, color="k", lw=0.6, ls="--")
        axes[1, r].set_xlabel("code")
    axes[0, 0].set_ylabel("DNL (LSB)")
    axes[1, 0].set_ylabel("INL (LSB)")
    for corner, colour in COLOURS.items():
        axes[0, 1].plot([], [], color=colour, label=corner)
    axes[0, 1].legend(loc="upper right", fontsize=8)
    figure.suptitle("Post-trim DNL and INL of the model, worst hold condition and sense-error sign of each run",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(args.picture, dpi=72)

    print("corner  range   runs  worst |DNL|  worst |INL|  (LSB)")
    for (corner, r), (dnl, inl, count) in sorted(summary.items()):
        print(f"{corner:6s}  {('1 mA', '250 uA')[r]:6s}  {count:4d}  {dnl:11.3f}  {inl:11.3f}")
    for line in missing:
        print(f"no curves: {line}")
    print(f"wrote {args.picture}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
