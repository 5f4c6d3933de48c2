"""Cells from several Liberty files side by side"""

import os
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from soundrows.sidebyside import main, nearest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sidebyside"
BASE = CASES / "base.lib"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SR16_LIB = Path("lib/sr16__tt_025C_1v80.lib")
POINT = ["--point", "0.05", "0.013"]
FIGURES = ("cell_rise (ns)", "cell_fall (ns)", "rise_transition (ns)", "fall_transition (ns)", "energy a cycle (pJ)")


def arguments(*columns, extra=()):
    argv = list(POINT)
    for label, path, cell in columns:
        argv += ["--column", label, str(path), cell]
    return argv + list(extra)


def run(capsys, *columns, extra=()):
    argv = arguments(*columns, extra=extra)
    code = main(argv)
    out, err = capsys.readouterr()
    print(" ".join(argv), f"-> exit {code}")
    return code, out, err


def table(out):
    """Cells of each table row, by the row's label"""
    rows = {}
    for line in out.splitlines():
        if line.startswith("| ") and not line.startswith("| figure "):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def one_cell(capsys, cell, path=BASE, extra=()):
    code, out, err = run(capsys, ("case", path, cell), extra=extra)
    assert code == 0, err
    return table(out), out


def test_nearest_index():
    cases = [
        (["0.01", "0.045", "0.07"], "0.05", 1),
        (["0.01", "0.03", "0.055"], "0.05", 2),
        (["0.005", "0.009", "0.014", "0.03"], "0.013", 2),
        (["0.005", "0.012", "0.02"], "0.013", 1),
        (["0.04", "0.06"], "0.05", 0),
        (["0.06", "0.04"], "0.05", 1),
    ]
    for indices, target, expected in cases:
        picked = nearest([Decimal(value) for value in indices], Decimal(target))
        print(f"nearest to {target} in {', '.join(indices)}: {indices[picked]}")
        assert picked == expected


@pytest.mark.parametrize("cell, point, rise", [
    ("inv_first", "0.045 ns, 0.014 pF", "0.112"),
    ("inv_last", "0.055 ns, 0.012 pF", "0.121"),
], ids=["inv_first", "inv_last"])
def test_nearer_index_first_and_last(capsys, cell, point, rise):
    rows, _ = one_cell(capsys, cell)
    print(f"{cell}: table point {rows['table point'][0]}, cell_rise {rows['cell_rise (ns)'][0]}")
    assert rows["table point"] == [point]
    assert rows["power table point"] == [point]
    assert rows["cell_rise (ns)"] == [rise]


def test_tie_takes_smaller_index(capsys):
    rows, _ = one_cell(capsys, "inv_tie")
    print(f"inv_tie: table point {rows['table point'][0]}, cell_rise {rows['cell_rise (ns)'][0]}")
    assert rows["table point"] == ["0.04 ns, 0.012 pF"]
    assert rows["cell_rise (ns)"] == ["0.100"]
    assert rows["energy a cycle (pJ)"] == ["0.070"]


def test_swapped_template(capsys):
    rows, _ = one_cell(capsys, "inv_swapped")
    print(f"inv_swapped: table point {rows['table point'][0]}, "
          f"cell_rise {rows['cell_rise (ns)'][0]}, energy {rows['energy a cycle (pJ)'][0]}")
    assert rows["table point"] == ["0.045 ns, 0.014 pF"]
    assert rows["cell_rise (ns)"] == ["0.111"]
    assert rows["fall_transition (ns)"] == ["0.411"]
    assert rows["energy a cycle (pJ)"] == ["0.092"]


def test_units_in_ps_ff_and_pw(capsys):
    code, out, err = run(capsys, ("ns", BASE, "inv_first"), ("ps", CASES / "units.lib", "inv_first"))
    assert code == 0, err
    rows = table(out)
    for label, (first, second, change) in rows.items():
        print(f"{label}: {first} and {second}, change {change!r}")
        if "point" in label:
            assert first == second
        else:
            assert Decimal(first) == Decimal(second)
            assert change == "+0.0 %"
    assert rows["leakage when A (nW)"][1] == "2.500"
    assert rows["capacitance (pF)"][1] == "0.002"
    assert rows["energy a cycle (pJ)"][1] == "0.094"


def test_leakage_rows_by_when(capsys):
    rows, _ = one_cell(capsys, "inv_first")
    leakage = {label: cells[0] for label, cells in rows.items() if "leakage" in label}
    print(f"inv_first: {leakage}")
    assert leakage == {"leakage when A (nW)": "2.5", "leakage when !A (nW)": "1.5", "cell_leakage_power (nW)": "2.0"}


