#!/usr/bin/env python3
"""Spread of full scale from the bias chain's mismatch: copies of the reference chain of ts_bias,
each with its own mismatch draw, from the 10 uA reference to a 1023 U output."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_bench import spiceinit  # noqa: E402

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")

# one reference finger today is 8u/2u; the scale multiplies its width and its length
FINGER_W, FINGER_L = 8.0, 2.0
UNIT_W, UNIT_L = 1.2, 10.0
IREF_AMPS = 10e-6
RATIO = 4.0
DIODE_UNITS = 41
OUTPUT_UNITS = 1023

# typical operating point of ts_bias (fs bench, typ): VBC and half-scale output
VBC_VOLTS = 1.515
OUT_VOLTS = 0.25


def nmos(name, drain, gate, source, fingers, scale):
    return (f"{name} {drain} {gate} {source} 0 sg13_hv_nmos l={FINGER_L * scale:g}u "
            f"w={FINGER_W * scale * fingers:g}u ng={fingers}")


def pmos(name, drain, gate, source, width, length, fingers):
    return f"{name} {drain} {gate} {source} AVDD sg13_hv_pmos l={length:g}u w={width:g}u ng={fingers}"


def deck(copies, scale, process, temperature, vdd, seed):
    out = [f"* bias chain mismatch, {copies} copies, reference fingers scaled by {scale:g}",
           f".lib {MODELS}/cornerMOShv.lib mos_{process}_mismatch",
           f".option seed={seed} method=gear reltol=1e-4",
           f".temp {temperature:g}",
           f"VAVDD AVDD 0 {vdd:g}",
           f"VVBC VBC 0 {VBC_VOLTS:g}",
           f"VOUT OUT 0 {OUT_VOLTS:g}"]
    for k in range(copies):
        out += [f"I{k} AVDD ir{k} {IREF_AMPS:g}",
                nmos(f"XNIC{k}", f"ir{k}", f"ir{k}", f"nb{k}", 2, 1),
                nmos(f"XNI{k}", f"nb{k}", f"nb{k}", "0", 2, scale),
                nmos(f"XNA{k}", f"na{k}", f"nb{k}", "0", 2, scale),
                nmos(f"XNAC{k}", f"nad{k}", f"ir{k}", f"na{k}", 2, 1),
                nmos(f"XNB{k}", f"nbs{k}", f"nb{k}", "0", 6, scale),
                nmos(f"XNBC{k}", f"nad{k}", f"ir{k}", f"nbs{k}", 6, 1),
                f"VN{k} vbp{k} nad{k} 0",
                pmos(f"XPRC{k}", f"vbp{k}", "VBC", f"prx{k}", 20, 0.5, 5),
                pmos(f"XPR{k}", f"prx{k}", f"vbp{k}", "AVDD", UNIT_W * DIODE_UNITS, UNIT_L, DIODE_UNITS),
                pmos(f"XO{k}", f"so{k}", f"vbp{k}", "AVDD", UNIT_W * OUTPUT_UNITS, UNIT_L, OUTPUT_UNITS),
                pmos(f"XOC{k}", f"out{k}", "VBC", f"so{k}", 512, 0.5, 128),
                f"VO{k} out{k} OUT 0"]
    out += [".control", "op"]
    names = [f"i(vn{k})" for k in range(copies)] + [f"i(vo{k})" for k in range(copies)]
    out += [f"print {' '.join(names[k:k + 10])}" for k in range(0, len(names), 10)]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def read_currents(text, copies):
    values = dict(re.findall(r"^(i\(v[no]\d+\)) = (\S+)", text, re.MULTILINE))
    try:
        reference = np.array([float(values[f"i(vn{k})"]) for k in range(copies)])
        output = np.array([float(values[f"i(vo{k})"]) for k in range(copies)])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"mirror_mismatch: current missing or unreadable in the log ({error})")
    return reference, output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--copies", type=int, default=100)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    os.makedirs(args.folder, exist_ok=True)
    with open(os.path.join(args.folder, "chain.sp"), "w") as handle:
        handle.write(deck(args.copies, args.scale, args.process, args.temp, args.vdd, args.seed))
    spiceinit(args.folder)
    result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=args.folder, capture_output=True, text=True)
    with open(os.path.join(args.folder, "chain.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"mirror_mismatch: ngspice failed (exit {result.returncode}), see chain.log")

    reference, output = read_currents(result.stdout, args.copies)
    nfet = reference / (RATIO * IREF_AMPS)
    pfet = output / reference / (OUTPUT_UNITS / DIODE_UNITS)
    chain = output / (RATIO * IREF_AMPS * OUTPUT_UNITS / DIODE_UNITS)
    for name, ratio in (("nfet_mirror", nfet), ("pfet_diode", pfet), ("full_scale", chain)):
        spread = 100 * ratio / np.mean(ratio) - 100
        print(f"{name}: mean {np.mean(ratio):.5f}, sigma {np.std(ratio, ddof=1) / np.mean(ratio) * 100:.3f} %, "
              f"worst {spread[np.argmax(np.abs(spread))]:+.3f} % of {args.copies}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
