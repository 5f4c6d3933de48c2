"""Pass-device study of sr16_ha_1"""

import json
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from soundrows.sizing import SizingError
from soundrows.sizing import ha
from soundrows.sizing.gdi import NEVER, UNSWITCHED, Spread
from soundrows.sizing.ha import (
    ARCS,
    NODES,
    OUTPUTS,
    RESTORES,
    Bench,
    Drawing,
    Levels,
    Nominal,
    Restore,
    Rule,
    Run,
    Summary,
    choose,
    conditions_of,
    describe,
    drawn_point,
    miss,
    points_of,
    read_cell,
    read_levels,
    read_study,
    read_swing,
    transitions,
    variant,
)
from soundrows.sizing.ha_report import BUDGET_BEGIN, BUDGET_END, budget_section, study_section, write_documents

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing" / "ha"
NETLIST = CASES / "sr16_ha_1.spice"
STUDY = ROOT / "benches" / "ha_study.toml"
LIMITS = ROOT / "signoff" / "sr16.limits.toml"
DRIVER = ROOT / "build" / "extracted" / "sr16_inv_2.spice"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
VECTORS = ("00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00")


def cell_of(path=NETLIST):
    return read_cell(Path(path).read_text(), "sr16_ha_1", Path(path).name)


def drawing_of(path=NETLIST):
    cell = cell_of(path)
    return Drawing(cell, Path(path), drawn_point(cell, "case"))


def names_of(cell):
    return {role: [device.name for device in devices] for role, devices in cell.roles.items()}


# roles

def test_roles_of_the_schematic_netlist():
    names = names_of(cell_of())
    print(names)
    assert names == {
        "input_a_pfet": ["XMPA"],
        "input_a_nfet": ["XMNA"],
        "input_b_pfet": ["XMPB"],
        "input_b_nfet": ["XMNB"],
        "b_driver_pfet": ["XMPD"],
        "b_driver_nfet": ["XMND"],
        "gdi_pfet": ["XMPG"],
        "pass": ["XMNG"],
        "restoring": ["XMPK"],
        "carry_pfet": ["XMPC"],
        "carry_nfet": ["XMNC"],
        "tg_nfet": ["XMN1", "XMN2"],
        "tg_pfet": ["XMP1", "XMP2"],
        "sum_pfet": ["XMPS"],
        "sum_nfet": ["XMNS"],
    }
    point = drawn_point(cell_of(), "case")
    print(point)
    assert point.size("pass") == (0.84, 0.16) and point.size("tg_pfet") == (0.64, 0.18)
    assert point.size("input_a_nfet") == (0.42, 0.15) and point.size("carry_pfet") == (1.0, 0.18)
    assert point.size("input_b_pfet") == (1.0, 0.18)
    assert point.size("b_driver_pfet") == (1.0, 0.18) and point.size("b_driver_nfet") == (0.84, 0.16)


def test_roles_of_a_renumbered_netlist_come_from_gates_and_channels():
    cell = cell_of(CASES / "extracted_style.spice")
    names = names_of(cell)
    print(names)
    assert names["pass"] == ["X5"] and names["restoring"] == ["X6"] and names["gdi_pfet"] == ["X4"]
    assert names["tg_nfet"] == ["X10", "X12"] and names["tg_pfet"] == ["X9", "X11"]
    assert names["sum_pfet"] == ["X13", "X14"]
    assert names["b_driver_pfet"] == ["X16"] and names["b_driver_nfet"] == ["X17"]
    assert describe(drawn_point(cell, "case").resized({"sum_pfet_width": 0.64}),
                    Drawing(cell, NETLIST, drawn_point(cell, "case"))) == "MPS 2 x 0.64/0.18"


