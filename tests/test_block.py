"""Flow scripts of the routed block"""

import os
import re
import shutil
import subprocess
from bisect import bisect_right
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
PLATFORM = ROOT / "flow" / "platforms" / "sr16"
CORNERS_SCRIPT = ROOT / "flow" / "scripts" / "corners.tcl"
TRACKS = ROOT / "tech" / "sr16.tracks"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
LIBS = [ROOT / "lib" / f"sr16__{corner}.lib" for corner in CORNERS]
HELPERS = ["repair_design_helper", "repair_timing_helper"]


def needs(tool):
    if shutil.which(tool) is None:
        pytest.skip(f"{tool} is not on PATH")


def show(result):
    print(result.stdout, result.stderr)
    return result


# make_tracks.tcl in plain tclsh

def run_tracks(path):
    needs("tclsh")
    print(f"tracks from {path}")
    environment = dict(os.environ, SR16_TRACKS=str(path))
    return show(subprocess.run(["tclsh", str(CASES / "tracks.tcl"), str(PLATFORM / "make_tracks.tcl")],
                               env=environment, capture_output=True, text=True))


def test_uncaught_error_ends_tclsh_with_exit_1(tmp_path):
    needs("tclsh")
    script = tmp_path / "error.tcl"
    script.write_text("error boom\n")
    result = show(subprocess.run(["tclsh", str(script)], capture_output=True, text=True))
    assert result.returncode == 1
    assert "boom" in result.stderr


def test_tracks_of_the_project_give_one_call_a_layer():
    lines = [line.split() for line in TRACKS.read_text().splitlines() if line.strip()]
    layers = {}
    for layer, direction, offset, pitch in lines:
        layers.setdefault(layer, {})[direction] = (offset, pitch)
    expected = [f"make_tracks {layer} -x_offset {tracks['X'][0]} -x_pitch {tracks['X'][1]}"
                f" -y_offset {tracks['Y'][0]} -y_pitch {tracks['Y'][1]}" for layer, tracks in layers.items()]
    result = run_tracks(TRACKS)
    assert result.returncode == 0
    assert result.stdout.splitlines() == expected


@pytest.mark.parametrize("case, line", [
    ("fields", "met1 X 0.17"),
    ("direction", "li1 Z 0.17 0.34"),
    ("pitch", "li1 Y 0.17 pitch"),
])
def test_garbled_tracks_line_fails(case, line):
    path = CASES / f"{case}.tracks"
    result = run_tracks(path)
    assert result.returncode != 0
    assert f"{path}: can't read line '{line}'" in result.stderr
    assert "make_tracks" not in result.stdout


def test_layer_with_an_x_line_only_fails():
    path = CASES / "x_only.tracks"
    result = run_tracks(path)
    assert result.returncode != 0
    assert f"{path}: met1 needs both an X and a Y line" in result.stderr


def test_missing_tracks_file_fails(tmp_path):
    path = tmp_path / "none.tracks"
    result = run_tracks(path)
    assert result.returncode != 0
    assert f'couldn\'t open "{path}"' in result.stderr


# platform.tcl in plain tclsh, over stubs of ORFS and OpenSTA

def run_platform(tmp_path, cells, clocks, calls, sources=1):
    needs("tclsh")
    lines = [f"source {CASES / 'stubs.tcl'}", f"set cells {{{cells}}}", f"set clocks {{{clocks}}}"]
    lines += [f"source {PLATFORM / 'platform.tcl'}"] * sources + calls
    script = tmp_path / "platform_test.tcl"
    script.write_text("\n".join(lines) + "\n")
    print(f"cells {{{cells}}}, clocks {{{clocks}}}, platform.tcl sourced {sources} times, calls {calls}")
    result = show(subprocess.run(["tclsh", str(script)], capture_output=True, text=True))
    assert result.returncode == 0
    return result.stdout.splitlines()


@pytest.mark.parametrize("helper", HELPERS)
def test_helper_is_skipped_without_a_buffer(tmp_path, helper):
    output = run_platform(tmp_path, "sr16_inv_2 0 sr16_tie_1 0", "", [f"{helper} -verbose"])
    assert output == [f"sr16: no buffer in the library, {helper} skipped"]


@pytest.mark.parametrize("helper", HELPERS)
def test_helper_runs_with_a_buffer_and_the_same_arguments(tmp_path, helper):
    output = run_platform(tmp_path, "sr16_inv_2 0 sr16_buf_4 1", "", [f"{helper} -verbose -note {{two words}}"])
    assert output == [f"called {helper} -verbose -note {{two words}}"]


@pytest.mark.parametrize("clocks, runs", [
    ("virtual_clock {}", False),
    ("core_clock clk", True),
    ("virtual_clock {} core_clock clk", True),
    ("core_clock clk virtual_clock {}", True),
])
def test_clock_tree_synthesis_runs_when_a_clock_has_sources(tmp_path, clocks, runs):
    output = run_platform(tmp_path, "", clocks, ["clock_tree_synthesis -sink_clustering_enable"])
    if runs:
        assert output == ["called clock_tree_synthesis -sink_clustering_enable"]
    else:
        assert output == ["sr16: every clock is virtual, clock_tree_synthesis skipped"]


def test_platform_sourced_twice_calls_each_original_once(tmp_path):
    calls = [f"{command} -verbose" for command in HELPERS + ["clock_tree_synthesis"]]
    output = run_platform(tmp_path, "sr16_buf_4 1", "core_clock clk", calls, sources=2)
    assert output == [f"called {call}" for call in calls]


# corners.tcl in OpenSTA

