"""CPU estimate of characterising the whole planned library"""

import argparse
import json
import sys
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.logic import Logic, parse_expression, substitute
from soundrows.char.plan import read_settings

# Planned cells: inputs, output functions (Verilog), wires and a transistor count taken
# from the circuit each is planned as, since most are not drawn yet
PLANNED = {
    "sr16_tie_1": ([], {"HI": "1'b1", "LO": "1'b0"}, {}, 2),
    "sr16_inv_2": (["A"], {"Y": "~A"}, {}, 2),
    "sr16_and2_1": (["A", "B"], {"X": "A & B"}, {}, 9),
    "sr16_ha_1": (["A", "B"], {"SUM": "A ^ B", "COUT": "A & B"}, {}, 20),
    "sr16_fagdi_1": (["A", "B", "CIN"], {"SUM": "A ^ B ^ CIN", "COUT": "A & B | CIN & (A ^ B)"}, {}, 20),
    "sr16_fa_1": (["A", "B", "CIN"], {"SUM": "A ^ B ^ CIN", "COUT": "A & B | CIN & (A ^ B)"}, {}, 28),
    "sr16_fa_4": (["A", "B", "CIN"], {"SUM": "A ^ B ^ CIN", "COUT": "A & B | CIN & (A ^ B)"}, {}, 40),
    "sr16_inv_8": (["A"], {"Y": "~A"}, {}, 8),
    "sr16_buf_4": (["A"], {"X": "A"}, {}, 6),
    "sr16_cmpr42_1": (["X1", "X2", "X3", "X4", "CIN"],
                      {"COUT": "X1 & X2 | X3 & (X1 ^ X2)", "SUM": "S1 ^ X4 ^ CIN",
                       "CARRY": "S1 & X4 | CIN & (S1 ^ X4)"},
                      {"S1": "X1 ^ X2 ^ X3"}, 56),
}

# Per-transient CPU against transistor count, from sr16_inv_2 (2, extracted) and the kit's
# fa_1 (28, its own netlist) on the same 32 transients: the fa_1 transients took 9.0 times as long
FA_RATIO = 9.0
FA_DEVICES = 28


def planned_logic(name):
    inputs, outputs, wires, devices = PLANNED[name]
    wire_trees = {wire: parse_expression(text) for wire, text in wires.items()}
    trees = {pin: substitute(parse_expression(text), wire_trees) for pin, text in outputs.items()}
    return Logic(name, inputs, trees), devices


def counts(logic, table_points, screen_points, worst):
    """Transients, operating points and ngspice runs of one cell at one corner"""
    transients = sum(len(logic.side_states(pin)) * 2 for pin in logic.inputs)
    operating = len(logic.states())
    runs = 1
    for group in logic.groups():
        states = len(group.states)
        if states > 1:
            transients += states * screen_points * 2
            swept = states if worst else 1
        else:
            swept = 1
        transients += swept * table_points * 2
        runs += swept
    return transients, operating, runs


def measured(summary_path):
    """Model load and per-transient CPU of sr16_inv_2 from a characterisation summary"""
    try:
        jobs = json.loads(Path(summary_path).read_text())["jobs"]
        loads = [float(job["cpu_s"]) for job in jobs if job["transients"] == 0]
        sweeps = [(float(job["cpu_s"]), int(job["transients"])) for job in jobs
                  if job["job"].startswith("sr16_inv_2/") and "sweep" in job["job"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CharError(f"{summary_path}: can't read the summary: {error!r}") from None
    if not loads or not sweeps:
        raise CharError(f"{summary_path}: needs runs of sr16_tie_1 and sweeps of sr16_inv_2")
    load = sum(loads) / len(loads)
    transient = sum((cpu - load) / count for cpu, count in sweeps) / len(sweeps)
    if transient <= 0:
        raise CharError(f"{summary_path}: sweeps took no longer than a model load")
    return load, transient


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m soundrows.char.estimate",
                                     description="Estimate the CPU time of characterising the planned library.")
    parser.add_argument("--summary", default="build/char/summary.json")
    parser.add_argument("--settings", default="tech/sr16_char.toml")
    parser.add_argument("--corners", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        settings = read_settings(arguments.settings)
        load, transient = measured(arguments.summary)
    except CharError as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 1

    table_points = len(settings.slews) * settings.loads
    slope = (FA_RATIO - 1) / (FA_DEVICES - 2)
    print(f"model load {load:.1f} CPU-s, sr16_inv_2 transient {transient * 1000:.0f} CPU-ms")
    print(f"{'cell':16} {'devices':>7} {'runs':>9} {'transients':>13} {'CPU-min':>13}")
    totals = [0.0, 0.0]
    for name in PLANNED:
        logic, devices = planned_logic(name)
        per_transient = transient * (1 + slope * (devices - 2))
        row = []
        for worst in (False, True):
            count, operating, runs = counts(logic, table_points, 5, worst)
            cpu = arguments.corners * (runs * load + count * per_transient) / 60
            row.append((runs, count, cpu))
        totals[0] += row[0][2]
        totals[1] += row[1][2]
        print(f"{name:16} {devices:7} {row[0][0]:4}-{row[1][0]:<4} {row[0][1]:6}-{row[1][1]:<6} "
              f"{row[0][2]:6.1f}-{row[1][2]:<6.1f}")
    print(f"library at {arguments.corners} corners: {totals[0]:.0f} to {totals[1]:.0f} CPU-minutes "
          f"(one swept state a group to every state swept)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
