"""Device-length study of sr16_inv_2 and of single devices"""

import argparse
import dataclasses
import json
import os
import shlex
import sys
import time
from decimal import Decimal
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.deck import kit_model_library
from soundrows.char.__main__ import cpu_seconds
from soundrows.char.plan import read_corners, read_settings
from soundrows.char.run import cores
from soundrows.provenance import ProvenanceError, commit
from soundrows.sidebyside import SideBySideError, condition_key, nearest, read_column
from soundrows.sizing import STUDY_OUTPUTS, SizingError, devices
from soundrows.sizing.length import Runner, choose, read_study, sweep
from soundrows.sizing.report import replace_section, section


def reference(study):
    """Limits from the kit cell's Liberty, in SI units, at the table point nearest the study's"""
    path = os.path.expandvars(study.reference_lib)
    if "$" in path:
        raise SizingError(f"{study.reference_lib}: a variable in the path is not set")
    point = (Decimal(f"{study.slew * 1e9:.6g}"), Decimal(f"{study.load * 1e12:.6g}"))
    try:
        column = read_column("kit", path, study.reference_cell, "A", "Y", point)
        low, high = (f"leakage {condition_key(state, path)}" for state in ("!A", "A"))
    except SideBySideError as error:
        raise SizingError(str(error)) from None
    figures = column.figures
    if low not in figures or high not in figures:
        raise SizingError(f"{path}: {study.reference_cell} has no leakage for both A and !A")
    return {
        "leak_low": float(figures[low]) * 1e-9,
        "leak_high": float(figures[high]) * 1e-9,
        "cell_rise": float(figures["cell_rise"]) * 1e-9,
        "cell_fall": float(figures["cell_fall"]) * 1e-9,
        "point": figures["table point"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m soundrows.sizing",
                                     description="Sweep device lengths of sr16_inv_2 and of single devices.")
    parser.add_argument("--root", default=".", help="project root (default: .)")
    parser.add_argument("--study", default="benches/length_study.toml")
    parser.add_argument("--settings", default="tech/sr16_char.toml")
    parser.add_argument("--limits", default="signoff/sr16.limits.toml", help="file whose [[corner]]s to use")
    parser.add_argument("--document", default="doc/sizing.md", help="document whose study section to write")
    parser.add_argument("--work", default="build/sizing", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once (default: usable cores)")
    arguments = parser.parse_args(argv)
    command = "python -m soundrows.sizing" + "".join(f" {shlex.quote(arg)}" for arg in (argv or sys.argv[1:]))

    root = Path(arguments.root)
    try:
        models = kit_model_library()
    except CharError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    start_wall = time.monotonic()
    start_cpu = cpu_seconds()
    try:
        study = read_study(root / arguments.study)
        settings = read_settings(root / arguments.settings)
        corners = read_corners(root / arguments.limits)
        cell = study.cell
        runner = Runner(study, settings, models, root / "build" / "extracted" / f"{cell}.spice",
                        root / "cells" / cell / f"{cell}.v", root / "lef" / f"{cell}.lef", root / arguments.work)
        limits = reference(study)
        made_on = commit(root, leave_out=[arguments.document, *STUDY_OUTPUTS])

        print(f"sizing: {cell} over {len(study.pfet_lengths)} pfet and {len(study.nfet_lengths)} nfet lengths "
              f"at {len(corners)} corners with {arguments.jobs} processes", flush=True)
        base, restored, figures = sweep(runner, corners, arguments.jobs,
                                        log=lambda line: print(line, flush=True))
        by_corner = {corner.name: [f for f in figures if f.corner == corner.name] for corner in corners}
        chosen = choose(by_corner[corners[0].name], limits)
        if chosen:
            print(f"sizing: chosen {chosen.sizes.name}", flush=True)
        else:
            print("sizing: no length pair meets every limit", flush=True)

        print(f"sizing: single devices at {len(study.device_processes) * len(study.device_temps)} conditions",
              flush=True)
        currents = devices.sweep(study.device_widths, study.device_lengths, study.device_processes,
                                 study.device_temps, study.device_vdd, models, settings.gmin,
                                 root / arguments.work, arguments.jobs)

        cell_model = runner.cell(study.baseline)
        run = {
            "study": study,
            "reference": limits,
            "corners": [corner.name for corner in corners],
            "base": base,
            "chosen": chosen,
            "figures": by_corner,
            "devices": currents,
            "rule": {"pfet": (chosen or base).sizes.pfet_length, "nfet": (chosen or base).sizes.nfet_length},
            "slew": settings.slews[nearest(settings.slews, study.slew)],
            "load": cell_model.loads[nearest(cell_model.loads, study.load)],
            "command": command,
            "commit": made_on,
            "workers": arguments.jobs,
            "wall": time.monotonic() - start_wall,
            "cpu": cpu_seconds() - start_cpu,
        }

        # Keep every figure for later reading, then the document's section
        (root / arguments.work).mkdir(parents=True, exist_ok=True)
        (root / arguments.work / "length.json").write_text(json.dumps({
            "reference": limits,
            "base": dataclasses.asdict(base),
            "chosen": dataclasses.asdict(chosen) if chosen else None,
            "figures": [dataclasses.asdict(f) for f in figures],
            "devices": [{"condition": dataclasses.asdict(condition), "device": dataclasses.asdict(device), **values}
                        for condition, by_device in currents.items() for device, values in by_device.items()],
        }, indent=1) + "\n")
        document = root / arguments.document
        text = document.read_text() if document.exists() else ""
        document.write_text(replace_section(text, section(run)))
        print(f"sizing: wrote the study's section of {document}", flush=True)
    except (SizingError, CharError, ProvenanceError) as error:
        print(f"sizing: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"sizing: wall {time.monotonic() - start_wall:.1f} s, CPU {cpu_seconds() - start_cpu:.1f} s", flush=True)
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
