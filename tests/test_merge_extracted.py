import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_extracted  # noqa: E402

UNIT = "sg13_hv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=10u pre_layout=0"
NETLIST = f""".subckt ts_array AVDD VBP DA DB
X0 DA VBP AVDD AVDD {UNIT}
X1 DB VBP AVDD AVDD {UNIT}
X2 DA VBP AVDD AVDD {UNIT}
X3 AVDD AVDD AVDD AVDD {UNIT}
X4 DA VBP AVDD AVDD sg13_hv_pmos ad=0.5p pd=4u as=0.408p ps=3.08u w=1.2u l=10u pre_layout=0
Cw0 DA VBP 3.4e-15
.ends ts_array
""".splitlines(True)


def device(lines, name):
    found = [line for line in lines if line.startswith(name + " ")]
    assert len(found) == 1
    return dict(word.split("=") for word in found[0].split()[6:])


def test_fingers_merge_by_terminals():
    lines, counts = merge_extracted.merge(NETLIST)
    assert counts == {"DA": 3, "DB": 1}
    merged = device(lines, "XM_DA")
    assert merged["ng"] == "3"
    assert float(merged["w"]) == pytest.approx(3.6e-6)
    assert float(merged["l"]) == pytest.approx(10e-6)
    assert float(merged["ad"]) == pytest.approx((0.408 + 0.408 + 0.5) * 1e-12)
    assert float(merged["pd"]) == pytest.approx((3.08 + 3.08 + 4) * 1e-6)
    assert float(device(lines, "XM_DB")["ng"]) == 1


def test_dummy_dropped_and_wiring_kept():
    lines, _ = merge_extracted.merge(NETLIST)
    assert not any(line.startswith("X3") for line in lines)
    assert "Cw0 DA VBP 3.4e-15" in lines
    assert lines[0].startswith(".subckt") and lines[-1].startswith(".ends")


def test_other_width_is_refused():
    odd = NETLIST[:2] + [f"X9 DA VBP AVDD AVDD {UNIT.replace('w=1.2u', 'w=2.4u')}\n"] + NETLIST[2:]
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.merge(odd)


@pytest.mark.parametrize("line", ["X0 DA VBP AVDD\n", "X0 DA VBP AVDD AVDD sg13_hv_pmos w=1.2u\n",
                                  "X0 DA VBP AVDD AVDD sg13_hv_pmos w=1.2u l=ten\n",
                                  "X0 DA VBP AVDD AVDD sg13_hv_pmos w=1.2u l=10u bare\n"])
def test_garbled_device_fails(line):
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.merge([".subckt a DA\n", line, ".ends\n"])


def test_empty_or_unclosed_fails():
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.merge([".subckt a\n", ".ends\n"])
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.merge(NETLIST[:-1])


def test_missing_file_fails(tmp_path):
    assert merge_extracted.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice")) == 1
    assert not (tmp_path / "out.spice").exists()


def test_substrate_tie_is_joined_to_ground():
    lines = [".subckt ts_array AVDD VBP DA", "Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m",
             "Cw0 DA untied_substrate 1.2e-15", "Cw1 untied_substrate AVDD 2e-15", "Cw2 DA VBP 3e-15",
             ".ends ts_array"]
    joined = merge_extracted.join_shorts(lines)
    assert joined == [".subckt ts_array AVDD VBP DA", "Cw0 DA 0 1.2e-15", "Cw1 0 AVDD 2e-15", "Cw2 DA VBP 3e-15",
                      ".ends ts_array"]


def test_one_ohm_stays_and_a_short_joins():
    lines = [".subckt ts_array AVDD DA", "R0 other DA 1", "R1 DA inner 0.5", "Cw0 inner AVDD 1e-15",
             "Cw1 other AVDD 2e-15", ".ends ts_array"]
    joined = merge_extracted.join_shorts(lines)
    assert joined == [".subckt ts_array AVDD DA", "R0 other DA 1", "Cw0 DA AVDD 1e-15", "Cw1 other AVDD 2e-15",
                      ".ends ts_array"]


def test_port_short_fails():
    lines = [".subckt ts_array AVDD DA", "R0 DA AVDD 1m", ".ends ts_array"]
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.join_shorts(lines)


def test_coupling_between_drains_is_lumped_to_ground():
    lines = [".subckt ts_array AVDD VBP DA DB", "Cw0 DA DB 2e-15", "Cw1 DA VBP 3e-15", "Cw2 AVDD DB 4e-15",
             "Cw3 DA 0 1e-15", ".ends ts_array"]
    lumped = merge_extracted.lump_coupling(lines)
    assert lumped == [".subckt ts_array AVDD VBP DA DB", "Cw0a DA 0 2e-15", "Cw0b DB 0 2e-15", "Cw1 DA VBP 3e-15",
                      "Cw2 AVDD DB 4e-15", "Cw3 DA 0 1e-15", ".ends ts_array"]


def test_chained_shorts_join_to_one_node():
    lines = [".subckt ts_array AVDD DA", "R0 inner DA 1m", "R1 deeper inner 1m", "Cw0 deeper AVDD 1e-15",
             ".ends ts_array"]
    assert merge_extracted.join_shorts(lines) == [".subckt ts_array AVDD DA", "Cw0 DA AVDD 1e-15", ".ends ts_array"]
