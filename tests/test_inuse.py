"""sr16_ha_1 A-to-SUM delay in use against the Liberty"""

import re
from pathlib import Path

import pytest

from soundrows.char.inuse import case_names, main

CASES = Path(__file__).resolve().parent / "cases" / "inuse"
LOG = (CASES / "use_ha_1.out").read_text()
LIBERTY = (CASES / "sr16_ha_1.lib").read_text()

# Table values of the fixture at 50 ps and 5 fF (ps), by B level and A edge
LISTED = {"b0_ar": 123.75, "b0_af": 30.0, "b1_ar": 215.0, "b1_af": 200.0}


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")


def run(folder, capsys, log=LOG, liberty=LIBERTY):
    (folder / "run.log").write_text(log)
    (folder / "sr16.lib").write_text(liberty)
    code = main(["--log", str(folder / "run.log"), "--liberty", str(folder / "sr16.lib")])
    out, err = capsys.readouterr()
    print(f"exit {code}\n{out}{err}")
    return code, out, err


def figures(out):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out):
        found.setdefault(name, []).append(float(value))
    return found


def edit(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


def with_delay(case, ps, log=LOG):
    return re.sub(rf"(?m)^(d_{case}\s+=\s+)\S+", rf"\g<1>{ps * 1e-12:.6e}", log)


def refused(folder, capsys, cause, **inputs):
    code, out, err = run(folder, capsys, **inputs)
    assert code == 1 and out == ""
    assert re.search(cause, err), err


# clean run

def test_clean_run_prints_every_case_once(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys)
    assert code == 0 and err == ""
    found = figures(out)
    for name in case_names():
        for kind in ("use", "lib", "err"):
            assert len(found[f"{kind}_{name[2:]}"]) == 1, f"{kind}_{name[2:]}"
    assert len(found) == 3 * len(case_names()) + 1
    assert found["use_and_b1_ar"] == [159.91]

    # Check !B cell_rise by hand. Slew 0.05 is halfway from 0.03 to 0.07 and load 0.005 is
    # 3/4 of the way from 0.002 to 0.006, so 0.5*0.25*(0.100 + 0.110) + 0.5*0.75*(0.120 + 0.140)
    # = 0.02625 + 0.0975 = 0.12375 ns.
    assert found["lib_tie_b0_ar"][0] == pytest.approx(123.75, abs=0.01)

    # Expect a_sum_error once a case, because signoff judges the worst value a figure prints
    assert len(found["a_sum_error"]) == len(case_names())
    assert max(found["a_sum_error"]) == max(found[f"err_{name[2:]}"][0] for name in case_names())


def test_defaults_come_from_the_signoff_run(tmp_path, capsys, monkeypatch):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "sr16__tt_025C_1v80.lib").write_text(LIBERTY)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text(LOG)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")

    assert main([]) == 0
    assert figures(capsys.readouterr().out)["lib_and_b1_af"] == [200.0]


# interpolation at 0.05 ns and 0.005 pF

@pytest.mark.parametrize("case, listed", [
    # !B cell_fall has 0.05 and 0.005 among its indices: the entry itself
    pytest.param("mixed_b0_af", 30.0, id="on_index"),
    # !B cell_rise, halfway on slew and 3/4 on load: 0.12375 ns
    pytest.param("and_b0_ar", 123.75, id="between_indices"),
    # B cell_fall, slew fraction (0.05 - 0.1)/0.2 = -0.25 and load fraction (0.005 - 0.001)/0.002 = 2:
    # 0.200 - 0.25*0.060 + 2*0.020 - 0.5*(0.300 - 0.260 - 0.220 + 0.200) = 0.215 ns, where clamping gives 0.220
    pytest.param("shared_b1_ar", 215.0, id="outside_extrapolated"),
])
def test_interpolation(tmp_path, capsys, case, listed):
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures(out)[f"lib_{case}"][0] == pytest.approx(listed, abs=0.01)


# table choice

