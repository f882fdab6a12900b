#!/usr/bin/env python3
"""Liberty power of the synthesised ts_logic over a gate-level run of the power stimulus."""

import argparse
import os
import re
import shutil
import subprocess
import sys

from stimulus import INPUTS

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELL_LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                            "sg13g2_stdcell")
LIBERTY = os.path.join(CELL_LIBRARY, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
CELL_MODELS = [os.path.join(CELL_LIBRARY, "verilog", "sg13g2_stdcell.v"),
               os.path.join(CELL_LIBRARY, "verilog", "sg13g2_udp.v")]
NETLIST = os.path.join(ROOT, "build", "ts_logic_cells.v")
TESTBENCH = os.path.join(ROOT, "tb", "ts_logic_power_tb.sv")
STA_SCRIPT = os.path.join(ROOT, "scripts", "logic_power.tcl")
VECTORS = os.path.join(ROOT, "build", "stimulus", "power.vec")
SCHEDULE = os.path.join(ROOT, "build", "stimulus", "power_schedule.txt")
TOOLS = ("iverilog", "vvp", "sta")

CLOCK_PERIOD_NS = 50.0
# Every output is loaded as one ts_driver control input, which takes 11.9 fF at typ in ngspice
# (a trim-code input takes 8.4 fF)
OUTPUT_LOAD_PF = 0.012

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PowerError(Exception):
    pass


# Stimulus

def read_vectors(path):
    """Rows of (time in s, bits in INPUTS order) from a d_source vector file."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")
    with handle:
        header = handle.readline()
        if "columns: time " not in header:
            raise PowerError(f"{path} has no column header")
        columns = header.split("columns: time ", 1)[1].split()
        if columns != INPUTS:
            raise PowerError(f"{path} has columns {columns}, not the inputs of ts_logic")
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if len(words) != len(INPUTS) + 1:
                raise PowerError(f"{path}:{number} has {len(words)} fields")
            try:
                time = float(words[0])
            except ValueError:
                raise PowerError(f"{path}:{number} has no time")
            bits = []
            for word in words[1:]:
                if word not in ("0s", "1s"):
                    raise PowerError(f"{path}:{number} has the state {word}")
                bits.append(int(word[0]))
            if rows and time < rows[-1][0]:
                raise PowerError(f"{path}:{number} runs backwards in time")
            rows.append((time, bits))
    if not rows:
        raise PowerError(f"{path} holds no vectors")
    return rows


def stimulus_lines(rows):
    """Lines of the testbench's stimulus: time in ps and the bits with input 0 rightmost."""
    return [f"{round(time * 1e12)} {''.join(str(bit) for bit in reversed(bits))}\n"
            for time, bits in rows]


def read_window(path):
    """The from and to times of a stimulus schedule, in s."""
    marks = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) == 3 and words[2] in ("from", "to"):
                    marks[words[2]] = float(words[0])
    except (OSError, ValueError) as error:
        raise PowerError(f"cannot read the window from {path}: {error}")
    if set(marks) != {"from", "to"} or marks["to"] <= marks["from"]:
        raise PowerError(f"{path} gives no window")
    return marks["from"], marks["to"]


# Gate-level run

