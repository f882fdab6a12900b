"""Known-answer tests of the logic power script."""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_power  # noqa: E402
from logic_power import PowerError  # noqa: E402

HEADER = "* written by scripts/stimulus.py; columns: time " + " ".join(logic_power.INPUTS) + "\n"


def vector_line(time, ones=()):
    states = " ".join("1s" if name in ones else "0s" for name in logic_power.INPUTS)
    return f"{time:.4e} {states}\n"


def write(path, text):
    path.write_text(text)
    return str(path)


# vector file

def test_vectors_keep_time_and_bit_order(tmp_path):
    text = HEADER + vector_line(0, ["RST_N"]) + vector_line(2.5e-8, ["CLK", "DIN9"])
    path = write(tmp_path / "power.vec", text)
    rows = logic_power.read_vectors(path)
    assert [time for time, _ in rows] == [0, 2.5e-8]
    assert rows[1][1][logic_power.INPUTS.index("CLK")] == 1
    assert rows[1][1][logic_power.INPUTS.index("DIN9")] == 1
    assert sum(rows[1][1]) == 2


def test_stimulus_puts_the_clock_rightmost(tmp_path):
    clock_only = [0] * len(logic_power.INPUTS)
    clock_only[0] = 1
    start_only = [0] * len(logic_power.INPUTS)
    start_only[-1] = 1
    lines = logic_power.stimulus_lines([(2.5e-8, clock_only), (3.25e-7, start_only)])
    assert lines[0] == "25000 " + "0" * 28 + "1\n"
    assert lines[1] == "325000 1" + "0" * 28 + "\n"


@pytest.mark.parametrize("text", [
    "",
    "* no column header\n" + vector_line(0),
    HEADER.replace("DIN0 DIN1", "DIN1 DIN0") + vector_line(0),
    HEADER + vector_line(0).replace("0s", "2s", 1),
    HEADER + vector_line(0).rsplit(" ", 1)[0] + "\n",
    HEADER + "time 0s\n",
    HEADER + vector_line(5e-8) + vector_line(2.5e-8),
    HEADER,
])
def test_garbled_vectors_fail(tmp_path, text):
    with pytest.raises(PowerError):
        logic_power.read_vectors(write(tmp_path / "power.vec", text))


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(PowerError):
        logic_power.read_vectors(str(tmp_path / "none.vec"))


# window

def test_window_from_schedule(tmp_path):
    text = "# 1.4e-06 s of stimulus\n1.3250e-06 512 to\n3.2500e-07 512 from\n"
    path = write(tmp_path / "schedule.txt", text)
    assert logic_power.read_window(path) == (pytest.approx(3.25e-7), pytest.approx(1.325e-6))


@pytest.mark.parametrize("text", ["3.25e-07 512 from\n", "1.3e-06 512 from\n3.2e-07 512 to\n",
                                  "x 512 from\n1.3e-06 512 to\n", ""])
def test_bad_window_fails(tmp_path, text):
    with pytest.raises(PowerError):
        logic_power.read_window(write(tmp_path / "schedule.txt", text))


# VCD

VCD_HEAD = ("$timescale 1ps $end\n$scope module tb $end\n$var wire 1 ! CLK $end\n$upscope $end\n"
            "$enddefinitions $end\n")


def test_vcd_that_spans_the_window_passes(tmp_path):
    text = VCD_HEAD + "#999\n$dumpvars\n0!\n$end\n#1000\n1!\n#1500\n0!\n#1999\n"
    path = write(tmp_path / "a.vcd", text)
    assert logic_power.check_vcd(path, 1000, 2000) == 3


@pytest.mark.parametrize("text", ["", VCD_HEAD, VCD_HEAD + "#999\n#1999\n", VCD_HEAD + "#999\n0!\n#1500\n1!\n",
                                  VCD_HEAD + "#0\n0!\n#1999\n1!\n"])
def test_empty_or_short_vcd_fails(tmp_path, text):
    with pytest.raises(PowerError):
        logic_power.check_vcd(write(tmp_path / "a.vcd", text), 1000, 2000)


# report_power

REPORT = """Annotated 7534 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.285556e-04 1.348302e-06 1.872792e-07 4.300912e-04  99.3%
Combinational        1.087377e-06 1.623181e-06 1.925051e-07 2.903063e-06   0.7%
------------------------------------------------------------------------
Total                4.296430e-04 2.971483e-06 3.797861e-07 4.329943e-04 100.0%
                            99.2%         0.7%         0.1%
"""


def test_report_total_in_watts():
    assert logic_power.parse_power_report(REPORT) == pytest.approx(4.329943e-4, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Total  ", "Totals "),
    REPORT.replace("4.329943e-04 100.0%", "4.3299x3e-04 100.0%"),
    REPORT.replace("4.329943e-04 100.0%", "8.659886e-04 100.0%"),
    REPORT.replace("Annotated 7534", "Annotated 0"),
    REPORT.replace("Annotated 7534 pin activities.", ""),
    "Warning: clock clk vcd period 100 differs from SDC clock period 50\n" + REPORT,
    REPORT + REPORT,
])
def test_garbled_report_fails(text):
    with pytest.raises(PowerError):
        logic_power.parse_power_report(text)


