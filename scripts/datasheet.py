#!/usr/bin/env python3
"""make datasheet: doc/datasheet.md from doc/datasheet_template.md and the last sign-off run."""

import argparse
import csv
import datetime
import glob
import itertools
import json
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MAIN = "tick_steer"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STAMP_KEYS = ("commit", "date", "tree")
STAMP_SLACK_S = 5
SOURCE_TAGS = ("extracted array", "transistors", "model")


class DatasheetError(Exception):
    pass


# Configurations

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def read_configuration(path, project):
    """Name, corners, rows and benches of a sign-off configuration with its includes."""
    top = read_toml(path)
    include = top.get("include")
    includes = [include] if isinstance(include, str) else include or []
    parts = [read_toml(os.path.join(project, name)) for name in includes]
    parts.append(top)
    corners, details, rows = [], [], []
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        details += part.get("corner", [])
        rows += part.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    typical = [corner["name"] for part in parts for corner in part.get("corner", []) if corner.get("process") == "tt"]
    name = top.get("name", os.path.splitext(os.path.basename(path))[0])
    return {"name": name, "path": path, "corners": corners, "details": details, "typical": typical[:1] or corners[:1],
            "rows": rows}


def configurations(project):
    paths = sorted(path for path in glob.glob(os.path.join(project, "signoff", "*.toml"))
                   if not path.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"{project}/signoff holds no configuration")
    return [read_configuration(path, project) for path in paths]


# Run stamp

def read_stamp(path):
    """The stamp that make test leaves: 'commit HASH', 'date ISO-8601' and 'tree clean|modified'."""
    stamp = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in STAMP_KEYS or words[0] in stamp:
                raise DatasheetError(f"{path}:{number}: unparsed line: {line.strip()}")
            stamp[words[0]] = words[1]
    missing = [key for key in STAMP_KEYS if key not in stamp]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", stamp["commit"]):
        raise DatasheetError(f"{path}: the commit {stamp['commit']} is not a hash")
    if stamp["tree"] not in ("clean", "modified"):
        raise DatasheetError(f"{path}: the tree is {stamp['tree']}, not clean or modified")
    try:
        stamp["date"] = datetime.datetime.fromisoformat(stamp["date"])
    except ValueError:
        raise DatasheetError(f"{path}: the date {stamp['date']} is not ISO 8601")
    return stamp


def run_names(run, reports):
    """A short name of the run for captions, and a sentence that names it in full."""
    stamp_path = os.path.join(run, "run.txt")
    if os.path.isfile(stamp_path):
        stamp = read_stamp(stamp_path)
        if stamp["date"].tzinfo is None:
            raise DatasheetError(f"{stamp_path}: the date has no time zone")
        # make test writes the stamp after its last report, so a newer report is from a later run
        for path, _ in reports.values():
            written = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
            if written > stamp["date"] + datetime.timedelta(seconds=STAMP_SLACK_S):
                raise DatasheetError(f"{path} was written after the stamp {stamp_path}, so the stamp does not "
                                     f"name its run; run make test again")
        tree = "a clean tree" if stamp["tree"] == "clean" else "a tree with uncommitted changes"
        short = f"the run of commit {stamp['commit'][:7]}"
        sentence = (f"Every figure here comes from one sign-off run (`make test`) of commit {stamp['commit'][:7]} "
                    f"on {tree}, made on {stamp['date'].strftime('%Y-%m-%d at %H:%M %Z').strip()}, as "
                    f"its stamp run.txt records it.")
        return short, sentence, f"commit {stamp['commit'][:7]}, {stamp['tree']} tree, {stamp['date'].date()}"
    newest = max(report_time(path) for path, _ in reports.values())
    short = f"the run of {newest}"
    sentence = (f"The sign-off folder holds no run stamp (run.txt), so the run is named by the time at which "
                f"its newest report was written, {newest}. Which commit it ran is not recorded.")
    return short, sentence, f"no stamp, reports of {newest}"


def report_time(path):
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC")


# Sign-off results

