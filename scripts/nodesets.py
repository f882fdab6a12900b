#!/usr/bin/env python3
"""Nodesets for a bench from the operating points that its runs wrote at each supply corner."""

import argparse
import os
import re
import struct
import sys


class RawError(Exception):
    pass


def read_operating_point(path):
    """Node voltages at the first point of a real ngspice raw file, binary or ascii, by node name."""
    with open(path, "rb") as handle:
        data = handle.read()
    binary = data.find(b"Binary:\n")
    ascii_ = data.find(b"Values:\n")
    if binary < 0 and ascii_ < 0:
        raise RawError(f"{path}: no Binary or Values section")
    cut = binary if binary >= 0 else ascii_
    header = data[:cut].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split("\t")
            if len(parts) < 4:
                raise RawError(f"{path}: garbled variable line: {line!r}")
            names.append((parts[2], parts[3]))
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, text = line.partition(":")
        fields[key.strip()] = text.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks its variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is no operating point")
    if points < 1:
        raise RawError(f"{path}: no points")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")

    if binary >= 0:
        body = data[binary + len(b"Binary:\n"):]
        if len(body) < 8 * count:
            raise RawError(f"{path}: {len(body)} bytes of values, {8 * count} needed")
        values = struct.unpack(f"<{count}d", body[:8 * count])
    else:
        words = data[ascii_ + len(b"Values:\n"):].decode("ascii", "replace").split()
        if len(words) < count + 1:
            raise RawError(f"{path}: {len(words) - 1} values, {count} needed")
        try:
            values = [float(word) for word in words[1:count + 1]]
        except ValueError as error:
            raise RawError(f"{path}: garbled value") from error

    # a sweep's first variable is its scale, written as v(v-sweep)
    first = 0 if fields.get("Plotname", "").startswith("Operating Point") else 1
    voltages = {}
    for (name, kind), value in list(zip(names, values))[first:]:
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in name:
            voltages[match.group(1)] = value
    if not voltages:
        raise RawError(f"{path}: no node voltages")
    return voltages


def read_setting(deck, pattern, what):
    with open(deck) as handle:
        for line in handle:
            match = re.match(pattern, line, re.IGNORECASE)
            if match:
                return float(match.group(1))
    raise RawError(f"{deck}: no {what} line")


def read_vdd(deck):
    """The supply parameter that a sign-off run set in its deck."""
    return read_setting(deck, r"\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", ".param vdd")


def read_temperature(deck):
    return read_setting(deck, r"\s*\.temp\s+([-+0-9.eE]+)\s*$", ".temp")


def pick_runs(runs):
    """One run a supply, as (vdd, folder): where a bench ran at several temperatures, the one nearest
    27 C, since the nodesets are chosen by vdd alone."""
    chosen = {}
    for vdd, temperature, folder in runs:
        if vdd not in chosen or abs(temperature - 27) < abs(chosen[vdd][0] - 27):
            chosen[vdd] = (temperature, folder)
    return [(vdd, chosen[vdd][1]) for vdd in sorted(chosen)]


def by_supply(corners):
    """Each node's value as an expression that picks the corner by the supply parameter vdd."""
    corners = sorted(corners, key=lambda corner: corner[0])
    supplies = [vdd for vdd, _ in corners]
    if len(set(supplies)) != len(supplies):
        raise RawError(f"two runs at one supply: {supplies}")
    common = set(corners[0][1])
    for _, voltages in corners[1:]:
        common &= set(voltages)
    expressions = {}
    for node in common:
        values = [f"{voltages[node]:.4g}" for _, voltages in corners]
        expression = values[-1]
        if len(set(values)) > 1:
            for index in range(len(corners) - 2, -1, -1):
                split = (corners[index][0] + corners[index + 1][0]) / 2
                expression = f"vdd < {split:.4g} ? {values[index]} : ({expression})"
        expressions[node] = expression
    return expressions


def nodeset_lines(corners, corners_range1=None):
    """One .nodeset a node. With a second set of runs on the 250 uA range, the deck's range
    parameter picks between the two."""
    expressions = by_supply(corners)
    if corners_range1 is not None:
        second = by_supply(corners_range1)
        expressions = {node: expression if second[node] == expression
                       else f"range > 0.5 ? ({second[node]}) : ({expression})"
                       for node, expression in expressions.items() if node in second}
    return [f".nodeset v({node})={{{expressions[node]}}}" for node in sorted(expressions)]


def corner_runs(folder):
    """The run folders of one bench, one a corner: the first mismatch sample where there are samples."""
    runs = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name))
                  and ("_sample_" not in name or name.endswith("_sample_1")))
    if not runs:
        raise RawError(f"{folder}: no run folders")
    return [os.path.join(folder, name) for name in runs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("bench", help="a bench's folder of sign-off runs, each with run.sp and op.raw")
    parser.add_argument("--raw", default="op.raw", help="the operating point's file in each run folder")
    parser.add_argument("--deck", default="run.sp", help="the deck in each run folder that sets vdd")
    parser.add_argument("--range1", default="op_range1.raw",
                        help="the operating point on the 250 uA range, where the runs wrote one; '' for none")
    args = parser.parse_args(argv)
    runs = [(read_vdd(os.path.join(folder, args.deck)), read_temperature(os.path.join(folder, args.deck)), folder)
            for folder in corner_runs(args.bench)]
    picked = pick_runs(runs)
    corners = [(vdd, read_operating_point(os.path.join(folder, args.raw))) for vdd, folder in picked]
    second = [bool(args.range1) and os.path.exists(os.path.join(folder, args.range1)) for _, folder in picked]
    if any(second) and not all(second):
        raise RawError("op_range1.raw is missing from some corners")
    corners_range1 = None
    if all(second):
        corners_range1 = [(vdd, read_operating_point(os.path.join(folder, args.range1))) for vdd, folder in picked]
    lines = nodeset_lines(corners, corners_range1)
    bench = os.path.splitext(os.path.basename(args.output))[0]
    header = [f"* written by scripts/nodesets.py (make nodesets) from the operating points of the {bench} runs",
              "* at " + ", ".join(f"{vdd:g} V" for vdd, _ in sorted(corners, key=lambda corner: corner[0]))
              + "; a guess for Newton only, chosen by vdd" + (" and range" if corners_range1 else "")]
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"{args.output}: {len(lines)} nodes")


if __name__ == "__main__":
    try:
        main()
    except RawError as error:
        sys.exit(f"nodesets: {error}")
