"""Plots of the datasheet from the run folders of a sign-off run."""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model_bench as bench  # noqa: E402
import plot  # noqa: E402

SCRIPTS = os.path.dirname(os.path.abspath(__file__))
DPI = 90
COLOURS = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SAMPLE_RATE_HZ = 20e6
RANGES = (("hi", "1 mA range"), ("lo", "250 uA range"))


class PlotError(Exception):
    pass


def bench_folder(run, bench_name, where):
    """Run folder of a bench at a corner, 'typ' or 'fast sample 10' as values.csv names it."""
    folder = os.path.join(run, "tick_steer", "spec", bench_name, where.replace(" ", "_"))
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run folder")
    return folder


def corners_of(run, bench_name):
    folder = os.path.join(run, "tick_steer", "spec", bench_name)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such bench folder")
    found = [name for name in COLOURS if os.path.isdir(os.path.join(folder, name))]
    if not found:
        raise PlotError(f"{folder}: no run at typ, slow or fast")
    return found


# Ramp

def ramp(run, output, stimulus, corner="typ"):
    try:
        plot.ramp(bench_folder(run, "ramp", corner), output, stimulus)
    except measure.MeasureError as error:
        raise PlotError(f"ramp: {error}")
    return f"the ramp bench at {corner}"


# Settling

def settling(run, output):
    corners = corners_of(run, "settle")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=DPI)
    for axis, (range_name, title) in zip(axes, RANGES):
        longest = 0.0
        for corner in corners:
            folder = bench_folder(run, "settle", corner)
            try:
                marks = measure.read_schedule(os.path.join(folder, "settle_schedule.txt"), least=1)
                wave = measure.read_table(os.path.join(folder, f"settle_{range_name}.txt"),
                                          ["time", "ioutp", "ioutn"])
                edge, code, _ = marks[0]
                end = marks[1][0] if len(marks) > 1 else wave["time"][-1]
                mask = wave["time"] < end
                for side, units, style in (("ioutp", code, "-"), ("ioutn", 1023 - code, "--")):
                    final = wave[side][mask][-1]
                    lsb = abs(final / units)
                    time_ns = (wave["time"][mask] - edge) * 1e9
                    axis.plot(time_ns, (wave[side][mask] - final) / lsb, style, color=COLOURS[corner], lw=0.9)
                    settled = measure.settling_time(wave["time"][mask], wave[side][mask], edge, final, 0.5 * lsb)
                    longest = max(longest, settled * 1e9)
            except measure.MeasureError as error:
                raise PlotError(f"settling: {folder}: {error}")
        axis.axhspan(-0.5, 0.5, color="0.85", zorder=0)
        axis.set_xlim(-10, max(60.0, 3 * longest))
        axis.set_ylim(-5, 5)
        axis.set_title(f"{title}, code {code - 1} to {code}", fontsize=9)
        axis.set_xlabel("time after the clock edge (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("error from final value (LSB)")
    for corner in corners:
        axes[1].plot([], [], color=COLOURS[corner], label=corner)
    axes[1].plot([], [], "k-", label="IOUTP")
    axes[1].plot([], [], "k--", label="IOUTN")
    axes[1].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")
    return f"the settle bench at {', '.join(corners)}"


# Linearity

def linearity(run, output):
    """doc/model_dnl_inl.png's drawing, on the run's own model folder."""
    folder = os.path.join(run, "tick_steer", "spec", "model")
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "plot_model.py"), folder, output],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise PlotError(f"plot_model.py on {folder} exited with {result.returncode}: {result.stdout[-800:]}")
    runs = [name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name))]
    return f"the model bench, every one of its {len(runs)} runs"


# Spectrum

def tone_spectrum(curve):
    """Power of each bin in dBc, from the tone of model_bench.sfdr."""
    spectrum = bench.tone_power(curve)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(spectrum / spectrum[bench.SFDR_CYCLES])


def worst_tone(folder):
    """The trim sign and hold condition of the run whose 1 mA curve gives the least SFDR."""
    try:
        results = [bench.read_model_results(os.path.join(folder, f"model_{name}.txt")) for name in ("plus", "minus")]
    except measure.MeasureError as error:
        raise PlotError(f"spectrum: {error}")
    candidates = [(bench.sfdr(results[sign][3][0, condition]), sign, condition)
                  for sign in (0, 1) for condition in range(9)]
    return min(candidates), results


def spectrum(run, output, where, expected_dbc):
    folder = bench_folder(run, "model", where)
    (least, sign, condition), results = worst_tone(folder)
    # the plot must show the curve behind the figure in the table
    if abs(least - expected_dbc) > 0.01:
        raise PlotError(f"spectrum: {folder} gives {least:.4f} dBc, values.csv has {expected_dbc:.4f}")
    curve = results[sign][3][0, condition]
    level = tone_spectrum(curve)
    frequency_mhz = np.arange(len(level)) * SAMPLE_RATE_HZ / bench.SFDR_SAMPLES / 1e6
    spurs = level.copy()
    spurs[[0, bench.SFDR_CYCLES]] = -np.inf
    spur = int(np.argmax(spurs))
    if abs(-spurs[spur] - least) > 1e-6:
        raise PlotError(f"spectrum: the largest spur, {-spurs[spur]:.4f} dB down, is not the SFDR {least:.4f}")

    figure, axis = plt.subplots(figsize=(8, 3), dpi=DPI)
    axis.plot(frequency_mhz[1:], np.maximum(level[1:], -160), lw=0.5, color="tab:blue")
    axis.plot(frequency_mhz[spur], level[spur], "o", color="tab:red", markersize=4,
              label=f"largest spur, {level[spur]:.1f} dBc at {frequency_mhz[spur]:.3f} MHz")
    axis.axhline(-60, color="k", lw=0.6, ls="--", label="-60 dBc")
    axis.set_xlim(0, SAMPLE_RATE_HZ / 2e6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.legend(loc="upper right", fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")

    temperature = bench.TEMPERATURES[condition // 3]
    supply = bench.SUPPLIES[condition % 3]
    error = "+1 mV" if sign == 0 else "-1 mV"
    return (f"the model bench at {where}, the run with the least SFDR, with the codes of its {error} trim "
            f"held at {supply:g} V and {temperature:g} C")
