"""Known-answer tests of the bench measurements."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


# step error

def ideal_ramp(lsb=1e-6):
    codes = np.arange(0, 1024, 16)
    return codes, codes * lsb


def test_ideal_ramp_has_no_step_error():
    codes, currents = ideal_ramp()
    error, lsb = measure.step_errors(codes, currents)
    assert error == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(1e-6)


def test_one_short_step_is_found_wherever_it_sits():
    codes, currents = ideal_ramp()
    for position, size in ((5, 0.3), (40, -0.7)):
        bent = currents.copy()
        bent[position:] += size * 1e-6
        error, _ = measure.step_errors(codes, bent)
        # the end-point LSB absorbs a little of the step
        assert error == pytest.approx(abs(size) * (1 - 16 / 1008), rel=0.02)


def test_largest_of_two_steps_in_either_order():
    codes, currents = ideal_ramp()
    first = currents.copy()
    first[10:] += 0.2e-6
    first[30:] += 0.6e-6
    second = currents.copy()
    second[10:] += 0.6e-6
    second[30:] += 0.2e-6
    assert measure.step_errors(codes, first)[0] == pytest.approx(measure.step_errors(codes, second)[0])
    assert measure.step_errors(codes, first)[0] > 0.55


def test_swapped_lsb_wiring_shows_in_the_bit_codes():
    codes, currents = ideal_ramp()
    lsb = 1e-6
    swapped = {1: 8, 2: 2, 4: 4, 8: 1}
    extra = [(code, swapped[code] * lsb) for code in (1, 2, 4, 8)]
    error, _ = measure.step_errors(codes, currents, extra, (0, 0.0))
    assert error == pytest.approx(7, rel=1e-6)


def test_falling_ramp_of_the_other_output():
    codes, currents = ideal_ramp()
    error, lsb = measure.step_errors(-codes, currents[::-1] * 0 + (1008 - codes) * 1e-6)
    assert error == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(1e-6)


def test_ramp_that_does_not_move_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_errors([0, 16, 32], [1e-6, 1e-6, 1e-6])
    with pytest.raises(measure.MeasureError):
        measure.step_errors([0], [0.0])


# settling

def exponential(tau=2e-9, step=512e-6, start=10e-9, stop=200e-9):
    time = np.linspace(0, stop, 20001)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_of_an_exponential():
    tau, step, lsb = 2e-9, 512e-6, 1e-6
    time, value = exponential(tau, step)
    result = measure.settling_time(time, value, 10e-9, step, 0.5 * lsb)
    assert result == pytest.approx(tau * math.log(step / (0.5 * lsb)), rel=1e-3)


def test_settling_takes_the_last_exit_of_a_ringing_step():
    time = np.linspace(0, 200e-9, 20001)
    ring = np.where(time < 10e-9, 0.0,
                    1 - np.exp(-(time - 10e-9) / 8e-9) * np.cos(2 * np.pi * (time - 10e-9) / 10e-9))
    result = measure.settling_time(time, ring, 10e-9, 1.0, 1e-3)
    assert 8e-9 * math.log(1 / 1e-3) - 5e-9 < result < 8e-9 * math.log(1 / 1e-3) + 1e-9


def test_settling_that_never_ends_fails():
    time, value = exponential(tau=100e-9, stop=100e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 10e-9, 512e-6, 0.5e-6)


# flip points

def test_flip_point_of_a_bisection():
    flip = 0.37e-3
    low, high, levels, decisions = -2e-3, 2e-3, [], []
    for _ in range(14):
        level = 0.5 * (low + high)
        decision = int(level > flip)
        levels.append(level)
        decisions.append(decision)
        if decision:
            high = level
        else:
            low = level
    assert measure.flip_point(levels, decisions) == pytest.approx(flip, abs=4e-3 / 2 ** 14)


def test_flip_point_that_never_flipped_fails():
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.1, 0.2, 0.3], [0, 0, 0])


def test_flip_point_of_a_contradicting_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.1, 0.2, 0.3], [0, 1, 0])
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.1, 0.2], [0, 2])


def test_sense_figures_separate_offset_from_error():
    offset, error = measure.sense_figures(1.3e-3, 0.9e-3)
    assert offset == pytest.approx(1.1e-3)
    assert error == pytest.approx(0.2e-3)
    offset, error = measure.sense_figures(0.9e-3, 1.3e-3)
    assert error == pytest.approx(-0.2e-3)


# files

def test_table_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time ioutp\n0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "ioutp", "ioutn"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time ioutp ioutn\n0 1 2\n1 x 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "ioutp", "ioutn"])
    path.write_text("time ioutp ioutn\n0 1 2\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "ioutp", "ioutn"])
    path.write_text("time ioutp ioutn\n0 nan 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "ioutp", "ioutn"])


def test_missing_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.txt"), ["time"])
    with pytest.raises(measure.MeasureError):
        measure.read_schedule(str(tmp_path / "none.txt"))


def test_sample_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


def run_bench(bench, folder, stimulus):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), TS_STIMULUS=str(stimulus))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), bench],
                          env=env, capture_output=True, text=True)


def written_ramp(tmp_path, tau=0.2e-6, lsb=0.9775e-6):
    """The schedule of tests/cases with its waveform: nothing until the release, then a full scale
    that recovers from 2 % low with time constant tau, and b2 one LSB heavy on either side."""
    (tmp_path / "ramp_schedule.txt").write_text(open(os.path.join(CASES, "ramp_schedule.txt")).read())
    schedule = measure.read_schedule(str(tmp_path / "ramp_schedule.txt"))
    release = [t for t, code, tag in schedule if tag == "release"][0]
    time = np.linspace(0, schedule[-1][0] + 50e-9, 8001)
    codes = np.zeros_like(time)
    for t, code, tag in schedule:
        if tag in ("ramp", "zero", "bit"):
            codes[time >= t - 25e-9] = code
    heavy = (codes.astype(int) & 4) != 0
    ioutp = (codes + np.where(heavy, 1.0, 0.0)) * lsb
    ioutn = (1023 - codes + np.where(heavy, 0.0, 1.0)) * lsb
    scale = np.where(time < release, 0.0, 1 - 0.02 * np.exp(-(time - release) / tau))
    lines = ["time ioutp ioutn"] + [f"{t:.9e} {p:.9e} {n:.9e}" for t, p, n in
                                    zip(time, ioutp * scale, ioutn * scale)]
    (tmp_path / "ramp.txt").write_text("\n".join(lines) + "\n")


def test_ramp_bench_on_a_written_case(tmp_path):
    written_ramp(tmp_path)
    result = run_bench("ramp", tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["step_err_lsb"]) == pytest.approx(1.0, abs=0.05)
    # 2 % of full scale into 0.5 LSB of 1024 LSB
    assert float(figures["t_wake_release_us"]) == pytest.approx(0.2 * math.log(0.02 * 1023 / 0.5), rel=0.01)


def test_ramp_bench_with_no_waveform_fails(tmp_path):
    (tmp_path / "ramp_schedule.txt").write_text(open(os.path.join(CASES, "ramp_schedule.txt")).read())
    result = run_bench("ramp", tmp_path, tmp_path)
    assert result.returncode != 0
    assert "step_err_lsb" not in result.stdout


def test_ramp_bench_without_a_release_fails(tmp_path):
    written_ramp(tmp_path)
    text = open(os.path.join(CASES, "ramp_schedule.txt")).read()
    (tmp_path / "ramp_schedule.txt").write_text(
        "\n".join(line for line in text.splitlines() if "release" not in line) + "\n")
    result = run_bench("ramp", tmp_path, tmp_path)
    assert result.returncode != 0
    assert "t_wake_release_us" not in result.stdout


def test_ramp_that_starts_before_the_wake_up_ends_is_read_at_the_late_codes(tmp_path):
    # still 0.9 LSB low at the start and 0.4 LSB at the zero code: the wake-up ends between them
    written_ramp(tmp_path, tau=0.6e-6)
    result = run_bench("ramp", tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert 1.9 < float(figures["t_wake_release_us"]) < 2.4


# wake-up

def recovery(start_error, tau, change=1e-6, stop=13e-6, final=250e-6):
    time = np.linspace(0, stop, 26001)
    total = np.where(time < change, 4 * final,
                     final * (1 + start_error * np.exp(-(time - change) / tau)))
    return time, total


def test_wake_up_from_above_and_from_below():
    time, total = recovery(3.0, 0.5e-6)
    assert measure.change_wake_time(time, total, 1e-6) == pytest.approx(
        0.5e-6 * math.log(3.0 * 1023 / 0.5), rel=1e-3)
    time, total = recovery(-0.5, 0.8e-6)
    assert measure.change_wake_time(time, total, 1e-6) == pytest.approx(
        0.8e-6 * math.log(0.5 * 1023 / 0.5), rel=1e-3)


def test_wake_up_takes_the_last_exit_whichever_bump_is_larger():
    time = np.linspace(0, 10e-6, 20001)
    band = 0.5 * 250e-6 / 1023
    for early, late in ((40.0, 3.0), (3.0, 40.0)):
        total = np.full_like(time, 250e-6)
        for at, size in ((1.5e-6, early), (3e-6, late)):
            total += np.where(time >= at, size * band * np.exp(-(time - at) / 0.1e-6), 0.0)
        expected = 3e-6 - 1e-6 + 0.1e-6 * math.log(late + early * math.exp(-15))
        assert measure.change_wake_time(time, total, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_wake_up_longer_than_half_the_run_fails():
    time, total = recovery(3.0, 1.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.change_wake_time(time, total, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.change_wake_time(time, total, 14e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(time, -total, 1e-6, -250e-6)


def test_release_wake_up_whose_late_samples_disagree_fails():
    time = np.linspace(0, 4e-6, 8001)
    total = np.full_like(time, 1e-3)
    total[time > 3.5e-6] += 2e-6
    with pytest.raises(measure.MeasureError):
        measure.release_wake_time(time, total, 0.5e-6, 2e-6, [3e-6, 3.9e-6])
    with pytest.raises(measure.MeasureError):
        measure.release_wake_time(time, total, 2.5e-6, 2e-6, [3e-6, 3.4e-6])


def write_wakeup(path, tau, change=1.5e-6, stop=9.5e-6):
    time, total = recovery(3.0, tau, change, stop)
    lines = ["time ioutp ioutn"] + [f"{t:.9e} {0.0:.9e} {n:.9e}" for t, n in zip(time, total)]
    (path / "wakeup.txt").write_text("\n".join(lines) + "\n")
    (path / "wakeup_schedule.txt").write_text(f"# change\n{change:.4e} 0 range\n")


def test_wakeup_bench_on_a_written_recovery(tmp_path):
    write_wakeup(tmp_path, 0.3e-6)
    result = run_bench("wakeup", tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(0.3 * math.log(3 * 1023 / 0.5), rel=1e-3)


def test_wakeup_bench_without_its_change_fails(tmp_path):
    write_wakeup(tmp_path, 0.3e-6)
    (tmp_path / "wakeup_schedule.txt").write_text("1.5e-6 0 ramp\n")
    result = run_bench("wakeup", tmp_path, tmp_path)
    assert result.returncode != 0
    assert "t_wake_range_us" not in result.stdout


def write_steps(path, taus, lsb):
    """Steps 511 to 512 at 100 ns and back at 700 ns, each a single pole of its own tau."""
    time = np.linspace(0, 1300e-9, 26001)
    ioutp = np.full_like(time, 511 * lsb)
    for edge, tau, direction in ((100e-9, taus[0], 1.0), (700e-9, taus[1], -1.0)):
        later = time >= edge
        ioutp = np.where(later, ioutp + direction * lsb * (1 - np.exp(-(time - edge) / tau)), ioutp)
    ioutn = 1023 * lsb - ioutp
    lines = ["time ioutp ioutn"] + [f"{t:.9e} {p:.9e} {n:.9e}" for t, p, n in zip(time, ioutp, ioutn)]
    path.write_text("\n".join(lines) + "\n")


def test_settle_bench_on_written_steps(tmp_path):
    (tmp_path / "settle_schedule.txt").write_text("100e-9 512 step\n700e-9 511 step\n")
    # the slower step comes first on one range and second on the other
    write_steps(tmp_path / "settle_hi.txt", (3e-9, 2e-9), 1e-6)
    write_steps(tmp_path / "settle_lo.txt", (10e-9, 12e-9), 0.25e-6)
    result = run_bench("settle", tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    # one LSB step into a 0.5 LSB band: tau ln 2
    assert float(figures["t_hi_ns"]) == pytest.approx(3 * math.log(2), rel=0.02)
    assert float(figures["t_lo_ns"]) == pytest.approx(12 * math.log(2), rel=0.02)


def test_settle_bench_with_one_range_missing_fails(tmp_path):
    (tmp_path / "settle_schedule.txt").write_text("100e-9 512 step\n700e-9 511 step\n")
    write_steps(tmp_path / "settle_hi.txt", (3e-9, 2e-9), 1e-6)
    result = run_bench("settle", tmp_path, tmp_path)
    assert result.returncode != 0


def bisection(flip, span, segment, count=14, centre=0.0):
    low, high, rows = centre - span, centre + span, []
    for _ in range(count):
        level = 0.5 * (low + high)
        decision = int(level > flip)
        rows.append(f"{segment} {level:.9e} {decision}")
        if decision:
            high = level
        else:
            low = level
    return rows


def run_sense_step(folder, record):
    """The sense measurement on one step's record, with the levels of a 32 kohm load."""
    (folder / "sense_record.txt").write_text("\n".join(record) + "\n")
    (folder / "sense_levels.txt").write_text(
        "segment_a segment_b vstar_a vstar_b rsense\n0 1 1.0e-3 0.2e-3 32e3\n")
    return run_bench("sense", folder, folder)