def check_vcd(path, from_ps, to_ps):
    """Fails unless the VCD spans the window and holds value changes."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")
    if "$enddefinitions" not in text:
        raise PowerError(f"{path} has no definitions")
    body = text.split("$enddefinitions", 1)[1]
    times = [int(word[1:]) for word in body.split() if re.fullmatch(r"#\d+", word)]
    changes = sum(1 for line in body.splitlines() if re.match(r"[01xzXZ]\S|b[01xz]+ ", line))
    if len(times) < 2 or changes == 0:
        raise PowerError(f"{path} holds no value changes")
    if times[0] != from_ps - 1 or times[-1] != to_ps - 1:
        raise PowerError(f"{path} spans {times[0]} to {times[-1]} ps, not the window")
    return changes


def run(command, log_path, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise PowerError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def gate_level_vcd(folder, from_s, to_s):
    rows = read_vectors(VECTORS)
    stimulus = os.path.join(folder, "stimulus.txt")
    with open(stimulus, "w") as handle:
        handle.writelines(stimulus_lines(rows))

    for path in [NETLIST, TESTBENCH] + CELL_MODELS:
        if not os.path.isfile(path):
            raise PowerError(f"{path} is missing")
    binary = os.path.join(folder, "ts_logic_power_tb.vvp")
    run(["iverilog", "-g2012", "-o", binary, TESTBENCH, NETLIST] + CELL_MODELS,
        os.path.join(folder, "iverilog.log"), folder)

    from_ps, to_ps = round(from_s * 1e12), round(to_s * 1e12)
    vcd = os.path.join(folder, "ts_logic.vcd")
    if os.path.exists(vcd):
        os.remove(vcd)
    text = run(["vvp", "-n", binary, f"+stimulus={stimulus}", f"+vcd={vcd}",
                f"+from_ps={from_ps}", f"+to_ps={to_ps}"], os.path.join(folder, "vvp.log"), folder)
    if re.search(r"\bFATAL\b|\bERROR\b", text, re.IGNORECASE):
        raise PowerError("the gate-level run stopped, see vvp.log")
    check_vcd(vcd, from_ps, to_ps)
    return vcd


# Liberty power

def group_end(text, start):
    """Index just past the brace that closes the first group opened at or after start."""
    depth = 0
    index = text.find("{", start)
    if index < 0:
        raise PowerError("the Liberty has a group with no body")
    while index < len(text):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise PowerError("the Liberty ends inside a group")


CELL_GROUP = re.compile(r"^\s*cell \(\"?(\w+)\"?\) \{", re.MULTILINE)
PIN_GROUP = re.compile(r"^\s*pin \(\"?(\w+)\"?\) \{", re.MULTILINE)
INPUT_DIRECTION = re.compile(r"^\s*direction : \"?input\"?;", re.MULTILINE)
POWER_GROUP = re.compile(r"^([ \t]*)internal_power \(\) \{[ \t]*\n", re.MULTILINE)
WHEN = re.compile(r"^\s*when : \"([^\"]+)\";", re.MULTILINE)


def condition_default_input_power(text):
    """The Liberty with every unconditional internal_power group of an input pin that also has
    conditional ones given the condition that none of the others holds, and the cell/pin names
    of those groups."""
    inserts, changed = [], []
    for cell in CELL_GROUP.finditer(text):
        cell_end = group_end(text, cell.start())
        for pin in PIN_GROUP.finditer(text, cell.start(), cell_end):
            pin_end = group_end(text, pin.start())
            if not INPUT_DIRECTION.search(text, pin.start(), pin_end):
                continue
            conditions, defaults = [], []
            for power in POWER_GROUP.finditer(text, pin.start(), pin_end):
                when = WHEN.search(text, power.start(), group_end(text, power.start()))
                if when:
                    conditions.append(when.group(1))
                else:
                    defaults.append(power)
            if conditions and defaults:
                otherwise = " * ".join(f"!({condition})" for condition in conditions)
                for power in defaults:
                    inserts.append((power.end(), f'{power.group(1)}  when : "{otherwise}";\n'))
                    changed.append(f"{cell.group(1)}/{pin.group(1)}")
    pieces, last = [], 0
    for position, line in sorted(inserts):
        pieces += [text[last:position], line]
        last = position
    pieces.append(text[last:])
    return "".join(pieces), changed


def conditional_liberty(folder):
    """A copy of the kit's Liberty for report_power, written to folder.

    OpenSTA adds an input pin's unconditional internal_power group at full weight on top of its
    conditional ones, where Liberty means it for the states that no condition covers. On the
    kit's flip-flops that charges the clock pin about 2.5 times what the transistors draw, so the
    copy gives such a group the condition that none of the others holds."""
    try:
        with open(LIBERTY) as handle:
            text = handle.read()
    except OSError as error:
        raise PowerError(f"cannot read {LIBERTY}: {error}")
    text, changed = condition_default_input_power(text)
    if "sg13g2_dfrbpq_1/CLK" not in changed:
        raise PowerError("the kit's Liberty no longer has a default clock-pin group on "
                         "sg13g2_dfrbpq_1, so the copy would not be what was checked")
    path = os.path.join(folder, "sg13g2_stdcell_typ_conditional.lib")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "liberty_conditioned.txt"), "w") as handle:
        handle.writelines(f"{name}\n" for name in changed)
    return path


def parse_power_report(text):
    """Total power in W from OpenSTA's report_power, checked against its three parts."""
    warnings = re.findall(r"^Warning.*$", text, re.MULTILINE)
    if warnings:
        raise PowerError(f"sta warns: {warnings[0]}")
    annotated = re.search(r"Annotated (\d+) pin activities", text)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("the VCD annotated no pin activities")
    total_line = rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+[\d.]+%)?\s*$"
    rows = re.findall(total_line, text, re.MULTILINE)
    if len(rows) != 1:
        raise PowerError(f"report_power has {len(rows)} readable Total lines")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise PowerError("report_power gives a negative or zero power")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise PowerError("report_power's parts do not add up to its total")
    return total


