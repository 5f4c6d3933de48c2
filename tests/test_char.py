"""Characteriser"""

import dataclasses
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from soundrows.char import CharError
from soundrows.char.__main__ import main as char_main
from soundrows.char.deck import kit_model_library, last_stop, model_lines, read_output, spice_environment, write_deck
from soundrows.char.estimate import counts, measured, planned_logic
from soundrows.char.liberty import write_liberty
from soundrows.char.logic import parse_expression, read_logic
from soundrows.char.plan import (
    Job,
    Unloaded,
    capacitance_points,
    edge_points,
    leakage_points,
    read_cell,
    read_corners,
    read_settings,
    screen_points,
    state_label,
    table_points,
)
from soundrows.char.run import Characterisation, run_job
from soundrows.char.specify import read_library, write_model
from soundrows.char.tables import (
    TIMING,
    edge_figures,
    largest,
    pin_capacitance,
    point_figures,
    pointwise_largest,
    slowest_states,
    supply_energy,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
OUTPUT = CASES / "output"
MODELS = CASES / "models.lib"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


@pytest.fixture(scope="module")
def settings():
    return read_settings(CASES / "settings.toml")


@pytest.fixture(scope="module")
def corner():
    return read_corners(CASES / "limits.toml")[0]


def case_cell(name, settings, netlist=None):
    return read_cell(name, CASES / f"{name}.v", netlist or CASES / f"{name}.spice", CASES / f"{name}.lef", settings)


def base_job(cell, corner, settings):
    return Job(cell, corner, "base", capacitance_points(settings, cell) + leakage_points(cell))


def fails(match, call, *arguments):
    with pytest.raises(CharError, match=match) as caught:
        call(*arguments)
    print(caught.value)


# logic from the behavioural model

def test_groups_split_a_non_unate_arc_by_sense(settings):
    logic = case_cell("sr16_mix_1", settings).logic
    groups = {group.name: group for group in logic.groups()}
    print(sorted(groups))
    assert groups["A-X-pos"].when == "!B"
    assert groups["A-X-neg"].when == "B"
    assert groups["A-Y-neg"].when is None
    assert len(groups["A-Y-neg"].states) == 3
    assert len(groups["B-Y-neg"].states) == 1
    assert not any(group.input == "C" and group.output == "X" for group in groups.values())


def test_function_follows_verilog_precedence():
    tree = parse_expression("A | B & C ^ D")
    assert tree == ("|", ("pin", "A"), ("^", ("&", ("pin", "B"), ("pin", "C")), ("pin", "D")))


@pytest.mark.parametrize("case, message", [
    ("garbled.v", "unexpected|ends early"),
    ("no_assign.v", "has no assign"),
    ("missing.v", "can't read the model"),
])
def test_bad_model_fails(case, message):
    fails(message, read_logic, CASES / case)


# inputs that must fail before any simulation

def test_missing_netlist_fails(settings):
    fails(r"no_such\.spice: can't read the extracted netlist", case_cell, "sr16_slow_1", settings,
          CASES / "no_such.spice")


def test_netlist_of_another_cell_fails(settings):
    fails("no subcircuit sr16_slow_1", case_cell, "sr16_slow_1", settings, CASES / "sr16_mix_1.spice")


def test_missing_settings_key_fails(tmp_path):
    text = (CASES / "settings.toml").read_text().replace("settle_tries = 5\n", "")
    (tmp_path / "settings.toml").write_text(text)
    fails("no settle_tries", read_settings, tmp_path / "settings.toml")


@pytest.mark.parametrize("old, new, message", [
    ("delay_pct = 50", "delay_pct = 80", "thresholds"),
    ("slews_ns = [0.02, 0.1, 0.5]", "slews_ns = [0.1, 0.02, 0.5]", "must rise"),
    ("loads = 3", "loads = 1", "loads must be 2"),
])
def test_settings_out_of_order_fail(tmp_path, old, new, message):
    (tmp_path / "settings.toml").write_text((CASES / "settings.toml").read_text().replace(old, new))
    fails(message, read_settings, tmp_path / "settings.toml")


# time step bound

def test_step_follows_the_ramp_below_its_cap(settings):
    slew = 0.6 * 50 * 4.99e-12 / 1.0
    assert settings.step(slew) == pytest.approx(4.99e-12)


def test_step_is_capped_just_past_the_limit(settings):
    slew = 0.6 * 50 * 5.01e-12
    assert settings.step(slew) == pytest.approx(5e-12)


def test_run_needing_more_steps_than_the_limit_fails(settings, corner):
    job = slow_edge_job(settings, corner)
    steps = job_steps(settings, job)
    print(f"{steps:.0f} steps on the last retry")
    assert write_deck(job, dataclasses.replace(settings, max_steps=int(steps) + 1), MODELS)
    fails("more than", write_deck, job, dataclasses.replace(settings, max_steps=int(steps) - 1), MODELS)


# choice of side state and capacitance

def screen_of(values):
    """Screen results with every timing table at VALUE for each state"""
    return {state: {(0, 0): {table: value for table in TIMING}} for state, value in values}


def test_slowest_state_is_chosen_in_either_order():
    slow, fast = (("B", 0),), (("B", 1),)
    assert slowest_states(screen_of([(slow, 2e-10), (fast, 1e-10)])) == [slow]
    assert slowest_states(screen_of([(fast, 1e-10), (slow, 2e-10)])) == [slow]


def test_state_slowest_in_one_table_at_one_point_is_kept():
    first, second = (("B", 0),), (("B", 1),)
    screen = {
        first: {(0, 0): {table: 2.0 for table in TIMING}, (1, 1): {table: 2.0 for table in TIMING}},
        second: {(0, 0): {table: 1.0 for table in TIMING}, (1, 1): {table: 1.0 for table in TIMING}},
    }
    screen[second][(1, 1)]["fall_transition"] = 2.5
    assert slowest_states(screen) == [first, second]
    reversed_screen = {second: screen[second], first: screen[first]}
    assert slowest_states(reversed_screen) == [second, first]


def test_tables_take_the_largest_state_at_each_point_in_either_order():
    first = {(0, 0): {"cell_rise": 3.0}, (0, 1): {"cell_rise": 1.0}}
    second = {(0, 0): {"cell_rise": 2.0}, (0, 1): {"cell_rise": 4.0}}
    for sweeps in ({"s1": first, "s2": second}, {"s2": second, "s1": first}):
        assert pointwise_largest(sweeps, ["cell_rise"]) == {"cell_rise": {(0, 0): 3.0, (0, 1): 4.0}}


def test_largest_capacitance_is_chosen_in_either_order():
    small, big = (("A", 0),), (("A", 1),)
    assert largest({small: 1e-15, big: 9e-15}) == (big, 9e-15)
    assert largest({big: 9e-15, small: 1e-15}) == (big, 9e-15)


def test_pin_capacitance_is_the_largest_over_side_states():
    vdd = 1.8
    states = [(("B", 0),), (("B", 1),)]
    results = {
        "cap:A:B0:r": {"charge": -1.8e-15}, "cap:A:B0:f": {"charge": 9.0e-15},
        "cap:A:B1:r": {"charge": -9.0e-15}, "cap:A:B1:f": {"charge": 1.8e-15},
    }
    rise, fall = pin_capacitance(results, "A", states, vdd)
    assert rise == pytest.approx(5e-15)
    assert fall == pytest.approx(5e-15)
    rise, fall = pin_capacitance(results, "A", list(reversed(states)), vdd)
    assert (rise, fall) == (pytest.approx(5e-15), pytest.approx(5e-15))


def test_input_that_draws_no_charge_fails():
    results = {"cap:A:all:r": {"charge": 0.0}, "cap:A:all:f": {"charge": 1e-15}}
    fails("drew no charge", pin_capacitance, results, "A", [()], 1.8)


# ngspice output

@pytest.fixture(scope="module")
def output_job(settings, corner):
    return base_job(case_cell("sr16_slow_1", settings), corner, settings)


def test_complete_output_is_read(output_job):
    results = read_output((OUTPUT / "good.out").read_text(), output_job, 5)
    assert results["leak:A1"] == {"power": 4.1e-12}
    assert results["cap:A:all:r"]["charge"] == -2.1e-15


@pytest.mark.parametrize("case, message", [
    ("garbled.out", r"charge is not a number \('2\.1\.E-15'\)"),
    ("empty_value.out", "power is not a number"),
    ("truncated.out", "truncated: 2 of 4 points missing"),
    ("no_end.out", "truncated: no end mark"),
    ("error.out", "ngspice: Error: measure"),
    ("timestep.out", "Timestep too small"),
    ("unsettled.out", "did not settle within 5 runs"),
    ("wrong_level.out", "not at the level its function gives"),
    ("missing_figure.out", "printed"),
    ("repeated.out", "printed twice"),
    ("unknown_point.out", "unknown point"),
])
def test_broken_output_fails(output_job, case, message):
    fails(message, read_output, (OUTPUT / case).read_text(), output_job, 5)


# runs on the test models, which load at once

def test_output_just_outside_the_settle_band_fails(settings, corner, tmp_path):
    cell = case_cell("sr16_hiweak_1", settings, CASES / "hi_98.9.spice")
    fails("leak:all: an output is not at the level", run_job, base_job(cell, corner, settings), settings,
          MODELS.resolve(), tmp_path)


def test_output_just_inside_the_settle_band_passes(settings, corner, tmp_path):
    cell = case_cell("sr16_hiweak_1", settings, CASES / "hi_99.1.spice")
    outcome = run_job(base_job(cell, corner, settings), settings, MODELS.resolve(), tmp_path)
    assert outcome.results["leak:all"]["power"] > 0


def slow_edge_job(settings, corner):
    cell = case_cell("sr16_slow_1", settings)
    group = cell.logic.groups()[0]
    points = edge_points(settings, cell, group, group.states[0], [(1, 0)])
    return Job(cell, corner, "slow", points[:1])


def job_steps(settings, job):
    edge = job.points[0]
    return last_stop(edge, job.cell, settings) / settings.step(edge.slew)


def test_output_that_settles_one_retry_too_late_fails(settings, corner, tmp_path):
    short = dataclasses.replace(settings, settle_tries=3)
    fails("did not settle within 3 runs", run_job, slow_edge_job(short, corner), short, MODELS.resolve(), tmp_path)


def test_output_that_settles_on_the_last_retry_passes(settings, corner, tmp_path):
    enough = dataclasses.replace(settings, settle_tries=4)
    outcome = run_job(slow_edge_job(enough, corner), enough, MODELS.resolve(), tmp_path)
    figures = next(iter(outcome.results.values()))
    print(figures)

    # An RC output: 50% at tau ln 2 and 20% to 80% in tau ln 4, with tau = 100 kohm x (10 fF + 1 fF load)
    tau = 100e3 * (10e-15 + 1e-15)
    assert figures["delay"] == pytest.approx(tau * 0.6931, rel=0.02)
    assert figures["transition"] == pytest.approx(tau * 1.3863, rel=0.02)


@pytest.fixture(scope="module")
def mixed(settings, corner, tmp_path_factory):
    """sr16_mix_1 characterised on the test models, its Liberty and its Verilog"""
    work = tmp_path_factory.mktemp("mix")
    cell = case_cell("sr16_mix_1", settings)
    run = Characterisation([cell], [corner], settings, MODELS.resolve(), work / "runs", workers=2)
    run.run()
    tables = run.tables(cell, corner)
    liberty = work / "sr16__test.lib"
    write_liberty(liberty, corner, settings, [tables])
    write_model(CASES / "sr16_mix_1.v", read_library(liberty), liberty, work / "verilog")
    return run, tables, liberty, work / "verilog" / "sr16_mix_1.v"


def test_screen_sweeps_only_chosen_states(mixed):
    run, tables, _, _ = mixed
    group = next(item for item in tables.groups if item.group.name == "A-Y-neg")
    chosen = run.chosen[("sr16_mix_1", "tt_025C_1v80", "A-Y-neg")]
    print(chosen)
    assert group.states == chosen
    assert set(chosen) <= set(group.group.states)
    swept = [outcome.job.name for outcome in run.outcomes if outcome.job.name.startswith("sweep A-Y-neg")]
    assert len(swept) == len(chosen)


def test_table_holds_the_slowest_swept_state_at_every_point(mixed, settings):
    run, tables, _, _ = mixed

    cell = run.cells[0]
    corner = run.corners[0]
    results = run.results(cell, corner)
    for group_tables in tables.groups:
        for state in group_tables.states:
            figures = point_figures(results, group_tables.group, state, table_points(settings, cell),
                                    corner.vdd, cell.loads)
            for point, values in figures.items():
                for table in TIMING:
                    assert group_tables.timing[table][point] >= values[table]


def test_liberty_of_a_mixed_cell_reads_in_opensta_without_warning(mixed, tmp_path):
    _, _, liberty, _ = mixed
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.strip() == "" and result.stderr.strip() == ""


def test_model_holds_a_conditional_path_for_each_sense(mixed, tmp_path):
    _, _, _, model = mixed
    text = model.read_text()
    print(text)
    assert text.startswith("// Generated by python -m soundrows.char.specify")
    assert "if (!B) (A +=> X)" in text
    assert "if (B) (A -=> X)" in text
    assert "(A -=> Y)" in text
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "model.vvp"), str(model)], capture_output=True,
                            text=True)
    print(result.stderr)
    assert result.returncode == 0