def test_sense_bench_on_a_written_record(tmp_path):
    # two steps; the larger error sits in the first, the larger offset in the second
    record = (["segment level decision"] + bisection(0.3e-6, 1e-6, 0) + bisection(0.1e-6, 1e-6, 1)
              + bisection(-0.5e-6, 4e-6, 2) + bisection(1.7e-6, 4e-6, 3))
    (tmp_path / "sense_record.txt").write_text("\n".join(record) + "\n")
    (tmp_path / "sense_levels.txt").write_text(
        "segment_a segment_b vstar_a vstar_b rsense\n"
        "0 1 1.0e-3 0.2e-3 32e3\n"
        "2 3 0.5e-3 0.3e-3 8e3\n")
    result = run_bench("sense", tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["err_mv"]) == pytest.approx(0.4, rel=1e-6)
    # 32 kohm x 0.2 uA = 6.4 mV against 8 kohm x 0.6 uA = 4.8 mV
    assert float(figures["offset_mv"]) == pytest.approx(6.4, rel=2e-3)


def test_sense_bench_with_a_centred_second_search(tmp_path):
    # the second orientation searches half the window around the first one's mirror, one decision less
    record = (["segment level decision"] + bisection(0.3e-6, 1e-6, 0, 9)
              + bisection(-0.1e-6, 0.5e-6, 1, 8, centre=-0.3e-6))
    result = run_sense_step(tmp_path, record)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["err_mv"]) == pytest.approx(0.4, rel=1e-6)
    # 32 kohm x 0.1 uA, to the last interval of 2 uA / 512
    assert float(figures["offset_mv"]) == pytest.approx(3.2, abs=32e3 * 2e-6 / 512 * 1e3)