def read_report(run, name):
    path = os.path.join(run, name, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no report of the sign-off; run make test first")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return path, report


def read_values(path):
    """Rows of values.csv as (row, where, value, unit, netlist); any line that doesn't parse fails."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: the header is {header}, not {','.join(VALUES_HEADER)}")
        for fields in reader:
            number = reader.line_num
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
                raise DatasheetError(f"{path}:{number}: unparsed line: {','.join(fields)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {fields[2]!r} is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: the value is {fields[2]}")
            entries.append((fields[0], fields[1], value, fields[3], fields[4]))
    return entries


def parse_where(text):
    """'fast temp=125 sample 3' as (corner, (('temp', 125.0),), 3)."""
    words = text.split()
    corner, conditions, sample = words[0], [], None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            conditions.append((key, number_or_text(value)))
        else:
            raise DatasheetError(f"unparsed place {text!r}")
    return corner, tuple(sorted(conditions)), sample


def number_or_text(value):
    try:
        return float(value)
    except ValueError:
        return value


def expected_places(row, configuration):
    """Every (corner, conditions) at which a row runs, and its sample count (0 without mismatch)."""
    samples = row.get("samples", 0)
    corners = row.get("corners") or (configuration["typical"] if samples else configuration["corners"])
    at = row.get("at", {})
    keys = sorted(at)
    choices = [[number_or_text(str(value)) for value in (at[key] if isinstance(at[key], list) else [at[key]])]
               for key in keys]
    combinations = [tuple(zip(keys, values)) for values in itertools.product(*choices)]
    return corners, combinations, samples


def row_status(report, name, stretch):
    spec = report["checks"].get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == name:
            return item["status"], item.get("pending")
    if stretch:
        for note in spec.get("notes", []):
            found = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", note)
            if found:
                return ("pass" if found.group(1) == "met" else "fail"), None
    return None, None


def collect(configuration, report, values):
    """Every row of the configuration with its values by conditions and corner; fails on a value
    that belongs to no row or place, and on a measured row with a place or sample missing."""
    rows = {row["name"]: row for row in configuration["rows"]}
    found = {name: {} for name in rows}
    for name, where, value, unit, netlist in values:
        if name not in rows:
            raise DatasheetError(f"values.csv has the row {name}, which {configuration['path']} does not hold")
        corner, conditions, sample = parse_where(where)
        found[name].setdefault((corner, conditions), []).append((sample, value, netlist))

    results = []
    for name, row in rows.items():
        corners, combinations, samples = expected_places(row, configuration)
        measured = f"spec.{name}" in report["figures"]
        status, pending = row_status(report, name, row.get("stretch", False))
        if not measured:
            if found[name]:
                raise DatasheetError(f"values.csv has values of {name}, which its report holds no figure of")
            status = "not measured"
        elif status is None:
            raise DatasheetError(f"the report of {configuration['name']} holds no verdict of the row {name}")
        expected = {(corner, conditions) for corner in corners for conditions in combinations}
        for place in found[name]:
            if place not in expected:
                raise DatasheetError(f"values.csv has {name} at {describe_place(*place)}, where the row does not run")
        cells, netlists = {}, set()
        if measured:
            for place in sorted(expected, key=lambda item: (corners.index(item[0]), item[1])):
                entries = found[name].get(place, [])
                numbers = sorted(sample for sample, _, _ in entries if sample is not None)
                wanted = list(range(1, samples + 1)) if samples else []
                if not entries or numbers != wanted or (not samples and len(entries) != 1):
                    raise DatasheetError(f"values.csv has {len(entries)} values of {name} at "
                                         f"{describe_place(*place)}, not {samples or 1}")
                cells[place] = [value for _, value, _ in entries]
                netlists.update(netlist for _, _, netlist in entries)
        results.append({"row": row, "status": status, "pending": pending, "cells": cells,
                        "corners": corners, "combinations": combinations, "samples": samples,
                        "netlists": sorted(netlists)})
    return results


def describe_place(corner, conditions):
    return " ".join([corner] + [f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}"
                                for key, value in conditions])


# Where a figure comes from

def source_of(row):
    """The about text's closing tag, such as '(transistors)', or the bench that prints the figure."""
    tag = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    if tag:
        for name in SOURCE_TAGS:
            if name in tag.group(1):
                return name
    return f"{row['figure'].split('.')[0]} bench"


def extracted_cells(run, configuration, bench):
    """Cells that the bench's runs took from a layout, by the notes in their cells.spice."""
    cells = set()
    for path in glob.glob(os.path.join(run, configuration, "spec", bench, "*", "cells.spice")):
        with open(path) as handle:
            for line in handle:
                found = re.match(r"\* (\S+), extracted by ", line)
                # the benches' own kit buffers are left out
                if found and not found.group(1).startswith("sg13g2_"):
                    cells.add(found.group(1))
    return sorted(cells)


def netlist_of(run, configuration, result):
    netlists = result["netlists"]
    if not netlists:
        return ""
    text = ", ".join(netlists)
    if netlists == ["schematic"]:
        cells = extracted_cells(run, configuration, result["row"]["figure"].split(".")[0])
        if cells:
            text += f", {' and '.join(cells)} extracted"
    return text


# Tables

def number(value, counts=False):
    if counts and value == int(value):
        return str(int(value))
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def status_text(result):
    words = {"pass": "met", "fail": "missed"}.get(result["status"], result["status"])
    if result["pending"]:
        words += ", pending"
    return words


def condition_label(conditions):
    parts = []
    for key, value in conditions:
        if key == "temp":
            parts.append(f"{value:g} C")
        elif isinstance(value, float):
            parts.append(f"{key} {value:g}")
        else:
            parts.append(f"{key} {value}")
    return ", ".join(parts)


def cell_text(values, counts=False):
    if len(values) == 1:
        return number(values[0], counts)
    return f"{number(min(values), counts)} to {number(max(values), counts)}"


def results_table(run, configuration, results):
    corners = configuration["corners"]
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status | From | Netlist |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for result in results:
        row = result["row"]
        netlist = netlist_of(run, configuration["name"], result)
        for conditions in result["combinations"]:
            label = row["name"]
            if conditions:
                label += f", {condition_label(conditions)}"
            if result["samples"]:
                label += f", {result['samples']} samples"
            if row.get("stretch"):
                label += " (stretch)"
            cells = []
            for corner in corners:
                values = result["cells"].get((corner, conditions))
                cells.append(cell_text(values, not row.get("unit")) if values else "")
            lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {status_text(result)} | {source_of(row)} | {netlist} |")
    return "\n".join(lines)


def fewer_corners_table(configurations_results):
    lines = []
    for configuration, results in configurations_results:
        for result in results:
            row = result["row"]
            if set(result["corners"]) != set(configuration["corners"]):
                reason = row.get("reason", "no reason is given")
                lines.append(f"| {row['name']} | {', '.join(result['corners'])} | {reason} |")
    if not lines:
        return "Every row runs at every corner."
    return "\n".join(["| Row | Corners | Reason |", "|---|---|---|"] + lines)


def definitions_table(configurations_results):
    lines = ["| Row | Configuration | What it measures |", "|---|---|---|"]
    for configuration, results in configurations_results:
        for result in results:
            row = result["row"]
            about = row.get("about", "").replace("|", "\\|")
            lines.append(f"| {row['name']} | {configuration['name']} | {about} |")
    return "\n".join(lines)


def corners_table(configuration):
    lines = ["| Corner | Process | AVDD | DVDD | Temperature | Passives |", "|---|---|---|---|---|---|"]
    for corner in configuration["details"]:
        passives = sorted({corner[key] for key in ("res", "cap", "hbt") if key in corner}) or ["typical"]
        dvdd = corner.get("params", {}).get("dvdd")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | "
                     f"{'' if dvdd is None else f'{dvdd:g} V'} | {corner['temp']:g} C | {', '.join(passives)} |")
    return "\n".join(lines)


