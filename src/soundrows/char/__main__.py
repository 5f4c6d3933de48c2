"""Characterise sr16 cells into one Liberty file per corner"""

import argparse
import resource
import sys
import time
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.deck import kit_model_library
from soundrows.char.liberty import write_liberty
from soundrows.char.plan import read_corners, read_project_cell, read_settings
from soundrows.char.run import Characterisation, cores


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m soundrows.char",
                                     description="Characterise cells on their extracted netlists with ngspice.")
    parser.add_argument("cells", nargs="+", help="cells to characterise, in Liberty order")
    parser.add_argument("--root", default=".", help="project root (default: .)")
    parser.add_argument("--settings", default="tech/sr16_char.toml")
    parser.add_argument("--limits", default="signoff/sr16.limits.toml", help="file whose [[corner]]s to use")
    parser.add_argument("--corners", nargs="*", help="corner names (default: every corner)")
    parser.add_argument("--out", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--work", default="build/char", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once (default: usable cores)")
    arguments = parser.parse_args(argv)

    root = Path(arguments.root)
    try:
        models = kit_model_library()
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 2

    start_wall = time.monotonic()
    start_cpu = cpu_seconds()
    try:
        settings = read_settings(root / arguments.settings)
        corners = read_corners(root / arguments.limits)
        if arguments.corners:
            unknown = set(arguments.corners) - {corner.name for corner in corners}
            if unknown:
                raise CharError(f"unknown corner {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in arguments.corners]
        cells = [read_project_cell(name, root, settings) for name in arguments.cells]
        for cell in cells:
            if not cell.logic.outputs:
                raise CharError(f"{cell.name} has no output, so no Liberty")

        print(f"char: {len(cells)} cells at {len(corners)} corners with {arguments.jobs} processes", flush=True)
        run = Characterisation(cells, corners, settings, models, root / arguments.work, arguments.jobs,
                               log=lambda line: print(line, flush=True))
        run.run()

        for corner in corners:
            path = root / arguments.out / f"sr16__{corner.name}.lib"
            write_liberty(path, corner, settings, [run.tables(cell, corner) for cell in cells])
            print(f"char: wrote {path}", flush=True)
        run.write_summary(root / arguments.work / "summary.json")
    except CharError as error:
        print(f"char: {error}", file=sys.stderr, flush=True)
        return 1

    summary = run.summary()
    transients = sum(job["transients"] for job in summary["jobs"])
    print(f"char: {len(summary['jobs'])} ngspice runs, {transients} transients, "
          f"wall {time.monotonic() - start_wall:.1f} s, CPU {cpu_seconds() - start_cpu:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