def test_sense_bench_refuses_a_broken_bisection(tmp_path):
    record = (["segment level decision"] + bisection(0.3e-6, 1e-6, 0, 9) + bisection(-0.1e-6, 0.5e-6, 1, 8)
              + ["bisection broke: 1 decisions unsettled or levels off"])
    result = run_sense_step(tmp_path, record)
    assert result.returncode != 0
    assert "err_mv" not in result.stdout


def test_sense_bench_with_a_search_that_never_flipped_fails(tmp_path):
    record = ["segment level decision"] + bisection(0.3e-6, 1e-6, 0) + bisection(5e-6, 1e-6, 1)
    result = run_sense_step(tmp_path, record)
    assert result.returncode != 0
    assert "err_mv" not in result.stdout


# state without DVDD

def decay(time, start, final, tau=2e-6, edge=1e-6):
    """A current that holds start until edge and then falls to final with time constant tau."""
    return np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))


def write_nodvdd(path, finals, stop=100e-6):
    """One file a scenario; finals maps scenario to the settled iavdd, ioutp, ioutn and the four
    load currents, each falling from a conducting start."""
    time = np.linspace(0, stop, 2001)
    for number, scenario in enumerate(measure.NODVDD_SCENARIOS):
        columns = [decay(time, 60e-6 if abs(final) < 60e-6 else 2 * final, final) if index == 0
                   else decay(time, 1e-3, final) for index, final in enumerate(finals[scenario])]
        lines = ["time iavdd ioutp ioutn load8p load8n load32p load32n"]
        lines += [" ".join(f"{value:.9e}" for value in (t, *row)) for t, *row in zip(time, *columns)]
        (path / f"nodvdd_{number}.txt").write_text("\n".join(lines) + "\n")


