"""QA precision sample: the draw, the labels file and the report section"""

import json
import random
from pathlib import Path

import klayout.db as kdb
import pytest

from soundrows.qa.errors import InputError
from soundrows.qa.sample import MORE, PER_KIND, Label, describe, draw, labelled, line, precision, read_labels
from soundrows.qa.summary import main as summary
from soundrows.qa.summary import precision_section

CASES = Path(__file__).resolve().parent / "cases" / "qa" / "summary"


def findings(counts):
    """Return findings of each (check, kind) in COUNTS, one cell each"""
    made = []
    for (check, kind), count in counts.items():
        made += [{"check": check, "cell": f"nokit_{kind}_{n}", "kind": kind, "message": f"{kind} {n}"} for n in range(count)]
    return made


def kinds_of(drawn):
    counted = {}
    for finding in drawn:
        key = (finding["check"], finding["kind"])
        counted[key] = counted.get(key, 0) + 1
    return counted


# draw

@pytest.mark.parametrize("count, taken", [(PER_KIND - 1, PER_KIND - 1), (PER_KIND, PER_KIND), (PER_KIND + 1, PER_KIND)])
def test_up_to_three_of_a_kind(count, taken):
    drawn = draw(findings({("wells", "edge"): count}), seed=1)
    print(f"{count} findings of one kind, {len(drawn)} drawn")
    assert kinds_of(drawn[:taken]) == {("wells", "edge"): taken}
    assert len(drawn) == taken + min(MORE, count - taken)


@pytest.mark.parametrize("rest, more", [(MORE - 1, MORE - 1), (MORE, MORE), (MORE + 1, MORE)])
def test_ten_more_from_the_rest(rest, more):
    drawn = draw(findings({("grid", "pin-off-track"): PER_KIND + rest, ("lef", "obs"): 1}), seed=1)
    print(f"{rest} left after the kinds, {len(drawn) - PER_KIND - 1} more drawn")
    assert len(drawn) == PER_KIND + 1 + more
    assert len({line(f) for f in drawn}) == len(drawn)


def test_draw_is_fixed_by_its_seed_not_by_order():
    made = findings({("grid", "pin-off-track"): 40, ("wells", "edge"): 7, ("lef", "obs"): 2})
    shuffled = list(made)
    random.Random(5).shuffle(shuffled)
    first, again, reordered = draw(made, 3), draw(made, 3), draw(shuffled, 3)
    print([line(f) for f in first])
    assert first == again == reordered
    assert draw(made, 4) != first


def test_new_kind_leaves_the_others_drawn_alike():
    before = findings({("grid", "pin-off-track"): 40, ("wells", "edge"): 7})
    after = before + findings({("lef", "obs"): 5})
    kept = [f for f in draw(after, 1) if f["kind"] != "obs"][: 2 * PER_KIND]
    print([line(f) for f in kept])
    assert kept == draw(before, 1)[: 2 * PER_KIND]


# labels file

def labels_file(folder, text):
    path = folder / "labels.toml"
    path.write_text(text)
    return path


GOOD = """seed = 7

[[label]]
finding = "qa wells nokit_edge_0: edge: edge 0"
verdict = "true"
evidence = "psdm starts at 1.935 in the left window"

[[label]]
finding = "qa wells nokit_edge_1: edge: edge 1"
verdict = "false"
evidence = "the notch lies beyond both windows"
"""


def test_labels_read(tmp_path):
    seed, labels, notes = read_labels(labels_file(tmp_path, GOOD + '\n[note]\n"wells edge" = "implant edges follow the devices"\n'))
    print(seed, labels, notes)
    assert notes == {"wells edge": "implant edges follow the devices"}
    assert seed == 7
    assert labels["qa wells nokit_edge_1: edge: edge 1"] == Label("false", "the notch lies beyond both windows")


