"""Pass-device study of sr16_and2_1"""

import json
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from soundrows.char.deck import DONE, MARK, model_lines, spice_environment
from soundrows.sizing import SizingError
from soundrows.sizing import gdi
from soundrows.sizing.gdi import (
    HELD,
    NEVER,
    Bench,
    Run,
    Spread,
    Summary,
    choose,
    conditions_of,
    drawn_point,
    gate_area,
    judge,
    points_of,
    read_cell,
    read_levels,
    read_study,
    read_swing,
    slowest,
    spread,
    summarise,
    variant,
)
from soundrows.sizing.gdi_report import (
    BUDGET_BEGIN,
    BUDGET_END,
    budget_section,
    check_documents,
    study_section,
    write_documents,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing" / "gdi"
NETLIST = CASES / "sr16_and2_1.spice"
STUDY = ROOT / "benches" / "and2_study.toml"
LIMITS = ROOT / "signoff" / "sr16.limits.toml"
DRIVER = ROOT / "build" / "extracted" / "sr16_inv_2.spice"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
VECTORS = ("00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00")


def cell_of(path=NETLIST):
    return read_cell(Path(path).read_text(), "sr16_and2_1", Path(path).name)


def sizes_of(line):
    return {key: float(value) for key, value in re.findall(r"\b(w|l|ad|as|pd|ps)=(\S+)", line)}


def bench(tmp_path, study=None):
    assert DRIVER.is_file(), "build the driver's netlist first (make build/extracted/sr16_inv_2.spice)"
    cell = cell_of()
    return Bench(study or read_study(STUDY), cell, NETLIST, KIT_MODELS, DRIVER, 1e-15, tmp_path), cell


# roles

def test_roles_of_the_schematic_netlist():
    cell = cell_of()
    names = {role: [device.name for device in devices] for role, devices in cell.roles.items()}
    print(names)
    assert names == {
        "pass": ["XMNG0", "XMNG1"],
        "restorer_nfet": ["XMNR0", "XMNR1"],
        "restorer_pfet": ["XMPR"],
        "keeper": ["XMPK"],
        "gdi_pfet": ["XMPG"],
        "input_nfet": ["XMNB"],
        "input_pfet": ["XMPB"],
    }


def test_roles_of_an_extracted_netlist_with_drain_and_source_either_way():
    cell = cell_of(CASES / "extracted_style.spice")
    names = {role: [device.name for device in devices] for role, devices in cell.roles.items()}
    print(names)
    assert names["pass"] == ["X0", "X5"]
    assert names["restorer_nfet"] == ["X3", "X8"]
    assert names["keeper"] == ["X6"]
    assert drawn_point(cell, "case").keeper_width == 0.42


@pytest.mark.parametrize("case, expected", [
    ("missing_keeper.spice", "has no keeper"),
    ("extra_device.spice", r"XMNX \(nfet, gate X, between gdi and VGND, body VNB\) fits no role"),
    ("port_order.spice", "not A B VGND VNB VPB VPWR X"),
])
def test_netlist_that_does_not_fit_the_roles_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        cell_of(CASES / case)
    print(error.value)


def test_fingers_of_two_sizes_have_no_drawn_point():
    cell = cell_of(CASES / "unequal_fingers.spice")
    with pytest.raises(SizingError, match="fingers of the pass nfet differ") as error:
        drawn_point(cell, "case")
    print(error.value)


# resizing

def test_variant_resizes_each_role_and_scales_its_diffusion():
    cell = cell_of()
    drawn = drawn_point(cell, "case")
    point = replace(drawn, pass_width=1.5, pass_length=0.18, keeper_width=0.64, keeper_length=0.25)
    text = variant(cell, point, NETLIST)
    cell_text = text[:text.index(".subckt sr16_and2_1_keeper_off")]
    lines = {line.split()[0]: line for line in cell_text.splitlines() if line.startswith("X")}
    for name in ("XMNG0", "XMNG1"):
        print(lines[name])
        sizes = sizes_of(lines[name])
        assert (sizes["w"], sizes["l"]) == (1.5, 0.18)
        assert sizes["ad"] == pytest.approx(0.477 * 1.5 / 1.8)
        assert sizes["ps"] == pytest.approx(4.13 - 2 * 0.3)
    keeper = sizes_of(lines["XMPK"])
    assert (keeper["w"], keeper["l"]) == (0.64, 0.25)
    assert keeper["pd"] == pytest.approx(1.37 + 2 * 0.22)

    # Devices outside the point keep their line
    for name in ("XMPB", "XMNB", "XMPG", "XMPR", "XMNR0"):
        assert lines[name] in NETLIST.read_text()


def test_variant_holds_the_keeper_off_cell_and_the_restorer_alone():
    cell = cell_of()
    text = variant(cell, drawn_point(cell, "case"), NETLIST)
    print(text)
    off = text[text.index(".subckt sr16_and2_1_keeper_off"):text.index(".ends sr16_and2_1_keeper_off")]
    assert "XMPK gdi VPWR VPWR VPB sky130_fd_pr__pfet_01v8" in off
    restorer = text[text.index(".subckt sr16_and2_1_restorer"):text.index(".ends sr16_and2_1_restorer")]
    assert ".subckt sr16_and2_1_restorer gdi VGND VNB VPB VPWR" in restorer
    assert "XMPR gdi gdi VPWR VPB" in restorer and "XMNR1 VGND gdi gdi VNB" in restorer
    assert len([line for line in restorer.splitlines() if line.startswith("X")]) == 3


def test_points_sweep_each_group_around_the_drawn_point():
    cell = cell_of()
    drawn = drawn_point(cell, "case")
    points, groups = points_of(read_study(STUDY).groups, drawn)
    print(len(points), [gdi.describe(point, cell, drawn) for point in points])
    assert points[0] == drawn and groups[drawn] == ["pass nfet", "restorer", "keeper"]
    assert len(points) == 1 + 8 + 5 + 5
    assert len(set(points)) == len(points)
    assert gate_area(cell, replace(drawn, pass_width=1.5)) == pytest.approx(gate_area(cell, drawn) - 2 * 0.3 * 0.16)


# judgement and worst picks

def levels(high, low, vdd=1.6):
    return [vdd * (high if vector == "11" else low) / 100 for vector in VECTORS]


@pytest.mark.parametrize("high, low, ok", [
    (90.0, 10.0, True),
    (89.99, 10.0, False),
    (90.0, 10.01, False),
])
def test_ok_just_past_each_limit(high, low, ok):
    result = judge(levels(high, low), VECTORS, 1.6, 90, 10)
    print(high, low, result)
    assert result[0] is ok
    assert result[1] == pytest.approx(high) and result[2] == pytest.approx(low)


def test_wrong_logic_is_not_ok():
    inverted = [1.6 - level for level in levels(100, 0)]
    assert judge(inverted, VECTORS, 1.6, 90, 10)[0] is False


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    assert slowest([1.2e-9, 1.8e-9][::order]) == 1.8e-9
    assert slowest([1.2e-9, NEVER, HELD][::order]) == NEVER
    assert slowest([HELD, 1.8e-9][::order]) == HELD
    assert spread([0.81, 0.79, 0.80][::order], min).worst == 0.79
    assert spread([0.66, 0.68, 0.67][::order], max).worst == 0.68

    study = read_study(STUDY)
    samples = [gdi.Sample(tuple(levels(95, 2)), (), 1e-9), gdi.Sample(tuple(levels(92, 7)), (), 2e-9)][::order]
    summary = summarise(samples, [0.8, 0.78], [0.66, 0.69], study, 1.6)
    print(summary)
    assert (summary.worst_high, summary.worst_low) == (pytest.approx(92), pytest.approx(7))
    assert summary.worst_restore == 2e-9
    assert summary.margin_worst == pytest.approx(0.78 - 0.69)


# choice

def summary(ok, margin_worst, samples=100):
    return Summary(samples, ok, 95.0, 1.0, 1e-9, Spread(0.8, 0.01, 0.7 + margin_worst), Spread(0.66, 0.01, 0.7),
                   5e-10, samples - ok)


def choice(table, order):
    """Chosen name from {name: ({condition: Summary}, area)} with the names in ORDER"""
    names = list(table)[::order]
    summaries = {(name, condition): value for name in names for condition, value in table[name][0].items()}
    areas = {name: table[name][1] for name in names}
    return choose(names, summaries, ("tt", "ss_hot"), "ss_cold", areas, 1e-3, lambda name: 1.0)


def both(tt, hot, cold):
    return {"tt": tt, "ss_hot": hot, "ss_cold": cold}


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_most_cold_samples(order):
    table = {
        "fewer": (both(summary(100, 0.2), summary(100, 0.2), summary(97, 0.2)), 1.0),
        "more": (both(summary(100, 0.1), summary(100, 0.1), summary(99, 0.1)), 2.0),
    }
    assert choice(table, order) == "more"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_skips_a_point_that_misses_a_full_yield_condition(order):
    table = {
        "misses": (both(summary(100, 0.2), summary(99, 0.2), summary(100, 0.2)), 1.0),
        "passes": (both(summary(100, 0.1), summary(100, 0.1), summary(90, 0.1)), 2.0),
    }
    assert choice(table, order) == "passes"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_on_equal_samples_takes_the_larger_worst_margin(order):
    table = {
        "narrow": (both(summary(100, 0.2), summary(100, 0.2), summary(98, 0.120)), 1.0),
        "wide": (both(summary(100, 0.2), summary(100, 0.2), summary(98, 0.125)), 2.0),
    }
    assert choice(table, order) == "wide"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_on_margins_within_a_step_takes_the_stronger_pull_up(order):
    table = {
        "weak": (both(summary(100, 0.2), summary(100, 0.2), summary(98, 0.1203)), 1.0),
        "strong": (both(summary(100, 0.2), summary(100, 0.2), summary(98, 0.1199)), 2.0),
    }
    names = list(table)[::order]
    summaries = {(name, condition): value for name in names for condition, value in table[name][0].items()}
    areas = {name: table[name][1] for name in names}
    drive = {"weak": 4.67, "strong": 7.0}.get
    assert choose(names, summaries, ("tt", "ss_hot"), "ss_cold", areas, 1e-3, drive) == "strong"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_on_margins_within_a_step_takes_the_least_area(order):
    table = {
        "large": (both(summary(100, 0.2), summary(100, 0.2), summary(98, 0.1203)), 2.0),
        "small": (both(summary(100, 0.2), summary(100, 0.2), summary(98, 0.1199)), 1.5),
    }
    assert choice(table, order) == "small"


def test_choice_with_no_full_yield_is_none():
    table = {"misses": (both(summary(99, 0.2), summary(100, 0.2), summary(100, 0.2)), 1.0)}
    assert choice(table, 1) is None


# output

def test_swing_output_is_read():
    samples = read_swing((CASES / "swing.out").read_text(), 2, 13, "case")
    print(samples)
    assert samples[0].restore == pytest.approx(1.84971e-9) and samples[1].restore == NEVER
    assert samples[0].gdi[10] == 1.51136 and samples[1].x[9] == 1.5
    assert read_levels((CASES / "degraded.out").read_text(), 2, "degraded", "case") == [0.806039, 0.82434]


@pytest.mark.parametrize("case, expected", [
    ("swing_truncated.out", "truncated: 2 of 6 lines missing"),
    ("swing_no_end.out", "truncated: no end mark"),
    ("swing_garbled.out", "'1.84971e-09s' is not a number"),
    ("swing_short.out", "x of copy 1 has 12 values, not 13"),
    ("swing_twice.out", "x of copy 0 printed twice"),
    ("swing_aborted.out", "ngspice: Error: measure"),
    ("swing_unknown_copy.out", "no copy 2"),
])
def test_broken_swing_output_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        read_swing((CASES / case).read_text(), 2, 13, "case")
    print(error.value)


def test_garbled_level_output_fails():
    with pytest.raises(SizingError, match="'nan' is not a number") as error:
        read_levels((CASES / "degraded_garbled.out").read_text(), 2, "degraded", "case")
    print(error.value)


# settings

def test_study_settings_are_read():
    study = read_study(STUDY)
    print(study)
    assert study.vectors == VECTORS and study.restore_index == 10
    assert (study.samples, study.copies, study.max_step) == (100, 10, pytest.approx(20e-12))
    conditions = conditions_of(study, LIMITS)
    assert [(c.name, c.process, c.vdd, c.temp) for c in conditions] == [
        ("tt_025C_1v80", "tt", 1.8, 25), ("ss_100C_1v60", "ss", 1.6, 100), ("ss_n40C_1v60", "ss", 1.6, -40)]


@pytest.mark.parametrize("change, expected", [
    (("samples = 100", "samples = 95"), "whole number of decks"),
    (('"11", "10"', '"11", "01"'), "step from 11 to 10"),
    (("keeper_width =", "keeper_gate ="), "keeper_gate is not a size"),
])
def test_broken_study_settings_fail(tmp_path, change, expected):
    path = tmp_path / "study.toml"
    path.write_text(STUDY.read_text().replace(*change))
    with pytest.raises(SizingError, match=expected) as error:
        read_study(path)
    print(error.value)


# documents

def fake_run():
    study = read_study(STUDY)
    cell = cell_of()
    drawn = drawn_point(cell, "case")
    other = replace(drawn, keeper_width=0.64)
    conditions = conditions_of(study, LIMITS)
    summaries = {(point, c.name): summary(100 if point == drawn else 99, 0.1) for point in (drawn, other)
                 for c in conditions}
    summaries[(other, "ss_n40C_1v60")] = replace(summaries[(other, "ss_n40C_1v60")], worst_restore=NEVER)
    return {
        "study": study, "cell": cell, "netlist": "tests/cases/sizing/gdi/sr16_and2_1.spice",
        "conditions": conditions, "points": [drawn, other], "drawn": drawn, "chosen": drawn,
        "summaries": summaries, "areas": {drawn: 3.0, other: 3.1}, "command": "python -m soundrows.sizing.gdi",
        "commit": "0000000", "workers": 4, "runs": 126, "wall": 10.0, "cpu": 40.0,
    }


def documents(tmp_path, marks=True):
    sizing = tmp_path / "sizing.md"
    sizing.write_text((ROOT / "doc" / "sizing.md").read_text())
    circuits = tmp_path / "circuits.md"
    text = "# sr16 circuits\n\n## Level budget\n\n"
    circuits.write_text(text + (f"{BUDGET_BEGIN}\n{BUDGET_END}\n" if marks else "") + "\nAfter.\n")
    return sizing, circuits


def test_sections_are_written_in_place(tmp_path):
    sizing, circuits = documents(tmp_path)
    run = fake_run()
    write_documents(sizing, study_section(run), circuits, budget_section(run))
    text = sizing.read_text()
    print(text[text.index("<!-- begin pass-device study -->"):])
    assert text.index("<!-- end device-length study -->") < text.index("<!-- begin pass-device study -->")
    assert "| keeper 0.64/0.18 | 99 |" in text and "| not restored |" in text
    assert "on commit 0000000" in text and "126 ngspice runs" in text
    budget = circuits.read_text()
    print(budget)
    assert budget.startswith("# sr16 circuits") and budget.rstrip().endswith("After.")
    assert "| ss_n40C_1v60 | 0.800 | 10.0 | 0.800 | 0.660 | 10.0 | 0.700 | 0.140 | 0.100 | 9.9 |" in budget

    # A second run replaces both sections
    write_documents(sizing, study_section(run), circuits, budget_section(run))
    assert sizing.read_text() == text and circuits.read_text() == budget


def test_a_chosen_point_other_than_the_drawn_one_is_named(tmp_path):
    run = fake_run()
    other = run["points"][1]
    run["chosen"] = other
    text = study_section(run)
    budget = budget_section(run)
    print(text[text.index("### Choice"):])
    assert "| keeper 0.64/0.18 (chosen) |" in text
    assert "The point with keeper 0.64/0.18 is chosen" in text
    assert "It differs from the drawn point, whose samples pass 100 at tt_025C_1v80, 100 at" in text
    assert "#### At the study's chosen point (keeper 0.64/0.18)" in budget


def test_circuits_without_the_marks_fails_and_writes_nothing(tmp_path):
    sizing, circuits = documents(tmp_path, marks=False)
    before = sizing.read_text(), circuits.read_text()
    with pytest.raises(SizingError, match="has no <!-- begin level budget --> and <!-- end level budget --> marks"):
        check_documents(sizing, circuits)
    with pytest.raises(SizingError, match="circuits.md: the document has no") as error:
        run = fake_run()
        write_documents(sizing, study_section(run), circuits, budget_section(run))
    print(error.value)
    assert (sizing.read_text(), circuits.read_text()) == before


def test_command_fails_before_any_run_when_the_marks_are_missing(tmp_path, capsys):
    sizing, circuits = documents(tmp_path, marks=False)
    code = gdi.main(["--root", str(ROOT), "--netlist", str(NETLIST), "--document", str(sizing),
                     "--circuits", str(circuits), "--work", str(tmp_path / "work")])
    message = capsys.readouterr().err
    print(message)
    assert code == 1 and "has no <!-- begin level budget -->" in message
    assert not (tmp_path / "work").exists()


# ngspice

def test_copies_draw_their_own_mismatch_and_a_seed_repeats(tmp_path):
    test_bench, cell = bench(tmp_path)
    point = drawn_point(cell, "case")
    test_bench.variant(point)
    cold = conditions_of(test_bench.study, LIMITS)[2]
    first = test_bench.run(Run(point, cold, "switching", 1, 3, "ss_mm"))
    again = test_bench.run(Run(point, replace(cold, name="again"), "switching", 1, 3, "ss_mm"))
    other = test_bench.run(Run(point, replace(cold, name="other"), "switching", 2, 3, "ss_mm"))
    print(first, again, other)
    assert len(set(first)) == 3
    assert again == first
    assert other != first


def test_a_2_ps_step_gives_the_same_levels_within_1_mV(tmp_path):
    study = read_study(STUDY)
    test_bench, cell = bench(tmp_path, study)
    point = drawn_point(cell, "case")
    test_bench.variant(point)
    cold = conditions_of(study, LIMITS)[2]
    coarse = test_bench.run(Run(point, cold, "swing", 1, 1, "ss_mm"))[0]
    fine_bench = Bench(replace(study, max_step=2e-12), cell, NETLIST, KIT_MODELS, DRIVER, 1e-15, tmp_path)
    fine = fine_bench.run(Run(point, replace(cold, name="fine"), "swing", 1, 1, "ss_mm"))[0]
    differences = [abs(a - b) for a, b in zip(coarse.x + coarse.gdi, fine.x + fine.gdi, strict=True)]
    print(f"largest difference {max(differences) * 1e3:.3f} mV, restore {coarse.restore} and {fine.restore} s")
    assert max(differences) < 1e-3


def pass_threshold_level(tmp_path, cell, vdd, process, temp):
    """Fixed point V = VDD - Vth(V) of one pass finger, Vth read from the model at each op"""
    finger = cell.devices("pass")[0]
    lines = ["* pass nfet threshold at its degraded source level"] + model_lines(KIT_MODELS, process) + [
        f".temp {temp:g}",
        ".option gmin=1e-15",
        f"v_g g 0 {vdd:g}",
        f"v_d d 0 {vdd:g}",
        f"v_s s 0 {vdd / 2:g}",
        f"xpass d g s 0 {finger.model} {finger.sizes}",
        ".control",
        "set num_threads=1",
        f"let level = {vdd / 2:g}",
        "repeat 20",
        "alter v_s dc = level",
        "op",
        "let vth = @m.xpass.msky130_fd_pr__nfet_01v8[vth]",
        f"let level = {vdd:g} - vth",
        "end",
        f"echo \"{MARK} $&level $&vth\"",
        f"echo \"{DONE}\"",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    folder = tmp_path / "threshold"
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice_environment(folder)).stdout
    marked = [line.split() for line in output.splitlines() if line.startswith(MARK)]
    assert [words[1] for words in marked][-1:] == ["done"], output[-2000:]
    level, threshold = float(marked[0][1]), float(marked[0][2])

    # The iteration has settled when the level and the threshold add up to VDD
    assert level + threshold == pytest.approx(vdd, abs=1e-4)
    return level, threshold


def agrees(level, expected, creep=0.15):
    """Whether LEVEL lies at EXPECTED or above it by at most CREEP volts"""
    return 0 <= level - expected <= creep


# A listed miss: at tt the pass nfet keeps charging gdi below its threshold for the whole 2 ns
# and takes it 0.196 V above VDD - Vth, past the 0.15 V that the check allows
CREEP_MISS = pytest.mark.xfail(strict=True, reason="at tt the subthreshold creep over 2 ns is 0.196 V, past 0.15 V")


@pytest.mark.parametrize("condition", [pytest.param("tt_025C_1v80", marks=CREEP_MISS), "ss_n40C_1v60"])
def test_degraded_level_against_the_pass_nfet_threshold(tmp_path, condition):
    test_bench, cell = bench(tmp_path)
    point = drawn_point(cell, "case")
    test_bench.variant(point)
    corner = next(c for c in conditions_of(test_bench.study, LIMITS) if c.name == condition)
    degraded = test_bench.run(Run(point, corner, "keeper_off", 1, 1, corner.process))[0]
    expected, threshold = pass_threshold_level(tmp_path, cell, corner.vdd, corner.process, corner.temp)
    print(f"{corner.name} without mismatch: degraded level {degraded:.3f} V, Vth {threshold:.3f} V, "
          f"VDD - Vth {expected:.3f} V, difference {degraded - expected:+.3f} V")

    # A factor of 2 or the threshold itself must not pass for the expected level
    assert not agrees(degraded, 2 * expected) and not agrees(degraded, expected / 2)
    assert not agrees(degraded, threshold)

    # The transient level lies above VDD - Vth, because the pass nfet keeps charging gdi below its
    # threshold for the 2 ns. On this netlist it was 0.196 V above at tt, which misses the 0.15 V
    # bound, and 0.139 V above at ss -40 C.
    assert agrees(degraded, expected)


def test_command_on_a_small_sweep(tmp_path, capsys):
    study = tmp_path / "study.toml"
    text = STUDY.read_text().replace("samples = 100", "samples = 2").replace("copies = 10", "copies = 2")
    study.write_text(text[:text.index("[[group]]")] + '[[group]]\nname = "keeper"\nkeeper_width = [0.42, 0.64]\n')
    sizing, circuits = documents(tmp_path)
    code = gdi.main(["--root", str(ROOT), "--study", str(study), "--netlist", str(NETLIST), "--document", str(sizing),
                     "--circuits", str(circuits), "--work", str(tmp_path / "work"), "--jobs", "4"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "the chosen point is the drawn point" in output and "18 ngspice runs" in output

    figures = json.loads((tmp_path / "work" / "gdi.json").read_text())
    assert [point["keeper_width"] for point in figures["points"]] == [0.42, 0.64]
    for point in figures["points"]:
        for condition in ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60"):
            entry = point["conditions"][condition]
            assert len(entry["sample_x_V"]) == 2 and len(entry["sample_degraded_V"]) == 2
            assert len(entry["sample_switching_V"]) == 2 and entry["ok"] == 2
    assert "| keeper 0.64/0.18 | 2 |" in sizing.read_text()
    assert "| ss_n40C_1v60 |" in circuits.read_text()


@pytest.mark.parametrize("restores, median", [
    ([3e-10, 1e-10, 2e-10], 2e-10),
    ([2e-10, gdi.NEVER, 1e-10], 2e-10),
    ([gdi.NEVER, 1e-10, gdi.NEVER], gdi.NEVER),
    ([gdi.HELD, 5e-10, gdi.HELD], 0.0),
])
def test_median_restore_counts_a_sample_never_restored_as_the_slowest(restores, median):
    assert gdi.median_restore(restores) == median
    assert gdi.median_restore(restores[::-1]) == median
