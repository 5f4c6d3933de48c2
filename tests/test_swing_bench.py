"""Swing bench of sr16_and2_1 on ideal stand-in cells"""

import itertools
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "swing_and2_1.sp"
VDD = 1.8
STEP = 2e-9
VALUE = re.compile(r"^(high_pct|low_pct|ok)\s*=\s*(\S+)", re.M)
PWL = re.compile(r"^v([ab]) \S+ 0 pwl\((.*?)\)", re.M | re.S)

# Ideal inverter drivers and load, and an AND whose levels and function the cases set
STAND_INS = """
.subckt sr16_inv_2 A VGND VNB VPB VPWR Y
b_y Y 0 v = {vdd} - v(A)
.ends
.subckt sr16_and2_1 A B VGND VNB VPB VPWR X
b_x X 0 v = FUNCTION
.ends
"""

AND = "(v(A) > {vdd}/2 && v(B) > {vdd}/2) ? {high} : {low}"


def body():
    """The bench without its title and .end, with continuation lines joined"""
    lines = BENCH.read_text().splitlines()[1:]
    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    return text.replace("\n+", " ")


def run(tmp_path, function, high=VDD, low=0.0):
    """high_pct, low_pct and ok of the bench with the AND stand-in computing FUNCTION"""
    deck = "\n".join([
        "* swing bench on stand-in cells",
        f".param vdd={VDD} high={high} low={low}",
        STAND_INS.replace("FUNCTION", function),
        body(),
        ".end",
        "",
    ])
    path = tmp_path / "bench.sp"
    path.write_text(deck)
    print(f"running the swing bench with X = {function}, high {high}, low {low}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {name: float(number) for name, number in VALUE.findall(result.stdout)}
    assert set(values) == {"high_pct", "low_pct", "ok"}, result.stdout[-2000:]
    return values


def seconds(word):
    """A time of the bench's sources: 6n, 0 or {6n+edge}"""
    total = 0.0
    for term in word.strip("{}").split("+"):
        if term == "edge":
            total += 50e-12
        elif term.endswith("n"):
            total += float(term[:-1]) * 1e-9
        else:
            total += float(term)
    return total


def vectors():
    """AB at the end of every step, from the bench's own input sources"""
    sources = {name: text.split() for name, text in PWL.findall(body())}
    assert set(sources) == {"a", "b"}
    steps = 13
    found = []
    for index in range(steps):
        time = (index + 1) * STEP - 20e-12
        bits = ""
        for pin in "ab":
            words = sources[pin]
            level = words[1]
            for at, value in zip(words[::2], words[1::2]):
                if seconds(at) <= time:
                    level = value
            # The drivers invert, so a source at VDD gives the pin a 0
            bits += "0" if level == "{vdd}" else "1"
        found.append(bits)
    return found


def test_vectors_walk_every_ordered_pair_once():
    sequence = vectors()
    print("vectors:", " ".join(sequence))
    pairs = list(zip(sequence, sequence[1:]))
    assert sorted(pairs) == sorted(itertools.permutations(["00", "01", "10", "11"], 2))


def test_keeper_node_enters_every_vector_from_the_opposite_level():
    sequence = vectors()
    entered = {(before, after) for before, after in zip(sequence, sequence[1:])}
    for vector in ("00", "01", "10"):
        assert ("11", vector) in entered
    for vector in ("00", "01", "10"):
        assert (vector, "11") in entered


def test_ideal_and_passes(tmp_path):
    values = run(tmp_path, AND)
    assert values == {"high_pct": pytest.approx(100), "low_pct": pytest.approx(0, abs=1e-6), "ok": 1}


def test_or_fails(tmp_path):
    values = run(tmp_path, "(v(A) > {vdd}/2 || v(B) > {vdd}/2) ? {high} : {low}")
    assert values["ok"] == 0
    assert values["low_pct"] == pytest.approx(100)


@pytest.mark.parametrize("high, ok", [(0.8999 * VDD, 0), (0.9001 * VDD, 1)])
def test_high_level_just_either_side_of_the_bar(tmp_path, high, ok):
    values = run(tmp_path, AND, high=high)
    assert values["high_pct"] == pytest.approx(high / VDD * 100, abs=1e-3)
    assert values["ok"] == ok


@pytest.mark.parametrize("low, ok", [(0.1001 * VDD, 0), (0.0999 * VDD, 1)])
def test_low_level_just_either_side_of_the_bar(tmp_path, low, ok):
    values = run(tmp_path, AND, low=low)
    assert values["low_pct"] == pytest.approx(low / VDD * 100, abs=1e-3)
    assert values["ok"] == ok


def test_output_that_never_rises_fails(tmp_path):
    # As when a keeper holds gdi high against the pass path
    values = run(tmp_path, "{low}")
    assert values["high_pct"] == pytest.approx(0, abs=1e-6)
    assert values["ok"] == 0


def test_output_that_stays_high_after_11_fails(tmp_path):
    # X falls only when A does, so 11 -> 10 leaves a stale high
    stale = "(v(A) > {vdd}/2) ? ((v(B) > {vdd}/2 || time > 10n) ? {high} : {low}) : {low}"
    values = run(tmp_path, stale)
    assert values["ok"] == 0
