#!/usr/bin/env python3
"""Model bench: the parameters of the real-number model from transistor runs at the corner and
sample, the trim of both banks by ts_logic around the model in Icarus, and the post-trim
linearity, SFDR and the model's agreement with the transistors."""

import argparse
import math
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_table  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# Sources in ts_logic's numbering, weights in LSB
SPARE, HALF, FIRST_TRIMMED, TRIMMED = 4, 22, 5, 17
WEIGHTS = [1, 2, 4, 8, 1, 16, 32] + [64] * 15 + [0.125]
BINARY = {0: 1, 1: 2, 2: 4, 3: 8, 5: 16, 6: 32}
ELEMENT_WEIGHTS = [0.25, 0.5, 1.0, 2.0]
CONVERSION_CODE = 511

# Hold conditions, condition = 3 * temperature index + supply index; 4 is the trim condition
TEMPERATURES = [-40.0, 27.0, 125.0]
SUPPLIES = [2.7, 3.3, 3.6]
TRIM_CONDITION = 4

# Output voltage of each range: the model's currents are read at half scale into 500 ohm, and the
# agreement reads every current over the whole output swing at the corner's own supply
LOAD_OHMS = 500.0
FULL_SCALE_AMPS = [1.0e-3, 0.25e-3]
AGREE_FRACTIONS = [0.0, 0.25, 0.5, 0.75, 1.05]


def output_states(r, corner_vdd):
    """(supply, output voltage) of each point of the currents sweep at the corner's temperature;
    the other two temperatures take the first three, the supplies at half scale."""
    half = LOAD_OHMS * FULL_SCALE_AMPS[r] / 2
    states = [(supply, half) for supply in SUPPLIES]
    states += [(corner_vdd, 2 * half * fraction) for fraction in AGREE_FRACTIONS]
    return states


# Sense sweep: m1 on P and m2 on N, a bench current into the P sense node in LSB
SENSE_STEPS = [0.375 * (k - 4) for k in range(9)]
SENSE_P, SENSE_N = 7, 8
LSB_AMPS = [0.976e-6, 0.244e-6]

# columns of each file of the currents sweep
CURRENT_COLUMNS = 10

# A bench resistor with a temperature coefficient, 1 V across it, reports the temperature that each
# analysis ran at (ngspice's default TNOM of 27 C).
PROBE_OHMS = 1e3
PROBE_TC = 1e-3
TNOM = 27.0
PROBE_LINES = ["* temperature probe",
               "VTEMP tprobe 0 1",
               f"RTEMP tprobe 0 {PROBE_OHMS:g} tc1={PROBE_TC:g}"]
SENSE_TEMPERATURE = 27.0
SENSE_SUPPLY = 3.3

# Decision noise of the model's trims and the sense error that the sense row allows
SENSE_ERROR_V = 1e-3
NOISE_SEED = 7

# static SFDR: 1 MHz full-scale tone at 20 MS/s, coherent
SFDR_SAMPLES = 4096
SFDR_CYCLES = 205


# decks

def table(variable, values):
    """A lookup of a sweep value 0, 1, 2, ... as nested ternaries."""
    expression = f"{values[-1]:g}"
    for k in range(len(values) - 2, -1, -1):
        expression = f"({variable} < {k + 0.5:g} ? {values[k]:g} : {expression})"
    return expression


