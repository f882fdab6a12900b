import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def configuration():
    return datasheet.read_configuration(case("datasheet_signoff.toml"), ROOT)


def report():
    with open(case("datasheet_report.json")) as handle:
        return json.load(handle)


def collected(values_file="datasheet_values.csv"):
    return {result["row"]["name"]: result
            for result in datasheet.collect(configuration(), report(), datasheet.read_values(case(values_file)))}


# configuration

def test_configuration_takes_corners_and_rows_of_its_include():
    config = configuration()
    assert config["corners"] == ["typ", "slow", "fast"]
    assert config["typical"] == ["typ"]
    assert [row["name"] for row in config["rows"]] == ["full_scale", "supply_shift", "dnl", "sfdr", "logic_bench"]


# values.csv

def test_values_parse():
    values = datasheet.read_values(case("datasheet_values.csv"))
    assert len(values) == 21
    assert values[0] == ("full_scale", "typ", 1.0035, "mA", "schematic")


@pytest.mark.parametrize("name", ["datasheet_values_unparsed.csv", "datasheet_values_not_a_number.csv"])
def test_a_garbled_line_fails(name):
    with pytest.raises(DatasheetError, match=":1[0-9]:"):
        datasheet.read_values(case(name))


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nfull_scale,typ,1.0,mA\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(str(path))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(str(tmp_path / "values.csv"))


# rows by corner

def test_every_row_at_every_corner():
    results = collected()
    assert results["full_scale"]["cells"] == {("typ", ()): [1.0035], ("slow", ()): [1.0028], ("fast", ()): [1.0048]}
    assert results["supply_shift"]["cells"][("fast", (("temp", 125.0),))] == [0.52]
    assert len(results["supply_shift"]["cells"]) == 6
    assert results["logic_bench"]["status"] == "not measured"
    assert results["logic_bench"]["pending"] == "the logic bench is not built yet"
    assert results["sfdr"]["status"] == "pass"


def test_sampled_cells_give_least_and_greatest_in_either_order():
    results = collected()
    assert datasheet.cell_text(results["dnl"]["cells"][("typ", ())]) == "0.19 to 0.34"
    assert datasheet.cell_text(results["sfdr"]["cells"][("slow", ())]) == "73.1 to 79.9"
    assert datasheet.cell_text([0.34, 0.19]) == datasheet.cell_text([0.19, 0.34])


@pytest.mark.parametrize("name, place", [("datasheet_values_missing_row.csv", "0 values of sfdr at typ"),
                                         ("datasheet_values_missing_sample.csv", "dnl at slow"),
                                         ("datasheet_values_missing_corner.csv", "full_scale at fast")])
def test_a_missing_value_fails(name, place):
    with pytest.raises(DatasheetError, match=place):
        collected(name)


def test_a_row_of_no_configuration_fails():
    values = datasheet.read_values(case("datasheet_values.csv")) + [("gain", "typ", 40.0, "dB", "schematic")]
    with pytest.raises(DatasheetError, match="row gain"):
        datasheet.collect(configuration(), report(), values)


def test_a_value_where_the_row_does_not_run_fails():
    values = datasheet.read_values(case("datasheet_values.csv")) + [("dnl", "fast sample 1", 0.2, "LSB", "schematic")]
    with pytest.raises(DatasheetError, match="dnl at fast"):
        datasheet.collect(configuration(), report(), values)


def test_a_measured_row_without_a_verdict_fails():
    incomplete = report()
    incomplete["checks"]["spec"]["notes"] = []
    with pytest.raises(DatasheetError, match="no verdict of the row sfdr"):
        datasheet.collect(configuration(), incomplete, datasheet.read_values(case("datasheet_values.csv")))


def test_results_table_has_a_line_for_each_condition():
    config = configuration()
    table = datasheet.results_table(CASES, config, list(collected().values()))
    lines = table.splitlines()
    assert lines[0] == "| Row | Limit | typ | slow | fast | Status | From | Netlist |"
    assert "| supply_shift, 125 C | at most 1 LSB | 0.38 | 0.33 | 0.52 | met | transistors | schematic |" in lines
    assert any(line.startswith("| sfdr, 3 samples (stretch) | at least 60 dBc | 74 to 81.2 | 73.1 to 79.9 |  |")
               for line in lines)
    assert any(line.startswith("| logic_bench | at most 0 |  |  |  | not measured, pending |") for line in lines)
    assert len(lines) == 2 + 1 + 2 + 1 + 1 + 1


