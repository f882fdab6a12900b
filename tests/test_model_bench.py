import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402


# preamp crossing

def test_crossing_of_a_line():
    vin = np.linspace(-6e-3, 6e-3, 9)
    vout = 40 * (vin - 1.2e-3)
    offset, gain = bench.crossing(vin, vout)
    assert offset == pytest.approx(1.2e-3, abs=1e-9)
    assert gain == pytest.approx(40)


def test_crossing_refuses_a_falling_or_flat_output():
    vin = np.linspace(-6e-3, 6e-3, 9)
    with pytest.raises(MeasureError):
        bench.crossing(vin, -40 * vin)
    with pytest.raises(MeasureError):
        bench.crossing(vin, np.full(9, 0.3))


# sense terms

def sense_sweep(r, offset=0.8e-3, gain=50.0, loads=(8000.0, 8050.0), vth=(0.43, 0.4302)):
    rows = {name: [] for name in bench.SENSE_COLUMNS}
    lsb = bench.LSB_AMPS[r]
    for step in bench.SENSE_STEPS:
        ip, in_ = 64 * lsb, 64.2 * lsb
        iinj = step * lsb
        vsp, vsn = loads[0] * (ip + iinj), loads[1] * in_
        for name, value in (("vsp", vsp), ("vsn", vsn), ("vin", vsp - vsn), ("vout", gain * (vsp - vsn - offset)),
                            ("ip", ip), ("in", in_), ("iinj", iinj), ("vth1", vth[0]), ("vth2", vth[1])):
            rows[name].append(value)
    return {name: np.array(values) for name, values in rows.items()}


def test_sense_terms_of_a_known_path():
    sweeps = [sense_sweep(0), sense_sweep(1, offset=-0.5e-3, gain=60.0, loads=(32000.0, 31800.0))]
    # output noise over the slice's gain from its injection, 1 uA a volt into the P load
    terms = bench.sense_terms(sweeps, [(5e-3, 50 * 8000e-6), (8e-3, 50 * 32000e-6)])
    assert terms[0]["load_p"] == pytest.approx(8000)
    assert terms[0]["load_n"] == pytest.approx(8050)
    assert terms[1]["load_p"] == pytest.approx(32000)
    assert terms[1]["load_n"] == pytest.approx(31800)
    assert terms[0]["gain"] == pytest.approx(50)
    assert terms[1]["gain"] == pytest.approx(60)
    # the latch pair's 0.2 mV over a gain of 50 adds 4 uV to the preamp's 0.8 mV
    assert terms[0]["offset"] == pytest.approx(-(0.8e-3 - 0.2e-3 / 50), abs=1e-9)
    assert terms[1]["offset"] == pytest.approx(0.5e-3 + 0.2e-3 / 60, abs=1e-9)
    assert terms[0]["noise"] == pytest.approx(1e-4)
    assert terms[1]["noise"] == pytest.approx(1.6e-4)


def test_sense_terms_refuse_a_short_sweep():
    short = {name: values[:-1] for name, values in sense_sweep(0).items()}
    with pytest.raises(MeasureError):
        bench.sense_terms([short, sense_sweep(1)], [(5e-3, 0.4), (8e-3, 1.6)])


# currents

def current_table(r, scale=1e-6, conductance=0.0, vdd=3.3, temperature=27.0):
    """The currents of range r, a table a temperature: every source at its weight plus its 3.75 LSB
    of trim elements, each element at its weight, less an output conductance times the output
    voltage. The corner's temperature has every state, the others the supplies."""
    states = bench.output_states(r, vdd)
    tables = []
    for hold in bench.TEMPERATURES:
        rows = len(states) if hold == temperature else len(bench.SUPPLIES)
        volts = np.array([states[row][1] for row in range(rows)])
        table = {}
        for entry in bench.probe_names():
            if entry[0] == "cascode":
                value = bench.WEIGHTS[entry[1]] * scale
                if bench.FIRST_TRIMMED <= entry[1] < bench.HALF:
                    value += 3.75 * scale
                table[bench.column(entry)] = value - conductance * bench.WEIGHTS[entry[1]] * volts
            else:
                table[bench.column(entry)] = np.full(rows, bench.ELEMENT_WEIGHTS[entry[2]] * scale)
        tables.append(table)
    return tables