def conversion_levels(code):
    """P, N and D of every source for a code, in units of the logic supply."""
    levels = {}
    for i in range(23):
        if i in BINARY:
            on = code // BINARY[i] % 2
        elif 7 <= i < HALF:
            on = int(code // 64 >= i - 6)
        else:
            levels[i] = (0, 0, 1)
            continue
        levels[i] = (on, 1 - on, 0)
    return levels


def probe_names():
    """Device currents read in the currents sweep, by model entry."""
    names = {}
    for i in range(23):
        names[("cascode", i)] = f"@n.xdac.xcell{i}.xc.nsg13_hv_pmos[ids]"
    for k in range(TRIMMED):
        for b in range(4):
            names[("element", k, b)] = f"@n.xdac.xtrim{k}.xs{b}.nsg13_hv_pmos[ids]"
    return names


def column(entry):
    return "_".join(str(part) for part in entry)


def wrap(text, width=100):
    words = text.split()
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def deck_head(header, netlist, title, nodesets):
    out = [line.rstrip("\n") for line in header]
    out[0] = f"* tick-steer model bench, {title}: " + out[0].lstrip("* ")
    out.append(f".include {netlist}")
    path = os.path.join(ROOT, "benches", "nodesets", nodesets)
    if os.path.isfile(path):
        out.append(f".include {path}")
    return out


def finish(path, out):
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def other_temperatures(corner_temperature):
    """The two hold temperatures besides the corner's own, in rising order."""
    others = [t for t in TEMPERATURES if t != corner_temperature]
    if len(others) != 2:
        raise MeasureError(f"the corner's {corner_temperature:g} C is not one of the hold temperatures")
    return others


def write_currents_deck(path, header, netlist, r, corner_vdd, corner_temperature, dvdd,
                        write_operating_point=False):
    """ts_dac in conversion at code 511 with every trim bit set, on one range: every source's and
    trim element's current at the nine hold conditions and over the output swing."""
    out = deck_head(header, netlist, f"currents on range {r}", "model.ns")
    out.insert(len(header), f".param range={r}")
    out.append(f".include {ROOT}/spice/ts_dac.spice")
    out.append("")
    states = output_states(r, corner_vdd)
    x = "v(sweep)"
    out += ["* the swept state: supply and output voltage",
            "VSWEEP sweep 0 0",
            "Rsweep sweep 0 1meg",
            f"BAVDD AVDD 0 V = {table(x, [supply for supply, _ in states])}",
            f"BOUTP IOUTP 0 V = {table(x, [volts for _, volts in states])}",
            f"BOUTN IOUTN 0 V = {table(x, [volts for _, volts in states])}",
            "VDVDD DVDD 0 {dvdd}",
            "VREFRAIL REFRAIL 0 3.3",
            "IREF REFRAIL IREF 10u",
            "RREF REFRAIL IREF 50meg"]
    out += PROBE_LINES + [""]

    out.append(f"* controls through kit buffers: code {CONVERSION_CODE}, every trim bit set")
    controls = []
    for i, (p, n, d) in conversion_levels(CONVERSION_CODE).items():
        for side, level in zip("PND", (p, n, d)):
            out.append(f"V{side}{i} s{side}{i} 0 {dvdd * level:g}")
            controls.append(f"{side}{i}")
    for name, level in (("RANGE", r), ("TRIM", 0), ("PD", 0), ("CMPCLK", 0)):
        out.append(f"V{name} s{name} 0 {dvdd * level:g}")
        controls.append(name)
    for n in range(4 * TRIMMED):
        out.append(f"VC{n} sC{n} 0 {dvdd:g}")
        controls.append(f"C{n}")
    for name in controls:
        out.append(f"XB{name} b{name} s{name} DVDD 0 sg13g2_buf_1")
    ports = (["AVDD", "DVDD", "0", "IREF", "IOUTP", "IOUTN", "bRANGE", "bPD", "bTRIM", "bCMPCLK", "CMP"]
             + [f"b{side}{i}" for side in "PND" for i in range(23)] + [f"bC{n}" for n in range(4 * TRIMMED)])
    out += wrap("XDAC " + " ".join(ports) + " ts_dac")
    out.append("XBCMP CMPL CMP DVDD 0 sg13g2_buf_1")
    out.append("")

    out += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    if write_operating_point:
        out += ["* the first point of the sweep, for make nodesets",
                f"option temp = {TEMPERATURES[0]:g}",
                "op",
                f"write {'op_range1.raw' if r else 'op.raw'}",
                "quit", ".endc", ".end"]
        finish(path, out)
        return

    probes = probe_names()
    # control lines take no continuation, so long lists go in pieces
    saved = list(probes.values()) + ["vtemp#branch"]
    out += [f"save {' '.join(saved[k:k + 8])}" for k in range(0, len(saved), 8)]

    # -40, 27 and 125 C are not evenly spaced, so a temperature sweep over all three would miss
    # 27 C, and each further analysis costs some 5 s of nodeset handling. The two temperatures
    # besides the corner's own are one sweep at their own step, over the supplies alone, and the
    # corner's own temperature a second sweep over every state.
    low, high = other_temperatures(corner_temperature)
    analyses = [(f"dc VSWEEP 0 {len(SUPPLIES) - 1} 1 temp {low:g} {high:g} {high - low:g}", None),
                (f"dc VSWEEP 0 {len(states) - 1} 1", corner_temperature)]
    names = [column(entry) for entry in probes]
    for a, (analysis, temperature) in enumerate(analyses):
        out.append("")
        if temperature is not None:
            out.append(f"option temp = {temperature:g}")
        out += [analysis, "let itemp = -i(vtemp)", f"wrdata temperature{r}_{a}.txt itemp"]
        out += [f"let {column(entry)} = {probe}" for entry, probe in probes.items()]
        for piece in range(0, len(names), CURRENT_COLUMNS):
            out.append(f"wrdata currents{r}_{piece // CURRENT_COLUMNS}_{a}.txt "
                       f"{' '.join(names[piece:piece + CURRENT_COLUMNS])}")
    out += ["", "rusage time totiter", ".endc", ".end"]
    finish(path, out)


def write_sense_deck(path, header, netlist, r, dvdd, write_operating_point=False):
    """The sense chain with m1 on its P load and m2 on its N load, on one range: loads, preamp
    gain and offset, the latch pair's thresholds and .noise. .noise needs the sparse solver, which
    takes about a second a Newton iteration on the whole DAC, so this is a slice of the same
    blocks."""
    out = deck_head(header, netlist, f"sense chain on range {r}", "model_sense.ns")
    out.insert(len(header), f".param range={r}")
    out.append("")
    middle = len(SENSE_STEPS) // 2
    step = SENSE_STEPS[1] - SENSE_STEPS[0]
    x = "v(sweep)"
    out += ["* supplies, reference from its own rail, 500 ohm a side",
            f"VAVDD AVDD 0 {SENSE_SUPPLY:g}",
            "VDVDD DVDD 0 {dvdd}",
            "VREFRAIL REFRAIL 0 3.3",
            "IREF REFRAIL IREF 10u",
            "RREF REFRAIL IREF 50meg",
            "RLP IOUTP 0 500",
            "RLN IOUTN 0 500"]
    out += PROBE_LINES + [""]
    levels = {"RANGE": r, "TRIM": 1, "PD": 0, "CMPCLK": 0}
    for i in (SENSE_P, SENSE_N):
        levels[f"P{i}"] = int(i == SENSE_P)
        levels[f"N{i}"] = int(i == SENSE_N)
        levels[f"D{i}"] = 0
        for b in range(4):
            levels[f"C{4 * (i - FIRST_TRIMMED) + b}"] = 1
    out.append("* controls through kit buffers, every trim bit set as in the currents sweep")
    for name, level in levels.items():
        out.append(f"V{name} s{name} 0 {dvdd * level:g}")
        out.append(f"XB{name} b{name} s{name} DVDD 0 sg13g2_buf_1")
    out.append("")
    drains = " ".join(f"S{i}" for i in range(22))
    out += ["* bias, array and the cells of m1 and m2, as in ts_dac",
            "XBIAS IREF bRANGE bPD VBP VBC VBPRE AVDD DVDD 0 ts_bias",
            f"XARRAY AVDD VBP {drains} ts_array"]
    for i in (SENSE_P, SENSE_N):
        k = i - FIRST_TRIMMED
        codes = " ".join(f"bC{4 * k + b}" for b in range(4))
        out += [f"XTRIM{k} {codes} S{i} VBP AVDD DVDD 0 ts_trimdac",
                f"XCELL{i} S{i} OUTP_I OUTN_I 0 PG{i} NG{i} DG{i} VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4",
                f"XDRV{i} bP{i} bN{i} bD{i} PG{i} NG{i} DG{i} DVDD AVDD 0 ts_driver"]
    out += ["XSENSE OUTP_I OUTN_I IOUTP IOUTN SENSEP SENSEN bTRIM bRANGE AVDD DVDD 0 ts_sense",
            "XPREAMP SENSEP SENSEN PREP PREN bTRIM VBPRE AVDD DVDD 0 ts_preamp",
            "XLATCH PREP PREN bCMPCLK CMP DVDD 0 ts_latch",
            "XWVBP VBP 0 cparasitic c=100f",
            "XWVBC VBC 0 cparasitic c=300f",
            "XWVBPRE VBPRE 0 cparasitic c=100f",
            "XWOUTP OUTP_I 0 cparasitic c=300f",
            "XWOUTN OUTN_I 0 cparasitic c=300f",
            "",
            "* bench current into the P sense node, 1 uA per volt; VINJ is the noise input",
            "VSWEEP sweep 0 0",
            "Rsweep sweep 0 1meg",
            f"BINJ injdc 0 V = ({x} - {middle}) * {step:g} * v(lsbscale)",
            "Rinjdc injdc 0 1meg",
            f"VLSB lsbscale 0 {LSB_AMPS[r] * 1e6:g}",
            "Rlsb lsbscale 0 1meg",
            "VINJ injin injdc dc 0 ac 1",
            "Rinjin injin 0 1meg",
            "GINJ 0 OUTP_I injin 0 1u",
            "",
            ".control",
            "* the trim condition, whatever the corner's temperature",
            f"option temp = {SENSE_TEMPERATURE:g}",
            "option sparse",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=12"]
    if write_operating_point:
        out += [f"alter VSWEEP dc = {middle}", "op", f"write {'op_sense_range1.raw' if r else 'op_sense.raw'}",
                "quit", ".endc", ".end"]
        finish(path, out)
        return
    ip = f"@n.xcell{SENSE_P}.xc.nsg13_hv_pmos[ids]"
    in_ = f"@n.xcell{SENSE_N}.xc.nsg13_hv_pmos[ids]"
    out += ["* ngspice has no periodic noise analysis, so the noise is an estimate: the preamp's",
            "* output noise from 10 kHz to 10 GHz over its gain, with the latch in reset",
            f"alter VSWEEP dc = {middle}",
            "noise v(prep, pren) VINJ dec 5 10k 10G",
            "setplot const",
            "let gain = sqrt(noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])",
            "let output = noise2.onoise_total",
            f"echo \"output gain\" > noise{r}.txt",
            f"echo \"$&output $&gain\" >> noise{r}.txt",
            "",
            "* the noise vectors are written, so only now is the list of saved vectors cut down",
            f"save v(outp_i) v(outn_i) v(sensep) v(sensen) v(prep) v(pren) v(injin) {ip} {in_} vtemp#branch",
            "save @n.xlatch.xm1.nsg13_lv_nmos[vth] @n.xlatch.xm2.nsg13_lv_nmos[vth]",
            f"dc VSWEEP 0 {len(SENSE_STEPS) - 1} 1",
            "let vsp = v(outp_i)",
            "let vsn = v(outn_i)",
            "let vin = v(sensep) - v(sensen)",
            "let vout = v(prep) - v(pren)",
            f"let ip = {ip}",
            f"let in = {in_}",
            "let iinj = v(injin) * 1e-6",
            "let vth1 = @n.xlatch.xm1.nsg13_lv_nmos[vth]",
            "let vth2 = @n.xlatch.xm2.nsg13_lv_nmos[vth]",
            f"wrdata sense{r}.txt vsp vsn vin vout ip in iinj vth1 vth2",
            "let itemp = -i(vtemp)",
            f"wrdata temperature_sense{r}.txt itemp",
            "rusage time totiter", ".endc", ".end"]
    finish(path, out)


# parameters of the model

def read_noise(path):
    """Output noise of the slice and its low-frequency gain from the injection's control voltage."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or lines[0] != ["output", "gain"] or len(lines[1]) != 2:
        raise MeasureError(f"{path}: expected a header and two numbers")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError:
        raise MeasureError(f"{path}: not a number: {' '.join(lines[1])}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"{path}: noise and gain must be positive, read {values}")
    return values[0], values[1]


def crossing(vin, vout):
    """Input of the preamp's zero output and its gain there, from the two sweep points that bracket
    the crossing."""
    for k in range(len(vin) - 1):
        if vout[k] <= 0.0 < vout[k + 1] or vout[k] >= 0.0 > vout[k + 1]:
            gain = (vout[k + 1] - vout[k]) / (vin[k + 1] - vin[k])
            if not gain > 0:
                raise MeasureError(f"preamp gain {gain:g} is not positive")
            return vin[k] - vout[k] / gain, gain
    raise MeasureError(f"the preamp output does not cross zero over the sweep ({vout[0]:.3g} to {vout[-1]:.3g} V)")


def sense_terms(sweeps, noise):
    """Loads, offset and noise of each range, referred to the sense nodes, from the slice's sweep
    of each range and its noise."""
    count = len(SENSE_STEPS)
    middle = count // 2
    terms = []
    for r, sense in enumerate(sweeps):
        if len(sense["vin"]) != count:
            raise MeasureError(f"sense sweep of range {r} has {len(sense['vin'])} points, expected {count}")
        load_p = sense["vsp"][middle] / (sense["ip"][middle] + sense["iinj"][middle])
        load_n = sense["vsn"][middle] / sense["in"][middle]
        preamp_offset, gain = crossing(sense["vin"], sense["vout"])
        latch_offset = (sense["vth1"][middle] - sense["vth2"][middle]) / gain
        # the slice's noise gain is per volt of the injection's control, 1 uA a volt into the P load
        output, injection_gain = noise[r]
        terms.append({"load_p": load_p, "load_n": load_n, "gain": gain, "preamp_offset": preamp_offset,
                      "latch_offset": latch_offset, "offset": -(preamp_offset + latch_offset),
                      "noise": output * load_p * 1e-6 / injection_gain})
    return terms


def sweep_rows(r, corner_vdd, corner_temperature):
    """The temperature of each row of the two currents sweeps, and the rows of each temperature."""
    low, high = other_temperatures(corner_temperature)
    count = len(SUPPLIES)
    return [[low] * count + [high] * count, [corner_temperature] * len(output_states(r, corner_vdd))]


def read_currents(folder, r, corner_vdd, corner_temperature):
    """Every probe's current on one range, a table a temperature in the order of TEMPERATURES: the
    corner's own over every state of output_states, the others over the supplies."""
    names = [column(entry) for entry in probe_names()]
    rows = sweep_rows(r, corner_vdd, corner_temperature)
    tables = {temperature: {} for temperature in TEMPERATURES}
    for a, temperatures in enumerate(rows):
        for piece in range(0, len(names), CURRENT_COLUMNS):
            path = os.path.join(folder, f"currents{r}_{piece // CURRENT_COLUMNS}_{a}.txt")
            for name, values in read_table(path, names[piece:piece + CURRENT_COLUMNS]).items():
                if len(values) != len(temperatures):
                    raise MeasureError(f"{path}: {len(values)} rows, expected {len(temperatures)}")
                for temperature in set(temperatures):
                    tables[temperature][name] = values[np.array(temperatures) == temperature]
    return [tables[temperature] for temperature in TEMPERATURES]


def deck_temperature(path, expected):
    """The temperature of each row of an analysis, from the probe resistor's current; each must be
    the one that the bench names."""
    amps = read_table(path, ["itemp"])["itemp"]
    expected = np.broadcast_to(np.asarray(expected, dtype=float), amps.shape)
    temperatures = TNOM + (1.0 / (amps * PROBE_OHMS) - 1.0) / PROBE_TC
    wrong = np.abs(temperatures - expected) > 0.01
    if np.any(wrong):
        k = int(np.argmax(wrong))
        raise MeasureError(f"{path}: row {k + 1} ran at {temperatures[k]:.3f} C, not {expected[k]:g} C")
    return temperatures


def deck_temperatures(folder, corner_vdd, corner_temperature):
    """The temperatures that the analyses ran at, in order: the rows of each range's sweeps, each
    temperature once, then the sense slices."""
    found = []
    for r in (0, 1):
        seen = []
        for a, temperatures in enumerate(sweep_rows(r, corner_vdd, corner_temperature)):
            read = deck_temperature(os.path.join(folder, f"temperature{r}_{a}.txt"), temperatures)
            seen += [float(t) for k, t in enumerate(read) if k == 0 or temperatures[k] != temperatures[k - 1]]
        found.append(seen)
    found.append([float(deck_temperature(os.path.join(folder, f"temperature_sense{r}.txt"),
                                         SENSE_TEMPERATURE)[0]) for r in (0, 1)])
    return found


def split_sources(currents, row):
    """A row's current of each source with every trim element off, and of each element."""
    unit = np.array([currents[column(("cascode", i))][row] for i in range(23)])
    element = np.array([[currents[column(("element", k, b))][row] for b in range(4)] for k in range(TRIMMED)])
    unit[FIRST_TRIMMED:HALF] -= element.sum(axis=1)
    return unit, element


def source_currents(ranges, corner_vdd, corner_temperature):
    """unit[range][condition][source] and element[range][condition][trim][bit] at the half-scale
    output, in amperes, from each range's tables of each temperature."""
    unit = np.zeros((2, 9, 23))
    element = np.zeros((2, 9, TRIMMED, 4))
    for r, currents in enumerate(ranges):
        for t, temperature in enumerate(TEMPERATURES):
            rows = len(output_states(r, corner_vdd)) if temperature == corner_temperature else len(SUPPLIES)
            length = len(currents[t][column(("cascode", 0))])
            if length != rows:
                raise MeasureError(f"currents of range {r} at {temperature:g} C have {length} rows, expected {rows}")
            for s in range(len(SUPPLIES)):
                unit[r, 3 * t + s], element[r, 3 * t + s] = split_sources(currents[t], s)
    if np.any(unit <= 0) or np.any(element <= 0):
        raise MeasureError("a source or trim element current is not positive")
    return unit, element


def output_curves(currents, r, corner_vdd, corner_temperature):
    """Each source's and element's current against the output voltage, at the corner's supply
    and temperature: voltages, unit[point][source], element[point][trim][bit]."""
    states = output_states(r, corner_vdd)
    table = currents[TEMPERATURES.index(corner_temperature)]
    points = [split_sources(table, len(SUPPLIES) + k) for k in range(len(AGREE_FRACTIONS))]
    volts = np.array([v for _, v in states[len(SUPPLIES):]])
    return volts, np.array([u for u, _ in points]), np.array([e for _, e in points])


def transistor_currents(curves, codes, trim_codes):
    """IOUTP of the transistors at each code into 500 ohm: the sum of the sources on it, each
    taken at the output voltage that the sum sets, with the trim elements of the trim codes."""
    volts, unit, element = curves
    on_elements = np.array([[trim_codes[k] >> b & 1 for b in range(4)] for k in range(TRIMMED)])
    sources = unit.copy()
    sources[:, FIRST_TRIMMED:HALF] += (element * on_elements).sum(axis=2)
    result = {}
    for code in codes:
        on = [i for i, (p, _, _) in conversion_levels(code).items() if p]
        current = sources[:, on].sum(axis=1)
        level = 0.0
        for _ in range(4):
            level = LOAD_OHMS * float(np.interp(level, volts, current))
        result[code] = float(np.interp(level, volts, current))
    return result


def full_scale(curves, trim_code=8):
    """IOUTP at code 1023 into 500 ohm with every trim code the same, in amperes."""
    return transistor_currents(curves, [1023], [trim_code] * TRIMMED)[1023]


def write_parameters(path, unit, element, terms):
    lines = ["# model parameters from the transistor runs of this corner and sample"]
    for r in (0, 1):
        for condition in range(9):
            lines += [f"unit {r} {condition} {i} {unit[r, condition, i]:.9e}" for i in range(23)]
            lines += [f"element {r} {condition} {k} {b} {element[r, condition, k, b]:.9e}"
                      for k in range(TRIMMED) for b in range(4)]
        lines += [f"load {r} 0 {terms[r]['load_p']:.9e}", f"load {r} 1 {terms[r]['load_n']:.9e}",
                  f"offset {r} {terms[r]['offset']:.9e}", f"noise {r} {terms[r]['noise']:.9e}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def swap_error(terms, reference_amps, sense_error):
    """The model comparator's error after the swap, referred to its input, for a source balanced
    against reference_amps: the mean of the two orientations' flip currents against the balance."""
    load_p, load_n, offset = terms["load_p"], terms["load_n"], terms["offset"]
    flip_a = (load_n * reference_amps - offset - sense_error) / load_p
    flip_b = (load_p * reference_amps + offset - sense_error) / load_n
    return ((flip_a + flip_b) / 2 - reference_amps) * (load_p + load_n) / 2


def measured_lsb(unit, r):
    """The LSB of a range as b0 to b3 and the spare measure it at the trim condition."""
    return unit[r, TRIM_CONDITION, [0, 1, 2, 3, SPARE]].sum() / 16


def trim_step_error(unit, element):
    """Largest error of a trim element against its weight at the trim condition, in LSB of the
    measured b0 to b3 and spare."""
    worst = 0.0
    for r in (0, 1):
        lsb = measured_lsb(unit, r)
        for b, weight in enumerate(ELEMENT_WEIGHTS):
            worst = max(worst, float(np.max(np.abs(element[r, TRIM_CONDITION, :, b] / lsb - weight))))
    return worst


# the model's trim and its results

def read_model_results(path):
    """codes[range][trim], flags[range][trim], flips[range][trim][orientation], curves[range][condition][code]."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    codes = np.full((2, TRIMMED), -1)
    flags = np.full((2, TRIMMED), -1)
    flips = np.full((2, TRIMMED, 2), -1)
    curves = np.full((2, 9, 1024), np.nan)
    ended = False
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if ended:
                raise MeasureError(f"{path}:{number}: text after the end line")
            try:
                if words[0] == "end" and len(words) == 1:
                    ended = True
                elif words[0] in ("code", "flags") and len(words) == 4:
                    target = codes if words[0] == "code" else flags
                    target[int(words[1]), int(words[2])] = int(words[3])
                elif words[0] == "flip" and len(words) == 5:
                    flips[int(words[1]), int(words[2]), int(words[3])] = int(words[4])
                elif words[0] == "curve" and len(words) == 5:
                    curves[int(words[1]), int(words[2]), int(words[3])] = float(words[4])
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()}")
    if not ended:
        raise MeasureError(f"{path}: no end line, the trim bench stopped early")
    if np.any(codes < 0) or np.any(flags < 0) or np.any(flips < 0) or np.any(np.isnan(curves)):
        raise MeasureError(f"{path}: entries missing")
    return codes, flags, flips, curves


def linearity(curve):
    """Worst |DNL| and |INL| of a transfer curve against its end points, in LSB, and the DNL."""
    lsb = (curve[-1] - curve[0]) / (len(curve) - 1)
    if not lsb > 0:
        raise MeasureError("the transfer curve does not rise")
    dnl = np.diff(curve) / lsb - 1
    inl = (curve - curve[0]) / lsb - np.arange(len(curve))
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), dnl


def msb_dnl(current):
    """DNL at the 15 MSB steps from the currents by code at 0, 1023 and either side of each step."""
    lsb = (current[1023] - current[0]) / 1023
    if not lsb > 0:
        raise MeasureError("the currents at the agreement codes do not rise")
    return np.array([(current[64 * k] - current[64 * k - 1]) / lsb - 1 for k in range(1, 16)])


def tone_power(curve, samples=SFDR_SAMPLES, cycles=SFDR_CYCLES):
    """Power in each bin of a full-scale coherent sine through the transfer curve."""
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    codes = np.clip(np.round(511.5 + 511.5 * np.sin(phase)), 0, 1023).astype(int)
    return np.abs(np.fft.rfft(curve[codes] - np.mean(curve[codes]))) ** 2


def sfdr(curve, samples=SFDR_SAMPLES, cycles=SFDR_CYCLES):
    """Static SFDR in dBc of a full-scale coherent sine through the transfer curve."""
    spectrum = tone_power(curve, samples, cycles)
    carrier = spectrum[cycles]
    spurs = np.delete(spectrum[1:], cycles - 1)
    return float(10 * math.log10(carrier / np.max(spurs)))


def run_model(folder, sign):
    out = os.path.join(folder, f"model_{'plus' if sign > 0 else 'minus'}.txt")
    vvp = os.path.join(ROOT, "build", "ts_dac_model_tb.vvp")
    if not os.path.isfile(vvp):
        raise MeasureError(f"{vvp}: not built")
    command = ["vvp", "-n", vvp, f"+params={os.path.join(folder, 'params.txt')}", f"+out={out}",
               f"+error={sign * SENSE_ERROR_V:g}", f"+seed={NOISE_SEED}"]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise MeasureError(f"the model's trim bench failed (exit {result.returncode}): {result.stdout[-500:]}")
    return read_model_results(out)


def worse_trims(linearities):
    """For each range, the sign of sense error whose held codes give the worse DNL, from the
    linearity of each sign, range and hold condition."""
    chosen = []
    for r in (0, 1):
        worst = [max(linearities[sign, r, condition][0] for condition in range(9)) for sign in (0, 1)]
        chosen.append(0 if worst[0] >= worst[1] else 1)
    return chosen


# figures of a run

SENSE_COLUMNS = ["vsp", "vsn", "vin", "vout", "ip", "in", "iinj", "vth1", "vth2"]


def corner_condition(vdd, temperature):
    try:
        return 3 * TEMPERATURES.index(temperature) + SUPPLIES.index(vdd)
    except ValueError:
        raise MeasureError(f"the corner ({vdd} V, {temperature} C) is not one of the hold conditions")


def figures(folder, vdd, temperature):
    """Every figure of the run from the files that the decks left in its folder: the model's
    parameters, its two trims, and the figures of both."""
    condition = corner_condition(vdd, temperature)
    sweeps = [read_table(os.path.join(folder, f"sense{r}.txt"), SENSE_COLUMNS) for r in (0, 1)]
    terms = sense_terms(sweeps, [read_noise(os.path.join(folder, f"noise{r}.txt")) for r in (0, 1)])
    currents = [read_currents(folder, r, vdd, temperature) for r in (0, 1)]
    unit, element = source_currents(currents, vdd, temperature)
    write_parameters(os.path.join(folder, "params.txt"), unit, element, terms)
    results = [run_model(folder, sign) for sign in (+1, -1)]
    linearities = {(sign, r, c): linearity(results[sign][3][r, c])
                   for sign in (0, 1) for r in (0, 1) for c in range(9)}
    chosen = worse_trims(linearities)
    with open(os.path.join(folder, "chosen.txt"), "w") as handle:
        handle.write(" ".join(str(sign) for sign in chosen) + "\n")

    out = {}
    for r, name in ((0, "hi"), (1, "lo")):
        figures_of = [linearities[sign, r, c] for sign in (0, 1) for c in range(9)]
        out[f"dnl_{name}_lsb"] = max(f[0] for f in figures_of)
        out[f"inl_{name}_lsb"] = max(f[1] for f in figures_of)
    out["sfdr_dbc"] = min(sfdr(results[sign][3][0, c]) for sign in (0, 1) for c in range(9))

    codes = [0, 1023] + [64 * k + d for k in range(1, 16) for d in (-1, 0)]
    agree = 0.0
    for r, name in ((0, "hi"), (1, "lo")):
        held = results[chosen[r]]
        model = msb_dnl({code: held[3][r, condition, code] for code in codes})
        curves = output_curves(currents[r], r, vdd, temperature)
        transistors = msb_dnl(transistor_currents(curves, codes, held[0][r]))
        agree = max(agree, float(np.max(np.abs(model - transistors))))
        out[f"fs_{name}_ma"] = full_scale(curves) * 1e3
    out["agree_lsb"] = agree

    flips = np.concatenate([results[sign][2].ravel() for sign in (0, 1)])
    out["search_margin_lsb"] = float(np.min(np.minimum(flips, 31 - flips))) * 0.125
    out["flagged_searches"] = int(sum(np.count_nonzero(results[sign][1]) for sign in (0, 1)))
    out["trim_step_err_lsb"] = trim_step_error(unit, element)
    # at the sense bench's two steps, b4 on the 250 uA range and an MSB on the 1 mA range
    lsb = [measured_lsb(unit, r) for r in (0, 1)]
    out["model_err_mv"] = max(abs(swap_error(terms[r], weight * lsb[r], sign * SENSE_ERROR_V)) * 1e3
                              for r, weight in ((1, 16), (0, 64)) for sign in (1, -1))
    for r in (0, 1):
        out[f"offset_{r}_mv"] = terms[r]["offset"] * 1e3
        out[f"noise_{r}_mv"] = terms[r]["noise"] * 1e3
    return out


def header_lines(path):
    with open(path) as handle:
        lines = handle.readlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    return lines


def spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(name for name in os.listdir(kit) if name.endswith(".osdi"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        handle.writelines(f"osdi {os.path.join(kit, name)}\n" for name in models)


def run(write_operating_point):
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = header_lines(os.environ["SIGNOFF_HEADER"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError, OSError, MeasureError) as error:
        print(f"model bench: sign-off environment incomplete ({error})")
        return 1

    # Each range has a run of its own, since a range change flips level shifters and took about
    # 1,500 Newton iterations through gmin stepping on the whole DAC.
    decks = ["sense0", "sense1", "currents0", "currents1"]
    try:
        for r in (0, 1):
            write_sense_deck(os.path.join(folder, f"sense{r}.sp"), header, netlist, r, dvdd, write_operating_point)
            write_currents_deck(os.path.join(folder, f"currents{r}.sp"), header, netlist, r, vdd, temperature,
                                dvdd, write_operating_point)
    except MeasureError as error:
        print(f"model bench: {error}")
        return 1
    spiceinit(folder)
    for deck in decks:
        with open(os.path.join(folder, f"{deck}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0 and not write_operating_point:
            print(f"model bench: ngspice failed (exit {result.returncode}) on {deck}.sp; see {folder}/{deck}.log")
            return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model bench: ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s")
    if write_operating_point:
        names = ("op.raw", "op_range1.raw", "op_sense.raw", "op_sense_range1.raw")
        written = [name for name in names if os.path.isfile(os.path.join(folder, name))]
        print(f"operating points for make nodesets: {' '.join(written)}")
        return 0 if len(written) == len(names) else 1
    try:
        found = deck_temperatures(folder, vdd, temperature)
        for r in (0, 1):
            print(f"model bench: currents of range {r} at {', '.join(f'{t:.3f}' for t in found[r])} C "
                  f"(probe resistor)")
        print(f"model bench: sense slices at {', '.join(f'{t:.3f}' for t in found[2])} C and "
              f"{SENSE_SUPPLY:g} V (probe resistor)")
        values = figures(folder, vdd, temperature)
    except MeasureError as error:
        print(f"model bench: {error}")
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model bench: CPU of ngspice and Icarus {usage.ru_utime + usage.ru_stime:.1f} s")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("run",))
    parser.parse_args(argv)
    return run(os.environ.get("TS_MODEL_OPERATING_POINT") == "1")


if __name__ == "__main__":
    sys.exit(main())
