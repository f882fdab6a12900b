"""Checks of the sense deck that scripts/sense_deck.py writes."""

import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def written_deck(tmp_path):
    dest = tmp_path / "sense.sp"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sense_deck.py"), "b4lo,m8hi", str(dest)],
                   check=True)
    return dest.read_text()


def joined_lines(deck):
    return re.sub(r"\n\+ ?", " ", deck).splitlines()


def pwl_times(deck, name):
    line = next(text for text in joined_lines(deck) if text.split()[:1] == [name])
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return {float(word[:-1]) for word in body[0::2]}


def test_committed_deck_is_the_written_one(tmp_path):
    with open(os.path.join(ROOT, "benches", "sense.sp")) as committed:
        assert committed.read() == written_deck(tmp_path)


def test_pacing_gate_adds_no_breakpoint(tmp_path):
    deck = written_deck(tmp_path)
    gate = pwl_times(deck, "VPACEGATE")
    clock = pwl_times(deck, "VCLK")
    assert len(gate) > 30
    assert gate <= clock


def test_pacing_touches_no_node_of_the_circuit(tmp_path):
    # the pacing reads the latch's nodes but drives only nodes of its own
    deck = written_deck(tmp_path)
    pacing = {"PACEGATE", "PACEOPEN", "PACESIN", "PACECOS"}
    prefixes = ("VPACE", "RPACE", "CPACE", "BPACE")
    found = set()
    for line in joined_lines(deck):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        terminals = set(words[1:3])
        if words[0].upper().startswith(prefixes):
            assert terminals <= pacing | {"0"}, line
            found |= terminals
        else:
            assert not terminals & pacing, line
            assert not set(re.findall(r"V\((\w+)\)", line)) & pacing, line
    assert found == pacing | {"0"}


def segment_values(deck, name):
    line = next(text for text in deck.splitlines() if text.startswith(f"compose {name} values"))
    return [float(word) for word in line.split()[3:]]


def test_second_orientation_starts_at_the_mirror_of_the_first(tmp_path):
    deck = written_deck(tmp_path)
    lines = joined_lines(deck)
    half = segment_values(deck, "half")
    decisions = segment_values(deck, "ndec")
    starts = segment_values(deck, "t0")
    centred = segment_values(deck, "centred")
    assert centred == [0, 1, 0, 1]
    for n in (1, 3):
        assert half[n] < half[n - 1]
        # the same last step as the first orientation
        assert half[n] / 2 ** decisions[n] == half[n - 1] / 2 ** decisions[n - 1]
        first_step = {n: None, n - 1: None}
        for m in first_step:
            line = next(text for text in lines if text.startswith(f"VSTP{m} "))
            first_step[m] = float(line[line.index("pwl(") + 4:].split()[1])
        assert first_step[n] / first_step[n - 1] == half[n] / half[n - 1]
        hold = next(text for text in lines if text.startswith(f"BM{n} "))
        assert f"(-V(A{n - 1}) - V(M{n}))" in hold
        # the mirror is taken before the segment starts, after the first orientation's flip was read
        times = pwl_times(deck, f"VI{n}")
        assert max(times) <= starts[n] * 1e9
        assert min(t for t in times if t > 0) > starts[n] * 1e9 - 70
    assert len(pwl_times(deck, "VCLK")) == 4 * sum(decisions) + 1


def test_nodes_that_only_a_source_drives_are_loaded_for_klu(tmp_path):
    # KLU cannot place a nodeset on a node with no diagonal entry
    deck = written_deck(tmp_path)
    lines = joined_lines(deck)
    control = deck.index(".control")
    assert deck.index("option klu", control) < deck.index("\ntran ", control)
    loaded = {line.split()[1] for line in lines if line.startswith("R") and line.split()[2] == "0"}
    for line in lines:
        words = line.split()
        if words and re.fullmatch(r"V(STP|C|GATE|I)\d+|VPACEGATE", words[0]):
            assert words[1] in loaded, line
    assert "INJB" in loaded
