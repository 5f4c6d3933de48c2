"""sr16_ha_1 beside sky130_fd_sc_hd__ha_1"""

import dataclasses
import re
from pathlib import Path

import pytest

from soundrows.sizing import SizingError
from soundrows.sizing.kitpair_ha import (
    ARCS,
    OUTPUTS,
    STATES,
    document,
    figures,
    logic,
    main,
    parser,
    pass_inputs,
    pass_paragraph,
    read_output,
    setup,
    source_sentence,
    write_deck,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kitpair_ha"
KIT_CELL = "sky130_fd_sc_hd__ha_1"
KIT_NETLIST = ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"

# Stand-ins for the drawn sr16 cell: its schematic netlist and a LEF with a SIZE of eleven sites
STAND_IN = ["--netlist", str(CASES / "sr16_ha_1_schematic.spice"), "--lef", str(CASES / "sr16_ha_1.lef")]


def arguments(*extra):
    return parser().parse_args(["--root", str(ROOT), *STAND_IN, *extra])


def arc(key):
    return next(arc for arc in ARCS if arc.key == key)


def recorded():
    return read_output((CASES / "kitpair_ha.out").read_text(), "case")


# arcs

def test_sum_switches_on_every_arc_and_cout_with_the_other_input_high():
    for one in ARCS:
        print(one.key, one.effect)
        assert "SUM" in one.switched
        assert ("COUT" in one.switched) == bool(one.side)
        assert one.switched.get("COUT", one.rising) == one.rising
        assert one.switched["SUM"] == (one.rising != bool(one.side))
    assert len({one.key for one in ARCS}) == 8


def test_logic_is_a_half_adder():
    for a, b in STATES:
        assert logic(a, b) == {"SUM": (a + b) % 2, "COUT": (a + b) // 2}


# deck

def test_deck_loads_both_outputs_and_measures_each_switching_one():
    cells, ports, bench, models = setup(arguments())
    deck = write_deck(cells, ports, bench, models)
    lines = deck.splitlines()
    assert lines[0] == f"* sr16_ha_1 beside {KIT_CELL} at tt_025C_1v80"
    assert "set num_threads=1" in lines
    assert not re.search(r"^\.lib\b", deck, re.M | re.I)
    assert not re.search(r"^\.include .*(sr16_ha_1_schematic|sky130_fd_sc_hd__ha_1)\.spice", deck, re.M | re.I)

    # Both cells on their own supply, inputs and outputs, each output with its own load
    for role, name in (("sr16", "sr16_ha_1"), ("kit", KIT_CELL)):
        assert f"x_{role} a_{role} b_{role} 0 0 vpwr_{role} vpwr_{role} cout_{role} sum_{role} {name}" in lines
        assert f"c_{role}_sum sum_{role} 0 5e-15" in lines
        assert f"c_{role}_cout cout_{role} 0 5e-15" in lines
        assert f"v_vpwr_{role} vpwr_{role} 0 1.8" in lines
    print([line for line in lines if line.startswith(("x_", "c_"))])

    # One delay measure for each output that an arc switches, and none for COUT where it holds
    measures = [line.strip() for line in lines if line.strip().startswith("meas tran d_")]
    for one in ARCS:
        for out in OUTPUTS:
            for role in ("sr16", "kit"):
                found = [line for line in measures if line.startswith(f"meas tran d_{out.lower()}_{one.key}_{role} ")]
                assert len(found) == (1 if out in one.switched else 0), (one.key, out, role)
                if found:
                    trigger = f"trig v({one.pin.lower()}) val=0.9 {'rise' if one.rising else 'fall'}=1"
                    target = f"targ v({out.lower()}_{role}) val=0.9 {'rise' if one.switched[out] else 'fall'}=LAST"
                    assert trigger in found[0] and target in found[0], found[0]
    print(next(line for line in measures if "d_cout_B_fall_A1_sr16" in line))

    # Each subcircuit copied in once under its own name
    assert re.findall(r"^\.subckt\s+(\S+)", deck, re.M | re.I) == ["sr16_ha_1", KIT_CELL]
    assert re.findall(r"^\.ends\s+(\S+)", deck, re.M | re.I) == ["sr16_ha_1", KIT_CELL]


def test_deck_checks_both_output_levels_before_it_measures():
    cells, ports, bench, models = setup(arguments())
    deck = write_deck(cells, ports, bench, models)
    section = deck[deck.index("* A rise, B high"):deck.index("* A fall, B low")]
    print(section[:600])
    assert "if abs(v(sum_sr16)[length(v(sum_sr16))-1] - 0) < 0.018" in section
    assert "if abs(v(cout_sr16)[length(v(cout_sr16))-1] - 1.8) < 0.018" in section
    assert 'echo "@@ A_rise_B1 sr16 unsettled SUM"' in section
    assert 'echo "@@ A_rise_B1 kit unsettled COUT"' in section
    assert 'echo "@@ leak_A1B1 kit wrong-level COUT"' in deck


# ngspice output

def test_recorded_output_is_read():
    results = recorded()
    print(results[("A_rise_B1", "kit")])
    assert len(results) == 2 * (len(ARCS) + len(STATES))
    assert results[("A_rise_B1", "kit")] == {"delay_sum": 2.34993e-10, "slew_sum": 4.36733e-11,
                                             "delay_cout": 1.61006e-10, "slew_cout": 7.57538e-11,
                                             "charge": -1.82155e-14, "input": 6.11037e-15}
    assert sorted(results[("A_rise_B0", "sr16")]) == ["charge", "delay_sum", "input", "slew_sum"]
    assert results[("leak_A1B1", "sr16")] == {"power": 4.42032e-11}


@pytest.mark.parametrize("case, expected", [
    ("kitpair_ha_truncated.out", "truncated: 3 of 24 results missing, first leak_A1B0 of kit"),
    ("kitpair_ha_no_end.out", "truncated: no end mark"),
    ("kitpair_ha_garbled.out", "B_fall_A1 of kit: delay_cout is not a number"),
    ("kitpair_ha_empty_value.out", "A_fall_B0 of kit: delay_sum is not a number"),
    ("kitpair_ha_failed_measure.out", "ngspice: Error: measure  d_cout_A_fall_B1_kit"),
    ("kitpair_ha_missing_figure.out", "A_rise_B1 of kit: printed \\['charge', 'delay_cout', 'delay_sum', 'input', "
                                      "'slew_sum'\\]"),
    ("kitpair_ha_cout_with_side_low.out", "A_rise_B0 of sr16: printed \\['charge', 'delay_cout'"),
    ("kitpair_ha_twice.out", "A_rise_B1 of kit printed twice"),
    ("kitpair_ha_unsettled.out", "B_rise_A1: COUT of sr16 did not settle"),
    ("kitpair_ha_wrong_level.out", "leak_A1B1: SUM of sr16 is not at the level"),
    ("kitpair_ha_unknown_arc.out", "can't read '@@ B_fall sr16"),
])
def test_broken_output_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        read_output((CASES / case).read_text(), "case")
    print(error.value)


@pytest.mark.parametrize("case, role, expected", [
    ("kitpair_ha_zero_leakage.out", "kit", "kit A = 0, B = 0: leakage is 0 W, not positive"),
    ("kitpair_ha_no_input_charge.out", "sr16", "sr16 A rise, B low: the input drew 0 C"),
    ("kitpair_ha_negative_delay.out", "kit", "kit B fall, A low: delay to SUM is -1.2e-12 s, not positive"),
])
def test_impossible_figure_fails(case, role, expected):
    results = read_output((CASES / case).read_text(), "case")
    with pytest.raises(SizingError, match=expected) as error:
        figures(results, role, setup(arguments())[2])
    print(error.value)


# figures

def test_an_edge_that_switches_both_outputs_has_one_energy():
    bench = setup(arguments())[2]
    found = figures(recorded(), "kit", bench)
    swing = bench.load * bench.vdd ** 2
    print({key: round(value * 1e15, 3) for key, value in found["own energy"].items()})
    assert sorted(found["energy"]) == sorted(one.key for one in ARCS)
    assert found["energy"]["A_rise_B1"] == pytest.approx(1.82155e-14 * 1.8)

    # Leave out one load for the one rising output, whether that is COUT or SUM
    assert found["own energy"]["A_rise_B1"] == pytest.approx(1.82155e-14 * 1.8 - swing)
    assert found["own energy"]["A_fall_B1"] == pytest.approx(2.4741e-14 * 1.8 - swing)
    assert found["own energy"]["A_rise_B0"] == pytest.approx(1.29062e-14 * 1.8 - swing)
    assert found["own energy"]["A_fall_B0"] == pytest.approx(8.72465e-15 * 1.8)


def test_delay_is_kept_for_each_output_that_switches():
    found = figures(recorded(), "sr16", setup(arguments())[2])
    print(sorted(found["delay"]))
    assert len(found["delay"]) == 12
    assert found["delay"][("B_fall_A1", "COUT")] == 9.76934e-11
    assert ("B_fall_A0", "COUT") not in found["delay"]
    assert found["input capacitance"]["B_fall_A1"] == pytest.approx(1.40822e-14 / 1.8)


def test_trial_without_area_says_so(tmp_path):
    cells, _, bench, _ = setup(arguments("--no-area"))
    results = recorded()
    found = {cell.role: figures(results, cell.role, bench) for cell in cells}
    text = document(cells, bench, found, "trial", "0000000", 1.0, 1.0, ROOT)
    print(text[-400:])
    assert "| area (um2) | not given | 12.51 | n/a |" in text
    assert "This run leaves out the area of sr16_ha_1" in text


def test_netlists_are_named_by_how_they_were_made():
    own, kit = setup(arguments())[0]
    mixed = source_sentence(own, kit, ROOT)
    both = source_sentence(dataclasses.replace(own, netlist=KIT_NETLIST), kit, ROOT)
    print(mixed)
    print(both)
    assert "sr16_ha_1_schematic.spice, its schematic netlist, which holds no parasitics, and the kit cell" in mixed
    assert both.endswith(", both extracted netlists that `signoff extract` writes.")


def test_an_input_on_a_channel_gets_its_paragraph():
    own = setup(arguments())[0][0]
    passing = dataclasses.replace(own, netlist=CASES / "pass_b.spice")
    print(pass_inputs(own), pass_inputs(passing))
    assert pass_inputs(own) == [] and pass_paragraph(own) == []
    assert pass_inputs(passing) == ["B"]
    assert pass_paragraph(passing)[1].startswith("In sr16_ha_1, B also reaches the drain or source of pass devices")


# inputs

@pytest.mark.parametrize("option, value, expected", [
    ("--netlist", "no_such.spice", "no_such.spice: can't read the extracted netlist"),
    ("--netlist", "one_output.spice", "one_output.spice: sr16_ha_1 has ports A B VGND VNB VPB VPWR SUM, not"),
    ("--netlist", "truncated.spice", "truncated.spice: subcircuit sr16_ha_1 has no .ends"),
    ("--netlist", "twice.spice", "twice.spice: defines sr16_ha_1 2 times, not once"),
    ("--netlist", "unended.spice", "unended.spice: subcircuit sr16_ha_1 does not end with .ends"),
    ("--lef", "no_such.lef", "no_such.lef: no such file"),
    ("--lef", "other_macro.lef", "other_macro.lef: no macro sr16_ha_1"),
    ("--kit-netlist", "no_such.spice", "no_such.spice: can't read the extracted netlist"),
])
def test_missing_or_garbled_input_fails(option, value, expected, tmp_path, capsys):
    output = tmp_path / "ha_1.md"
    code = main(["--root", str(ROOT), *STAND_IN, option, str(CASES / value), "--work", str(tmp_path / "work"),
                 "--output", str(output)])
    message = capsys.readouterr().err
    print(message)
    assert code == 2
    assert expected in message
    assert not output.exists()


def test_defaults_take_the_extracted_cell_and_its_lef():
    defaults = parser().parse_args([])
    print(defaults.netlist, defaults.lef, defaults.kit_netlist, defaults.output)
    assert defaults.netlist == "build/extracted/sr16_ha_1.spice"
    assert defaults.lef == "lef/sr16_ha_1.lef"
    assert not defaults.no_area
    assert defaults.kit_netlist == f"build/extracted/{KIT_CELL}.spice"
    assert defaults.output == "doc/ha_1.md"


# whole runs

def test_garbled_device_fails_in_ngspice(tmp_path, capsys):
    assert KIT_NETLIST.is_file(), f"extract the kit cell first (signoff extract signoff/kitcells.toml {KIT_CELL})"
    output = tmp_path / "ha_1.md"
    code = main(["--root", str(ROOT), *STAND_IN, "--netlist", str(CASES / "garbled_device.spice"),
                 "--work", str(tmp_path / "work"), "--output", str(output)])
    message = capsys.readouterr().err
    print(message)
    assert code == 2
    assert "ngspice exited with 1" in message
    assert not output.exists()


def test_command_writes_the_tables(tmp_path, capsys):
    assert KIT_NETLIST.is_file(), f"extract the kit cell first (signoff extract signoff/kitcells.toml {KIT_CELL})"
    output = tmp_path / "ha_1.md"
    code = main(["--root", str(ROOT), *STAND_IN, "--work", str(tmp_path / "work"), "--output", str(output)])
    print(capsys.readouterr().out)
    assert code == 0
    text = output.read_text()
    print(text)
    first = text.splitlines()[0]
    assert first.startswith("<!-- Generated by python -m soundrows.sizing.kitpair_ha --root ")
    assert re.search(r" on commit [0-9a-f]{7,}.*, from one ngspice run of [\d.]+ s wall and [\d.]+ s CPU", first)
    assert f"| delay (ps) | output edge | sr16_ha_1 | {KIT_CELL} | ratio |" in text
    assert "| area (um2) | 27.53 | 12.51 | 2.20 |" in text
    assert "its schematic netlist" in text
    assert "an extracted netlist that `signoff extract` writes" in text
    assert "reaches the drain or source of pass devices" not in text

    # Count twelve rows of delay and of slew, and four single-output rows in each of the three edge tables
    number = r"-?[\d.]+(e[-+]?\d+)?"
    assert len(re.findall(rf"^\| [AB] (rise|fall), [AB] (low|high) \| (SUM|COUT) (rise|fall) \| {number} \| "
                          rf"{number} \| {number} \|$", text, re.M)) == 36
    assert len(re.findall(rf"^\| worst \| (SUM|COUT) (rise|fall) \| {number} \([AB] (rise|fall), [AB] (low|high)\) "
                          rf"\| {number} \([AB] (rise|fall), [AB] (low|high)\) \| {number} \|$", text, re.M)) == 4
    assert len(re.findall(r"^\| [AB] (rise|fall), [AB] high \| SUM (rise|fall) and COUT (rise|fall) \|", text,
                          re.M)) == 12
    assert len(re.findall(r"^\| A = [01], B = [01] \| SUM = [01], COUT = [01] \|", text, re.M)) == 4
