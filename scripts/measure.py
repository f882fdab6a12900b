#!/usr/bin/env python3
"""Figures of the tick-steer benches from the data that their decks write."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# data files

def read_table(path, columns):
    """Read a whitespace table whose first line names its columns (ngspice wrdata with
    wr_vecnames and wr_singlescale). Returns a dict of arrays for the columns asked for."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(value) for value in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        table[name] = data[:, header.index(name)]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return table


def read_schedule(path, least=2):
    """Read a sampling schedule: lines 'time_s code [tag]', '#' starts a comment."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].split()
            if not text:
                continue
            if len(text) not in (2, 3):
                raise MeasureError(f"{path}:{number}: expected 'time code [tag]'")
            try:
                time, code = float(text[0]), int(text[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a time and a code: {line.strip()}")
            if not 0 <= code <= 1023:
                raise MeasureError(f"{path}:{number}: code {code} out of range")
            entries.append((time, code, text[2] if len(text) == 3 else "ramp"))
    if len(entries) < least:
        raise MeasureError(f"{path}: fewer than {least} samples")
    return entries


def sample(time, value, at):
    """Value of a waveform at the instants given, by linear interpolation inside its span."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError(f"sample time outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(at, time, value)


# ramp

def step_errors(codes, currents, extra=(), zero=None):
    """Largest step error in LSB of a ramp.

    codes, currents: the ramp, in order. The LSB is the end-point slope of the ramp. extra holds
    (code, current) pairs that are each compared with zero, a (code, current) pair taken just before
    them, which is how single-bit codes are checked."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(codes) < 2 or len(codes) != len(currents):
        raise MeasureError("a ramp needs two or more codes, each with a current")
    span = codes[-1] - codes[0]
    if span == 0:
        raise MeasureError("ramp has no span")
    lsb = (currents[-1] - currents[0]) / span
    if lsb == 0:
        raise MeasureError("ramp output does not move")
    errors = np.diff(currents) / lsb - np.diff(codes)
    worst = float(np.max(np.abs(errors)))
    if extra and zero is None:
        raise MeasureError("single-bit codes need a reference code")
    for code, current in extra:
        error = (current - zero[1]) / lsb - (code - zero[0])
        worst = max(worst, abs(error))
    return worst, lsb


# settling

def settling_time(time, value, start, final, band):
    """Time from start until value enters and stays within final +- band.

    The last sample of the waveform must already be inside the band."""
    if band <= 0:
        raise MeasureError("settling band must be positive")
    mask = time >= start
    if not np.any(mask):
        raise MeasureError("settling start after the waveform")
    window_time, window_value = time[mask], value[mask]
    outside = np.abs(window_value - final) > band
    if outside[-1]:
        raise MeasureError("waveform has not settled by its end")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the crossing back into the band
    t0, t1 = window_time[last], window_time[last + 1]
    e0 = abs(window_value[last] - final) - band
    e1 = abs(window_value[last + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


# trim sense

def flip_point(levels, decisions):
    """Flip level of a comparator from a bisection record.

    levels[i] was applied and gave decisions[i] (1 or 0); decisions must rise with the level.
    Returns the midpoint between the highest level that gave 0 and the lowest that gave 1."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if len(levels) == 0 or len(levels) != len(decisions):
        raise MeasureError("flip point needs decisions, one for each level")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise MeasureError("decisions must be 0 or 1")
    low = levels[decisions == 0]
    high = levels[decisions == 1]
    if len(low) == 0 or len(high) == 0:
        raise MeasureError("the search never saw both decisions")
    below, above = low.max(), high.min()
    if below > above:
        raise MeasureError(f"decisions are not monotonic ({below:g} gave 0, {above:g} gave 1)")
    return 0.5 * (below + above)


def sense_figures(flip_a, flip_b):
    """Offset before the swap and error after it, from the flip levels of orientations A and B,
    both given as the differential sense voltage at the flip."""
    return 0.5 * (flip_a + flip_b), 0.5 * (flip_a - flip_b)


# trim read-back

SOURCE_NAMES = ["b4", "b5"] + [f"m{j}" for j in range(1, 16)]
CARRIES = [16, 32] + [64 * j for j in range(1, 16)]