def test_source_currents_take_the_elements_off_their_source():
    tables = [current_table(0), current_table(1, scale=0.25e-6)]
    # m3 at the hottest 2.7 V point of the 250 uA range reads 1 % high
    tables[1][2]["cascode_9"][0] *= 1.01
    unit, element = bench.source_currents(tables, 3.3, 27.0)
    assert unit[0, 4, 9] == pytest.approx(64e-6)
    assert unit[1, 3 * 2 + 0, 9] == pytest.approx(16e-6 + 0.01 * 16.9375e-6)
    assert unit[1, 3 * 2 + 1, 9] == pytest.approx(16e-6)
    assert element[0, 4, 3, 2] == pytest.approx(1e-6)
    assert bench.trim_step_error(unit, element) == pytest.approx(0.0, abs=1e-9)


def test_trim_step_error_finds_a_doubled_element_on_either_range():
    for r in (0, 1):
        unit, element = bench.source_currents([current_table(0), current_table(1)], 3.3, 27.0)
        element[r, bench.TRIM_CONDITION, 11, 2] *= 2
        assert bench.trim_step_error(unit, element) == pytest.approx(1.0)


def test_source_currents_refuse_a_negative_current_or_a_short_sweep():
    tables = [current_table(0), current_table(1)]
    tables[1][0]["element_3_1"][0] = -1e-7
    with pytest.raises(MeasureError):
        bench.source_currents(tables, 3.3, 27.0)
    short = current_table(0)
    short[1] = {name: values[:-1] for name, values in short[1].items()}
    with pytest.raises(MeasureError):
        bench.source_currents([short, current_table(1)], 3.3, 27.0)
    # the tables of a cold corner read as if the corner were typical
    with pytest.raises(MeasureError):
        bench.source_currents([current_table(0, temperature=-40.0), current_table(1)], 3.3, 27.0)


def test_transistor_currents_follow_the_output_voltage():
    codes = [0, 64, 63, 1023]
    trim = [0] * bench.TRIMMED
    ideal = bench.transistor_currents(bench.output_curves(current_table(0), 0, 3.3, 27.0), codes, trim)
    assert ideal[64] == pytest.approx(64e-6)
    assert ideal[1023] == pytest.approx(1023e-6)
    # 2 nS an LSB of weight: code 1023 at about 0.51 V loses about a thousandth
    leaky = bench.transistor_currents(bench.output_curves(current_table(0, conductance=2e-9), 0, 3.3, 27.0),
                                      codes, trim)
    drop = 1023 * 2e-9 * 500 * leaky[1023]
    assert ideal[1023] - leaky[1023] == pytest.approx(drop, rel=1e-3)
    with_trim = bench.transistor_currents(bench.output_curves(current_table(0), 0, 3.3, 27.0), [64],
                                          [0, 0, 9] + [0] * (bench.TRIMMED - 3))
    # m1 is trim entry 2, and code 9 switches in its 0.25 and 2 LSB elements
    assert with_trim[64] == pytest.approx(66.25e-6)


def test_conversion_levels_of_a_code():
    # 11 MSBs, b5 and b4 off, b2 and b1 on
    levels = bench.conversion_levels(11 * 64 + 6)
    on = [i for i, (p, _, _) in levels.items() if p]
    assert on == [1, 2] + list(range(7, 18))
    assert levels[0] == (0, 1, 0)
    assert levels[4] == (0, 0, 1) and levels[22] == (0, 0, 1)
    levels = bench.conversion_levels(48)
    assert [i for i, (p, _, _) in levels.items() if p] == [5, 6]


# linearity