def test_repeated_leakage_condition(capsys):
    rows, out = one_cell(capsys, "inv_repeat")
    leakage = {label: cells[0] for label, cells in rows.items() if "leakage" in label}
    print(f"inv_repeat: {leakage}")
    assert leakage == {"leakage when A (nW)": "3.0", "leakage when !A (nW)": "0.5"}
    assert "has 2 leakage_power groups when A, and the largest is shown." in out


@pytest.mark.parametrize("cell", ["nand_first", "nand_last"])
def test_largest_over_timing_groups(capsys, cell):
    rows, out = one_cell(capsys, cell)
    figures = [rows[label][0] for label in FIGURES]
    print(f"{cell}: {', '.join(figures)}")
    assert figures == ["0.120", "0.250", "0.320", "0.520", "0.090"]
    assert rows["table point"] == ["0.05 ns, 0.01 pF"]
    assert f"case {cell} has 2 timing groups from A to Y" in out
    assert "is the largest of them at the point" in out
    assert f"case {cell} has 2 internal_power groups from A to Y" in out


def test_change_column(capsys):
    code, out, err = run(capsys, ("zero", BASE, "inv_zero"), ("first", BASE, "inv_first"))
    assert code == 0, err
    rows = table(out)
    changes = {label: cells[2] for label, cells in rows.items()}
    print(f"change: {changes}")
    assert "| figure | zero inv_zero | first inv_first | change |" in out.splitlines()
    assert changes["area (um2)"] == "+0.0 %"
    assert changes["cell_rise (ns)"] == "+12.0 %"
    assert changes["fall_transition (ns)"] == "+3.0 %"
    assert rows["leakage when A (nW)"][:2] == ["0", "2.5"] and changes["leakage when A (nW)"] == "n/a"
    assert rows["energy a cycle (pJ)"][:2] == ["-0.03", "0.094"] and changes["energy a cycle (pJ)"] == "n/a"
    assert rows["rise_capacitance (pF)"][:2] == ["absent", "0.0021"] and changes["rise_capacitance (pF)"] == "n/a"
    assert changes["table point"] == ""


FAILURES = [
    ("missing file", CASES / "none.lib", "inv_first", (), "can't read the Liberty"),
    ("garbled file", CASES / "garbled.lib", "inv_first", (), "can't parse the Liberty"),
    ("missing cell", BASE, "inv_none", (), "0 cells named inv_none"),
    ("missing pin", BASE, "inv_first", ("--pin", "B"), "0 pins named B"),
    ("missing table", CASES / "broken.lib", "inv_no_fall", (), "no cell_fall table"),
    ("count mismatch", CASES / "broken.lib", "inv_count", (), "index_1 has 3 values and index_2 2, but values has 2 rows"),
    ("unknown unit", CASES / "unit.lib", "inv_first", (), 'unknown time_unit "1us"'),
]


@pytest.mark.parametrize("name, path, cell, extra, message", FAILURES, ids=[case[0] for case in FAILURES])
def test_failure(capsys, name, path, cell, extra, message):
    code, out, err = run(capsys, ("good", BASE, "inv_first"), ("bad", path, cell), extra=extra)
    print(f"{name}: {err.strip()}")
    assert code == 2
    assert out == ""
    assert str(path) in err and message in err


def test_failure_exit_status():
    command = [sys.executable, "-m", "soundrows.sidebyside", *arguments(("bad", CASES / "broken.lib", "inv_count"))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert result.stdout == ""


def test_kit_inverters():
    """The hand reading of both Liberty files at 0.05 ns and 0.013 pF"""
    assert (ROOT / SR16_LIB).is_file(), f"{SR16_LIB} is missing"
    assert KIT_LIB.is_file(), f"{KIT_LIB} is missing, and the PDK must be installed to run this test"
    argv = arguments(("sr16", SR16_LIB, "sr16_inv_2"), ("hd", KIT_LIB, "sky130_fd_sc_hd__inv_2"))
    command = [sys.executable, "-m", "soundrows.sidebyside", *argv]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"Generated by `python -m soundrows.sidebyside {' '.join(argv)}`. Do not edit."
    assert "tt_025C_1v80 at 1.8 V and 25 C (sr16)" in lines[2]
    assert "tt_025C_1v80 at 1.8 V and 25 C (hd)" in lines[2]

    # Check only the indices of sr16, whose values change each time the cells are characterised
    rows = table(result.stdout)
    assert rows["table point"][:2] == ["0.0531329 ns, 0.0128452 pF", "0.0531329 ns, 0.012873 pF"]
    assert rows["cell_rise (ns)"][1] == "0.0760130"
    assert rows["cell_fall (ns)"][1] == "0.0487044"
    assert rows["area (um2)"][1] == "3.7536"