def logic_level(value, supply):
    """0 or 1 from a bridged logic level; anything between a quarter and three quarters fails."""
    if value < 0.25 * supply:
        return 0
    if value > 0.75 * supply:
        return 1
    raise MeasureError(f"logic level {value:.3f} V is neither 0 nor 1")


def trim_report(schedule, wave, supply):
    """Per trimmed source: stored code, flags (A, B) and the DNL at its carry in LSB.

    The DNL at the carry of source s is I(c) - I(c - 1) against the end-point LSB, less one LSB:
    exactly the balance of s against every lower source and the spare that the trim aimed at."""
    times = [entry[0] for entry in schedule]
    levels = {name: sample(wave["time"], wave[name], times)
              for name in ("rdata0", "rdata1", "rdata2", "rdata3", "flag0", "flag1", "done", "busy")}
    current = sample(wave["time"], wave["ioutp"], times)
    codes, flags, conversion = {}, {}, {}
    for index, (time, value, tag) in enumerate(schedule):
        if tag == "register":
            if logic_level(levels["done"][index], supply) != 1 or logic_level(levels["busy"][index], supply):
                raise MeasureError("trim had not finished at the read-back")
            codes[value] = sum(logic_level(levels[f"rdata{bit}"][index], supply) << bit for bit in range(4))
            flags[value] = (logic_level(levels["flag0"][index], supply),
                            logic_level(levels["flag1"][index], supply))
        elif tag == "conversion":
            conversion[value] = current[index]
    missing = [code for code in [0, 1023] + CARRIES + [c - 1 for c in CARRIES] if code not in conversion]
    if missing or sorted(codes) != list(range(len(SOURCE_NAMES))):
        raise MeasureError(f"schedule lacks read-back or conversion codes {missing}")
    lsb = (conversion[1023] - conversion[0]) / 1023
    rows = []
    for address, (name, carry) in enumerate(zip(SOURCE_NAMES, CARRIES)):
        dnl = (conversion[carry] - conversion[carry - 1]) / lsb - 1
        rows.append((name, codes[address], flags[address], dnl))
    return rows, lsb


# bench entry points

def ramp_bench(folder, stimulus):
    """Step error of the ramp on both outputs, and the wake-up from the release of RST_N."""
    schedule = read_schedule(os.path.join(stimulus, "ramp_schedule.txt"))
    wave = read_table(os.path.join(folder, "ramp.txt"), ["time", "ioutp", "ioutn"])
    marks = [entry for entry in schedule if entry[2] not in ("release", "start")]
    times = [entry[0] for entry in marks]
    worst = 0.0
    for side, sign in (("ioutp", 1.0), ("ioutn", -1.0)):
        values = sample(wave["time"], wave[side], times)
        ramp = [(code, value) for (t, code, tag), value in zip(marks, values) if tag == "ramp"]
        extra = [(sign * code, value) for (t, code, tag), value in zip(marks, values) if tag == "bit"]
        zero = [(sign * code, value) for (t, code, tag), value in zip(marks, values) if tag == "zero"]
        if len(ramp) < 2 or len(zero) != 1 or not extra:
            raise MeasureError("schedule needs a ramp, one zero and single-bit codes")
        codes = [sign * code for code, _ in ramp]
        error, _ = step_errors(codes, [value for _, value in ramp], extra, zero[0])
        worst = max(worst, error)
    print(f"step_err_lsb = {worst:.4f}")

    releases = [entry[0] for entry in schedule if entry[2] == "release"]
    starts = [entry[0] for entry in schedule if entry[2] == "start"]
    if len(releases) != 1 or len(starts) != 1:
        raise MeasureError("schedule needs one release of RST_N and one start of the ramp")
    settled = [entry[0] for entry in marks if entry[2] in ("zero", "bit")]
    total = wave["ioutp"] + wave["ioutn"]
    wake = release_wake_time(wave["time"], total, releases[0], starts[0], settled)
    print(f"t_wake_release_us = {wake * 1e6:.4f}")


# wake-up

FULL_SCALE_LSB = 1023


def wake_time(time, total, start, final):
    """Time from start until IOUTP + IOUTN stays within 0.5 LSB of final, with the LSB taken as
    final over 1023."""
    if final <= 0:
        raise MeasureError("final full scale is not positive")
    return settling_time(time, total, start, final, 0.5 * final / FULL_SCALE_LSB)