def test_linearity_of_a_curve_with_one_wide_step():
    curve = np.arange(1024, dtype=float)
    curve[512:] += 0.3
    dnl, inl, steps = bench.linearity(curve)
    lsb = 1023.3 / 1023
    assert dnl == pytest.approx(1.3 / lsb - 1)
    assert steps[511] == pytest.approx(1.3 / lsb - 1)
    assert inl == pytest.approx(abs(511 / lsb - 511), rel=1e-3)


def test_linearity_refuses_a_falling_curve():
    with pytest.raises(MeasureError):
        bench.linearity(np.arange(1024, 0, -1, dtype=float))


def test_msb_dnl_at_each_step():
    current = {code: float(code) for code in [0, 1023] + [64 * k + d for k in range(1, 16) for d in (-1, 0)]}
    current[64 * 5] += 0.5
    current[64 * 9 - 1] += 0.25
    dnl = bench.msb_dnl(current)
    assert dnl[4] == pytest.approx(0.5)
    assert dnl[8] == pytest.approx(-0.25)
    assert np.count_nonzero(np.abs(dnl) > 1e-9) == 2


def test_sfdr_of_an_ideal_and_a_bowed_curve():
    ideal = np.arange(1024, dtype=float)
    assert bench.sfdr(ideal) > 78
    bowed = ideal + 2.0 * ((ideal - 511.5) / 511.5) ** 2
    # a bow of 2 LSB at both ends is a second harmonic of 1 LSB, 54 dB under the 511.5 LSB tone
    assert bench.sfdr(bowed) == pytest.approx(20 * math.log10(511.5 / 1.0), abs=1.0)


# model results

def write_results(path, codes=8, lines_extra=(), drop=None, end=True):
    lines = []
    for r in (0, 1):
        for k in range(bench.TRIMMED):
            lines.append(f"code {r} {k} {codes}")
            lines.append(f"flags {r} {k} 0")
            lines += [f"flip {r} {k} {o} {15 + o}" for o in (0, 1)]
        for c in range(9):
            lines += [f"curve {r} {c} {code} {code * 1e-6:.9e}" for code in range(1024)]
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    lines += list(lines_extra)
    if end:
        lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def test_model_results_are_read(tmp_path):
    path = tmp_path / "model.txt"
    write_results(path, codes=9)
    codes, flags, flips, curves = bench.read_model_results(str(path))
    assert codes[1, 16] == 9
    assert flips[0, 3, 1] == 16
    assert curves[1, 8, 1023] == pytest.approx(1023e-6)


@pytest.mark.parametrize("case", ["missing", "no_end", "garbled", "absent_entry"])
def test_model_results_refuse_bad_files(tmp_path, case):
    path = tmp_path / "model.txt"
    if case == "no_end":
        write_results(path, end=False)
    elif case == "garbled":
        write_results(path, lines_extra=["code 0 x 3"])
    elif case == "absent_entry":
        write_results(path, drop="flip 1 16 1")
    if case == "missing":
        path = tmp_path / "none.txt"
    with pytest.raises(MeasureError):
        bench.read_model_results(str(path))


def test_worse_trim_is_chosen_in_both_orders():
    flat = np.tile(np.arange(1024, dtype=float), (2, 9, 1))
    wide = flat.copy()
    wide[0, 3, 600:] += 0.4
    wide[1, 5, 300:] += 0.2
    def linearities(curves):
        return {(sign, r, c): bench.linearity(curves[sign][r, c])
                for sign in (0, 1) for r in (0, 1) for c in range(9)}

    assert bench.worse_trims(linearities([wide, flat])) == [0, 0]
    assert bench.worse_trims(linearities([flat, wide])) == [1, 1]