def test_cli_fails_on_a_missing_netlist(tmp_path, capsys):
    shutil.copytree(ROOT / "cells" / "sr16_inv_2", tmp_path / "cells" / "sr16_inv_2")
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    code = char_main(["sr16_inv_2", "--root", str(tmp_path), "--settings", str(ROOT / "tech" / "sr16_char.toml"),
                      "--limits", str(ROOT / "signoff" / "sr16.limits.toml")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "build/extracted/sr16_inv_2.spice: can't read the extracted netlist" in error
    assert not (tmp_path / "build" / "lib").exists()


# one table point of sr16_inv_2 on the kit's models against a 1 ps step

def test_table_point_agrees_with_a_1ps_step(tmp_path):
    kit_settings = read_settings(ROOT / "tech" / "sr16_char.toml")
    corner = read_corners(ROOT / "signoff" / "sr16.limits.toml")[0]
    cell = read_cell("sr16_inv_2", ROOT / "cells/sr16_inv_2/sr16_inv_2.v", ROOT / "build/extracted/sr16_inv_2.spice",
                     ROOT / "lef/sr16_inv_2.lef", kit_settings)
    group = cell.logic.groups()[0]
    point = (5, 2)
    fine = dataclasses.replace(kit_settings, steps_per_ramp=1e-9, step_max=1e-12)
    print(f"slew {kit_settings.slews[point[0]]:g} s, load {cell.loads[point[1]]:g} F, "
          f"step {kit_settings.step(kit_settings.slews[point[0]]):g} s against 1 ps")
    assert kit_settings.step(kit_settings.slews[point[0]]) > 1e-12

    figures = []
    for name, chosen in (("table", kit_settings), ("fine", fine)):
        points = edge_points(chosen, cell, group, group.states[0], [point])
        outcome = run_job(Job(cell, corner, name, points), chosen, KIT_MODELS, tmp_path / name)
        figures.append(outcome.results)
    table, fine_results = figures
    for key in table:
        for name in ("delay", "transition"):
            difference = abs(table[key][name] - fine_results[key][name])
            print(f"{key} {name}: {table[key][name]:.4g} s, 1 ps step {fine_results[key][name]:.4g} s")
            assert difference <= max(0.01 * abs(fine_results[key][name]), 0.5e-12)
        charge = fine_results[key]["charge"]
        assert abs(table[key]["charge"] - charge) <= 0.01 * abs(charge)


def test_subset_of_the_model_section_gives_the_same_figures(tmp_path):
    kit_settings = read_settings(ROOT / "tech" / "sr16_char.toml")
    corner = read_corners(ROOT / "signoff" / "sr16.limits.toml")[1]
    cell = read_cell("sr16_inv_2", ROOT / "cells/sr16_inv_2/sr16_inv_2.v", ROOT / "build/extracted/sr16_inv_2.spice",
                     ROOT / "lef/sr16_inv_2.lef", kit_settings)
    group = cell.logic.groups()[0]
    points = edge_points(kit_settings, cell, group, group.states[0], [(3, 3)]) + leakage_points(cell)
    job = Job(cell, corner, "models", points)
    subset = run_job(job, kit_settings, KIT_MODELS, tmp_path / "subset")
    whole = run_job(job, kit_settings, KIT_MODELS, tmp_path / "whole", whole_models=True)
    print(f"CPU {subset.cpu:.1f} s with the subset, {whole.cpu:.1f} s with the whole section")
    assert subset.results == whole.results


def test_runs_start_up_as_the_kit_does(tmp_path):
    # At ff, -40 C the 0.18 um pfet of sr16_inv_2 leaks 159 times more outside the kit's
    # HSPICE compatibility mode, so every run must start in it
    kit_settings = read_settings(ROOT / "tech" / "sr16_char.toml")
    corner = read_corners(ROOT / "signoff" / "sr16.limits.toml")[2]
    cell = read_cell("sr16_inv_2", ROOT / "cells/sr16_inv_2/sr16_inv_2.v", ROOT / "build/extracted/sr16_inv_2.spice",
                     ROOT / "lef/sr16_inv_2.lef", kit_settings)
    run_job(Job(cell, corner, "leakage", leakage_points(cell)), kit_settings, KIT_MODELS, tmp_path)
    output = (tmp_path / "ngspice.out").read_text()
    print((tmp_path / ".spiceinit").read_text())
    print(next(line for line in output.splitlines() if "ompatibility mode" in line))
    assert "Compatibility modes selected: hs a" in output


def test_missing_kit_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails("can't read the kit's ngspice start-up file", spice_environment, tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    fails("PDK_ROOT is not set", spice_environment, tmp_path)


def test_missing_kit_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails("no such model library", kit_model_library)
    monkeypatch.delenv("PDK_ROOT")
    fails("PDK_ROOT is not set", kit_model_library)


def test_section_missing_from_the_model_library_fails(tmp_path):
    fails("no section ss", model_lines, MODELS, "ss")
    fails("can't read the model library", model_lines, tmp_path / "none.lib", "tt")


# library estimate

SUMMARIES = CASES / "summary"


def test_estimate_reads_model_load_and_transient_cost():
    load, transient = measured(SUMMARIES / "good.json")
    assert load == pytest.approx(0.3)
    assert transient == pytest.approx(0.055)


@pytest.mark.parametrize("case, message", [
    ("no_load.json", "needs runs of sr16_tie_1"),
    ("truncated.json", "can't read the summary"),
    ("missing.json", "can't read the summary"),
])
def test_estimate_fails_on_a_bad_summary(case, message):
    fails(message, measured, SUMMARIES / case)


def test_estimate_counts_points_of_a_single_state_cell():
    logic, _ = planned_logic("sr16_and2_1")
    transients, operating, runs = counts(logic, 49, 5, worst=True)
    assert (transients, operating, runs) == (2 * 2 * 2 + 2 * 98, 4, 3)


# units, senses and edges, read back from the written views

def test_energy_subtracts_the_load_only_on_a_rising_output():
    figures = {"charge": -1e-14, "i0": 0.0, "stop": 1e-9, "delay": 1e-11, "transition": 2e-11}
    rising = edge_figures(figures, 1.8, 1e-15, True)
    falling = edge_figures(figures, 1.8, 1e-15, False)
    assert rising["rise_power"] == pytest.approx(1.8e-14 - 1e-15 * 1.8 ** 2)
    assert falling["fall_power"] == pytest.approx(1.8e-14)
    assert rising["cell_rise"] == falling["cell_fall"] == 1e-11


def test_output_transition_of_zero_fails():
    figures = {"charge": -1e-14, "i0": 0.0, "stop": 1e-9, "delay": 1e-11, "transition": 0.0}
    fails("output transition of 0 s", edge_figures, figures, 1.8, 1e-15, True, "A-Y-neg:all:0:0:r")


def test_falling_edge_of_an_rc_output_matches_the_hand_calculation(settings, corner, tmp_path):
    cell = case_cell("sr16_slow_1", settings)
    group = cell.logic.groups()[0]
    points = edge_points(settings, cell, group, group.states[0], [(1, 0)])
    falling = [point for point in points if not point.rising]
    outcome = run_job(Job(cell, corner, "slow", falling), settings, MODELS.resolve(), tmp_path)
    figures = next(iter(outcome.results.values()))
    tau = 100e3 * (10e-15 + 1e-15)
    print(figures)
    assert figures["delay"] == pytest.approx(tau * 0.6931, rel=0.02)
    assert figures["transition"] == pytest.approx(tau * 1.3863, rel=0.02)


def test_liberty_entries_are_the_measured_figures_in_ns_and_pj(mixed, settings):
    run, _, liberty, _ = mixed
    cell = run.cells[0]
    corner = run.corners[0]
    results = run.results(cell, corner)
    state = "B0C0" if ("sr16_mix_1", corner.name, "A-X-pos") in run.chosen else None
    timing = find_group(read_library(liberty), "X", "A", "positive_unate")
    power = find_group(read_library(liberty), "X", "A", None, "internal_power", "!B")

    # one chosen state at one point: the table is at least its figure, and equal for the slowest
    i, j = 1, 2
    candidates = [key for key in results if key.startswith("A-X-pos:") and key.endswith(f":{i}:{j}:r")]
    delays = [results[key]["delay"] for key in candidates]
    print(candidates, delays, state)
    assert table_entry(timing, "cell_rise", i, j) == pytest.approx(max(delays) * 1e9, rel=1e-5)

    # A rising with C high switches Y as well, so X's table holds half of that edge's unloaded energy
    energies = []
    for key in candidates:
        energy = edge_figures(results[key], corner.vdd, cell.loads[j], True)["rise_power"]
        label = key.split(":")[1]
        if label == "B0C1":
            unloaded = results[f"unloaded:A:{label}:{i}:r"]
            zero = -corner.vdd * (unloaded["charge"] - unloaded["i0"] * unloaded["stop"])
            energy = energy - zero / 2
        energies.append(energy)
    print(energies)
    assert table_entry(power, "rise_power", i, j) == pytest.approx(max(energies) * 1e12, rel=1e-5)
    assert table_entry(timing, "cell_rise", 0, 0) * 1e-9 < 1e-9


def test_table_is_no_faster_than_any_state_at_the_screened_points(mixed, settings):
    run, tables, _, _ = mixed

    cell = run.cells[0]
    corner = run.corners[0]
    results = run.results(cell, corner)
    group_tables = next(item for item in tables.groups if item.group.name == "A-Y-neg")
    for state in group_tables.group.states:
        screened = point_figures(results, group_tables.group, state, screen_points(settings, cell), corner.vdd,
                                 cell.loads)
        for point, values in screened.items():
            for table in TIMING:
                assert group_tables.timing[table][point] >= values[table] * (1 - 1e-6)


def test_specify_delays_are_the_centre_rise_and_fall_entries(mixed):
    _, _, liberty, model = mixed
    timing = find_group(read_library(liberty), "Y", "A", "negative_unate")
    rise = table_entry(timing, "cell_rise", 1, 1)
    fall = table_entry(timing, "cell_fall", 1, 1)
    assert rise != fall
    assert f"(A -=> Y) = ({rise:.4f}, {fall:.4f});" in model.read_text()


def test_model_of_a_cell_missing_from_the_liberty_fails(mixed, tmp_path):
    _, _, liberty, _ = mixed
    fails("no cell sr16_slow_1, which has outputs", write_model, CASES / "sr16_slow_1.v", read_library(liberty),
          liberty, tmp_path)


def test_model_of_a_cell_without_outputs_needs_no_liberty(mixed, tmp_path):
    _, _, liberty, _ = mixed
    assert write_model(ROOT / "cells/sr16_tap_1/sr16_tap_1.v", read_library(liberty), liberty, tmp_path) == 0
    assert (tmp_path / "sr16_tap_1.v").read_text().startswith("// Generated by")


def test_characteriser_and_signoff_simulate_with_the_same_gmin():
    kit_settings = read_settings(ROOT / "tech" / "sr16_char.toml")
    with open(ROOT / "signoff" / "sr16.toml", "rb") as stream:
        options = tomllib.load(stream)["spice"]["options"]
    print(options, kit_settings.gmin)
    assert f"gmin={kit_settings.gmin:g}" in options.split()


def test_failed_job_kills_the_jobs_still_running(settings, corner, tmp_path):
    # Give sr16_slow_1's two jobs a step small enough to run for minutes, and a worker each
    slow = dataclasses.replace(settings, steps_per_ramp=1e5, max_steps=10 ** 12)
    long_cell = case_cell("sr16_slow_1", slow)
    failing = case_cell("sr16_hiweak_1", slow, CASES / "hi_98.9.spice")
    run = Characterisation([long_cell, failing], [corner], slow, MODELS.resolve(), tmp_path, workers=3)
    with pytest.raises(CharError, match="not at the level") as caught:
        run.run()
    print(caught.value, [process.returncode for process in run.processes])
    assert any(process.returncode is not None and process.returncode < 0 for process in run.processes)


# cells with two outputs: a half adder on the test models

HALF_ADDER_ARCS = {
    "A-COUT-pos": None, "B-COUT-pos": None,
    "A-SUM-pos": "!B", "A-SUM-neg": "B", "B-SUM-pos": "!A", "B-SUM-neg": "A",
}


def half_adder_cell(settings):
    return read_cell("sr16_ha_1", ROOT / "cells/sr16_ha_1/sr16_ha_1.v", CASES / "sr16_ha_1.spice",
                     CASES / "sr16_ha_1.lef", settings)


def test_half_adder_edges_switch_one_or_both_outputs(settings):
    logic = half_adder_cell(settings).logic
    for pin, other in (("A", "B"), ("B", "A")):
        for value, outputs in ((0, ["SUM"]), (1, ["COUT", "SUM"])):
            switched = logic.switched(pin, ((other, value),))
            print(f"{pin} with {other}={value}: {switched}")
            assert switched == outputs


def test_plan_lists_every_arc_to_sum_and_cout(settings, corner):
    cell = half_adder_cell(settings)
    groups = {group.name: group for group in cell.logic.groups()}
    print({name: group.when for name, group in groups.items()})
    assert {name: group.when for name, group in groups.items()} == HALF_ADDER_ARCS

    run = Characterisation([cell], [corner], settings, MODELS.resolve(), "unused")
    jobs = run.first_jobs()
    names = sorted(job.name for job in jobs)
    print(names)
    assert names == sorted(["base"] + [f"sweep {name} {state_label(group.states[0])}"
                                       for name, group in groups.items()])

    # each edge that switches both outputs is run unloaded once, at every slew in both directions
    unloaded = [point.key for job in jobs for point in job.points if isinstance(point, Unloaded)]
    print(f"{len(unloaded)} unloaded transients")
    assert len(unloaded) == len(set(unloaded)) == 2 * 2 * len(settings.slews)
    assert {":".join(key.split(":")[1:3]) for key in unloaded} == {"A:B1", "B:A1"}


def test_deck_loads_only_the_arc_output(settings, corner):
    cell = half_adder_cell(settings)
    run = Characterisation([cell], [corner], settings, MODELS.resolve(), "unused")
    job = next(job for job in run.first_jobs() if job.name == "sweep A-COUT-pos B1")
    deck = write_deck(job, settings, MODELS.resolve())
    for point in job.points:
        block = deck.split(f"* {point.key}\n")[1].split("\n\n")[0]
        cout = "0" if isinstance(point, Unloaded) else f"{point.load:.6g}"
        assert f"alter c_cout {cout}\n" in block and "alter c_sum 0\n" in block
        assert "alter @v_b[pulse] = [ 1.8 1.8" in block
    print(f"{len(job.points)} points, SUM unloaded in every one")


def shared_results(cout_charge, sum_charge, unloaded_charge):
    """Results of A's edges with B high at points (0, 0) and (0, 1), leakage left out"""
    figures = {"stop": 1e-9, "i0": 0.0, "delay": 1e-11, "transition": 2e-11}
    results = {}
    for edge in ("r", "f"):
        results[f"unloaded:A:B1:0:{edge}"] = {"stop": 1e-9, "i0": 0.0, "charge": unloaded_charge}
        for j in (0, 1):
            results[f"A-COUT-pos:B1:0:{j}:{edge}"] = {**figures, "charge": unloaded_charge if j == 0 else cout_charge}
            results[f"A-SUM-neg:B1:0:{j}:{edge}"] = {**figures, "charge": unloaded_charge if j == 0 else sum_charge}
    return results


@pytest.mark.parametrize("cout_charge, sum_charge", [(-9e-15, -5e-15), (-5e-15, -9e-15)])
def test_two_output_edge_splits_its_energy_in_either_order(settings, cout_charge, sum_charge):
    logic = half_adder_cell(settings).logic
    groups = {group.name: group for group in logic.groups()}
    vdd = 1.8
    loads = (0.0, 2e-15)
    zero = 4e-15 * vdd
    results = shared_results(cout_charge, sum_charge, -4e-15)
    state = (("B", 1),)
    outputs = len(logic.switched("A", state))
    cout_figures = point_figures(results, groups["A-COUT-pos"], state, [(0, 0), (0, 1)], vdd, loads, outputs)
    sum_figures = point_figures(results, groups["A-SUM-neg"], state, [(0, 0), (0, 1)], vdd, loads, outputs)

    # A rising raises COUT and lowers SUM, and A falling the other way round
    for cout_table, sum_table, rising_cout in (("rise_power", "fall_power", True), ("fall_power", "rise_power", False)):
        print(f"{cout_table} of COUT {cout_figures[(0, 1)][cout_table]:.4g} J, "
              f"{sum_table} of SUM {sum_figures[(0, 1)][sum_table]:.4g} J")
        assert cout_figures[(0, 0)][cout_table] + sum_figures[(0, 0)][sum_table] == pytest.approx(zero)
        cout_load = loads[1] * vdd ** 2 if rising_cout else 0.0
        sum_load = 0.0 if rising_cout else loads[1] * vdd ** 2
        assert cout_figures[(0, 1)][cout_table] == pytest.approx(-vdd * cout_charge - cout_load - zero / 2)
        assert sum_figures[(0, 1)][sum_table] == pytest.approx(-vdd * sum_charge - sum_load - zero / 2)


def test_edge_that_switches_one_output_keeps_its_whole_energy(settings):
    logic = half_adder_cell(settings).logic
    group = next(group for group in logic.groups() if group.name == "A-SUM-pos")
    state = (("B", 0),)
    figures = {"stop": 1e-9, "i0": -1e-12, "delay": 1e-11, "transition": 2e-11, "charge": -7e-15}
    results = {f"A-SUM-pos:B0:0:0:{edge}": figures for edge in ("r", "f")}
    table = point_figures(results, group, state, [(0, 0)], 1.8, (1e-15,), len(logic.switched("A", state)))
    print(table)
    assert table[(0, 0)]["rise_power"] == edge_figures(figures, 1.8, 1e-15, True)["rise_power"]
    assert table[(0, 0)]["fall_power"] == edge_figures(figures, 1.8, 1e-15, False)["fall_power"]


def test_two_output_edge_without_its_unloaded_run_fails(settings):
    logic = half_adder_cell(settings).logic
    group = next(group for group in logic.groups() if group.name == "A-COUT-pos")
    results = shared_results(-9e-15, -5e-15, -4e-15)
    del results["unloaded:A:B1:0:f"]
    fails("no result for unloaded:A:B1:0:f", point_figures, results, group, (("B", 1),), [(0, 0)], 1.8, (0.0,), 2)


def half_adder_output(job, key, line):
    """ngspice output of JOB with good figures, KEY's line replaced by LINE or left out if LINE is None"""
    lines = ["Circuit: * sr16_ha_1 at tt_025C_1v80"]
    for point in job.points:
        if isinstance(point, Unloaded):
            good = f"@@ {point.key} stop=1.2E-09 charge=2.4E-15 i0=-6.4E-14"
        else:
            good = f"@@ {point.key} stop=1.2E-09 delay=2.5E-11 transition=1.1E-10 charge=-7.6E-15 i0=-6.4E-14"
        if point.key != key:
            lines.append(good)
        elif line is not None:
            lines.append(line.format(key=key))
    return "\n".join(lines + ["@@ done", ""])


@pytest.mark.parametrize("line, message", [
    ("@@ {key} stop=1.2E-09 charge=2.4.E-15 i0=-6.4E-14",
     r"unloaded:A:B1:2:f: charge is not a number \('2\.4\.E-15'\)"),
    ("@@ {key} stop=1.2E-09 charge=2.4E-15", r"unloaded:A:B1:2:f: printed \['charge', 'stop'\]"),
    (None, "truncated: 1 of 24 points missing, first unloaded:A:B1:2:f"),
])
def test_broken_unloaded_figures_fail(settings, corner, line, message):
    cell = half_adder_cell(settings)
    run = Characterisation([cell], [corner], settings, MODELS.resolve(), "unused")
    job = next(job for job in run.first_jobs() if job.name == "sweep A-COUT-pos B1")
    key = "unloaded:A:B1:2:f"
    good = read_output(half_adder_output(job, key, "@@ {key} stop=1.2E-09 charge=2.4E-15 i0=-6.4E-14"), job, 5)
    assert good[key] == {"stop": 1.2e-9, "charge": 2.4e-15, "i0": -6.4e-14}
    fails(message, read_output, half_adder_output(job, key, line), job, 5)


@pytest.fixture(scope="module")
def half_adder(settings, corner, tmp_path_factory):
    """The half adder characterised on the test models, with its Liberty"""
    work = tmp_path_factory.mktemp("half_adder")
    cell = half_adder_cell(settings)
    run = Characterisation([cell], [corner], settings, MODELS.resolve(), work / "runs", workers=2,
                           log=lambda line: print(line, flush=True))
    run.run()
    tables = run.tables(cell, corner)
    liberty = work / "sr16__test.lib"
    write_liberty(liberty, corner, settings, [tables])
    return run, tables, liberty


def test_half_adder_measures_every_arc(half_adder, settings, tmp_path):
    run, tables, liberty = half_adder
    print(f"{len(run.outcomes)} runs, {sum(outcome.job.transients for outcome in run.outcomes)} transients")
    assert len(run.outcomes) == 1 + len(HALF_ADDER_ARCS)
    assert {group.group.name: group.group.when for group in tables.groups} == HALF_ADDER_ARCS
    library = read_library(liberty)
    for name, when in HALF_ADDER_ARCS.items():
        related, output, label = name.split("-")
        sense = "positive_unate" if label == "pos" else "negative_unate"
        timing = find_group(library, output, related, sense)
        power = find_group(library, output, related, None, "internal_power", when)
        for group, table in ((timing, "cell_rise"), (timing, "fall_transition"), (power, "rise_power")):
            assert group.get_groups(table)[0].get_array("values").shape == (len(settings.slews), settings.loads)

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and result.stdout.strip() == "" and result.stderr.strip() == ""


def test_shares_of_a_two_output_edge_add_up_to_its_energy(half_adder, settings):
    run, tables, _ = half_adder
    cell = run.cells[0]
    corner = run.corners[0]
    results = run.results(cell, corner)
    power = {group.group.name: group.power for group in tables.groups}
    vdd = corner.vdd

    # A rising with B high raises COUT and lowers SUM
    for i, j in table_points(settings, cell):
        load = cell.loads[j]
        cout_energy = supply_energy(results[f"A-COUT-pos:B1:{i}:{j}:r"], vdd) - load * vdd ** 2
        sum_energy = supply_energy(results[f"A-SUM-neg:B1:{i}:{j}:r"], vdd)
        zero = supply_energy(results[f"unloaded:A:B1:{i}:r"], vdd)
        shares = power["A-COUT-pos"]["rise_power"][(i, j)] + power["A-SUM-neg"]["fall_power"][(i, j)]
        assert shares == pytest.approx(cout_energy + sum_energy - zero, rel=1e-9)
    print(f"unloaded energy at the last slew {zero:.4g} J, shares at the last point {shares:.4g} J")

    # A rising with B low switches SUM alone, whose table keeps the whole energy
    for i, j in table_points(settings, cell):
        whole = edge_figures(results[f"A-SUM-pos:B0:{i}:{j}:r"], vdd, cell.loads[j], True)["rise_power"]
        assert power["A-SUM-pos"]["rise_power"][(i, j)] == whole


def find_group(library, output, related, sense, kind="timing", when=None):
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin.args[0]).strip('"') != output:
                continue
            for group in pin.get_groups(kind):
                if str(group["related_pin"]).strip('"') != related:
                    continue
                if sense and str(group["timing_sense"]) != sense:
                    continue
                if when and str(group["when"]).strip('"') != when:
                    continue
                return group
    raise AssertionError(f"no {kind} group {related} to {output}")


def table_entry(group, table, i, j):
    return float(group.get_groups(table)[0].get_array("values")[i][j])
