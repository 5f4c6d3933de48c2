"""Device-length study"""

import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from soundrows.char.plan import read_corners
from soundrows.sidebyside import nearest
from soundrows.sizing import SizingError
from soundrows.sizing.devices import Condition, Device, read_output, run
from soundrows.sizing.length import (
    Figures,
    Sizes,
    choose,
    leakage,
    least_width,
    misses,
    read_leakage,
    read_study,
    resize,
)
from soundrows.sizing.kitside import growth
from soundrows.sizing.kitside import main as kitside_main
from soundrows.sizing.report import figure_row, replace_section

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

SIZES = Sizes(2.52, 0.18, 1.45, 0.16)
REFERENCE = {"leak_low": 0.55e-12, "leak_high": 7.9e-12, "cell_rise": 76e-12, "cell_fall": 48.7e-12}


def device_line(text, model):
    lines = [line for line in text.splitlines() if model in line]
    assert len(lines) == 1
    return dict(re.findall(r"\b(\w+)=(\S+)", lines[0]))


# netlist resize

def test_resize_sets_both_devices_and_scales_their_diffusion():
    text = resize((CASES / "inverter.spice").read_text(), SIZES)
    pfet = device_line(text, "pfet_01v8")
    nfet = device_line(text, "nfet_01v8")
    print("pfet", pfet)
    print("nfet", nfet)
    assert (float(pfet["w"]), float(pfet["l"])) == (2.52, 0.18)
    assert (float(nfet["w"]), float(nfet["l"])) == (1.45, 0.16)

    # Areas keep their extent beside the gate, perimeters gain twice the extra width
    assert float(pfet["ad"]) == pytest.approx(0.6 * 2.52 / 2)
    assert float(pfet["as"]) == pytest.approx(0.5 * 2.52 / 2)
    assert float(pfet["pd"]) == pytest.approx(4.6 + 2 * 0.52)
    assert float(nfet["ps"]) == pytest.approx(3 + 2 * 0.15)
    assert "Cw0 A Y 1.1e-16" in text


def test_resize_to_the_drawn_sizes_changes_nothing_but_formatting():
    text = (CASES / "inverter.spice").read_text()
    again = resize(text, Sizes(2, 0.15, 1.3, 0.15))
    print(again)
    for model in ("pfet_01v8", "nfet_01v8"):
        before = device_line(text, model)
        after = device_line(again, model)
        assert {key: float(value) for key, value in after.items()} == pytest.approx(
            {key: float(value) for key, value in before.items()})


@pytest.mark.parametrize("case, expected", [
    ("no_nfet.spice", "1 pfet_01v8 and 0 nfet_01v8"),
    ("no_area.spice", "nfet X1 has no ad"),
    ("bad_width.spice", "pfet X0: a size is not a number"),
])
def test_resize_of_a_broken_netlist_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        resize((CASES / case).read_text(), SIZES)
    print(error.value)


# width search

def falling(widths_seen):
    """Delay of 100 ps at 2.00 um, 1 ps less for each 0.01 um more"""
    def delay_at(width):
        widths_seen.append(width)
        return (100 - (width - 2.0) * 100) * 1e-12
    return delay_at


def test_width_search_finds_the_least_width_that_meets_the_target():
    seen = []
    width, delay, restored = least_width(falling(seen), 2.0, 2.52, 79.5e-12)
    print(f"width {width} um, delay {delay * 1e12:.2f} ps, runs at {seen}")
    assert (width, restored) == (2.21, True)
    assert delay == pytest.approx(79e-12)
    assert len(seen) <= 9


def test_width_search_takes_a_target_met_exactly():
    width, delay, restored = least_width(falling([]), 2.0, 2.52, 80e-12)
    print(width, delay)
    assert (width, restored) == (2.2, True)


def test_width_search_keeps_the_low_width_when_it_already_meets():
    seen = []
    width, _, restored = least_width(falling(seen), 2.0, 2.52, 100e-12)
    print(width, seen)
    assert (width, restored, seen) == (2.0, True, [2.0])


def test_width_search_just_past_the_widest_reports_not_restored():
    # The widest width gives 48 ps, so a target of 47.99 ps is just out of reach
    width, delay, restored = least_width(falling([]), 2.0, 2.52, 47.99e-12)
    print(width, delay, restored)
    assert (width, restored) == (2.52, False)
    assert delay == pytest.approx(48e-12)


def test_width_search_with_no_grid_point_fails():
    with pytest.raises(SizingError, match="no width on the 0.01 um grid") as error:
        least_width(falling([]), 2.001, 2.009, 50e-12)
    print(error.value)


# choice against the kit cell

def figures(capacitance, **changes):
    base = Figures(SIZES, "tt_025C_1v80", leak_low=0.4e-12, leak_high=3.5e-12, cell_rise=73e-12,
                   cell_fall=47e-12, capacitance=capacitance)
    return replace(base, **changes)