def test_noise_file_is_read_and_refused_when_garbled(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("output gain\n0.0063 0.39\n")
    assert bench.read_noise(str(path)) == (0.0063, 0.39)
    path.write_text("output gain\n0.0063 nan\n")
    with pytest.raises(MeasureError):
        bench.read_noise(str(path))
    path.write_text("output gain\n0.0063\n")
    with pytest.raises(MeasureError):
        bench.read_noise(str(path))


def test_swap_error_is_the_sense_error_and_a_second_order_rest():
    equal = {"load_p": 8000.0, "load_n": 8000.0, "offset": 2e-3}
    assert bench.swap_error(equal, 64e-6, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert bench.swap_error(equal, 64e-6, 1e-3) == pytest.approx(-1e-3)
    assert bench.swap_error(equal, 64e-6, -1e-3) == pytest.approx(1e-3)
    # a load mismatch of +-0.5 % leaves the offset times the mismatch and twice its square times the
    # sense level, 10 uV and 25.6 uV at 2 mV and 0.512 V
    skewed = {"load_p": 8040.0, "load_n": 7960.0, "offset": 2e-3}
    assert bench.swap_error(skewed, 64e-6, 0.0) == pytest.approx(2e-3 * 0.005 + 2 * 0.005 ** 2 * 0.512, rel=0.02)
    assert bench.swap_error(dict(skewed, offset=-2e-3), 64e-6, 0.0) == pytest.approx(-1e-5 + 2.56e-5, rel=0.05)


# full scale at trim codes 8

def test_full_scale_adds_the_code_8_element_of_every_trimmed_source():
    # 1023 LSB of sources and 17 elements of 2 LSB each, both ranges
    hi = bench.full_scale(bench.output_curves(current_table(0), 0, 3.3, 27.0))
    lo = bench.full_scale(bench.output_curves(current_table(1, scale=0.244e-6), 1, 3.3, 27.0))
    assert hi == pytest.approx(1057e-6, rel=1e-9)
    assert lo == pytest.approx(1057 * 0.244e-6, rel=1e-9)
    # code 0 leaves the elements out, code 1 takes the 0.25 LSB elements in their place
    curves = bench.output_curves(current_table(0), 0, 3.3, 27.0)
    assert bench.full_scale(curves, trim_code=0) == pytest.approx(1023e-6, rel=1e-9)
    assert bench.full_scale(curves, trim_code=1) == pytest.approx(1027.25e-6, rel=1e-9)


def test_full_scale_is_read_at_the_corner_and_its_output_voltage():
    # an LSB of 0.95 uA keeps full scale (about 0.5 V) inside the swept output range
    tables = current_table(0, scale=0.95e-6, conductance=2e-9, vdd=2.7, temperature=-40.0)
    # 1 % more current at 27 C, which the cold corner must not read
    for name in tables[1]:
        tables[1][name] = tables[1][name] * 1.01
    cold = bench.full_scale(bench.output_curves(tables, 0, 2.7, -40.0))
    # 2 nS an LSB of weight against the output voltage that full scale sets in 500 ohm
    assert cold == pytest.approx(1057 * 0.95e-6 / (1 + 1023 * 2e-9 * 500), rel=1e-9)
    for name in tables[0]:
        tables[0][name] = tables[0][name] * 1.01
    hotter = bench.full_scale(bench.output_curves(tables, 0, 2.7, -40.0))
    assert hotter == pytest.approx(1.01 * 1057 * 0.95e-6 / (1 + 1.01 * 1023 * 2e-9 * 500), rel=1e-9)


# the sweeps' files and their temperatures

def write_currents(folder, r, tables, vdd=3.3, temperature=27.0):
    """The files of both sweeps: the other two temperatures over the supplies, then the corner's."""
    names = [bench.column(entry) for entry in bench.probe_names()]
    low, high = bench.other_temperatures(temperature)
    sweeps = [[tables[bench.TEMPERATURES.index(low)], tables[bench.TEMPERATURES.index(high)]],
              [tables[bench.TEMPERATURES.index(temperature)]]]
    for a, parts in enumerate(sweeps):
        for piece in range(0, len(names), bench.CURRENT_COLUMNS):
            columns = names[piece:piece + bench.CURRENT_COLUMNS]
            lines = [" ".join(["v-sweep"] + columns)]
            for part in parts:
                for row in range(len(part[columns[0]])):
                    lines.append(" ".join([f"{row:g}"] + [f"{part[name][row]:.9e}" for name in columns]))
            (folder / f"currents{r}_{piece // bench.CURRENT_COLUMNS}_{a}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
def test_currents_files_are_read_back_by_temperature(tmp_path, temperature):
    tables = current_table(0, vdd=3.6, temperature=temperature)
    for t, scale in enumerate([1.0, 1.01, 1.02]):
        tables[t]["cascode_9"] = tables[t]["cascode_9"] * scale
    write_currents(tmp_path, 0, tables, 3.6, temperature)
    read = bench.read_currents(str(tmp_path), 0, 3.6, temperature)
    for t in range(3):
        assert read[t]["cascode_9"] == pytest.approx(tables[t]["cascode_9"], rel=1e-9)
        assert read[t]["element_16_3"] == pytest.approx(2e-6, rel=1e-9)
    unit, _ = bench.source_currents([read, read], 3.6, temperature)
    # m3 of the 1 mA range at 125 C and 3.6 V, 2 % high with its 3.75 LSB of elements
    assert unit[0, 8, 9] == pytest.approx(1.02 * 67.75e-6 - 3.75e-6, rel=1e-9)


@pytest.mark.parametrize("case", ["missing", "garbled", "short"])
def test_currents_files_refused_when_missing_garbled_or_short(tmp_path, case):
    write_currents(tmp_path, 1, current_table(1))
    path = tmp_path / "currents1_3_1.txt"
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    else:
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(MeasureError):
        bench.read_currents(str(tmp_path), 1, 3.3, 27.0)


def probe_file(path, temperature, rows=3):
    amps = 1.0 / (bench.PROBE_OHMS * (1 + bench.PROBE_TC * (temperature - bench.TNOM)))
    path.write_text("v-sweep itemp\n" + "".join(f"{row} {amps:.12e}\n" for row in range(rows)))


def test_deck_temperature_from_the_probe_resistor(tmp_path):
    for temperature in (-40.0, 27.0, 125.0):
        probe_file(tmp_path / "probe.txt", temperature)
        assert bench.deck_temperature(str(tmp_path / "probe.txt"), temperature) == pytest.approx(temperature,
                                                                                                  abs=1e-6)


def test_deck_temperatures_of_a_whole_run(tmp_path):
    # the slow corner: 27 and 125 C over the supplies, then -40 C over every state
    for r in (0, 1):
        lines = ["v-sweep itemp"]
        for row, temperature in enumerate([27.0] * 3 + [125.0] * 3):
            amps = 1.0 / (bench.PROBE_OHMS * (1 + bench.PROBE_TC * (temperature - bench.TNOM)))
            lines.append(f"{row} {amps:.12e}")
        (tmp_path / f"temperature{r}_0.txt").write_text("\n".join(lines) + "\n")
        probe_file(tmp_path / f"temperature{r}_1.txt", -40.0, rows=8)
        probe_file(tmp_path / f"temperature_sense{r}.txt", 27.0, rows=9)
    found = bench.deck_temperatures(str(tmp_path), 2.7, -40.0)
    assert found == [pytest.approx([27.0, 125.0, -40.0], abs=1e-6)] * 2 + [pytest.approx([27.0, 27.0], abs=1e-6)]
    # a sense slice left at the corner's temperature
    probe_file(tmp_path / "temperature_sense1.txt", -40.0, rows=9)
    with pytest.raises(MeasureError):
        bench.deck_temperatures(str(tmp_path), 2.7, -40.0)


def test_deck_temperature_refuses_a_swept_point_or_a_missing_file(tmp_path):
    # the midpoint of a sweep from -40 to 125 C is 42.5 C, not 27 C
    probe_file(tmp_path / "probe.txt", 42.5)
    with pytest.raises(MeasureError):
        bench.deck_temperature(str(tmp_path / "probe.txt"), 27.0)
    with pytest.raises(MeasureError):
        bench.deck_temperature(str(tmp_path / "none.txt"), 27.0)