def nodvdd_run(path):
    result = run_bench("nodvdd", path, path)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


def test_nodvdd_reads_the_settled_currents(tmp_path):
    quiet = (1e-6, 2e-9, 1e-9, 0.0, 0.0, 0.0, 0.0)
    write_nodvdd(tmp_path, {"rise": (2e-6, 5e-9, -3e-9, 4e-9, 1e-9, -7e-9, 0.0),
                            "fall": quiet, "trim": quiet})
    figures = nodvdd_run(tmp_path)
    assert figures["rise_iavdd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["rise_ioutp_ua"] == pytest.approx(0.005, rel=1e-3)
    # a current out of the pin counts by its size, the largest of the four loads is taken
    assert figures["rise_ioutn_ua"] == pytest.approx(0.003, rel=1e-3)
    assert figures["rise_iload_ua"] == pytest.approx(0.007, rel=1e-3)
    assert figures["iavdd_ua"] == pytest.approx(2.0, rel=1e-3)


def test_nodvdd_keeps_the_sign_of_the_avdd_current(tmp_path):
    # a current into AVDD stays negative, so the row does not pass it as a small draw
    quiet = (1e-6, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    write_nodvdd(tmp_path, {"rise": (-2e-6,) + quiet[1:], "fall": (-1e-6,) + quiet[1:],
                            "trim": (-3e-6,) + quiet[1:]})
    figures = nodvdd_run(tmp_path)
    assert figures["iavdd_ua"] == pytest.approx(-1.0, rel=1e-3)


@pytest.mark.parametrize("order", [("fall", "trim"), ("trim", "fall")])
def test_nodvdd_takes_the_worst_scenario_in_either_order(tmp_path, order):
    high, low = order
    finals = {"rise": (1e-6, 1e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1e-9)}
    finals[high] = (8e-6, 40e-9, 1e-9, 1e-9, 1e-9, 1e-9, 30e-9)
    finals[low] = (3e-6, 2e-9, 20e-9, 60e-9, 1e-9, 1e-9, 1e-9)
    write_nodvdd(tmp_path, finals)
    figures = nodvdd_run(tmp_path)
    assert figures["iavdd_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["ioutp_ua"] == pytest.approx(0.04, rel=1e-3)
    assert figures["ioutn_ua"] == pytest.approx(0.02, rel=1e-3)
    assert figures["iload_ua"] == pytest.approx(0.06, rel=1e-3)
    assert figures[f"{high}_iload_ua"] == pytest.approx(0.03, rel=1e-3)


def test_nodvdd_current_still_climbing_fails():
    time = np.linspace(0, 100e-6, 2001)
    climbing = 1e-9 + 20e-9 * time / 100e-6
    with pytest.raises(measure.MeasureError):
        measure.settled_current(time, climbing, 20e-6)


def test_nodvdd_with_a_scenario_missing_fails(tmp_path):
    quiet = (1e-6, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    write_nodvdd(tmp_path, {"rise": quiet, "fall": quiet, "trim": quiet})
    (tmp_path / "nodvdd_2.txt").unlink()
    result = run_bench("nodvdd", tmp_path, tmp_path)
    assert result.returncode != 0
    assert "iavdd_ua" not in result.stdout


def test_nodvdd_with_a_garbled_or_short_run_fails(tmp_path):
    quiet = (1e-6, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    write_nodvdd(tmp_path, {"rise": quiet, "fall": quiet, "trim": quiet})
    path = tmp_path / "nodvdd_1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1900] + [lines[1900].replace(lines[1900].split()[2], "nan(ind)")]
                              + lines[1901:]) + "\n")
    assert run_bench("nodvdd", tmp_path, tmp_path).returncode != 0
    write_nodvdd(tmp_path, {"rise": quiet, "fall": quiet, "trim": quiet}, stop=15e-6)
    assert run_bench("nodvdd", tmp_path, tmp_path).returncode != 0