def release_wake_time(time, total, release, end, settled):
    """Wake-up after the release, read from the waveform up to end (the start of the ramp) and at
    the settled instants after the ramp, whose mean is the final full scale. Those instants hold
    codes 0 to 8, so IOUTN carries nearly all of the current there, as it does in the wait."""
    if not release < end:
        raise MeasureError("the ramp starts before the release")
    if len(settled) < 2 or min(settled) <= end:
        raise MeasureError("the final full scale needs two or more settled samples after the wait")
    late = sample(time, total, settled)
    window = (time >= release) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no waveform between {release:g} and {end:g} s")
    series_time = np.concatenate([time[window], np.sort(settled)])
    series = np.concatenate([total[window], late[np.argsort(settled)]])
    return wake_time(series_time, series, release, float(np.mean(late)))


def change_wake_time(time, total, change):
    """Wake-up after a change at change, against the mean of the last tenth of the run. A wake-up
    longer than half the run leaves that mean in doubt, so it fails."""
    after = time >= change
    if np.count_nonzero(after) < 10:
        raise MeasureError("no waveform after the change")
    span = time[-1] - change
    final = float(np.mean(total[time >= time[-1] - 0.1 * span]))
    wake = wake_time(time, total, change, final)
    if wake > 0.5 * span:
        raise MeasureError(f"wake-up of {wake * 1e6:.3f} us is over half of the {span * 1e6:.3f} us run "
                           "after the change")
    return wake


def wakeup_bench(folder, stimulus):
    schedule = read_schedule(os.path.join(stimulus, "wakeup_schedule.txt"), least=1)
    changes = [entry[0] for entry in schedule if entry[2] == "range"]
    if len(changes) != 1:
        raise MeasureError("schedule needs one range change")
    wave = read_table(os.path.join(folder, "wakeup.txt"), ["time", "ioutp", "ioutn"])
    wake = change_wake_time(wave["time"], wave["ioutp"] + wave["ioutn"], changes[0])
    print(f"t_wake_range_us = {wake * 1e6:.4f}")


def settle_bench(folder, stimulus):
    """Each mark, written by the deck, is the edge that switches the output to a new code; its
    step runs until the next mark. The deck runs the same marks once on each range."""
    marks = read_schedule(os.path.join(folder, "settle_schedule.txt"), least=1)
    for range_name in ("hi", "lo"):
        wave = read_table(os.path.join(folder, f"settle_{range_name}.txt"), ["time", "ioutp", "ioutn"])
        ends = [mark[0] for mark in marks[1:]] + [wave["time"][-1]]
        worst = 0.0
        for (edge, code, tag), end in zip(marks, ends):
            if not 1 <= code <= 1022:
                raise MeasureError(f"a settling step to code {code} leaves one side without current")
            mask = (wave["time"] >= edge) & (wave["time"] < end)
            if np.count_nonzero(mask) < 2:
                raise MeasureError(f"no waveform between {edge:g} and {end:g} s")
            for side, units in (("ioutp", code), ("ioutn", 1023 - code)):
                final = wave[side][mask][-1]
                band = 0.5 * abs(final / units)
                worst = max(worst, settling_time(wave["time"][mask], wave[side][mask], edge, final, band))
        print(f"t_{range_name}_ns = {worst * 1e9:.3f}")


def sense_bench(folder, stimulus):
    """Flip points from the bisection record, then the offset before the swap and the error
    after it, worst of the steps run."""
    record = read_table(os.path.join(folder, "sense_record.txt"), ["segment", "level", "decision"])
    steps = read_table(os.path.join(folder, "sense_levels.txt"),
                       ["segment_a", "segment_b", "vstar_a", "vstar_b", "rsense"])
    worst_error, worst_offset = 0.0, 0.0
    for row in range(len(steps["rsense"])):
        flips = []
        for segment in (steps["segment_a"][row], steps["segment_b"][row]):
            mask = record["segment"] == segment
            flips.append(flip_point(record["level"][mask], record["decision"][mask].astype(int)))
        offset, _ = sense_figures(*flips)
        _, error = sense_figures(steps["vstar_a"][row], steps["vstar_b"][row])
        worst_offset = max(worst_offset, abs(offset * steps["rsense"][row]))
        worst_error = max(worst_error, abs(error))
    print(f"err_mv = {worst_error * 1e3:.5f}")
    print(f"offset_mv = {worst_offset * 1e3:.4f}")