@pytest.mark.parametrize("limit", ["leak_low", "leak_high", "cell_rise", "cell_fall"])
def test_a_figure_just_past_its_limit_misses(limit):
    at_limit = figures(6e-15, **{limit: REFERENCE[limit]})
    past = figures(6e-15, **{limit: REFERENCE[limit] * (1 + 1e-9)})
    print(limit, misses(at_limit, REFERENCE), misses(past, REFERENCE))
    assert misses(at_limit, REFERENCE) == []
    assert misses(past, REFERENCE) == [limit]


def test_choice_takes_the_least_capacitance_in_either_order():
    small = figures(5.9e-15, sizes=replace(SIZES, nfet_length=0.16))
    large = figures(6.3e-15, sizes=replace(SIZES, nfet_length=0.17))
    for order in ([small, large], [large, small]):
        chosen = choose(order, REFERENCE)
        print([f.capacitance for f in order], "->", chosen.capacitance)
        assert chosen is small


def test_choice_skips_a_smaller_capacitance_that_misses():
    leaky = figures(5.0e-15, leak_low=0.56e-12)
    sound = figures(6.0e-15)
    for order in ([leaky, sound], [sound, leaky]):
        assert choose(order, REFERENCE) is sound


def test_choice_on_equal_capacitance_takes_the_earlier():
    first = figures(6e-15, sizes=replace(SIZES, nfet_length=0.16))
    second = figures(6e-15, sizes=replace(SIZES, nfet_length=0.17))
    assert choose([first, second], REFERENCE) is first
    assert choose([second, first], REFERENCE) is second


def test_choice_with_nothing_that_meets_is_none():
    assert choose([figures(5e-15, cell_rise=80e-12), figures(6e-15, leak_high=8e-12)], REFERENCE) is None


def test_nearest_table_index():
    slews = [0.0230506, 0.0531329, 0.122474]
    print(nearest(slews, 0.05), nearest(list(reversed(slews)), 0.05))
    assert nearest(slews, 0.05) == 1
    assert nearest(list(reversed(slews)), 0.05) == 1

    # Equal distances take the smaller value
    assert nearest([0.25, 0.75], 0.5) == 0
    assert nearest([0.75, 0.25], 0.5) == 1


# settings

def test_study_settings_are_read():
    study = read_study(ROOT / "benches" / "length_study.toml")
    print(study)
    assert study.baseline == Sizes(2.0, 0.15, 1.3, 0.15)
    assert {0.15, 0.17, 0.18, 0.20} <= set(study.pfet_lengths)
    assert min(study.device_widths["pfet"]) == 0.42
    assert set(study.device_processes) == {"tt", "ss", "ff", "sf", "fs"}
    assert set(study.device_temps) == {-40, 25, 100}