def test_source_comes_from_the_about_text_or_the_bench():
    rows = {row["name"]: row for row in configuration()["rows"]}
    assert datasheet.source_of(rows["full_scale"]) == "transistors"
    assert datasheet.source_of(rows["dnl"]) == "model"
    assert datasheet.source_of(rows["sfdr"]) == "model bench"


# run stamp

def test_stamp_parses():
    stamp = datasheet.read_stamp(case("datasheet_run.txt"))
    assert stamp["commit"].startswith("9caa883")
    assert stamp["tree"] == "clean"
    assert stamp["date"].hour == 9


@pytest.mark.parametrize("text, message", [
    ("commit 9caa883\ndate 2026-12-21T09:05:00+00:00\n", "no tree"),
    ("commit 9caa883\ndate 2026-12-21T09:05:00+00:00\ntree dirty\n", "not clean or modified"),
    ("commit 9caa883\ndate yesterday\ntree clean\n", "not ISO 8601"),
    ("commit 9caa883\ncommit 9caa883\ndate 2026-12-21T09:05:00+00:00\ntree clean\n", "unparsed"),
    ("commit main\ndate 2026-12-21T09:05:00+00:00\ntree clean\n", "not a hash"),
])
def test_a_bad_stamp_fails(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_stamp(str(path))


def stamped_run(tmp_path, report_time):
    folder = tmp_path / "signoff"
    (folder / "datasheet_signoff").mkdir(parents=True)
    shutil.copy(case("datasheet_run.txt"), folder / "run.txt")
    report_path = folder / "datasheet_signoff" / "report.json"
    shutil.copy(case("datasheet_report.json"), report_path)
    os.utime(report_path, (report_time, report_time))
    return str(folder), {"datasheet_signoff": (str(report_path), report())}


def test_the_run_is_named_by_its_stamp(tmp_path):
    before = datasheet.read_stamp(case("datasheet_run.txt"))["date"].timestamp() - 60
    run, reports = stamped_run(tmp_path, before)
    short, sentence, first_line = datasheet.run_names(run, reports)
    assert "commit 9caa883" in short and "clean tree" in sentence
    assert first_line == "commit 9caa883, clean tree, 2026-12-21"


def test_a_report_newer_than_the_stamp_fails(tmp_path):
    after = datasheet.read_stamp(case("datasheet_run.txt"))["date"].timestamp() + 600
    run, reports = stamped_run(tmp_path, after)
    with pytest.raises(DatasheetError, match="written after the stamp"):
        datasheet.run_names(run, reports)


def test_without_a_stamp_the_run_is_named_by_its_reports(tmp_path):
    run, reports = stamped_run(tmp_path, 0)
    os.remove(os.path.join(run, "run.txt"))
    _, sentence, _ = datasheet.run_names(run, reports)
    assert "no run stamp" in sentence and "1970-01-01 00:00 UTC" in sentence


# pending list and printed figures

def test_pending_parses():
    rows = datasheet.read_pending(case("datasheet_pending"))
    assert rows == [("datasheet_signoff:spec:logic_bench", "the logic bench is not built yet"),
                    ("model_bench_cpu", "a model run takes longer than its budget")]


def test_a_pending_line_without_its_two_spaces_fails():
    with pytest.raises(DatasheetError, match="datasheet_pending_unparsed:1"):
        datasheet.read_pending(case("datasheet_pending_unparsed"))


def test_a_figure_must_be_printed_once(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("logic_mw = 0.42589\ntotal_mw = 3.95839\ntotal_mw = 3.9\n")
    assert datasheet.read_printed(str(path), ["logic_mw"]) == {"logic_mw": 0.42589}
    with pytest.raises(DatasheetError, match="total_mw 2 times"):
        datasheet.read_printed(str(path), ["total_mw"])
    with pytest.raises(DatasheetError, match="avdd_mw 0 times"):
        datasheet.read_printed(str(path), ["avdd_mw"])


# template

def test_template_fills_its_placeholders():
    text = datasheet.fill("A {{run}}.\n\n{{results}}\n", {"run": "run", "results": "table"})
    assert text == "A run.\n\ntable\n"


def test_an_unknown_or_unused_placeholder_fails():
    with pytest.raises(DatasheetError, match="resluts"):
        datasheet.fill("{{resluts}}", {})
    with pytest.raises(DatasheetError, match="no place for results"):
        datasheet.fill("{{run}}", {"run": "run", "results": "table"})


# no run yet

def test_no_report_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    status = datasheet.main(["--run", str(tmp_path / "signoff"), "--out", str(out)])
    assert status == 1
    assert "run make test first" in capsys.readouterr().err
    assert not out.exists()