@pytest.mark.parametrize("case, expected", [
    ("extra_device.spice", r"XMNX \(nfet, gate B, between xn and VGND, body VNB\) fits no role"),
    ("missing_device.spice", r"has no MN2 \(nfet, gate an, between bn and xn\)"),
    ("mn1_on_b.spice", r"XMN1 \(nfet, gate A, between xn and B, body VNB\) fits no role"),
])
def test_netlist_that_does_not_fit_the_roles_is_refused(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        cell_of(CASES / case)
    print(error.value)


# resizing and points

def sizes_of(line):
    return {key.lower(): float(value) for key, value in re.findall(r"\b(w|l|ad|as|pd|ps)=(\S+)", line, re.I)}


def test_variant_resizes_a_role_and_keeps_the_other_lines():
    drawing = drawing_of()
    point = drawing.point.resized({"tg_nfet_width": 0.5, "tg_nfet_length": 0.18})
    text = variant(drawing.cell, point, NETLIST)
    body = text[:text.index(".ends sr16_ha_1\n")]
    lines = {line.split()[0]: line for line in body.splitlines() if line.startswith("X")}
    print(lines["XMN1"], lines["XMN2"], sep="\n")
    for name in ("XMN1", "XMN2"):
        assert sizes_of(lines[name]) == {"w": 0.5, "l": 0.18}
    for name in ("XMP1", "XMNG", "XMPS", "XMPD", "XMND"):
        assert lines[name] in NETLIST.read_text()
    assert "XMPK gc VPWR VPWR VPB" in text[text.index(".subckt sr16_ha_1_restoring_off"):]
    carry = text[text.index(".subckt sr16_ha_1_cout_restorer"):text.index(".ends sr16_ha_1_cout_restorer")]
    assert "XMPC r r VPWR VPB" in carry and "XMNC r r VGND VNB" in carry


def test_extracted_sizes_scale_their_diffusion():
    drawing = drawing_of(CASES / "extracted_style.spice")
    point = drawing.point.resized({"pass_width": 1.0})
    text = variant(drawing.cell, point, NETLIST)
    line = next(line for line in text.splitlines() if line.startswith("X5 "))
    print(line)
    sizes = sizes_of(line)
    assert (sizes["w"], sizes["l"]) == (1.0, 0.16)
    assert sizes["as"] == pytest.approx(0.231 * 1.0 / 0.84) and sizes["pd"] == pytest.approx(1.14 + 2 * 0.16)


def test_points_sweep_each_group_around_the_drawn_point():
    drawing = drawing_of()
    points, groups = points_of(read_study(STUDY).groups, drawing.point)
    print(len(points), [describe(point, drawing) for point in points])
    assert points[0] == drawing.point and len(set(points)) == len(points)
    assert len(points) == 1 + 5 + 5 + 5 + 2 + 1 + 2 + 1 + 2 + 2 + 2
    assert describe(points[1], drawing) == "MNG 0.64/0.16"

    # Sweep the B buffer and the B inverter's pfet, which are not pass devices
    last = [describe(point, drawing) for point in points[-4:]]
    assert last == ["MPD 0.64/0.18", "MPD 1.26/0.18", "MPB 0.64/0.18", "MPB 0.84/0.18"]
    assert groups[points[-4]] == ["B driver pfet"] and groups[points[-1]] == ["input B pfet"]
    assert "b_driver_pfet" not in read_study(STUDY).rule.pass_roles


def test_walk_holds_each_arc_and_restore():
    study = read_study(STUDY)
    found = {arc.key: study.step_index(arc.before, arc.after) for arc in ARCS}
    print(found, [step.key for step in RESTORES])
    assert found["cout_b_fall_11_10"] == study.degraded_index == 10
    assert [arc.rises for arc in ARCS] == [True, False, True, False, True, False, True, False]
    assert len([step for step in RESTORES if step.signal == "gc"]) == 4
    assert len([step for step in RESTORES if step.signal == "xn"]) == 8
    assert transitions(VECTORS) == 14


# output

def test_swing_output_is_read():
    samples = read_swing((CASES / "swing.out").read_text(), 2, 13, "case")
    print(samples[1])
    assert samples[0].levels["gc"][10] == 1.6 and samples[1].levels["xn"][1] == 1.04342e-09
    assert samples[1].restores[RESTORES.index(ha.Step("gc", "11", "10"))] == 1.60836e-10
    assert samples[0].delays[-1] == 3.07367e-10
    assert len(samples[0].energies) == 12 and samples[0].energy == pytest.approx(sum(samples[0].energies))
    assert read_levels((CASES / "switching.out").read_text(), 2, OUTPUTS, "case") == {
        "cout": [0.680398, 0.739502], "sum": [0.717225, 0.708996]}


@pytest.mark.parametrize("case, expected", [
    ("swing_truncated.out", "truncated: 17 of 50 lines missing"),
    ("swing_no_end.out", "truncated: no end mark"),
    ("swing_garbled.out", "'1.60836E-10s' is not a number"),
    ("swing_short.out", "sum of copy 1 has 12 values, not 13"),
    ("swing_aborted.out", "ngspice: Error: measure"),
])
def test_broken_swing_output_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        read_swing((CASES / case).read_text(), 2, 13, "case")
    print(error.value)


def test_garbled_switching_output_fails():
    with pytest.raises(SizingError, match="'nan' is not a number") as error:
        read_levels((CASES / "switching_garbled.out").read_text(), 2, OUTPUTS, "case")
    print(error.value)


# choice

RULE = Rule(full_yield=("tt", "ss_hot", "ss_cold"), nominal="tt", delay_bound=0.05, energy_step=0.5e-15,
            spread="ss_cold", sigma_step=1e-12, pass_roles=("pass", "tg_nfet", "tg_pfet"), min_width=0.42,
            min_length=0.15)
REFERENCE = (130e-12, 105e-12, 137e-12, 104e-12, 127e-12, 154e-12, 142e-12, 168e-12)
MEANS = (200e-12, 170e-12, 210e-12, 170e-12, 196e-12, 275e-12, 216e-12, 307e-12)


def levels(mean):
    return Levels(mean, 0.01, mean - 0.02, mean + 0.02)


def summary(ok, sigma=5e-12, nominal=None):
    # Only the slowest arc (SUM B fall) carries SIGMA, so that a larger sigma elsewhere can't decide
    delays = tuple(Spread(mean, sigma if mean == max(MEANS) else 9e-12, mean) for mean in MEANS)
    return Summary(
        samples=100, ok=ok, outputs={output: (100.0, 0.0) for output in OUTPUTS},
        walk={signal: (1.6,) * len(VECTORS) for signal in NODES},
        highs={signal: levels(1.6) for signal in NODES}, lows={signal: levels(0.0) for signal in NODES},
        degraded=levels(0.8), switching={output: levels(0.7) for output in OUTPUTS},
        restores=tuple(Restore(2e-10, 3e-10, 0) for _ in RESTORES), delays=delays, unswitched=0,
        energy=levels(20e-15), nominal=nominal)


def figures(energy=28e-15, sigma=5e-12, ok=(100, 100, 100), delays=REFERENCE):
    """{condition: Summary} of one point"""
    nominal = Nominal(delays, energy, REFERENCE, 28e-15)
    return {"tt": summary(ok[0], nominal=nominal), "ss_hot": summary(ok[1]), "ss_cold": summary(ok[2], sigma)}


def choice(table, order):
    """Chosen key of TABLE {key: (figures, area, sizes)} with the points in ORDER"""
    base = drawn_point(cell_of(), "case")
    points = {key: base.resized({"restoring_width": 0.5 + 0.01 * i, **entry[2]})
              for i, (key, entry) in enumerate(table.items())}
    keys = list(table)[::order]
    summaries = {(points[key], name): found for key in keys for name, found in table[key][0].items()}
    areas = {points[key]: table[key][1] for key in keys}
    for key in keys:
        print(key, miss(points[key], summaries, RULE))
    chosen = choose([points[key] for key in keys], summaries, RULE, areas)
    return next((key for key in keys if points[key] == chosen), None)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_least_energy(order):
    table = {
        "more": (figures(energy=28.0e-15, sigma=2e-12), 1.0, {}),
        "less": (figures(energy=27.0e-15, sigma=8e-12), 2.0, {}),
    }
    assert choice(table, order) == "less"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_on_energy_within_a_step_takes_the_least_sigma(order):
    table = {
        "wide": (figures(energy=28.1e-15, sigma=6e-12), 1.0, {}),
        "narrow": (figures(energy=28.2e-15, sigma=4e-12), 2.0, {}),
    }
    assert choice(table, order) == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_on_sigma_within_a_step_takes_the_least_area(order):
    table = {
        "large": (figures(energy=28.1e-15, sigma=5.1e-12), 2.0, {}),
        "small": (figures(energy=28.2e-15, sigma=5.3e-12), 1.5, {}),
    }
    assert choice(table, order) == "small"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("arc", [0, 7])
def test_choice_skips_a_point_just_past_the_delay_bound(order, arc):
    slower = tuple(delay * 1.05 + (1e-15 if i == arc else 0) for i, delay in enumerate(REFERENCE))
    table = {
        "past": (figures(energy=20e-15, delays=slower), 1.0, {}),
        "within": (figures(energy=28e-15, delays=tuple(delay * 1.05 for delay in REFERENCE)), 2.0, {}),
    }
    assert choice(table, order) == "within"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_skips_a_point_that_loses_one_sample(order):
    table = {
        "loses": (figures(energy=20e-15, ok=(100, 100, 99)), 1.0, {}),
        "keeps": (figures(energy=28e-15), 2.0, {}),
    }
    assert choice(table, order) == "keeps"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sizes", [{"pass_width": 0.42}, {"tg_nfet_length": 0.15}, {"tg_pfet_width": 0.42}])
def test_choice_skips_a_pass_device_at_the_minimum(order, sizes):
    table = {
        "minimum": (figures(energy=20e-15), 1.0, sizes),
        "above": (figures(energy=28e-15), 2.0, {}),
    }
    assert choice(table, order) == "above"


def test_choice_skips_an_unswitched_delay():
    table = {
        "unswitched": (figures(energy=20e-15, delays=REFERENCE[:-1] + (UNSWITCHED,)), 1.0, {}),
        "switched": (figures(energy=28e-15), 2.0, {}),
    }
    assert choice(table, 1) == "switched"


# settings

@pytest.mark.parametrize("change, expected", [
    (("samples = 100", "samples = 95"), "whole number of decks"),
    (('"10", "11", "00"]', '"10", "00"]'), "step from 10 to 11"),
    (("tg_nfet_width = [0.5,", "tg_nfet_width = [0.42,"), "every tg_nfet_width must lie above 0.42"),
    (("restoring_width =", "restoring_gate ="), "restoring_gate is not a size"),
    (('pass_roles = ["pass",', 'pass_roles = ["pas",'), "pass_roles names pas"),
])
def test_broken_study_settings_fail(tmp_path, change, expected):
    path = tmp_path / "study.toml"
    assert change[0] in STUDY.read_text()
    path.write_text(STUDY.read_text().replace(*change))
    with pytest.raises(SizingError, match=expected) as error:
        read_study(path)
    print(error.value)


# documents

def fake_run(chosen_other=False):
    study = read_study(STUDY)
    drawing = drawing_of()
    base = drawing.point
    other = base.resized({"tg_nfet_width": 0.5})
    conditions = conditions_of(study, LIMITS)
    names = [condition.name for condition in conditions]
    rule = replace(study.rule, full_yield=tuple(names), nominal=names[0], spread=names[2])
    study = replace(study, rule=rule)
    summaries = {}
    energies = (28e-15, 27e-15) if chosen_other else (27e-15, 28e-15)
    for point, energy in zip((base, other), energies):
        table = figures(energy=energy)
        summaries.update({(point, name): found for name, found in zip(names, table.values())})
    cold = summaries[(other, names[2])]
    summaries[(other, names[2])] = replace(cold, restores=(Restore(NEVER, NEVER, 3),) + cold.restores[1:])
    return {
        "study": study, "drawing": drawing, "netlist": "tests/cases/sizing/ha/sr16_ha_1.spice",
        "conditions": conditions, "points": [base, other], "base": base,
        "groups": {base: ["TG nfets"], other: ["TG nfets"]}, "chosen": other if chosen_other else base,
        "misses": {point: miss(point, summaries, rule) for point in (base, other)}, "summaries": summaries,
        "areas": {base: 1.817, other: 1.772}, "command": "python -m soundrows.sizing.ha", "commit": "0000000",
        "workers": 4, "runs": 130, "wall": 10.0, "cpu": 40.0,
    }


def documents(tmp_path):
    sizing = tmp_path / "sizing.md"
    sizing.write_text((ROOT / "doc" / "sizing.md").read_text())
    circuits = tmp_path / "circuits.md"
    circuits.write_text((ROOT / "doc" / "circuits.md").read_text())
    return sizing, circuits


def test_sections_are_written_in_place_and_leave_the_and2_sections(tmp_path):
    sizing, circuits = documents(tmp_path)
    before = sizing.read_text(), circuits.read_text()
    run = fake_run()
    write_documents(sizing, study_section(run), circuits, budget_section(run))
    text, budget = sizing.read_text(), circuits.read_text()
    print(text[text.index("<!-- begin sr16_ha_1 pass-device study -->"):][:1500])
    for old, new in zip(before, (text, budget)):
        for mark in ("device-length study", "pass-device study", "level budget"):
            start, end = f"<!-- begin {mark} -->", f"<!-- end {mark} -->"
            if start in old:
                assert old[old.index(start):old.index(end)] == new[new.index(start):new.index(end)]
    assert text.index("<!-- end pass-device study -->") < text.index("<!-- begin sr16_ha_1 pass-device study -->")
    assert "The point at the drawn sizes is chosen because its energy an output transition" in text
    assert "MNB 0.84/0.16, MPD 1/0.18, MND 0.84/0.16, MPG 0.64/0.18" in text
    assert "MPD and MND invert bn into bb, and MN1 and MP1 pass bb to xn, so B drives gates only." in text
    assert "| TG nfets 0.5/0.16 | no: " not in text and "on commit 0000000" in text and "130 ngspice runs" in text
    print(budget[budget.index(BUDGET_BEGIN):])
    assert budget.rstrip().endswith(BUDGET_END)
    assert "from bb while A is high and from bn while A is low" in budget
    row = "| gc, degraded high, MPK off | ss_n40C_1v60 | 0.800 | 10.0 | 0.780 | 0.700 | 10.0 | 0.720 | 0.100 | 0.060 |"
    assert row in budget

    # A second run replaces both sections
    write_documents(sizing, study_section(run), circuits, budget_section(run))
    assert (sizing.read_text(), circuits.read_text()) == (text, budget)


def test_a_chosen_point_other_than_the_drawn_one_says_how_far_it_wins():
    run = fake_run(chosen_other=True)
    text = study_section(run)
    print(text[text.index("### Choice"):])
    assert "The point with TG nfets 0.5/0.16 is chosen because" in text
    assert "It draws 1.00 fJ (3.6%) less an output transition than the point at the drawn sizes (28.00 fJ)" in text
    assert "| TG nfets 0.5/0.16 (chosen) | 100 | 100.00 | 0.00 |" in text
    assert "| not restored | 300 |" in text
    assert "#### At the study's chosen point (TG nfets 0.5/0.16)" in budget_section(run)


# ngspice

def test_command_on_one_point_with_two_samples(tmp_path, capsys):
    assert DRIVER.is_file(), "build the driver's netlist first (make build/extracted/sr16_inv_2.spice)"
    study = tmp_path / "study.toml"
    text = STUDY.read_text().replace("samples = 100", "samples = 2").replace("copies = 10", "copies = 2")
    group = '[[group]]\nname = "restoring pfet"\nrestoring_width = [0.64]\n'
    study.write_text(text[:text.index("[[group]]")] + group)
    sizing, circuits = documents(tmp_path)
    code = ha.main(["--root", str(ROOT), "--study", str(study), "--netlist", str(NETLIST), "--document",
                    str(sizing), "--circuits", str(circuits), "--work", str(tmp_path / "work"), "--jobs", "4"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0 and "10 ngspice runs" in output and "chosen drawn" in output

    figures_of = json.loads((tmp_path / "work" / "ha.json").read_text())
    entry = figures_of["points"][0]["conditions"]["ss_n40C_1v60"]
    assert entry["ok"] == 2 and len(entry["sample_degraded_V"]) == 2 and len(entry["sample_switching_V"]["sum"]) == 2
    assert 0.6 < entry["degraded_V"]["mean"] < 1.0 and entry["node_low_V"]["gc"]["high"] < 0.05
    assert "nominal" in figures_of["points"][0]["conditions"]["tt_025C_1v80"]
    assert "| gc, degraded high, MPK off | ss_n40C_1v60 |" in circuits.read_text()


def test_copies_draw_their_own_mismatch_and_a_seed_repeats(tmp_path):
    study = read_study(STUDY)
    drawing = drawing_of()
    bench = Bench(study, drawing, KIT_MODELS, DRIVER, 1e-15, tmp_path)
    bench.variant(drawing.point)
    cold = conditions_of(study, LIMITS)[2]
    first = bench.run(Run(drawing.point, cold, "switching", 1, 3, "ss_mm"))
    again = bench.run(Run(drawing.point, replace(cold, name="again"), "switching", 1, 3, "ss_mm"))
    other = bench.run(Run(drawing.point, replace(cold, name="other"), "switching", 2, 3, "ss_mm"))
    print(first, again, other)
    assert len(set(first["cout"])) == 3 and again == first and other != first