@pytest.mark.parametrize("case, expected", [
    ("no_such_study.toml", "can't read"),
    ("not_toml.toml", "not_toml.toml"),
    ("no_width_max.toml", "pfet_width_max must be a positive number"),
    ("garbled_temps.toml", "temps must be a list of numbers"),
    ("baseline_not_swept.toml", "baseline lengths must be among the swept lengths"),
    ("baseline_too_wide.toml", "baseline width is above its drawable maximum"),
])
def test_broken_study_settings_fail(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        read_study(CASES / case)
    print(error.value)


# ngspice output

def test_leakage_output_is_read():
    power = read_leakage((CASES / "leakage.out").read_text(), 1.8, "case")
    print(power)
    assert power == {0: 5.0e-13, 1: 3.5e-12}


@pytest.mark.parametrize("case, expected", [
    ("leakage_truncated.out", "output is truncated"),
    ("leakage_no_end.out", "output is truncated"),
    ("leakage_garbled.out", "can't read"),
    ("leakage_wrong_level.out", "with A=1 the output is at 0.9 V"),
    ("leakage_negative.out", "with A=0 the leakage is -5e-13 W"),
    ("leakage_error.out", "ngspice: Error: unknown subckt"),
    ("leakage_twice.out", "A=0 printed twice"),
])
def test_broken_leakage_output_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        read_leakage((CASES / case).read_text(), 1.8, "case")
    print(error.value)


DEVICES = [Device("pfet", 2.0, 0.18), Device("nfet", 1.3, 0.15)]


def test_device_output_is_read():
    currents = read_output((CASES / "devices.out").read_text(), DEVICES, "case")
    print(currents)
    assert currents[("off", 0)] == 1.78e-12
    assert currents[("on", 1)] == 6.3e-4


@pytest.mark.parametrize("case, expected", [
    ("devices_truncated.out", "1 of 4 currents missing"),
    ("devices_no_end.out", "no end mark"),
    ("devices_garbled.out", "not a number"),
    ("devices_off_above_on.out", "no less than its on current"),
    ("devices_zero.out", "off current is 0 A"),
    ("devices_unknown.out", "no device 2"),
    ("devices_aborted.out", "ngspice: doAnalyses: TRAN:  Timestep too small"),
])
def test_broken_device_output_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        read_output((CASES / case).read_text(), DEVICES, "case")
    print(error.value)


# document section

def test_section_replaces_the_old_one():
    new = "<!-- begin device-length study -->\nnew section\n<!-- end device-length study -->\n"
    text = replace_section((CASES / "document.md").read_text(), new)
    print(text)
    assert "new section" in text and "old section" not in text
    assert text.startswith("# Sizing") and text.rstrip().endswith("Text after the study.")


def test_section_is_added_to_a_document_without_one():
    new = "<!-- begin device-length study -->\nnew\n<!-- end device-length study -->\n"
    assert replace_section("# Sizing\n", new) == "# Sizing\n\n" + new


@pytest.mark.parametrize("case, expected", [
    ("document_unmatched.md", "unmatched mark"),
    ("document_twice.md", "more than once"),
])
def test_document_with_broken_marks_fails(case, expected):
    with pytest.raises(SizingError, match=expected) as error:
        replace_section((CASES / case).read_text(), "new\n")
    print(error.value)


# study figures against the characteriser

def liberty_leakage(path, cell):
    """{when: leakage in W} of CELL in a Liberty file in nW"""
    text = Path(path).read_text()
    body = text[text.index(f'cell ("{cell}")'):]
    values = re.findall(r'leakage_power \(\) \{\s*when : "([^"]+)";\s*value : (\S+);', body)
    return {when: float(value) * 1e-9 for when, value in values[:2]}


def test_study_leakage_matches_the_liberty_of_the_same_netlist(tmp_path):
    corner = read_corners(ROOT / "signoff" / "sr16.limits.toml")[0]
    netlist = ROOT / "build" / "extracted" / "sr16_inv_2.spice"
    assert netlist.is_file(), "build the extracted netlist first (make build/extracted/sr16_inv_2.spice)"
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    study = leakage(netlist, "sr16_inv_2", ports, corner, KIT_MODELS, 1e-15, tmp_path)
    liberty = liberty_leakage(ROOT / "lib" / f"sr16__{corner.name}.lib", "sr16_inv_2")
    print(f"study {study}, Liberty {liberty}")

    # The two differ only in how they were set up, so a factor of 2 or a swapped state shows
    assert study[0] == pytest.approx(liberty["!A"], rel=0.1)
    assert study[1] == pytest.approx(liberty["A"], rel=0.1)


def test_single_pfet_off_current_accounts_for_the_inverter_leakage(tmp_path):
    # With A high the drawn pfet is off with its drain at 0 V, as in the single-device deck
    corner = read_corners(ROOT / "signoff" / "sr16.limits.toml")[0]
    liberty = liberty_leakage(ROOT / "lib" / f"sr16__{corner.name}.lib", "sr16_inv_2")
    extracted = (ROOT / "build" / "extracted" / "sr16_inv_2.spice").read_text()
    pfet = device_line(extracted, "pfet_01v8")
    device = Device("pfet", float(pfet["w"]), float(pfet["l"]))
    currents = run([device], Condition(corner.process, corner.temp, corner.vdd), KIT_MODELS, 1e-15, tmp_path)
    power = currents[device]["off"] * corner.vdd
    print(f"{device.name}: {power * 1e12:.3g} pW off, inverter with A high {liberty['A'] * 1e12:.3g} pW")
    assert power == pytest.approx(liberty["A"], rel=0.35)


# side-by-side document

def test_side_by_side_of_an_unknown_revision_fails(tmp_path, capsys):
    code = kitside_main(["--root", str(ROOT), "--before", "0000000", "--work", str(tmp_path / "before"),
                         "--output", str(tmp_path / "inv_2.md")])
    message = capsys.readouterr().err
    print(message)
    assert code == 2
    assert "git show 0000000:lib/sr16__tt_025C_1v80.lib failed" in message
    assert not (tmp_path / "inv_2.md").exists()


def test_growth_against_the_first_drawing():
    print(growth({"capacitance": 6.0}, {"capacitance": 4.8}, "capacitance"))
    assert growth({"capacitance": 6.0}, {"capacitance": 4.8}, "capacitance") == "25.0%"
    assert growth({"energy": 4.8}, {"energy": 6.0}, "energy") == "-20.0%"


def test_rows_away_from_the_typical_corner_are_not_judged():
    chosen = figures(6e-15)
    other = figures(5e-15, leak_high=1e-9)
    print(figure_row(other, None, chosen))
    print(figure_row(other, REFERENCE, chosen))
    assert figure_row(other, None, chosen).endswith("|  |")
    assert figure_row(other, REFERENCE, chosen).endswith("| misses leak_high |")
    assert figure_row(chosen, None, chosen).endswith("| chosen |")
