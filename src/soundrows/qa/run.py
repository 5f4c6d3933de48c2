"""QA run: read the library, run the checks, print and write the findings"""

import argparse
import sys
import time
from pathlib import Path

from . import grid, lef, rails, site, wells
from .errors import InputError
from .findings import Report
from .library import read_library
from .template import load

CHECKS = {"grid": grid, "site": site, "rails": rails, "wells": wells, "lef": lef}


def names(text):
    """Split names given as words or comma lists, each kept once in order"""
    found = []
    for part in text:
        for name in part.replace(",", " ").split():
            if name not in found:
                found.append(name)
    return found


def parser():
    parser = argparse.ArgumentParser(
        prog="sound-rows qa",
        description="Check whether each cell of a library keeps to its row template. "
        "Exits 0 with no finding, 1 with findings and 2 when an input can't be read or a check can't run.",
    )
    parser.add_argument("template", type=Path, help="QA template file, for example templates/sr16.toml")
    parser.add_argument("--cells", nargs="+", default=[], help="cells to check (default: every LEF macro)")
    parser.add_argument("--checks", nargs="+", default=[], help=f"checks to run (default: {' '.join(CHECKS)})")
    parser.add_argument("--output", type=Path, help="folder for findings.json (default: build/qa/LIBRARY)")
    return parser


def skipped(template, cell, check):
    """Return why CHECK does not judge CELL, or None"""
    if check == "wells" and "WELLTAP" in (cell.macro.cell_class or "").split() and cell.name not in template.tap_cells:
        return "a well-tap cell whose own bands the template does not state"
    if check in ("rails", "wells"):
        chosen = template.site_of(cell.macro.height, cell.macro.site)
        if chosen is None:
            return f"no site of the template is {cell.macro.height:g} high"
        missing = chosen.rails is None if check == "rails" else chosen.well is None or chosen.implants is None
        if missing:
            return f"site {chosen.name} has no {check} in the template"
    return None


def run(arguments):
    started = time.process_time(), time.monotonic()
    checks = names(arguments.checks) or list(CHECKS)
    unknown = [name for name in checks if name not in CHECKS]
    if unknown:
        raise InputError(f"no check named {', '.join(unknown)} (the kit has {', '.join(CHECKS)})")

    template = load(arguments.template)
    library = read_library(template, names(arguments.cells))
    report = Report(template.name, str(arguments.template))
    print(f"qa {template.name}: {len(library.cells)} cells from {len(template.lef_files)} LEF and {len(template.gds_files)} GDS files", flush=True)

    # Cells listed rather than judged
    for name in library.not_in_lef:
        report.list("not_in_lef", name, "GDS cell with no LEF macro, not checked")
    for cell in library.cells.values():
        if cell.macro.site in template.sites and cell.macro.site != template.row_site:
            report.list("other_site", cell.name, f"on site {cell.macro.site}, checked against it")
    for what, items in report.listed.items():
        print(f"qa {template.name}: {len(items)} cells listed as {what.replace('_', ' ')}", flush=True)

    for check in checks:
        report.checks[check] = {"cells": 0, "findings": 0, "not_checked": 0}
        for cell in library.cells.values():
            reason = skipped(template, cell, check)
            if reason:
                report.checks[check]["not_checked"] += 1
                report.list(f"not_checked_{check}", cell.name, reason)
                continue
            report.checks[check]["cells"] += 1
            for finding in CHECKS[check].run(template, cell):
                report.add(finding)
        counts = report.checks[check]
        print(
            f"qa {check}: {counts['cells']} cells checked, {counts['findings']} findings, {counts['not_checked']} not checked",
            flush=True,
        )

    output = arguments.output or Path("build") / "qa" / template.name
    report.write(output / "findings.json")
    cpu, wall = time.process_time() - started[0], time.monotonic() - started[1]
    total = len(report.findings)
    print(f"qa {template.name}: {total} findings, written to {output / 'findings.json'} (wall {wall:.2f} s, CPU {cpu:.2f} s)", flush=True)
    return 1 if total else 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return run(arguments)
    except InputError as error:
        print(f"qa: error: {error}", file=sys.stderr, flush=True)
        return 2
    except Exception as error:  # noqa: BLE001
        print(f"qa: error: the kit stopped on {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 2