def verdicts_table(reports, configurations_list):
    lines = ["| Configuration | Verdict | Checks | Report written |", "|---|---|---|---|"]
    for configuration in configurations_list:
        path, report = reports[configuration["name"]]
        checks = ", ".join(f"{name} {check['status']}" for name, check in report["checks"].items()
                           if check.get("status") != "n/a")
        if report.get("not_run"):
            checks += f"; not run: {', '.join(map(str, report['not_run']))}"
        lines.append(f"| {configuration['name']} | SIGNOFF {report['verdict']} | {checks} | {report_time(path)} |")
    return "\n".join(lines)


def read_pending(path):
    """Rows of signoff/pending: a key, two spaces and the reason."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.rstrip("\n")
            if not text.strip():
                continue
            key, separator, reason = text.partition("  ")
            if not separator or not key or " " in key or not reason.strip():
                raise DatasheetError(f"{path}:{number}: unparsed line: {text}")
            rows.append((key, reason.strip()))
    return rows


def pending_table(rows):
    if not rows:
        return "Nothing is pending."
    lines = ["| Item | Reason |", "|---|---|"]
    lines += [f"| {key} | {reason.replace('|', chr(92) + '|')} |" for key, reason in rows]
    return "\n".join(lines)


# Bench printouts

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_printed(path, names):
    """Figures printed as 'name = number', each exactly once."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read()
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})", text, re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path} prints {name} {len(found)} times, not once")
        figures[name] = float(found[0])
    return figures