def trim_bench(folder, stimulus):
    schedule = read_schedule(os.path.join(stimulus, "trim_schedule.txt"))
    wave = read_table(os.path.join(folder, "trim.txt"),
                      ["time", "ioutp", "rdata0", "rdata1", "rdata2", "rdata3", "flag0", "flag1",
                       "done", "busy"])
    rows, lsb = trim_report(schedule, wave, float(os.environ.get("TS_DVDD", "1.2")))
    print(f"{'source':<8}{'code':>5}{'flag A':>8}{'flag B':>8}{'DNL at carry (LSB)':>21}")
    for name, code, (flag_a, flag_b), dnl in rows:
        print(f"{name:<8}{code:>5}{flag_a:>8}{flag_b:>8}{dnl:>21.3f}")
    print(f"LSB {lsb * 1e6:.4f} uA; worst DNL at a carry {max(abs(row[3]) for row in rows):.3f} LSB")


# state without DVDD

NODVDD_SCENARIOS = ("rise", "fall", "trim")
NODVDD_LOADS = ("load8p", "load8n", "load32p", "load32n")
# the last fifth of each 100 us run
NODVDD_WINDOW = 20e-6


def settled_current(time, current, window, signed=False, floor=1e-9):
    """Largest current over the last window seconds of a run, signed or by magnitude. A current
    that still climbs there (its last point above its first by more than a tenth and more than
    floor) has not settled, so it fails."""
    if window <= 0 or time[-1] - time[0] < window:
        raise MeasureError(f"a run of {(time[-1] - time[0]) * 1e6:.3f} us is shorter than the "
                           f"{window * 1e6:.3f} us window")
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than 4 points in the settled window")
    value = current[inside] if signed else np.abs(current[inside])
    early, late = float(value[0]), float(value[-1])
    if late - early > max(0.1 * abs(early), floor):
        raise MeasureError(f"current still climbs at the end of the run ({early:.4g} A to {late:.4g} A)")
    return float(value.max())


def nodvdd_figures(runs, window):
    """Per scenario and worst of all: the AVDD current (signed, as drawn from AVDD) and the
    magnitudes of the pin currents and the largest sense-load current, in A."""
    if set(runs) != set(NODVDD_SCENARIOS):
        raise MeasureError(f"scenarios {sorted(runs)}, expected {sorted(NODVDD_SCENARIOS)}")
    figures = {}
    for scenario in NODVDD_SCENARIOS:
        wave = runs[scenario]
        time = wave["time"]
        figures[scenario] = {
            "iavdd": settled_current(time, wave["iavdd"], window, signed=True, floor=1e-7),
            "ioutp": settled_current(time, wave["ioutp"], window),
            "ioutn": settled_current(time, wave["ioutn"], window),
            "iload": max(settled_current(time, wave[load], window) for load in NODVDD_LOADS),
        }
    figures["worst"] = {name: max(figures[scenario][name] for scenario in NODVDD_SCENARIOS)
                        for name in ("iavdd", "ioutp", "ioutn", "iload")}
    return figures


def nodvdd_bench(folder, stimulus):
    """The deck writes nodvdd_0.txt to nodvdd_2.txt, one a scenario, in NODVDD_SCENARIOS order."""
    runs = {}
    for number, scenario in enumerate(NODVDD_SCENARIOS):
        runs[scenario] = read_table(os.path.join(folder, f"nodvdd_{number}.txt"),
                                    ["time", "iavdd", "ioutp", "ioutn"] + list(NODVDD_LOADS))
    figures = nodvdd_figures(runs, NODVDD_WINDOW)
    for scenario in NODVDD_SCENARIOS:
        for name, value in figures[scenario].items():
            print(f"{scenario}_{name}_ua = {value * 1e6:.4g}")
    for name, value in figures["worst"].items():
        print(f"{name}_ua = {value * 1e6:.4g}")


BENCHES = {"ramp": ramp_bench, "wakeup": wakeup_bench, "settle": settle_bench, "sense": sense_bench, "trim": trim_bench,
           "nodvdd": nodvdd_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    stimulus = os.environ.get("TS_STIMULUS", os.path.join("build", "stimulus"))
    try:
        BENCHES[argv[1]](folder, stimulus)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
