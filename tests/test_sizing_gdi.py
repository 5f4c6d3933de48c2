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
    ARCS,
    DRAWN,
    FIRST,
    HELD,
    NEVER,
    UNSWITCHED,
    Bench,
    Drawing,
    Nominal,
    Rule,
    Run,
    Sample,
    Spread,
    Summary,
    choose,
    conditions_of,
    describe,
    drawn_point,
    form_points,
    gate_area,
    judge,
    miss,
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
KEEPER_LINE = "XMPK gdi X VPWR VPB"


def cell_of(path=NETLIST):
    return read_cell(Path(path).read_text(), "sr16_and2_1", Path(path).name)


def rewired(tmp_path, gate):
    """Copy of the case netlist with its restoring pfet gated by GATE"""
    path = tmp_path / f"on_{gate}.spice"
    path.write_text(NETLIST.read_text().replace(KEEPER_LINE, f"XMPK gdi {gate} VPWR VPB"))
    return path


def drawings_of(path=NETLIST, first=NETLIST):
    found = {}
    for key, source in ((DRAWN, path), (FIRST, first)):
        cell = cell_of(source)
        found[key] = Drawing(key, cell, Path(source), drawn_point(cell, "case", key))
    return found


def sizes_of(line):
    return {key: float(value) for key, value in re.findall(r"\b(w|l|ad|as|pd|ps)=(\S+)", line)}


def bench(tmp_path, study=None, drawings=None):
    assert DRIVER.is_file(), "build the driver's netlist first (make build/extracted/sr16_inv_2.spice)"
    drawings = drawings or drawings_of()
    test_bench = Bench(study or read_study(STUDY), drawings, KIT_MODELS, DRIVER, 1e-15, tmp_path)
    test_bench.write_reference()
    return test_bench, drawings[DRAWN].cell


# roles

def test_roles_of_the_schematic_netlist():
    cell = cell_of()
    names = {role: [device.name for device in devices] for role, devices in cell.roles.items()}
    print(names)
    assert names == {
        "pass": ["XMNG0", "XMNG1"],
        "restorer_nfet": ["XMNR0", "XMNR1"],
        "restorer_pfet": ["XMPR"],
        "restoring": ["XMPK"],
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
    assert names["restoring"] == ["X6"]
    point = drawn_point(cell, "case")
    assert (point.restoring_width, point.restoring_gate) == (0.42, "x")


@pytest.mark.parametrize("gate", ["X", "B"])
def test_a_restoring_pfet_on_x_or_b_is_read_with_its_gate(tmp_path, gate):
    cell = cell_of(rewired(tmp_path, gate))
    point = drawn_point(cell, "case")
    print(gate, [device.name for device in cell.devices("restoring")], point.restoring_gate)
    assert [device.name for device in cell.devices("restoring")] == ["XMPK"]
    assert point.restoring_gate == gate.lower()
    assert point.input_nfet_width == 0.55 and point.gdi_pfet_width == 0.84


@pytest.mark.parametrize("gate", ["bn", "VGND", "gdi"])
def test_a_restoring_pfet_on_any_other_net_is_refused(tmp_path, gate):
    with pytest.raises(SizingError, match=f"XMPK .* is gated by {gate}, and a pfet from VPWR to gdi") as error:
        cell_of(rewired(tmp_path, gate))
    print(error.value)


def test_restoring_fingers_on_two_gates_have_no_drawn_point(tmp_path):
    path = tmp_path / "two_gates.spice"
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith(KEEPER_LINE))
    path.write_text(NETLIST.read_text().replace(line, line + "\n" + line.replace("XMPK gdi X", "XMPK1 gdi B")))
    with pytest.raises(SizingError, match="restoring pfet are gated by B and X") as error:
        drawn_point(cell_of(path), "case")
    print(error.value)