def bench_places(run, bench):
    folder = os.path.join(run, MAIN, "spec", bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such bench folder")
    return folder


def wakeup_table(run, configuration, results):
    wake_range = next((result for result in results if result["row"]["name"] == "wake_range"), None)
    if wake_range is None or not wake_range["cells"]:
        raise DatasheetError("the run has no figure of wake_range")
    lines = ["| Corner | After the RST_N release | After RANGE changes into 250 uA |", "|---|---|---|"]
    folder = bench_places(run, "ramp")
    for corner in configuration["corners"]:
        release = read_printed(os.path.join(folder, corner, "post.log"), ["t_wake_release_us"])["t_wake_release_us"]
        change = wake_range["cells"].get((corner, ()))
        if change is None:
            raise DatasheetError(f"wake_range has no figure at {corner}")
        lines.append(f"| {corner} | {release:.2f} us | {change[0]:.2f} us |")
    return "\n".join(lines)


def power_table(run, results):
    power = next((result for result in results if result["row"]["name"] == "power"), None)
    if power is None or not power["cells"]:
        raise DatasheetError("the run has no figure of power")
    places = list(power["cells"])
    if len(places) != 1:
        raise DatasheetError(f"power has {len(places)} places, the table takes one")
    corner = places[0][0]
    folder = os.path.join(bench_places(run, "power"), corner)
    analog = read_printed(os.path.join(folder, "run.log"), ["avdd_mw", "dvdd_analog_mw", "iavdd", "idvdd_analog"])
    logic = read_printed(os.path.join(folder, "post.log"), ["logic_mw", "total_mw"])
    lines = ["| Supply | Part | Current | Power | Figure from |", "|---|---|---|---|---|",
             f"| AVDD | array, bias, cells, drivers, sense | {abs(analog['iavdd']) * 1e3:.3f} mA | "
             f"{analog['avdd_mw']:.3f} mW | transistors |",
             f"| DVDD | analog blocks (shifter inputs, latch, driver inputs) | "
             f"{abs(analog['idvdd_analog']) * 1e6:.2f} uA | {analog['dvdd_analog_mw']:.4f} mW | transistors |",
             f"| DVDD | ts_logic | | {logic['logic_mw']:.3f} mW | the kit's Liberty, default clock-pin groups conditioned |",
             f"| both | total, held to {limit_text(power['row'])} by the row power | | {logic['total_mw']:.3f} mW | |"]
    return corner, "\n".join(lines)


# Template

def fill(template, fields):
    def replace(match):
        name = match.group(1)
        if name in fields:
            return fields[name]
        raise DatasheetError(f"the template has the placeholder {{{{{name}}}}}, which nothing fills")

    text = re.sub(r"\{\{(\w+)\}\}", replace, template)
    unused = sorted(name for name in fields if f"{{{{{name}}}}}" not in template)
    if unused:
        raise DatasheetError(f"the template has no place for {', '.join(unused)}")
    return text


def figure(path, out_folder, alt, caption):
    return f"![{alt}]({os.path.relpath(path, out_folder)})\n\n{caption}"


def build(args):
    import plot_datasheet as plots

    run, project = args.run, args.project
    try:
        with open(args.template) as handle:
            template = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read the template: {error}")
    configurations_list = configurations(project)
    reports = {configuration["name"]: read_report(run, configuration["name"]) for configuration in configurations_list}
    configurations_results, values = [], {}
    for configuration in configurations_list:
        name = configuration["name"]
        values[name] = read_values(os.path.join(run, name, "spec", "values.csv"))
        configurations_results.append((configuration, collect(configuration, reports[name][1], values[name])))
    short_name, run_sentence, first_line_run = run_names(run, reports)
    if MAIN not in values:
        raise DatasheetError(f"{project}/signoff has no configuration {MAIN}")
    main_configuration, main_results = next(item for item in configurations_results if item[0]["name"] == MAIN)
    main_values = values[MAIN]

    results = []
    for configuration, rows in configurations_results:
        results.append(f"### {configuration['name']}\n\n{results_table(run, configuration, rows)}")
    power_corner, power = power_table(run, main_results)

    out_folder = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(out_folder, exist_ok=True)
    pictures = {name: os.path.join(out_folder, f"datasheet_{name}.png")
                for name in ("ramp", "settling", "dnl_inl", "spectrum")}
    sfdr_entries = [entry for entry in main_values if entry[0] == "sfdr"]
    if not sfdr_entries:
        raise DatasheetError("the run has no figure of sfdr for the spectrum")
    _, sfdr_where, sfdr_dbc, _, _ = min(sfdr_entries, key=lambda entry: entry[2])
    try:
        captions = {
            "ramp": plots.ramp(run, pictures["ramp"], args.stimulus),
            "settling": plots.settling(run, pictures["settling"]),
            "dnl_inl": plots.linearity(run, pictures["dnl_inl"]),
            "spectrum": plots.spectrum(run, pictures["spectrum"], sfdr_where, sfdr_dbc),
        }
    except (plots.PlotError, plots.measure.MeasureError) as error:
        raise DatasheetError(str(error))
    layout = os.path.join(project, "doc", "ts_array_layout.png")
    if not os.path.isfile(layout):
        raise DatasheetError(f"{layout}: no such picture; make layout draws it")

    fields = {
        "run": run_sentence,
        "verdicts": verdicts_table(reports, configurations_list),
        "corners": corners_table(main_configuration),
        "results": "\n\n".join(results),
        "fewer_corners": fewer_corners_table(configurations_results),
        "definitions": definitions_table(configurations_results),
        "pending": pending_table(read_pending(args.pending)),
        "power": power,
        "power_corner": power_corner,
        "wakeup": wakeup_table(run, main_configuration, main_results),
        "figure_ramp": figure(pictures["ramp"], out_folder, "Ramp and step errors",
                              f"Output currents over the ramp bench's run (left), with the release of RST_N, "
                              f"the wake-up and the ramp, and the error of each step of 16 codes (right), "
                              f"from {short_name}, {captions['ramp']}."),
        "figure_settling": figure(pictures["settling"], out_folder, "Settling on both ranges",
                                  f"Error of each output from its final value after the midscale carry step, "
                                  f"in LSB, with the 0.5 LSB band shaded, from {short_name}, "
                                  f"{captions['settling']}."),
        "figure_dnl_inl": figure(pictures["dnl_inl"], out_folder, "Post-trim DNL and INL of the model",
                                 f"Post-trim DNL and INL of the model, for each run the curve of the hold condition "
                                 f"and sense-error sign with the worst DNL, from {short_name}, "
                                 f"{captions['dnl_inl']}."),
        "figure_spectrum": figure(pictures["spectrum"], out_folder, "Spectrum of the 1 MHz tone",
                                  f"Static spectrum of a coherent full-scale tone (205 cycles in 4,096 samples at "
                                  f"20 MS/s, 1 mA range) through the model's held transfer curve, from "
                                  f"{short_name}, {captions['spectrum']}."),
        "figure_layout": figure(layout, out_folder, "ts_array placement",
                                "Placement of ts_array as `make layout` draws it from layout/ts_array.py. "
                                + layout_checks(reports)),
    }
    first = (f"Written by scripts/datasheet.py from doc/datasheet_template.md and the sign-off run "
             f"({first_line_run}); edit the template, not this file.\n\n")
    text = first + fill(template, fields)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"wrote {args.out}")


