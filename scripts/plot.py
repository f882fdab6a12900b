#!/usr/bin/env python3
"""Small PNG plots of bench waveforms for the README and the datasheet."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def ramp(folder, output, stimulus):
    wave = measure.read_table(os.path.join(folder, "ramp.txt"), ["time", "ioutp", "ioutn"])
    schedule = measure.read_schedule(os.path.join(stimulus, "ramp_schedule.txt"))
    times = [entry[0] for entry in schedule if entry[2] == "ramp"]
    codes = [entry[1] for entry in schedule if entry[2] == "ramp"]
    values = measure.sample(wave["time"], wave["ioutp"], times)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    left.plot(wave["time"] * 1e6, wave["ioutp"] * 1e3, label="IOUTP")
    left.plot(wave["time"] * 1e6, wave["ioutn"] * 1e3, label="IOUTN")
    left.set_xlabel("time (us)")
    left.set_ylabel("output current (mA)")
    left.legend(loc="center left")
    lsb = (values[-1] - values[0]) / (codes[-1] - codes[0])
    steps = [(b - a) / lsb - (d - c) for a, b, c, d in zip(values, values[1:], codes, codes[1:])]
    right.plot(codes[1:], steps, "o-", markersize=3)
    right.set_xlabel("code")
    right.set_ylabel("step error (LSB)")
    right.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "ramp":
        print("usage: plot.py ramp RUN_FOLDER OUTPUT.png", file=sys.stderr)
        sys.exit(2)
    ramp(sys.argv[2], sys.argv[3], os.environ.get("TS_STIMULUS", os.path.join("build", "stimulus")))
