#!/usr/bin/env python3
"""Merges the parallel unit fingers of an extracted array into one instance a source.

Magic extracts the drawn array as one transistor per unit finger, 1,112 of them, where the schematic
has one instance per source. Simulating every finger would cost the whole-DAC benches about 40 % more
device evaluation for the same circuit, so this netlist merges them: fingers with the same terminals, model, width and length become one instance with ng fingers and the summed junction
geometry, devices with every terminal on one net (the dummy ring) are dropped, and every wiring
capacitor and other element is kept as extracted. A resistor under 1 ohm from an inner node (Magic's
1 mohm tie of the substrate node to ground) is a short, so its inner node joins the other end.
Capacitance between two drain nets is lumped to ground at both ends. With it kept, the benches that
run the logic in d_cosim slowed several times over for a cause not found (the wakeup bench at typ was
still running after 14 CPU minutes, against 2.6 to finish with the coupling lumped). ts_array's own
sign-off keeps the coupling."""

import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_device(line):
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"device line too short: {line}")
    name, terminals, model = words[0], tuple(words[1:5]), words[5]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value in: {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name} has no {key}")
    return name, terminals, model, params


def merge(lines):
    """Returns the merged netlist lines and the count of fingers merged into each instance."""
    out, groups, order, inside = [], {}, [], False
    for line in lines:
        text = line.rstrip("\n")
        lowered = text.strip().lower()
        if lowered.startswith(".subckt"):
            inside = True
            out.append(text)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            for key in order:
                terminals, model, w, l = key
                group = groups[key]
                count = len(group)
                sums = {name: sum(value(params.get(name, "0")) for params in group) for name in SUMMED}
                drain = terminals[0]
                out.append(f"XM_{drain} {' '.join(terminals)} {model} w={w * count:.6g} l={l:.6g} ng={count} "
                           + " ".join(f"{name}={sums[name]:.6g}" for name in SUMMED) + " pre_layout=0")
            out.append(text)
            inside = False
            continue
        if inside and text[:1].upper() == "X":
            name, terminals, model, params = parse_device(text)
            if len(set(terminals)) == 1:
                continue
            key = (terminals, model, value(params["w"]), value(params["l"]))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(params)
            continue
        out.append(text)
    if inside:
        raise MergeError("netlist ends inside a .subckt")
    if not order:
        raise MergeError("no devices found")
    drains = [key[0][0] for key in order]
    if len(set(drains)) != len(drains):
        raise MergeError("two device groups share a drain net; their sizes differ")
    return out, {key[0][0]: len(groups[key]) for key in order}


def subckt_ports(lines):
    header = next((line for line in lines if line.strip().lower().startswith(".subckt")), None)
    if header is None:
        raise MergeError("no .subckt line")
    return set(header.split()[2:])


def join_shorts(lines):
    """Joins each inner node that a resistor under 1 ohm ties to another node, and drops the
    two-terminal elements left with both ends on one node."""
    ports = subckt_ports(lines) | {"0"}
    joined = {}

    def root(node):
        while node in joined:
            node = joined[node]
        return node

    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][:1].upper() == "R" and value(words[3]) < 1.0:
            first, second = (root(node) for node in words[1:3])
            if first not in ports:
                joined[first] = second
            elif second not in ports:
                joined[second] = first
            elif first != second:
                raise MergeError(f"{words[0]} shorts two ports: {line.strip()}")
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() in "RCX" and not line.strip().lower().startswith((".subckt", ".ends")):
            count = 2 if words[0][:1].upper() in "RC" else 4
            terminals = [root(node) for node in words[1:1 + count]]
            if count == 2 and terminals[0] == terminals[1]:
                continue
            line = " ".join([words[0]] + terminals + words[1 + count:])
        out.append(line)
    return out


def lump_coupling(lines, kept=("AVDD", "VBP")):
    """Replaces each capacitor between two drain nets (ports other than the kept ones) by one from
    each net to ground."""
    drains = subckt_ports(lines) - set(kept)
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][:1].upper() == "C" and words[1] in drains and words[2] in drains:
            out.append(f"{words[0]}a {words[1]} 0 {words[3]}")
            out.append(f"{words[0]}b {words[2]} 0 {words[3]}")
            continue
        out.append(line)
    return out


def main(source, destination):
    try:
        with open(source) as handle:
            lines = handle.readlines()
        merged, counts = merge(lines)
        merged = lump_coupling(join_shorts(merged))
    except (OSError, MergeError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    with open(destination, "w") as handle:
        handle.write(f"* written by scripts/merge_extracted.py from {source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{sum(counts.values())} fingers merged into {len(counts)} instances")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: merge_extracted.py EXTRACTED MERGED", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