# analog figures

def test_figures_from_run_log(tmp_path):
    path = write(tmp_path / "run.log", "avdd_mw = 4.25\ndvdd_analog_mw = 3.1e-01\nnot_this = 1\n")
    assert logic_power.read_figures(path, ["avdd_mw", "dvdd_analog_mw"]) == {
        "avdd_mw": pytest.approx(4.25), "dvdd_analog_mw": pytest.approx(0.31)}


@pytest.mark.parametrize("text", ["avdd_mw = 4.25\n", "avdd_mw = 4.25\ndvdd_analog_mw = nan\n",
                                  "avdd_mw = 4.25\ndvdd_analog_mw = 0.3\navdd_mw = 4.3\n"])
def test_missing_or_repeated_figure_fails(tmp_path, text):
    with pytest.raises(PowerError):
        logic_power.read_figures(write(tmp_path / "run.log", text), ["avdd_mw", "dvdd_analog_mw"])


def test_total_is_the_sum(tmp_path, monkeypatch, capsys):
    write(tmp_path / "run.log", "avdd_mw = 4.0\ndvdd_analog_mw = 0.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_power, "logic_power_mw", lambda folder, start, end: 0.25)
    assert logic_power.main(["bench", "--window", "3.25e-7", "1.325e-6"]) == 0
    out = capsys.readouterr().out
    assert "logic_mw = 0.25000" in out
    assert "total_mw = 4.75000" in out


def test_bench_without_its_analog_figures_fails(tmp_path, monkeypatch):
    write(tmp_path / "run.log", "avdd_mw = 4.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_power, "logic_power_mw", lambda folder, start, end: 0.25)
    assert logic_power.main(["bench", "--window", "3.25e-7", "1.325e-6"]) == 1


def test_logic_power_failure_fails_the_bench(tmp_path, monkeypatch):
    write(tmp_path / "run.log", "avdd_mw = 4.0\ndvdd_analog_mw = 0.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def broken(folder, start, end):
        raise PowerError("sta failed")

    monkeypatch.setattr(logic_power, "logic_power_mw", broken)
    assert logic_power.main(["bench", "--window", "3.25e-7", "1.325e-6"]) == 1


# tools

@pytest.mark.parametrize("tool", logic_power.TOOLS)
def test_missing_tool_fails(tmp_path, monkeypatch, tool):
    which = shutil.which
    monkeypatch.setattr(logic_power.shutil, "which",
                        lambda name: None if name == tool else which(name))
    with pytest.raises(PowerError, match=tool):
        logic_power.logic_power_mw(str(tmp_path), 3.25e-7, 1.325e-6)


def test_liberty_switching_power_of_one_inverter(tmp_path):
    # 19 output transitions in 1 us into the output load, each 1/2 C V^2 of switching energy
    netlist = write(tmp_path / "one.v", "module one (CLK, A, Y);\n input CLK, A;\n output Y;\n"
                    " sg13g2_inv_1 u (.A(A), .Y(Y));\nendmodule\n")
    changes = "".join(f"#{t}\n{'1' if k % 2 == 0 else '0'}#\n{'0' if k % 2 == 0 else '1'}$\n"
                      for k, t in enumerate(range(50000, 1000000, 50000)))
    vcd = write(tmp_path / "one.vcd",
                "$timescale 1ps $end\n$scope module tb $end\n$scope module u0 $end\n"
                "$var wire 1 # A $end\n$var wire 1 $ Y $end\n$upscope $end\n$upscope $end\n"
                "$enddefinitions $end\n#0\n$dumpvars\n0#\n1$\n$end\n" + changes + "#1000000\n")
    total = logic_power.liberty_power(str(tmp_path), vcd, netlist=netlist, design="one",
                                      scope="tb/u0")
    with open(tmp_path / "sta.log") as handle:
        report = handle.read()
    total_line = [line for line in report.splitlines() if line.startswith("Total")][0]
    switching = float(total_line.split()[2])
    load = logic_power.OUTPUT_LOAD_PF * 1e-12
    expected = 0.5 * load * 1.2 ** 2 * 19 / 1e-6
    assert expected <= switching < 1.2 * expected
    assert total > switching


# Conditions for the default input-pin power groups

LIBERTY_TEXT = """library (kit) {
  cell (flop) {
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("1"); }
      }
    }
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("2"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ("3"); }
      }
      internal_power () {
        rise_power (scalar) { values ("4"); }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        rise_power (scalar) { values ("5"); }
      }
    }
  }
}
"""


def test_default_input_power_gets_the_remaining_states():
    text, changed = logic_power.condition_default_input_power(LIBERTY_TEXT)
    assert changed == ["flop/CLK"]
    assert text.count("when :") == 3
    assert '        when : "!((D * Q)) * !((!D * !Q))";\n        rise_power (scalar) { values ("4"); }' in text
    assert text.replace('        when : "!((D * Q)) * !((!D * !Q))";\n', "") == LIBERTY_TEXT