def liberty_power(folder, vcd, netlist=NETLIST, design="ts_logic", scope="ts_logic_power_tb/dut"):
    liberty = conditional_liberty(folder)
    environment = dict(os.environ, LIBERTY=liberty, NETLIST=netlist, DESIGN=design, VCD=vcd,
                       SCOPE=scope, CLOCK_PERIOD=str(CLOCK_PERIOD_NS),
                       OUTPUT_LOAD=str(OUTPUT_LOAD_PF))
    log_path = os.path.join(folder, "sta.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", STA_SCRIPT], cwd=folder,
                                env=environment, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^Error", text, re.MULTILINE):
        raise PowerError(f"sta failed, see {log_path}")
    return parse_power_report(text)


def logic_power_mw(folder, from_s, to_s):
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise PowerError(f"{tool} is not installed")
    os.makedirs(folder, exist_ok=True)
    vcd = gate_level_vcd(folder, from_s, to_s)
    return liberty_power(folder, vcd) * 1e3


# Bench figures

def read_figures(path, names):
    """Figures printed as 'name = number' in an ngspice log; each must appear once."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}")
    figures = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise PowerError(f"{path} prints {name} {len(values)} times")
        figures[name] = float(values[0])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("bench", "logic"),
                        help="bench: after the power deck, in $SIGNOFF_DIR, with total_mw; "
                        "logic: the logic alone")
    parser.add_argument("--folder", help="work folder of the logic mode")
    parser.add_argument("--window", nargs=2, type=float, metavar=("FROM", "TO"),
                        help="window in s (default: the power schedule's)")
    args = parser.parse_args(argv)

    try:
        analog = None
        if args.mode == "bench":
            if "SIGNOFF_DIR" not in os.environ:
                raise PowerError("SIGNOFF_DIR is not set")
            analog = read_figures(os.path.join(os.environ["SIGNOFF_DIR"], "run.log"),
                                  ["avdd_mw", "dvdd_analog_mw"])
            folder = os.path.join(os.environ["SIGNOFF_DIR"], "logic_power")
        elif args.folder:
            folder = args.folder
        else:
            raise PowerError("the logic mode needs --folder")
        from_s, to_s = args.window if args.window else read_window(SCHEDULE)
        if to_s <= from_s:
            raise PowerError("the window is empty")
        logic_mw = logic_power_mw(os.path.abspath(folder), from_s, to_s)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    print(f"logic_mw = {logic_mw:.5f}")
    if analog is not None:
        print(f"total_mw = {analog['avdd_mw'] + analog['dvdd_analog_mw'] + logic_mw:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
