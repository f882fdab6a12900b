#!/usr/bin/env python3
"""make agree-check: the model bench's agreement against a true transistor DC sweep of ts_dac over
the codes around every MSB step, on the 1 mA range of one model run. Each code change flips level
shifters and costs about 30 CPU seconds of gmin stepping, so it stays out of make test."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as bench  # noqa: E402

# neighbours differ by one MSB, but for the one step from 960 to 1023
CODES = [0] + [64 * k for k in range(1, 16)] + [1023] + [64 * k - 1 for k in range(15, 0, -1)]


def code_sweep_deck(text, trim_codes, vdd, temperature, dvdd):
    """The model run's currents deck of the 1 mA range, turned into a sweep over CODES into 500 ohm
    with the trimmed codes."""
    x = "v(sweep)"
    lines = []
    for line in text.splitlines():
        if line.startswith(".include") and "nodesets" in line:
            continue
        if line.startswith(("BOUTP", "BOUTN")):
            side = line[4]
            lines += [f"VM{side} IOUT{side} LOAD{side} 0", f"RL{side} LOAD{side} 0 {bench.LOAD_OHMS:g}"]
            continue
        if line.startswith("BAVDD"):
            lines.append(f"VAVDD AVDD 0 {vdd:g}")
            continue
        match = re.match(r"V([PND])(\d+) (\S+) 0 ", line)
        if match:
            side, index = match.group(1), int(match.group(2))
            levels = [bench.conversion_levels(code)[index]["PND".index(side)] for code in CODES]
            lines.append(f"B{side}{index} {match.group(3)} 0 V = {dvdd:g} * {bench.table(x, levels)}")
            continue
        match = re.match(r"VC(\d+) (\S+) 0 ", line)
        if match:
            n = int(match.group(1))
            lines.append(f"VC{n} {match.group(2)} 0 {dvdd * (trim_codes[n // 4] >> (n % 4) & 1):g}")
            continue
        if line == ".control":
            break
        lines.append(line)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "save i(VMP)",
              f"option temp = {temperature:g}", f"dc VSWEEP 0 {len(CODES) - 1} 1", "let ioutp = i(VMP)",
              "wrdata agree_check.txt ioutp", "rusage time totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a model bench run folder")
    args = parser.parse_args()
    folder = os.path.abspath(args.run)
    vdd, temperature, dvdd = None, None, None
    with open(os.path.join(folder, "header.spice")) as handle:
        for line in handle:
            if line.startswith(".param vdd="):
                vdd = float(line.split("=")[1])
            elif line.startswith(".param dvdd="):
                dvdd = float(line.split("=")[1])
            elif line.startswith(".temp"):
                temperature = float(line.split()[1])
    with open(os.path.join(folder, "chosen.txt")) as handle:
        chosen = int(handle.read().split()[0])
    results = bench.read_model_results(os.path.join(folder, f"model_{('plus', 'minus')[chosen]}.txt"))
    trim_codes = [int(code) for code in results[0][0]]
    with open(os.path.join(folder, "currents0.sp")) as handle:
        deck = code_sweep_deck(handle.read(), trim_codes, vdd, temperature, dvdd)
    with open(os.path.join(folder, "agree_check.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "agree_check.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "agree_check.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"ngspice failed (exit {result.returncode}); see {folder}/agree_check.log")
        return 1
    swept = bench.read_table(os.path.join(folder, "agree_check.txt"), ["ioutp"])["ioutp"]
    if len(swept) != len(CODES):
        print(f"the sweep has {len(swept)} points, expected {len(CODES)}")
        return 1
    transistors = bench.msb_dnl(dict(zip(CODES, swept)))
    condition = bench.corner_condition(vdd, temperature)
    model = bench.msb_dnl({code: results[3][0, condition, code] for code in CODES})
    currents = bench.read_currents(folder, 0, vdd, temperature)
    curves = bench.output_curves(currents, 0, vdd, temperature)
    rebuilt = bench.msb_dnl(bench.transistor_currents(curves, CODES, trim_codes))
    print("step  model    code sweep  superposition  (DNL, LSB)")
    for k in range(15):
        print(f"{k + 1:4d}  {model[k]:+.4f}  {transistors[k]:+.4f}     {rebuilt[k]:+.4f}")
    print(f"model against the code sweep: {np.max(np.abs(model - transistors)):.4f} LSB")
    print(f"superposition against the code sweep: {np.max(np.abs(rebuilt - transistors)):.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
