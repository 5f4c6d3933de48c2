"""sr16_and2_1 beside sky130_fd_sc_hd__and2_1"""

import dataclasses
import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from soundrows.char.specify import text
from soundrows.sidebyside import (
    LOAD_VARIABLES,
    SLEW_VARIABLES,
    TEMPLATES,
    attribute,
    condition_key,
    index_numbers,
    read_units,
    related,
    value_rows,
)
from soundrows.sizing import SizingError
from soundrows.sizing.kitpair import (
    ARCS,
    FIRST_COMMIT,
    FIRST_LEF,
    STATES,
    Arc,
    committed_area,
    figures,
    main,
    measure,
    parser,
    read_output,
    setup,
    state_key,
    worst,
    write_deck,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kitpair"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELL = "sky130_fd_sc_hd__and2_1"
KIT_NETLIST = ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"

# Stand-ins for the drawn sr16 cell and its first drawing: the schematic-level netlist for both and a LEF
# with the present SIZE only, while the first drawing's area still comes from its commit
STAND_IN = ["--netlist", str(CASES / "sr16_and2_1_schematic.spice"), "--lef", str(CASES / "sr16_and2_1.lef"),
            "--first-netlist", str(CASES / "sr16_and2_1_schematic.spice")]


def arguments():
    return parser().parse_args(["--root", str(ROOT), *STAND_IN])


def bench():
    return setup(arguments())[2]


def arc(key):
    return next(arc for arc in ARCS if arc.key == key)


# ngspice output

def test_output_is_read():
    results = read_output((CASES / "kitpair.out").read_text(), "case")
    print(results[("A_rise", "kit")])
    assert len(results) == 3 * (len(ARCS) + len(STATES))
    assert results[("A_rise", "kit")] == {"delay": 1.33032e-10, "slew": 7.42172e-11, "charge": -1.29533e-14,
                                          "input": 2.92643e-15}
    assert results[("leak_A1B1", "sr16")] == {"power": 2.72026e-11}
    assert results[("B_fall", "first")]["delay"] == 2.39999e-10


def test_output_of_two_cells_is_read_for_their_roles_only():
    text = "".join(line for line in (CASES / "kitpair.out").read_text().splitlines(keepends=True)
                   if " first " not in line)
    results = read_output(text, "case", ("sr16", "kit"))
    print(sorted({role for _, role in results}))
    assert len(results) == 2 * (len(ARCS) + len(STATES))
    with pytest.raises(SizingError, match="truncated: 8 of 24 results missing, first A_rise of first"):
        read_output(text, "case")


def test_energy_leaves_out_the_load_on_a_rising_output_only():
    conditions = bench()
    found = figures(read_output((CASES / "kitpair.out").read_text(), "case"), "kit", conditions)
    swing = conditions.load * conditions.vdd ** 2
    print({key: value * 1e15 for key, value in found["own energy"].items()})
    assert found["energy"]["A_rise"] == pytest.approx(1.29533e-14 * 1.8)
    assert found["own energy"]["A_rise"] == pytest.approx(1.29533e-14 * 1.8 - swing)
    assert found["own energy"]["A_fall"] == pytest.approx(7.02597e-15 * 1.8)
    assert found["leakage"]["leak_A0B0"] == 2.72006e-12


def test_input_capacitance_is_the_charge_into_the_pin_over_vdd():
    conditions = bench()
    found = figures(read_output((CASES / "kitpair.out").read_text(), "case"), "first", conditions)
    print({key: value * 1e15 for key, value in found["input capacitance"].items()})
    assert found["input capacitance"]["A_rise"] == pytest.approx(1.34694e-14 / 1.8)
    assert found["input capacitance"]["A_fall"] == pytest.approx(1.34719e-14 / 1.8)


@pytest.mark.parametrize("case, expected", [
    ("kitpair_truncated.out", "truncated: 3 of 24 results missing, first leak_A1B1 of sr16"),
    ("kitpair_no_end.out", "truncated: no end mark"),
    ("kitpair_garbled.out", "B_fall of kit: delay is not a number"),
    ("kitpair_empty_value.out", "A_fall of kit: delay is not a number"),
    ("kitpair_unreadable.out", "leak_A0B1 of kit: pow is not a number"),
    ("kitpair_failed_measure.out", "ngspice: Error: measure  d_A_fall_kit"),
    ("kitpair_missing_figure.out", "A_rise of kit: printed \\['charge', 'delay', 'input'\\]"),
    ("kitpair_twice.out", "A_rise of kit printed twice"),
    ("kitpair_unsettled.out", "B_rise: the sr16 output did not settle"),
    ("kitpair_wrong_level.out", "leak_A1B1: the sr16 output is not at the level"),
])
def test_broken_output_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        read_output((CASES / case).read_text(), "case")
    print(error.value)


def test_zero_leakage_fails():
    results = read_output((CASES / "kitpair_zero_leakage.out").read_text(), "case")
    with pytest.raises(SizingError, match="kit A = 0, B = 0: leakage is 0 W, not positive") as error:
        figures(results, "kit", bench())
    print(error.value)


def test_no_charge_into_an_input_fails():
    results = read_output((CASES / "kitpair_no_input_charge.out").read_text(), "case")
    with pytest.raises(SizingError, match="first A rise: the input drew 0 C") as error:
        figures(results, "first", bench())
    print(error.value)


# worst of two arcs

@pytest.mark.parametrize("rising", [True, False])
def test_worst_takes_the_slower_arc_in_either_order(rising):
    arcs = [arc for arc in ARCS if arc.rising == rising]
    first, second = (one.key for one in arcs)
    for slower, values in ((arcs[1], {first: 100e-12, second: 101e-12}),
                           (arcs[0], {first: 101e-12, second: 100e-12})):
        picked = worst(values, arcs)
        print(values, picked)
        assert picked == (slower, 101e-12)


def test_worst_of_equal_arcs_takes_the_first():
    arcs = [Arc("A", True), Arc("B", True)]
    assert worst({"A_rise": 1.0, "B_rise": 1.0}, arcs) == (arcs[0], 1.0)


# inputs

@pytest.mark.parametrize("option, value, expected", [
    ("--netlist", "no_such.spice", "no_such.spice: can't read the extracted netlist"),
    ("--lef", "no_such.lef", "no_such.lef: no such file"),
    ("--lef", "other_macro.lef", "other_macro.lef: no macro sr16_and2_1"),
    ("--netlist", "wrong_ports.spice", "wrong_ports.spice: sr16_and2_1 has ports A B VGND VNB VPB VPWR Y"),
    ("--kit-netlist", "no_such.spice", "no_such.spice: can't read the extracted netlist"),
    ("--first-netlist", "no_such.spice", "no_such.spice: can't read the extracted netlist"),
    ("--first-netlist", "first_truncated.spice", "first_truncated.spice: subcircuit sr16_and2_1 has no .ends"),
    ("--first-netlist", "first_twice.spice", "first_twice.spice: defines sr16_and2_1 2 times, not once"),
    ("--first-netlist", "first_unended.spice", "first_unended.spice: subcircuit sr16_and2_1 does not end"),
    ("--first-netlist", "wrong_ports.spice", "wrong_ports.spice: sr16_and2_1 has ports A B VGND VNB VPB VPWR Y"),
])
def test_missing_or_wrong_input_fails(option, value, expected, tmp_path, capsys):
    output = tmp_path / "and2_1.md"
    code = main(["--root", str(ROOT), *STAND_IN, option, str(CASES / value), "--work", str(tmp_path / "work"),
                 "--output", str(output)])
    message = capsys.readouterr().err
    print(message)
    assert code == 2
    assert expected in message
    assert not output.exists()


@pytest.mark.parametrize("option, value, expected", [
    ("--first-commit", "0000000", "no commit 0000000 (fatal: "),
    ("--first-lef", "lef/no_such.lef", f"no file lef/no_such.lef at {FIRST_COMMIT} (fatal: "),
    ("--first-lef", "lef/sr16_inv_2.lef", f"lef/sr16_inv_2.lef at {FIRST_COMMIT}: no macro sr16_and2_1"),
])
def test_missing_first_commit_or_lef_fails(option, value, expected, tmp_path, capsys):
    output = tmp_path / "and2_1.md"
    code = main(["--root", str(ROOT), *STAND_IN, option, value, "--work", str(tmp_path / "work"),
                 "--output", str(output)])
    message = capsys.readouterr().err
    print(message)
    assert code == 2
    assert expected in message
    assert not output.exists()


def test_defaults_find_the_first_drawing():
    defaults = parser().parse_args([])
    print(defaults.first_netlist, defaults.first_commit, defaults.first_lef)
    assert defaults.first_netlist == "build/first/sr16_and2_1.spice"
    assert committed_area(ROOT, defaults.first_commit, defaults.first_lef, "sr16_and2_1") == (FIRST_COMMIT, 20.0192)


def test_transient_just_past_the_step_limit_fails():
    cells, ports, conditions, models = setup(arguments())
    steps = conditions.stop / conditions.settings.step(conditions.slew)
    print(f"{steps:.0f} steps")
    at_limit = dataclasses.replace(conditions.settings, max_steps=int(steps) + 1)
    write_deck(cells, ports, dataclasses.replace(conditions, settings=at_limit), models)
    past_limit = dataclasses.replace(conditions.settings, max_steps=int(steps) - 1)
    with pytest.raises(SizingError, match="more than"):
        write_deck(cells, ports, dataclasses.replace(conditions, settings=past_limit), models)


def test_deck_loads_one_section_and_gives_each_cell_its_own_supply():
    cells, ports, conditions, models = setup(arguments())
    deck = write_deck(cells, ports, conditions, models)
    assert deck.splitlines()[0] == f"* sr16_and2_1 and sr16_and2_1_first beside {KIT_CELL} at tt_025C_1v80"
    assert not re.search(r"^\.lib\b", deck, re.M | re.I)
    assert "set num_threads=1" in deck
    assert f"x_kit a_kit b_kit 0 0 vpwr_kit vpwr_kit x_kit {KIT_CELL}" in deck
    assert "x_sr16 a_sr16 b_sr16 0 0 vpwr_sr16 vpwr_sr16 x_sr16 sr16_and2_1" in deck
    assert "v_a_kit a a_kit 0" in deck
    assert "c_kit x_kit 0 5e-15" in deck


def test_deck_sets_three_cells_under_distinct_subcircuit_names():
    cells, ports, conditions, models = setup(arguments())
    deck = write_deck(cells, ports, conditions, models)
    instances = re.findall(r"^x_(\w+) .* (\S+)$", deck, re.M)
    defined = re.findall(r"^\.subckt\s+(\S+)", deck, re.M | re.I)
    included = re.findall(r'^\.include "([^"]+\.spice)"', deck, re.M)
    print(instances, defined, [Path(name).name for name in included][-2:])
    assert instances == [("sr16", "sr16_and2_1"), ("first", "sr16_and2_1_first"), ("kit", KIT_CELL)]

    # The first drawing is written out under its new name, the other two are included as they are
    assert defined == ["sr16_and2_1_first"]
    assert re.search(r"^\.ends sr16_and2_1_first$", deck, re.M)
    assert [Path(name).name for name in included][-2:] == ["sr16_and2_1_schematic.spice", f"{KIT_CELL}.spice"]
    assert deck.count("XMPK gdi X VPWR VPB") == 1

    # Refuse a deck that would define one name twice
    clash = [cells[0], dataclasses.replace(cells[1], subckt="sr16_and2_1"), cells[2]]
    with pytest.raises(SizingError, match="define a subcircuit twice") as error:
        write_deck(clash, ports, conditions, models)
    print(error.value)


# whole runs

def test_command_writes_the_table(tmp_path, capsys):
    assert KIT_NETLIST.is_file(), f"extract the kit cell first (signoff extract signoff/kitcells.toml {KIT_CELL})"
    output = tmp_path / "and2_1.md"
    code = main(["--root", str(ROOT), *STAND_IN, "--work", str(tmp_path / "work"), "--output", str(output)])
    print(capsys.readouterr().out)
    assert code == 0
    document = output.read_text()
    print(document)
    first = document.splitlines()[0]
    assert first.startswith("<!-- Generated by python -m soundrows.sizing.kitpair --root ")
    assert re.search(r" on commit [0-9a-f]{7,}.*, from one ngspice run of [\d.]+ s wall and [\d.]+ s CPU", first)
    assert f"| figure | sr16_and2_1 | sr16_and2_1 first drawing ({FIRST_COMMIT}) | {KIT_CELL} | ratio | " \
           "first drawing ratio |" in document
    assert "| area (um2) | 15.01 | 20.02 | 6.256 | 2.40 | 3.20 |" in document
    assert f"committed at {FIRST_COMMIT}" in document
    assert "Both sr16 columns and the kit column are extracted netlists" in document
    assert len(re.findall(r"^\| worst (rise|fall) delay \(ps\) (\| [\d.]+ \([AB]\) ){3}\|", document, re.M)) == 2
    assert len(re.findall(r"^\| input capacitance, [AB] (rise|fall) \(fF\) (\| [\d.]+ ){5}\|$", document,
                          re.M)) == 4


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """The kit cell's figures from one run with the sr16 stand-ins beside it"""
    assert KIT_NETLIST.is_file(), f"extract the kit cell first (signoff extract signoff/kitcells.toml {KIT_CELL})"
    cells, ports, conditions, models = setup(arguments())
    found, wall, cpu = measure(cells, ports, conditions, models, tmp_path_factory.mktemp("kitpair"))
    print(f"ngspice {wall:.1f} s wall, {cpu:.1f} s CPU")
    return found["kit"], conditions


# The kit's Liberty

def kit_liberty():
    """The tt Liberty's header and its and2_1 group, parsed alone because the whole file takes 15 s"""
    whole = KIT_LIB.read_text()
    header = whole[:whole.index("\n    cell (")]
    start = whole.index(f'\n    cell ("{KIT_CELL}")')
    depth = 0
    for end in range(whole.index("{", start), len(whole)):
        depth += {"{": 1, "}": -1}.get(whole[end], 0)
        if depth == 0:
            break
    return parse_liberty(header + whole[start:end + 1] + "\n}\n")


def interpolate(points, values, target):
    """Linear interpolation in rising POINTS, never past their ends"""
    assert points[0] <= target <= points[-1], f"{target:g} lies outside the index {points[0]:g} to {points[-1]:g}"
    i = max(k for k in range(len(points) - 1) if points[k] <= target)
    share = (target - points[i]) / (points[i + 1] - points[i])
    return values[i] + share * (values[i + 1] - values[i])


def bilinear(slews, loads, rows, slew, load):
    """Bilinear interpolation in a table of ROWS by slew and columns by load"""
    column = [interpolate(loads, row, load) for row in rows]
    return interpolate(slews, column, slew)


def table(library, group, name, scale):
    """(slews in s, loads in F, rows by slew) of the table NAME in GROUP, each value times SCALE"""
    tables = group.get_groups(name)
    assert len(tables) == 1, f"{len(tables)} {name} tables"
    template = next(t for t in library.groups
                    if t.group_name in TEMPLATES and text(t.args[0]) == text(tables[0].args[0]))
    variables = [text(attribute(template, f"variable_{n}", name)) for n in (1, 2)]
    indices = [[float(value) for value in index_numbers(attribute(tables[0], f"index_{n}", name), name, "index")]
               for n in (1, 2)]
    rows = [[float(value) * scale for value in row] for row in value_rows(attribute(tables[0], "values", name), name)]
    units = read_units(library, "Liberty")
    if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        indices.reverse()
        rows = [list(column) for column in zip(*rows)]
    else:
        assert variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES, variables
    slews = [value * float(units.time) * 1e-9 for value in indices[0]]
    loads = [value * float(units.capacitance) * 1e-12 for value in indices[1]]
    return slews, loads, rows


def one_group(groups, what):
    assert len(groups) == 1, f"{len(groups)} {what}"
    return groups[0]


def test_interpolation_is_exact_at_the_index_and_linear_between():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert bilinear([1, 2], [10, 20], rows, 1, 10) == 1.0
    assert bilinear([1, 2], [10, 20], rows, 2, 20) == 5.0
    assert bilinear([1, 2], [10, 20], rows, 1.5, 15) == pytest.approx((1 + 2 + 3 + 5) / 4)
    with pytest.raises(AssertionError, match="outside the index"):
        bilinear([1, 2], [10, 20], rows, 2.01, 15)


@pytest.fixture(scope="module")
def liberty():
    library = kit_liberty()
    cell = one_group(library.get_groups("cell"), KIT_CELL)
    return library, cell


def threshold(library, name):
    return float(attribute(library, name, "Liberty"))


def index_slew(library, conditions, sense):
    """The input slew as the Liberty's index gives it, exact for a straight ramp"""
    lower = threshold(library, f"slew_lower_threshold_pct_{sense}")
    upper = threshold(library, f"slew_upper_threshold_pct_{sense}")
    derate = float(attribute(library, "slew_derate_from_library", "Liberty", required=False) or 1)
    return conditions.settings.ramp(conditions.slew) * (upper - lower) / 100 / derate


def pin_group(cell, name):
    return one_group([pin for pin in cell.get_groups("pin") if text(pin.args[0]) == name], f"pins {name}")


def timing_expected(library, cell, conditions):
    """{figure: {arc: (value of its own edge, value of the other edge)}} at the bench's slew and load"""
    settings = conditions.settings
    derate = float(attribute(library, "slew_derate_from_library", "Liberty", required=False) or 1)
    output = pin_group(cell, "X")
    expected = {"delay": {}, "slew": {}}
    for one in ARCS:
        sense, other = ("rise", "fall") if one.rising else ("fall", "rise")
        assert threshold(library, f"input_threshold_pct_{sense}") == settings.delay_pct
        assert threshold(library, f"output_threshold_pct_{sense}") == settings.delay_pct

        # Compare an output slew only where the thresholds agree, because an output edge is no ramp
        lower = threshold(library, f"slew_lower_threshold_pct_{sense}")
        upper = threshold(library, f"slew_upper_threshold_pct_{sense}")
        assert (lower, upper) == (settings.slew_low_pct, settings.slew_high_pct), \
            f"the Liberty's output slews run from {lower}% to {upper}%"

        timing = one_group([g for g in output.get_groups("timing") if related(g, one.pin)], f"timing of {one.pin}")
        slew_in = index_slew(library, conditions, sense)

        def at(name, scale=1.0):
            return bilinear(*table(library, timing, name, 1e-9 * scale), slew_in, conditions.load)

        expected["delay"][one.key] = (at(f"cell_{sense}"), at(f"cell_{other}"))
        expected["slew"][one.key] = (at(f"{sense}_transition", derate), at(f"{other}_transition", derate))
    return expected


def timing_misses(found, expected):
    """Each delay off by more than 15% and slew by more than 25%, or nearer the other edge's value"""
    misses = []
    for figure, tolerance in (("delay", 0.15), ("slew", 0.25)):
        for key, (same, other) in expected[figure].items():
            value = found[figure][key]
            if abs(value / same - 1) > tolerance or abs(value - same) >= abs(value - other):
                misses.append(f"{figure} {key} {value * 1e12:.1f} ps against {same * 1e12:.1f} ps "
                              f"(other edge {other * 1e12:.1f} ps)")
    return misses


def leakage_expected(library, cell):
    units = read_units(library, "Liberty")
    expected = {}
    for state in STATES:
        wanted = condition_key(f"{'' if state[0] else '!'}A&{'' if state[1] else '!'}B", "case")
        groups = [g for g in cell.get_groups("leakage_power")
                  if condition_key(text(attribute(g, "when", "leakage_power")), "Liberty") == wanted]
        value = attribute(one_group(groups, f"leakage_power when {wanted}"), "value", "leakage_power")
        expected[state_key(state)] = float(value) * float(units.leakage) * 1e-9
    return expected


def leakage_misses(measured, expected):
    return measured <= expected / 2 or measured >= expected * 2


def energy_expected(library, cell, conditions, one):
    """Own and total energy of ONE from the Liberty, and the load slope of the output's table

    The Liberty's internal energy of an output edge is what the cell draws from VPWR over the
    edge less half the load's C V^2, which a power tool adds back as switching energy on every
    edge. The input pin's own internal_power holds the part that the input's edge couples into
    VPWR. The load slope of the output's table, V^2 / 2, shows the half C V^2.
    """
    units = read_units(library, "Liberty")
    scale = float(units.energy) * 1e-12
    sense = "rise" if one.rising else "fall"
    slew_in = index_slew(library, conditions, sense)
    half_swing = conditions.load * conditions.vdd ** 2 / 2

    power = one_group([g for g in pin_group(cell, "X").get_groups("internal_power") if related(g, one.pin)],
                      f"internal_power of X from {one.pin}")
    slews, loads, rows = table(library, power, f"{sense}_power", scale)
    output_energy = bilinear(slews, loads, rows, slew_in, conditions.load)
    slope = (bilinear(slews, loads, rows, slew_in, loads[-1]) - bilinear(slews, loads, rows, slew_in, loads[-2])) \
        / (loads[-1] - loads[-2])

    group = one_group(pin_group(cell, one.pin).get_groups("internal_power"), f"internal_power of {one.pin}")
    edge = one_group(group.get_groups(f"{sense}_power"), f"{sense}_power of {one.pin}")
    index = [float(value) * float(units.time) * 1e-9
             for value in index_numbers(attribute(edge, "index_1", one.pin), one.pin, "index_1")]
    values = [float(value) * scale for value in value_rows(attribute(edge, "values", one.pin), one.pin)[0]]
    input_energy = interpolate(index, values, slew_in)

    print(f"{one.label}: X {sense}_power {output_energy * 1e15:.2f} fJ, {one.pin} {sense}_power "
          f"{input_energy * 1e15:.2f} fJ, half C V^2 {half_swing * 1e15:.2f} fJ")
    if one.rising:
        own = output_energy + input_energy - half_swing
    else:
        own = output_energy + input_energy + half_swing
    return {"own energy": own, "energy": output_energy + input_energy + half_swing}, slope


def energy_misses(found, expected, one):
    return [f"{figure} {one.key} {found[figure][one.key] * 1e15:.2f} fJ against {value * 1e15:.2f} fJ"
            for figure, value in expected.items() if abs(found[figure][one.key] / value - 1) > 0.3]


def test_kit_delay_and_slew_agree_with_its_liberty(kit, liberty):
    found, conditions = kit
    expected = timing_expected(*liberty, conditions)
    for figure in ("delay", "slew"):
        for key, (same, other) in expected[figure].items():
            print(f"{figure} {key}: {found[figure][key] * 1e12:.1f} ps against {same * 1e12:.1f} ps, "
                  f"other edge {other * 1e12:.1f} ps")
    assert timing_misses(found, expected) == []


GIDL_STATE = (1, 1)


@pytest.mark.parametrize("state", [
    pytest.param(state, marks=pytest.mark.xfail(strict=True, reason=(
        "With A and B high, the kit's models give each of the two off pfet_01v8_hvt of the first stage "
        "2.2 pA of GIDL, which is 8.1 of the 8.3 pW measured. The kit's own schematic netlist gives 8.4 pW "
        "and its Liberty 1.47 pW."))) if state == GIDL_STATE else state
    for state in STATES])
def test_kit_leakage_agrees_with_its_liberty(kit, liberty, state):
    found, _ = kit
    expected = leakage_expected(*liberty)[state_key(state)]
    measured = found["leakage"][state_key(state)]
    print(f"A = {state[0]}, B = {state[1]}: {measured * 1e12:.3g} pW against {expected * 1e12:.3g} pW")
    assert not leakage_misses(measured, expected)


def test_kit_energy_of_a_rise_agrees_with_its_liberty(kit, liberty):
    found, conditions = kit
    one = arc("A_rise")
    expected, slope = energy_expected(*liberty, conditions, one)
    print(f"rise_power grows by {slope:.3f} pJ/pF with the load, and V^2 / 2 is {conditions.vdd ** 2 / 2:.3f}")
    print(f"own {found['own energy'][one.key] * 1e15:.2f} fJ against {expected['own energy'] * 1e15:.2f} fJ, "
          f"total {found['energy'][one.key] * 1e15:.2f} fJ against {expected['energy'] * 1e15:.2f} fJ")
    assert slope == pytest.approx(conditions.vdd ** 2 / 2, rel=0.05)
    assert energy_misses(found, expected, one) == []


def swapped(values, first, second):
    return {**values, first: values[second], second: values[first]}


def scaled(values, key, factor):
    return {**values, key: values[key] * factor}


def test_cross_check_catches_a_factor_of_two_and_swapped_edges(kit, liberty):
    found, conditions = kit
    timing = timing_expected(*liberty, conditions)
    leakage = leakage_expected(*liberty)
    one = arc("A_rise")
    energy, _ = energy_expected(*liberty, conditions, one)

    # Plant each error in a copy of the measured figures
    for figure in ("delay", "slew"):
        for key in ("A_rise", "B_fall"):
            for factor in (2, 0.5):
                planted = {**found, figure: scaled(found[figure], key, factor)}
                print(figure, key, factor, timing_misses(planted, timing))
                assert timing_misses(planted, timing)
        for first, second in (("A_rise", "A_fall"), ("B_rise", "B_fall")):
            planted = {**found, figure: swapped(found[figure], first, second)}
            print(figure, first, second, timing_misses(planted, timing))
            assert len(timing_misses(planted, timing)) == 2
    for state in STATES[:3]:
        for factor in (2, 0.5):
            assert leakage_misses(leakage[state_key(state)] * factor, leakage[state_key(state)])
    for figure in ("own energy", "energy"):
        for factor in (2, 0.5):
            assert energy_misses({**found, figure: scaled(found[figure], one.key, factor)}, energy, one)
        assert energy_misses({**found, figure: swapped(found[figure], "A_rise", "A_fall")}, energy, one)