def block_environment(name="tiny", **paths):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("BLOCK_")}
    environment.update(BLOCK_NAME=name, BLOCK_NETLIST=str(CASES / f"{name}.v"), BLOCK_SDC=str(CASES / "tiny.sdc"),
                       BLOCK_SPEF=str(CASES / f"{name}.spef"), BLOCK_LIBS=" ".join(str(lib) for lib in LIBS))
    environment.update({f"BLOCK_{key.upper()}": str(value) for key, value in paths.items()})
    return environment


def run_corners(environment):
    needs("sta")
    print("corners:", " ".join(f"{key}={value}" for key, value in environment.items() if key.startswith("BLOCK_")))
    return show(subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CORNERS_SCRIPT)], env=environment,
                               capture_output=True, text=True))


def fails(environment, *causes):
    result = run_corners(environment)
    assert result.returncode != 0
    for cause in causes:
        assert cause in result.stdout + result.stderr


def sdc_value(command):
    return float(re.search(rf"^{command} ([\d.]+)", (CASES / "tiny.sdc").read_text(), re.M).group(1))


def spef_cap(net):
    text = (CASES / "tiny.spef").read_text()
    body = re.search(rf"^\*D_NET {net} .*?^\*CAP\n(.*?)^\*RES", text, re.M | re.S).group(1)
    return sum(float(line.split()[-1]) for line in body.splitlines())


def interpolate(table, slew, load):
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    values = table.get_array("values")
    i = bisect_right(slews, slew) - 1
    j = bisect_right(loads, load) - 1
    assert 0 <= i < len(slews) - 1 and 0 <= j < len(loads) - 1, "slew and load must fall inside the table"
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def inverter_tables(lib):
    cell = parse_liberty(lib.read_text()).get_groups("cell", "sr16_inv_2")[0]
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    return {edge: timing.get_groups(table)[0] for edge, table in (("^", "cell_rise"), ("v", "cell_fall"))}


# Inverter delay at every corner, against its own Liberty tables

# The load on inverter/Y is the set_load on port y plus the SPEF ground caps of
# net y. The Liberty gives sr16_inv_2/Y no pin capacitance, and the 1-ohm wires
# keep the effective capacitance at the total and the slew at inverter/A at
# set_input_transition.
SLEW = sdc_value("set_input_transition")
LOAD = sdc_value("set_load") + spef_cap("y")
INVERTER = re.compile(r"^\s+([\d.]+)\s+[\d.]+\s+([\d.]+)\s+[\d.]+ ([\^v]) inverter/Y \(sr16_inv_2\)$", re.M)


@pytest.fixture(scope="module")
def report():
    result = run_corners(block_environment())
    assert result.returncode == 0
    return result.stdout


@pytest.fixture(scope="module")
def delays(report):
    sections = re.split(r"^== corner (\S+)$", report.split("\n== summary")[0], flags=re.M)[1:]
    found = {}
    for corner, section in zip(sections[::2], sections[1::2]):
        found[corner] = {}
        for cap, delay, edge in INVERTER.findall(section):
            assert float(cap) == pytest.approx(LOAD, abs=0.0005)
            found[corner][edge] = float(delay)
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_inverter_delay_matches_its_corner_tables(delays, corner):
    tables = inverter_tables(ROOT / "lib" / f"sr16__{corner}.lib")
    assert sorted(delays[corner]) == ["^", "v"]
    for edge, table in tables.items():
        expected = interpolate(table, SLEW, LOAD)
        print(f"{corner} {edge} measured {delays[corner][edge]:.3f} ns, interpolated {expected:.4f} ns")
        assert delays[corner][edge] == pytest.approx(expected, rel=0.02)


def test_inverter_is_slowest_at_ss_and_fastest_at_ff(delays):
    for edge in "^v":
        ordered = [delays[corner][edge] for corner in ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95")]
        print(edge, ordered)
        assert ordered[0] > ordered[1] > ordered[2]


def test_summary_has_one_line_a_corner(report):
    summary = report.split("\n== summary\n")[1].splitlines()
    print("\n".join(summary))
    assert [line.split()[1] for line in summary] == CORNERS
    assert all(re.fullmatch(r"corner \S+ +worst setup slack +[\d.-]+ ns, worst hold slack +[\d.-]+ ns", line)
               for line in summary)


def test_tie_driven_ports_are_stated():
    result = run_corners(block_environment("tie"))
    assert result.returncode == 0
    assert "no timing path through port one" in result.stdout
    assert "no timing path through port zero" in result.stdout
    assert "no timing path through port a" not in result.stdout
    assert "no timing path through port y" not in result.stdout


# corners.tcl failures

@pytest.mark.parametrize("name", ["BLOCK_NAME", "BLOCK_NETLIST", "BLOCK_SDC", "BLOCK_SPEF", "BLOCK_LIBS"])
def test_unset_variable_fails(name):
    environment = block_environment()
    del environment[name]
    fails(environment, f"corners: {name} is not set")


def test_missing_netlist_fails(tmp_path):
    fails(block_environment(netlist=tmp_path / "tiny.v"), f"cannot read file {tmp_path / 'tiny.v'}")


def test_garbled_netlist_fails():
    fails(block_environment(netlist=CASES / "garbled.v"), f"{CASES / 'garbled.v'} line", "syntax error")


def test_missing_liberty_fails(tmp_path):
    lib = tmp_path / "sr16__tt_025C_1v80.lib"
    fails(block_environment(libs=lib), f"cannot read file {lib}")


def test_liberty_without_a_corner_in_its_name_fails(tmp_path):
    lib = tmp_path / "sr16.lib"
    shutil.copy(LIBS[0], lib)
    fails(block_environment(libs=lib), f"can't take a corner name from {lib}")


def test_missing_spef_fails(tmp_path):
    fails(block_environment(spef=tmp_path / "tiny.spef"), f"cannot read file {tmp_path / 'tiny.spef'}")