@pytest.mark.parametrize(
    "text, message",
    [
        ("seed = 7\n[[label]\n", "labels.toml"),
        ('[[label]]\nfinding = "x"\nverdict = "true"\nevidence = "y"\n', "seed is not a whole number"),
        ('seed = 7\n[[label]]\nfinding = "x"\nverdict = "maybe"\nevidence = "y"\n', "verdict 'maybe'"),
        ('seed = 7\n[[label]]\nfinding = "x"\nverdict = "true"\n', "does not hold exactly finding, verdict and evidence"),
        ('seed = 7\n[[label]]\nfinding = "x"\nverdict = "true"\nevidence = " "\n', "no one-line evidence"),
        ('seed = 7\nsample = 3\n', "unknown key sample"),
        ('seed = 7\n[note]\nwells = "x"\n', "note is not a table"),
        (GOOD + '\n[[label]]\nfinding = "qa wells nokit_edge_0: edge: edge 0"\nverdict = "false"\nevidence = "z"\n', "repeats the finding"),
    ],
    ids=["garbled", "no-seed", "verdict", "no-evidence", "blank-evidence", "unknown-key", "note-key", "repeated"],
)
def test_bad_labels_file(tmp_path, text, message):
    with pytest.raises(InputError, match=message) as caught:
        read_labels(labels_file(tmp_path, text))
    print(caught.value)


def test_missing_labels_file(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        read_labels(tmp_path / "missing.toml")


def test_drawn_finding_without_a_label_fails(tmp_path):
    _, labels, _ = read_labels(labels_file(tmp_path, GOOD))
    drawn = draw(findings({("wells", "edge"): 3}), 7)
    with pytest.raises(InputError, match="1 drawn findings have no label, the first: qa wells nokit_edge_2") as caught:
        labelled(drawn, labels)
    print(caught.value)


# precision

def test_precision_by_kind():
    made = findings({("wells", "edge"): 2, ("grid", "pin-off-track"): 3})
    verdicts = ["true", "false", "true", "unclear", "true"]
    pairs = [(finding, Label(verdict, "read")) for finding, verdict in zip(made, verdicts)]
    counts = precision(pairs)
    print(counts)
    assert counts == {("wells", "edge"): (1, 2), ("grid", "pin-off-track"): (2, 3)}

    section = "\n".join(precision_section({"library": "nokit"}, 7, pairs, "reports/qa-nokit.labels.toml", {"wells edge": "read it"}))
    print(section)
    assert "| grid | pin-off-track | 3 | 2 | 67% |" in section
    assert "| wells | edge | 2 | 1 | 50% |" in section
    assert "| all | | 5 | 3 | 60% |" in section
    assert "Note on wells edge: read it" in section


def test_report_with_a_sample(tmp_path, capsys, monkeypatch):
    data = json.loads((CASES / "findings.json").read_text())
    text = "seed = 2\n" + "".join(
        f'\n[[label]]\nfinding = "{line(f)}"\nverdict = "true"\nevidence = "read in the GDS"\n' for f in draw(data["findings"], 2)
    )
    labels = labels_file(tmp_path, text)
    monkeypatch.setattr("soundrows.qa.summary.commit", lambda: "0000000")
    code = summary([str(CASES / "findings.json"), str(CASES / "time.txt"), "--command", "sound-rows qa nokit.toml", "--labels", str(labels)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "## Precision sample" in out
    assert "3 findings were drawn with seed 2" in out
    assert "| rails | narrow | 2 | 2 | 100% |" in out


def test_report_with_an_unlabelled_sample(tmp_path, capsys, monkeypatch):
    labels = labels_file(tmp_path, "seed = 2\n")
    monkeypatch.setattr("soundrows.qa.summary.commit", lambda: "0000000")
    code = summary([str(CASES / "findings.json"), str(CASES / "time.txt"), "--command", "sound-rows qa nokit.toml", "--labels", str(labels)])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 2
    assert "drawn findings have no label" in captured.err


def test_geometry_shows_holes():
    region = kdb.Region(kdb.Box(0, 1355, 3220, 2910)) - kdb.Region(kdb.Box(845, 2035, 1810, 2495))
    text = describe(next(iter(region.each())), 0.001)
    print(text)
    assert "hole (0.845, 2.035)" in text
