import os
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import nodesets  # noqa: E402

VARIABLES = [("v(v-sweep)", "voltage"), ("v(avdd)", "voltage"), ("v(n.xdac.xm1.nsg13_hv_pmos#gp)", "voltage"), ("v(xdac.vbp)", "voltage"),
             ("vavdd#branch", "current")]


def raw_header(points=1, count=None, plot="DC transfer characteristic"):
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(VARIABLES) if count is None else count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(VARIABLES)]
    return ("\n".join(lines) + "\n").encode()


def write_binary(path, values, **header):
    with open(path, "wb") as handle:
        handle.write(raw_header(**header) + b"Binary:\n" + struct.pack(f"<{len(values)}d", *values))


def test_binary_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "op.raw"
    write_binary(path, [0.0, 3.3, 1.0, 1.8775, -0.004])
    assert nodesets.read_operating_point(path) == {"avdd": 3.3, "xdac.vbp": 1.8775}


def test_ascii(tmp_path):
    path = tmp_path / "op.raw"
    path.write_bytes(raw_header() + b"Values:\n 0\t0.0\n\t3.3\n\t1.0\n\t1.8775\n\t-0.004\n")
    assert nodesets.read_operating_point(path) == {"avdd": 3.3, "xdac.vbp": 1.8775}


def test_truncated_values_fail(tmp_path):
    path = tmp_path / "op.raw"
    write_binary(path, [0.0, 3.3, 1.0])
    with pytest.raises(nodesets.RawError):
        nodesets.read_operating_point(path)


def test_no_values_section_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_bytes(raw_header())
    with pytest.raises(nodesets.RawError):
        nodesets.read_operating_point(path)


def test_sweep_gives_its_first_point(tmp_path):
    path = tmp_path / "op.raw"
    write_binary(path, [0.0, 3.3, 1.0, 1.8775, -0.004, 1.2, 3.6, 1.1, 2.1, -0.005], points=2)
    assert nodesets.read_operating_point(path) == {"avdd": 3.3, "xdac.vbp": 1.8775}


def test_no_points_fail(tmp_path):
    path = tmp_path / "op.raw"
    write_binary(path, [], points=0)
    with pytest.raises(nodesets.RawError):
        nodesets.read_operating_point(path)


def test_count_mismatch_fails(tmp_path):
    path = tmp_path / "op.raw"
    write_binary(path, [0.0, 3.3, 1.0, 1.8775, -0.004, 0.0], count=6)
    with pytest.raises(nodesets.RawError):
        nodesets.read_operating_point(path)


def evaluate(expression, vdd):
    """Evaluates the nested 'vdd < s ? a : (b)' form that nodeset_lines writes."""
    expression = expression.strip()
    while expression.startswith("(") and expression.endswith(")"):
        expression = expression[1:-1].strip()
    if "?" not in expression:
        return float(expression)
    condition, rest = expression.split("?", 1)
    chosen, other = rest.split(":", 1)
    split = float(condition.replace("vdd <", ""))
    return float(chosen) if vdd < split else evaluate(other, vdd)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_each_corner_gets_its_own_value(order):
    corners = [(2.7, {"vbp": 1.5, "a": 0.1}), (3.3, {"vbp": 1.9, "a": 0.2}), (3.6, {"vbp": 2.1, "a": 0.3})]
    lines = nodesets.nodeset_lines([corners[index] for index in order])
    assert [line.split("=", 1)[0] for line in lines] == [".nodeset v(a)", ".nodeset v(vbp)"]
    expression = lines[1].split("=", 1)[1].strip("{}")
    assert evaluate(expression, 2.7) == 1.5
    assert evaluate(expression, 3.3) == 1.9
    assert evaluate(expression, 3.6) == 2.1


def test_node_missing_at_one_corner_is_left_out():
    lines = nodesets.nodeset_lines([(2.7, {"a": 1.0, "b": 2.0}), (3.3, {"a": 1.1})])
    assert lines == [".nodeset v(a)={vdd < 3 ? 1 : (1.1)}"]


def test_equal_values_need_no_choice():
    assert nodesets.nodeset_lines([(2.7, {"a": 0.0}), (3.3, {"a": 0.0})], [(2.7, {"a": 0.0}), (3.3, {"a": 0.0})]) == [
        ".nodeset v(a)={0}"]


def test_two_runs_at_one_supply_fail():
    with pytest.raises(nodesets.RawError):
        nodesets.nodeset_lines([(3.3, {"a": 1.0}), (3.3, {"a": 1.1})])


def test_deck_without_vdd_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.param dvdd=1.2\n")
    with pytest.raises(nodesets.RawError):
        nodesets.read_vdd(deck)
    deck.write_text("* title\n.param vdd=2.7\n")
    assert nodesets.read_vdd(deck) == 2.7


def test_one_run_a_corner_and_the_first_sample(tmp_path):
    for name in ("typ", "slow", "typ_sample_1", "typ_sample_2", "slow_sample_10"):
        (tmp_path / name).mkdir()
    (tmp_path / "table.md").write_text("")
    runs = [os.path.basename(path) for path in nodesets.corner_runs(tmp_path)]
    assert runs == ["slow", "typ", "typ_sample_1"]


def test_no_runs_fail(tmp_path):
    with pytest.raises(nodesets.RawError):
        nodesets.corner_runs(tmp_path)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_one_run_a_supply_nearest_room_temperature(order):
    runs = [(2.7, -40, "slow_temp_-40"), (2.7, 27, "slow_temp_27"), (2.7, 125, "slow_temp_125"), (3.3, 125, "typ")]
    assert nodesets.pick_runs([runs[index] for index in order]) == [(2.7, "slow_temp_27"), (3.3, "typ")]


def test_temperature_read_and_missing(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.temp -40\n")
    assert nodesets.read_temperature(deck) == -40
    deck.write_text("* title\n")
    with pytest.raises(nodesets.RawError):
        nodesets.read_temperature(deck)


def test_operating_point_has_no_scale(tmp_path):
    path = tmp_path / "op.raw"
    write_binary(path, [0.6, 3.3, 1.0, 1.8775, -0.004], plot="Operating Point")
    assert nodesets.read_operating_point(path) == {"v-sweep": 0.6, "avdd": 3.3, "xdac.vbp": 1.8775}


def test_range_picks_the_second_set():
    hi = [(2.7, {"vbp": 1.5}), (3.3, {"vbp": 1.9})]
    lo = [(3.3, {"vbp": 2.3}), (2.7, {"vbp": 2.0})]
    line = nodesets.nodeset_lines(hi, lo)[0]
    assert line == ".nodeset v(vbp)={range > 0.5 ? (vdd < 3 ? 2 : (2.3)) : (vdd < 3 ? 1.5 : (1.9))}"
