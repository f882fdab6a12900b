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
    deck = written_deck(tmp_path)
    pacing = {"PACEGATE", "PACEDECAY", "PACESIN", "PACECOS"}
    for line in joined_lines(deck):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nodes = set(re.findall(r"V\((\w+)\)", line)) | set(words[1:3])
        if nodes & pacing:
            assert words[0].upper().startswith(("VPACE", "RPACE", "CPACE", "BPACE")), line
        if words[0].upper().startswith(("VPACE", "RPACE", "CPACE", "BPACE")):
            assert nodes <= pacing | {"0", "sCMPCLK"}, line