def test_sum_rising_takes_cell_rise_and_falling_cell_fall(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    found = figures(out)

    # Check SUM rising (A rises with B low, A falls with B high) against cell_rise, the rest against cell_fall
    for name in case_names():
        case = name[2:]
        assert found[f"lib_{case}"] == [LISTED[case.split("_", 1)[1]]], case


# the bar

@pytest.mark.parametrize("case, used, error", [
    # 5% of the delay rules against 200 ps
    pytest.param("and_b1_af", 210.4, 0.989, id="share_above_inside"),
    pytest.param("and_b1_af", 210.6, 1.007, id="share_above_past"),
    pytest.param("inv_b1_af", 190.6, 0.986, id="share_below_inside"),
    pytest.param("inv_b1_af", 190.4, 1.008, id="share_below_past"),
    # 2 ps rules against 30 ps, where 5% is at most 1.6 ps
    pytest.param("tie_b0_af", 31.9, 0.950, id="floor_above_inside"),
    pytest.param("tie_b0_af", 32.1, 1.050, id="floor_above_past"),
    pytest.param("mixed_b0_af", 28.1, 0.950, id="floor_below_inside"),
    pytest.param("mixed_b0_af", 27.9, 1.050, id="floor_below_past"),
])
def test_bar(tmp_path, capsys, case, used, error):
    code, out, _ = run(tmp_path, capsys, log=with_delay(case, used))
    assert code == 0
    found = figures(out)
    assert found[f"use_{case}"] == [used]
    assert found[f"err_{case}"] == [pytest.approx(error, abs=0.001)]
    assert error in found["a_sum_error"]


# inputs that must fail

@pytest.mark.parametrize("log, cause", [
    pytest.param(re.sub(r"(?m)^d_tie_b0_af .*\n", "", LOG), "printed no d_tie_b0_af", id="measure_missing"),
    pytest.param(LOG + "d_and_b1_ar = 1.6e-10\n", "d_and_b1_ar is printed twice", id="measure_twice"),
    pytest.param(edit(LOG, "1.599051e-10", "failed"), "d_and_b1_ar = failed is not a number", id="not_a_number"),
    pytest.param(with_delay("inv_b0_ar", 0), r"d_inv_b0_ar = 0\.000000e\+00 is no delay", id="zero_delay"),
    pytest.param(with_delay("inv_b0_ar", -114.5), "d_inv_b0_ar = -1.145000e-10 is no delay", id="negative_delay"),
    pytest.param(LOG + "d_nand_b1_ar = 1.6e-10\n", "d_nand_b1_ar, which no case names", id="unknown_measure"),
])
def test_bad_log(tmp_path, capsys, log, cause):
    refused(tmp_path, capsys, cause, log=log)


def test_garbled_liberty(tmp_path, capsys):
    refused(tmp_path, capsys, "can't parse the Liberty", liberty=LIBERTY[:len(LIBERTY) // 2])


@pytest.mark.parametrize("old, new, cause", [
    pytest.param('cell ("sr16_ha_1")', 'cell ("sr16_ha_2")', "0 cells named sr16_ha_1", id="no_cell"),
    pytest.param('pin ("SUM")', 'pin ("S")', "sr16_ha_1 has 0 pins SUM", id="no_sum_pin"),
    pytest.param('when : "B";', 'when : "A&B";', "timing group when A&B, not when B or !B", id="other_when"),
    pytest.param('when : "B";', "", "timing group when always", id="no_when"),
    pytest.param('when : "B";', 'when : "!B";', "two timing groups when !B", id="same_when"),
    pytest.param("cell_fall (", "fall_transition (", r"when !B: 0 cell_fall tables", id="table_missing"),
    pytest.param('"0.024, 0.030, 0.048"', '"0.024, 0.030"', "when !B: cell_fall has values of another shape",
                 id="values_off_indices"),
    pytest.param('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is 1ps", id="time_unit"),
    pytest.param('(1, "pf")', '(1, "ff")', "capacitive_load_unit .* not 1 pf", id="load_unit"),
    pytest.param("nom_voltage : 1.8", "nom_voltage : 1.6", r"at 1.6 V and 25.0 C, the run at 1.8 V", id="voltage"),
    pytest.param("nom_temperature : 25", "nom_temperature : 100", r"and 100.0 C, the run at 1.8 V and 25.0 C",
                 id="temperature"),
    pytest.param("nom_temperature : 25", "nom_temperature : nan", "nom_temperature is not a finite number",
                 id="temperature_nan"),
])
def test_bad_liberty(tmp_path, capsys, old, new, cause):
    refused(tmp_path, capsys, cause, liberty=edit(LIBERTY, old, new))


@pytest.mark.parametrize("log, liberty, what", [
    pytest.param("gone.log", "sr16_ha_1.lib", "bench output", id="log_missing"),
    pytest.param("use_ha_1.out", "gone.lib", "Liberty", id="liberty_missing"),
])
def test_missing_file(capsys, log, liberty, what):
    assert main(["--log", str(CASES / log), "--liberty", str(CASES / liberty)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert f"can't read the {what}" in err


def test_no_run_named(capsys):
    assert main([]) == 1
    assert "set SIGNOFF_DIR and SIGNOFF_CORNER" in capsys.readouterr().err


@pytest.mark.parametrize("name, value, cause", [
    pytest.param("SIGNOFF_VDD", None, "SIGNOFF_VDD and SIGNOFF_TEMP are not set", id="vdd_unset"),
    pytest.param("SIGNOFF_TEMP", "25C", "SIGNOFF_VDD or SIGNOFF_TEMP is not a number", id="temp_not_number"),
])
def test_bad_environment(tmp_path, capsys, monkeypatch, name, value, cause):
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    refused(tmp_path, capsys, cause)


# values that are no numbers, and tables whose axes do not rise

def test_temperature_nan_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "nan")
    refused(tmp_path, capsys, "SIGNOFF_TEMP")


@pytest.mark.parametrize("old, new", [
    pytest.param('index_2 ("0.004, 0.008")', 'index_2 ("0.004, 0.004")', id="equal_indices"),
    pytest.param('index_2 ("0.002, 0.006, 0.02")', 'index_2 ("0.002, 0.02, 0.006")', id="indices_out_of_order"),
])
def test_axis_that_does_not_rise_is_refused(tmp_path, capsys, old, new):
    refused(tmp_path, capsys, "index", liberty=edit(LIBERTY, old, new))