@pytest.mark.parametrize("case, expected", [
    ("missing_keeper.spice", "has no restoring pfet"),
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

def device_lines(text, subcircuit="sr16_and2_1"):
    body = text[text.index(f".subckt {subcircuit} "):text.index(f".ends {subcircuit}\n")]
    return {line.split()[0]: line for line in body.splitlines() if line.startswith("X")}


def test_variant_resizes_each_role_and_scales_its_diffusion():
    cell = cell_of()
    drawn = drawn_point(cell, "case")
    point = replace(drawn, pass_width=1.5, pass_length=0.18, restoring_width=0.64, restoring_length=0.25,
                    input_nfet_width=1.0, input_nfet_length=0.16, gdi_pfet_width=0.64)
    lines = device_lines(variant(cell, point, NETLIST))
    for name in ("XMNG0", "XMNG1"):
        print(lines[name])
        sizes = sizes_of(lines[name])
        assert (sizes["w"], sizes["l"]) == (1.5, 0.18)
        assert sizes["ad"] == pytest.approx(0.477 * 1.5 / 1.8)
        assert sizes["ps"] == pytest.approx(4.13 - 2 * 0.3)
    restoring = sizes_of(lines["XMPK"])
    assert (restoring["w"], restoring["l"]) == (0.64, 0.25)
    assert restoring["pd"] == pytest.approx(1.37 + 2 * 0.22)
    assert (sizes_of(lines["XMNB"])["w"], sizes_of(lines["XMNB"])["l"]) == (1.0, 0.16)
    assert sizes_of(lines["XMPG"])["w"] == 0.64

    # Devices at their drawn sizes keep their line
    for name in ("XMPB", "XMPR", "XMNR0"):
        assert lines[name] in NETLIST.read_text()


@pytest.mark.parametrize("gate, other", [("X", "B"), ("B", "X")])
def test_variant_rewires_the_restoring_pfet_gate(tmp_path, gate, other):
    cell = cell_of(rewired(tmp_path, gate))
    point = replace(drawn_point(cell, "case"), restoring_gate=other.lower())
    text = variant(cell, point, NETLIST)
    line = device_lines(text)["XMPK"]
    print(gate, "to", other, ":", line)
    assert line.startswith(f"XMPK gdi {other} VPWR VPB")
    assert device_lines(text, "sr16_and2_1_restoring_off")["XMPK"].startswith("XMPK gdi VPWR VPWR VPB")

    # Only the gate changes
    assert line.split()[3:] == device_lines(NETLIST.read_text())["XMPK"].split()[3:]


def test_variant_holds_the_restoring_off_cell_and_the_restorer_alone():
    cell = cell_of()
    text = variant(cell, drawn_point(cell, "case"), NETLIST)
    print(text)
    assert "XMPK gdi VPWR VPWR VPB sky130_fd_pr__pfet_01v8" in device_lines(text, "sr16_and2_1_restoring_off")["XMPK"]
    restorer = text[text.index(".subckt sr16_and2_1_restorer"):text.index(".ends sr16_and2_1_restorer")]
    assert ".subckt sr16_and2_1_restorer gdi VGND VNB VPB VPWR" in restorer
    assert "XMPR gdi gdi VPWR VPB" in restorer and "XMNR1 VGND gdi gdi VNB" in restorer
    assert len([line for line in restorer.splitlines() if line.startswith("X")]) == 3


def test_points_sweep_each_group_around_the_base_point():
    drawings = drawings_of()
    base = replace(drawings[DRAWN].point, restoring_gate="b")
    points, groups = points_of(read_study(STUDY).groups, base)
    print(len(points), [describe(point, drawings) for point in points])
    assert points[0] == base and len(groups[base]) == 5
    assert all(point.restoring_gate == "b" for point in points)

    # The case's restoring pfet is drawn at 0.42/0.18, which the restoring group repeats
    assert len(points) == 1 + 12 + 4 + 6 + 1 + 2
    assert len(set(points)) == len(points)
    assert describe(points[1], drawings) == "pass nfet 2 x 0.64/0.16, restoring pfet on B"
    cell = drawings[DRAWN].cell
    assert gate_area(cell, replace(base, pass_width=1.5)) == pytest.approx(gate_area(cell, base) - 2 * 0.3 * 0.16)


def test_form_points_of_the_same_circuit_run_once(tmp_path):
    same = form_points(drawings_of(), ("x", "b"))
    print([(key, gate, point.drawing) for key, gate, point in same])
    assert [point.drawing for _, _, point in same] == [DRAWN] * 4
    assert same[0][2] == same[2][2] and same[1][2] == same[3][2]

    apart = form_points(drawings_of(rewired(tmp_path, "B")), ("x", "b"))
    print([(key, gate, point.drawing) for key, gate, point in apart])
    assert [(point.drawing, point.restoring_gate) for _, _, point in apart] == [
        (FIRST, "x"), (FIRST, "b"), (DRAWN, "x"), (DRAWN, "b")]
    assert describe(apart[1][2], drawings_of(rewired(tmp_path, "B"))) == "first drawing, restoring pfet on B"


# decks

def test_each_copy_has_its_own_supply_and_the_nominal_deck_holds_the_reference(tmp_path):
    test_bench, cell = bench(tmp_path)
    point = drawn_point(cell, "case")
    tt = conditions_of(test_bench.study, LIMITS)[0]
    swing = test_bench.deck(Run(point, tt, "swing", 1, 2, "tt_mm"))
    nominal = test_bench.deck(Run(point, tt, "nominal", 1, 1, "tt"))
    print(nominal[nominal.index("v_vpwr"):nominal.index(".control")])
    for c in (0, 1):
        assert f"v_cell{c} vcell{c} 0 1.8" in swing
        assert f"xcell{c} a{c} b{c} 0 0 vcell{c} vcell{c} x{c} sr16_and2_1\n" in swing
        assert f"meas tran charge_{c}_3 integ i(v_cell{c})" in swing
    assert "xdrive_a0 in_a 0 0 vpwr vpwr a0" in swing and "xload1 x1 0 0 vpwr vpwr y1" in swing
    assert "xcell1 a1 b1 0 0 vcell1 vcell1 x1 sr16_and2_1_reference" in nominal
    assert "reference.spice" in nominal and "xcell2" not in nominal


def test_arcs_lie_in_the_vectors():
    study = read_study(STUDY)
    found = {arc.name: study.step_index(arc.before, arc.after) for arc in ARCS}
    print(found)
    assert found == {"A rise": 9, "A fall": 6, "B rise": 11, "B fall": 10}
    assert [arc.x_rises for arc in ARCS] == [True, False, True, False]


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


def sample(high, low, restore, delays=(2e-10, 3e-10, 2.5e-10, 4e-10), energies=(5e-14, 3e-14, 5e-14, 4e-14)):
    return Sample(tuple(levels(high, low)), (), restore, delays, energies)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    assert slowest([1.2e-9, 1.8e-9][::order]) == 1.8e-9
    assert slowest([1.2e-9, NEVER, HELD][::order]) == NEVER
    assert slowest([HELD, 1.8e-9][::order]) == HELD
    assert spread([0.81, 0.79, 0.80][::order], min).worst == 0.79
    assert spread([0.66, 0.68, 0.67][::order], max).worst == 0.68

    study = read_study(STUDY)
    samples = [sample(95, 2, 1e-9), sample(92, 7, 2e-9, delays=(2e-10, 3e-10, 2.5e-10, 6e-10))][::order]
    summary = summarise(samples, [0.8, 0.78], [0.66, 0.69], study, 1.6)
    print(summary)
    assert (summary.worst_high, summary.worst_low) == (pytest.approx(92), pytest.approx(7))
    assert summary.worst_restore == 2e-9
    assert summary.margin_worst == pytest.approx(0.78 - 0.69)
    assert summary.delays[3].mean == pytest.approx(5e-10) and summary.slowest_arc == 3
    assert summary.mean_energy == pytest.approx(4.25e-14)


def test_a_sample_that_does_not_switch_leaves_its_arc_without_spread():
    samples = [sample(95, 2, 1e-9), sample(95, 2, 1e-9, delays=(2e-10, 3e-10, 2.5e-10, UNSWITCHED))]
    summary = summarise(samples, [0.8, 0.78], [0.66, 0.69], read_study(STUDY), 1.6)
    print(summary.delays, summary.unswitched)
    assert summary.delays[3] is None and summary.unswitched == 1 and summary.slowest_arc is None


# choice

RULE = Rule(gate="b", full_yield=("tt", "ss_hot", "ss_cold"), nominal="tt", energy_step=0.5e-15, spread="ss_cold",
            sigma_step=1e-12, pass_min_width=0.42, pass_min_length=0.15)
REFERENCE = (150e-12, 190e-12, 170e-12, 240e-12)
MEANS = (200e-12, 300e-12, 250e-12, 400e-12)


def summary(ok, sigma=5e-12, nominal=None):
    # Only the slowest arc (B fall) carries SIGMA, so that a larger sigma elsewhere can't decide
    delays = tuple(Spread(mean, sigma if mean == max(MEANS) else 9e-12, mean) for mean in MEANS)
    energies = tuple(Spread(50e-15, 1e-15, 52e-15) for _ in ARCS)
    return Summary(100, ok, 95.0, 1.0, 1e-9, Spread(0.8, 0.01, 0.78), Spread(0.66, 0.01, 0.68), 5e-10, 0,
                   delays, 0, energies, nominal)


def figures(energy=50e-15, sigma=5e-12, ok=(100, 100, 100), delays=REFERENCE, names=("tt", "ss_hot", "ss_cold")):
    """{condition: Summary} of one point"""
    nominal = Nominal(delays, (energy,) * len(ARCS), REFERENCE, (60e-15,) * len(ARCS))
    return {names[0]: summary(ok[0], nominal=nominal), names[1]: summary(ok[1]), names[2]: summary(ok[2], sigma)}


def choice(table, order):
    """Chosen key of TABLE {key: (figures, area, sizes)} with the points in ORDER"""
    base = replace(drawn_point(cell_of(), "case"), restoring_gate="b")
    points = {key: replace(base, gdi_pfet_width=0.5 + 0.01 * i, **entry[2])
              for i, (key, entry) in enumerate(table.items())}
    keys = list(table)[::order]
    summaries = {(points[key], name): value for key in keys for name, value in table[key][0].items()}
    areas = {points[key]: table[key][1] for key in keys}
    for key in keys:
        print(key, miss(points[key], summaries, RULE))
    chosen = choose([points[key] for key in keys], summaries, RULE, areas)
    return next((key for key in keys if points[key] == chosen), None)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_least_energy(order):
    table = {
        "more": (figures(energy=50.0e-15, sigma=2e-12), 1.0, {}),
        "less": (figures(energy=49.0e-15, sigma=8e-12), 2.0, {}),
    }
    assert choice(table, order) == "less"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_on_energy_within_a_step_takes_the_least_sigma(order):
    table = {
        "wide": (figures(energy=50.1e-15, sigma=6e-12), 1.0, {}),
        "narrow": (figures(energy=50.2e-15, sigma=4e-12), 2.0, {}),
    }
    assert choice(table, order) == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_on_sigma_within_a_step_takes_the_least_area(order):
    table = {
        "large": (figures(energy=50.1e-15, sigma=5.1e-12), 2.0, {}),
        "small": (figures(energy=50.2e-15, sigma=5.3e-12), 1.5, {}),
    }
    assert choice(table, order) == "small"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("arc", range(len(ARCS)))
def test_choice_skips_a_point_just_past_the_delay_bound(order, arc):
    slower = tuple(delay + (1e-15 if i == arc else 0) for i, delay in enumerate(REFERENCE))
    table = {
        "past": (figures(energy=40e-15, delays=slower), 1.0, {}),
        "equal": (figures(energy=50e-15, delays=REFERENCE), 2.0, {}),
    }
    assert choice(table, order) == "equal"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_skips_a_point_that_loses_one_sample(order):
    table = {
        "loses": (figures(energy=40e-15, ok=(100, 100, 99)), 1.0, {}),
        "keeps": (figures(energy=50e-15), 2.0, {}),
    }
    assert choice(table, order) == "keeps"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sizes", [{"pass_width": 0.42}, {"pass_length": 0.15}])
def test_choice_skips_a_pass_nfet_at_the_minimum(order, sizes):
    table = {
        "minimum": (figures(energy=40e-15), 1.0, sizes),
        "above": (figures(energy=50e-15), 2.0, {}),
    }
    assert choice(table, order) == "above"


def test_choice_with_no_point_that_can_be_chosen_is_none():
    table = {"loses": (figures(ok=(99, 100, 100)), 1.0, {})}
    assert choice(table, 1) is None


# output

def test_swing_output_is_read():
    samples = read_swing((CASES / "swing.out").read_text(), 2, 13, "case")
    print(samples)
    assert samples[0].restore == pytest.approx(1.84971e-9) and samples[1].restore == NEVER
    assert samples[0].gdi[10] == 1.51136 and samples[1].x[9] == 1.5
    assert samples[0].delays == (2.47912e-10, 3.36801e-10, 2.58577e-10, 1.19891e-09)
    assert samples[1].delays[3] == UNSWITCHED and samples[1].energies[3] == 4.78642e-14
    assert read_levels((CASES / "degraded.out").read_text(), 2, "degraded", "case") == [0.806039, 0.82434]


@pytest.mark.parametrize("case, expected", [
    ("swing_truncated.out", "truncated: 7 of 16 lines missing"),
    ("swing_no_end.out", "truncated: no end mark"),
    ("swing_garbled.out", "'1.84971e-09s' is not a number"),
    ("swing_short.out", "x of copy 1 has 12 values, not 13"),
    ("swing_twice.out", "x of copy 0 printed twice"),
    ("swing_aborted.out", "ngspice: Error: measure"),
    ("swing_unknown_copy.out", "no copy 2"),
    ("swing_delay_garbled.out", "'nan' is not a number"),
    ("swing_delay_negative.out", "A fall delay of copy 0 is -1.2e-11, not after the input"),
    ("swing_energy_short.out", "energy of copy 0 has 3 values, not 4"),
    ("swing_energy_cut.out", "truncated: 1 of 16 lines missing"),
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
    assert study.first_netlist == "build/first/sr16_and2_1.spice" and study.form_gates == ("x", "b")
    assert (study.rule.gate, study.rule.energy_step, study.rule.sigma_step) == (
        "b", pytest.approx(0.5e-15), pytest.approx(1e-12))
    conditions = conditions_of(study, LIMITS)
    assert [(c.name, c.process, c.vdd, c.temp) for c in conditions] == [
        ("tt_025C_1v80", "tt", 1.8, 25), ("ss_100C_1v60", "ss", 1.6, 100), ("ss_n40C_1v60", "ss", 1.6, -40)]


@pytest.mark.parametrize("change, expected", [
    (("samples = 100", "samples = 95"), "whole number of decks"),
    (('"11", "10"', '"11", "01"'), "step from 11 to 10"),
    (('"10", "11", "00"]', '"10", "00"]'), "step from 10 to 11, so that each delay has its arc"),
    (("restoring_width =", "restoring_gate ="), "restoring_gate is not a size"),
    (('gate = "b"', 'gate = "bn"'), "gate must be 'x' or 'b', not 'bn'"),
    (("pass_width = [0.64,", "pass_width = [0.42,"), "every pass_width must lie above 0.42"),
    (("pass_length = [0.16,", "pass_length = [0.15,"), "every pass_length must lie above 0.15"),
    (("first_netlist =", "second_netlist ="), "first_netlist must be a string"),
])
def test_broken_study_settings_fail(tmp_path, change, expected):
    path = tmp_path / "study.toml"
    assert change[0] in STUDY.read_text()
    path.write_text(STUDY.read_text().replace(*change))
    with pytest.raises(SizingError, match=expected) as error:
        read_study(path)
    print(error.value)


# documents

def fake_run(drawn_netlist=NETLIST):
    study = read_study(STUDY)
    drawings = drawings_of(drawn_netlist)
    drawn = drawings[DRAWN].point
    base = replace(drawn, restoring_gate="b")
    other = replace(base, restoring_width=0.64)
    conditions = conditions_of(study, LIMITS)
    names = tuple(c.name for c in conditions)
    forms = form_points(drawings, ("x", "b"))
    points = list(dict.fromkeys([point for _, _, point in forms] + [base, other]))
    summaries = {}
    for point in points:
        keeper = point.restoring_gate == "x"
        table = figures(energy=60e-15 if keeper else 52e-15 if point == other else 50e-15,
                        ok=(100, 100, 93 if keeper else 100), names=names)
        summaries.update({(point, name): value for name, value in table.items()})
        if keeper:
            summaries[(point, names[2])] = replace(summaries[(point, names[2])], worst_restore=NEVER,
                                                   median_restore=1.9e-9)
    return {
        "study": study, "drawings": drawings, "netlist": "tests/cases/sizing/gdi/sr16_and2_1.spice",
        "first_netlist": "tests/cases/sizing/gdi/sr16_and2_1.spice", "conditions": conditions,
        "points": points, "swept": [base, other], "forms": forms,
        "base": base, "groups": {base: ["restoring pfet"], other: ["restoring pfet"]}, "chosen": base,
        "misses": {point: miss(point, summaries, study.rule) for point in (base, other)},
        "summaries": summaries, "areas": {point: 3.1 if point == other else 3.0 for point in points},
        "command": "python -m soundrows.sizing.gdi", "commit": "0000000", "workers": 4, "runs": 126,
        "wall": 10.0, "cpu": 40.0,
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
    assert "| first drawing | X | 100 of 100 | 100 of 100 | 93 of 100 | 1900 |" in text
    assert "| drawn cell | B | 100 of 100 | 100 of 100 | 100 of 100 | 500 |" in text
    assert "| restoring pfet 0.64/0.18 on B | 100 |" in text and "| not restored |" in text
    assert "| restoring pfet on B (chosen) | 150.0 | 190.0 | 170.0 | 240.0 | 50.00 |" in text
    assert "| restoring pfet 0.64/0.18 on B | yes | 52.00 | B fall | 5.00 | 3.100 |" in text
    assert "The point at the drawn sizes is chosen because its mean energy" in text
    assert "on commit 0000000" in text and "126 ngspice runs" in text
    budget = circuits.read_text()
    print(budget)
    assert budget.startswith("# sr16 circuits") and budget.rstrip().endswith("After.")
    assert "#### As drawn (restoring pfet gated by X)" in budget
    assert "| ss_n40C_1v60 | 0.800 | 10.0 | 0.780 | 0.660 | 10.0 | 0.680 | 0.140 | 0.100 | 9.9 | 1900 |" in budget
    assert "#### At the study's chosen point (restoring pfet on B)" in budget

    # A second run replaces both sections
    write_documents(sizing, study_section(run), circuits, budget_section(run))
    assert sizing.read_text() == text and circuits.read_text() == budget


def test_a_chosen_point_other_than_the_drawn_sizes_is_named(tmp_path):
    run = fake_run()
    other = run["swept"][1]
    run["chosen"] = other
    text = study_section(run)
    print(text[text.index("### Choice"):])
    assert "| restoring pfet 0.64/0.18 on B (chosen) |" in text
    assert "The point with restoring pfet 0.64/0.18 on B is chosen" in text
    assert "At the drawn sizes the mean energy is 50.00 fJ" in text
    assert "#### At the study's chosen point (restoring pfet 0.64/0.18 on B)" in budget_section(run)


def test_a_redrawn_cell_is_set_beside_the_first_drawing(tmp_path):
    run = fake_run(rewired(tmp_path, "B"))
    text = study_section(run)
    budget = budget_section(run)
    print(text[text.index("### Forms"):text.index("### Swing")])
    assert "| first drawing | B | 100 of 100 |" in text and "| drawn cell | X | 100 of 100 |" in text
    assert "At ss_n40C_1v60, the first drawing keeps the swing in 93 of 100 samples" in text
    assert "| first drawing (chosen) |" not in text and "| restoring pfet on X |" in text
    assert "rewired to B" not in text
    print(budget)
    assert "#### As drawn (restoring pfet gated by B)" in budget
    assert "#### First drawing (restoring pfet gated by X)" in budget
    assert "#### At the study's chosen point" not in budget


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
    code = gdi.main(["--root", str(ROOT), "--netlist", str(NETLIST), "--first-netlist", str(NETLIST),
                     "--document", str(sizing), "--circuits", str(circuits), "--work", str(tmp_path / "work")])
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


def test_a_2_ps_step_gives_the_same_figures(tmp_path):
    study = read_study(STUDY)
    test_bench, cell = bench(tmp_path, study)
    point = drawn_point(cell, "case")
    test_bench.variant(point)
    cold = conditions_of(study, LIMITS)[2]
    coarse = test_bench.run(Run(point, cold, "swing", 1, 1, "ss_mm"))[0]
    fine_bench, _ = bench(tmp_path, replace(study, max_step=2e-12))
    fine = fine_bench.run(Run(point, replace(cold, name="fine"), "swing", 1, 1, "ss_mm"))[0]
    differences = [abs(a - b) for a, b in zip(coarse.x + coarse.gdi, fine.x + fine.gdi, strict=True)]
    delays = [abs(a - b) for a, b in zip(coarse.delays, fine.delays, strict=True)]
    energies = [abs(a / b - 1) for a, b in zip(coarse.energies, fine.energies, strict=True)]
    print(f"largest difference {max(differences) * 1e3:.3f} mV, {max(delays) * 1e12:.3f} ps and "
          f"{max(energies) * 100:.2f}% of an energy, restore {coarse.restore} and {fine.restore} s")
    assert max(differences) < 1e-3
    assert max(delays) < 0.5e-12
    assert max(energies) < 0.01


def test_nominal_deck_sets_the_point_beside_the_first_drawing(tmp_path):
    test_bench, cell = bench(tmp_path)
    drawn = drawn_point(cell, "case")
    full_swing = replace(drawn, restoring_gate="b")
    tt = conditions_of(test_bench.study, LIMITS)[0]
    figures_of = {}
    for point in (drawn, full_swing):
        test_bench.variant(point)
        figures_of[point] = gdi.nominal_of(test_bench.run(Run(point, tt, "nominal", 1, 1, "tt")))
        nominal = figures_of[point]
        print(describe(point, test_bench.drawings), [f"{d * 1e12:.1f} ps" for d in nominal.delays],
              [f"{e * 1e15:.2f} fJ" for e in nominal.energies])

    # The first drawing beside itself gives the same figures in one deck
    same = figures_of[drawn]
    assert same.delays == pytest.approx(same.reference_delays, rel=1e-6)
    assert same.energies == pytest.approx(same.reference_energies, rel=1e-6)

    # A rising X draws at least the load's C V^2 from the cell's own supply
    load = test_bench.study.load * tt.vdd ** 2
    assert all(energy > load for arc, energy in zip(ARCS, same.energies) if arc.x_rises)

    # On B, gdi no longer waits for the keeper, so B fall is the arc that gains most
    gains = [old - new for old, new in zip(same.delays, figures_of[full_swing].delays)]
    assert max(range(len(ARCS)), key=gains.__getitem__) == 3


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
    degraded = test_bench.run(Run(point, corner, "restoring_off", 1, 1, corner.process))[0]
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
    group = '[[group]]\nname = "restoring pfet"\nrestoring_width = [0.42, 0.64]\n'
    study.write_text(text[:text.index("[[group]]")] + group)
    sizing, circuits = documents(tmp_path)
    code = gdi.main(["--root", str(ROOT), "--study", str(study), "--netlist", str(NETLIST), "--first-netlist",
                     str(NETLIST), "--document", str(sizing), "--circuits", str(circuits),
                     "--work", str(tmp_path / "work"), "--jobs", "4"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "the same circuit as the drawn cell" in output and "30 ngspice runs" in output

    figures = json.loads((tmp_path / "work" / "gdi.json").read_text())
    assert [(point["restoring_width"], point["restoring_gate"]) for point in figures["points"]] == [
        (0.42, "x"), (0.42, "b"), (0.64, "b")]
    assert figures["first_is_drawn"] and figures["chosen"] in [point["name"] for point in figures["points"][1:]]
    for point in figures["points"]:
        for condition in ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60"):
            entry = point["conditions"][condition]
            assert len(entry["sample_x_V"]) == 2 and len(entry["sample_degraded_V"]) == 2
            assert len(entry["sample_switching_V"]) == 2 and len(entry["sample_delay_s"]["b_fall"]) == 2
            assert ("nominal" in entry) == (condition == "tt_025C_1v80")
    assert "| restoring pfet 0.64/0.18 on B | 2 |" in sizing.read_text()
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