def layout_checks(reports):
    if "ts_array" not in reports:
        return ""
    checks = reports["ts_array"][1]["checks"]
    parts = []
    for name, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "the extraction")):
        items = checks.get(name, {}).get("items", [])
        item = next((item for item in items if item.get("name") == "ts_array"), None)
        if item is None:
            raise DatasheetError(f"the report of ts_array has no {name} item of ts_array")
        parts.append(f"{label} {'passed' if item['status'] == 'pass' else 'failed'} ({item['text']})")
    return f"In the same run {', '.join(parts[:-1])} and {parts[-1]}."


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder of the sign-off run (default build/signoff)")
    parser.add_argument("--project", default=ROOT, help="project whose configurations the run used")
    parser.add_argument("--stimulus", help="stimulus of the run (default: the folder stimulus beside the run)")
    parser.add_argument("--pending", help="the pending list (default signoff/pending of the project)")
    parser.add_argument("--template", default=os.path.join(ROOT, "doc", "datasheet_template.md"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"),
                        help="the datasheet; its pictures go beside it")
    args = parser.parse_args(argv)
    args.stimulus = args.stimulus or os.path.join(os.path.dirname(os.path.abspath(args.run)), "stimulus")
    args.pending = args.pending or os.path.join(args.project, "signoff", "pending")
    try:
        build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
