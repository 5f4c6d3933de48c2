"""Precision sample of a QA run: draw findings, print what the cell draws, apply the labels"""

import argparse
import random
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .errors import InputError
from .findings import read_findings
from .library import read_library
from .template import load

PER_KIND = 3
MORE = 10
VERDICTS = ("true", "false", "unclear")
SHOWN = 12

WITHIN = re.compile(r"within \((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\)")
PIN = re.compile(r"\bpin (\S+)")
LAYER_PAIR = re.compile(r"\b(\d+)/(\d+)\b")


@dataclass
class Label:
    verdict: str
    evidence: str


def line(finding):
    return f"qa {finding['check']} {finding['cell']}: {finding['kind']}: {finding['message']}"


def draw(findings, seed):
    """Draw up to PER_KIND findings of each check and kind, then MORE of the rest, in a fixed order

    Each kind has a generator seeded from SEED and its name, so adding a kind
    leaves the draw of the others unchanged.
    """
    ordered = sorted(findings, key=lambda f: (f["check"], f["kind"], f["cell"], f["message"]))
    kinds = {}
    for finding in ordered:
        kinds.setdefault((finding["check"], finding["kind"]), []).append(finding)

    drawn = []
    for (check, kind), items in kinds.items():
        chosen = random.Random(f"{seed}:{check}:{kind}").sample(range(len(items)), min(PER_KIND, len(items)))
        drawn += [items[index] for index in sorted(chosen)]
    rest = [finding for finding in ordered if finding not in drawn]
    chosen = random.Random(f"{seed}:rest").sample(range(len(rest)), min(MORE, len(rest)))
    drawn += [rest[index] for index in sorted(chosen)]
    return drawn


def read_labels(path):
    """Read a labels file: each [[label]] names a finding line, its verdict and one line of evidence"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    unknown = set(data) - {"seed", "label", "note"}
    if unknown:
        raise InputError(f"{path}: unknown key {sorted(unknown)[0]}")
    seed = data.get("seed")
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise InputError(f"{path}: seed is not a whole number ({seed!r})")
    notes = data.get("note", {})
    if not isinstance(notes, dict) or not all(
        isinstance(key, str) and len(key.split()) == 2 and isinstance(text, str) and text.strip() for key, text in notes.items()
    ):
        raise InputError(f"{path}: note is not a table of \"check kind\" = text")
    labels = {}
    for index, entry in enumerate(data.get("label", []), start=1):
        if not isinstance(entry, dict) or set(entry) != {"finding", "verdict", "evidence"}:
            raise InputError(f"{path}: label {index} does not hold exactly finding, verdict and evidence")
        if entry["verdict"] not in VERDICTS:
            raise InputError(f"{path}: label {index} has verdict {entry['verdict']!r}, not one of {', '.join(VERDICTS)}")
        if not isinstance(entry["evidence"], str) or not entry["evidence"].strip() or "\n" in entry["evidence"]:
            raise InputError(f"{path}: label {index} has no one-line evidence")
        if entry["finding"] in labels:
            raise InputError(f"{path}: label {index} repeats the finding {entry['finding']}")
        labels[entry["finding"]] = Label(entry["verdict"], entry["evidence"])
    return seed, labels, notes


def labelled(drawn, labels):
    """Pair each drawn finding with its label; every drawn finding must have one"""
    missing = [line(finding) for finding in drawn if line(finding) not in labels]
    if missing:
        raise InputError(f"{len(missing)} drawn findings have no label, the first: {missing[0]}")
    return [(finding, labels[line(finding)]) for finding in drawn]


def precision(pairs):
    """Return {(check, kind): (true, drawn)} over the labelled sample"""
    counts = {}
    for finding, label in pairs:
        key = (finding["check"], finding["kind"])
        true, total = counts.get(key, (0, 0))
        counts[key] = (true + (label.verdict == "true"), total + 1)
    return counts


# geometry read for the reader

def microns(value, dbu):
    return f"{value * dbu:.3f}"


def describe(polygon, dbu):
    if polygon.is_box():
        box = polygon.bbox()
        return f"box ({microns(box.left, dbu)}, {microns(box.bottom, dbu)}) to ({microns(box.right, dbu)}, {microns(box.top, dbu)})"
    text = "polygon " + " ".join(f"({microns(point.x, dbu)}, {microns(point.y, dbu)})" for point in polygon.each_point_hull())
    for hole in range(polygon.holes()):
        text += "; hole " + " ".join(f"({microns(point.x, dbu)}, {microns(point.y, dbu)})" for point in polygon.each_point_hole(hole))
    return text


def area_of_interest(finding, bounds, dbu):
    """Return the box named by the finding's 'within' clause, grown by 0.5 um, or the cell's bounds"""
    match = WITHIN.search(finding["message"])
    if not match:
        return bounds
    x1, y1, x2, y2 = (round(float(value) / dbu) for value in match.groups())
    margin = round(0.5 / dbu)
    return kdb.Box(x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def layers_named(finding, template):
    """Return the template layers, by name or GDS number, that the finding's message names"""
    words = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", finding["message"]))
    named = [name for name in template.layers if name in words]
    numbers = {f"{layer}/{datatype}" for layer, datatype in LAYER_PAIR.findall(finding["message"])}
    named += [name for name, pair in template.layers.items() if f"{pair[0]}/{pair[1]}" in numbers and name not in named]
    return named


def tracks_near(template, layers, direction, low, high):
    """Return the track positions of LAYERS in DIRECTION from one pitch below LOW to one above HIGH"""
    found = set()
    for name in layers:
        offset, pitch = template.tracks[name][direction]
        k = int((low - pitch - offset) // pitch)
        while offset + k * pitch <= high + pitch:
            if offset + k * pitch >= low - pitch:
                found.add(round(offset + k * pitch, 6))
            k += 1
    return sorted(found)


def geometry(finding, template, cell):
    """Yield lines of what the LEF and the GDS draw where the finding points"""
    macro, dbu = cell.macro, cell.dbu
    bounds = cell.cell.bbox()
    yield f"LEF {macro.lef.name}: SIZE {macro.width:g} BY {macro.height:g}, SITE {macro.site}"
    boundary = cell.region(template.layer(template.boundary))
    yield f"GDS {cell.gds.name}: boundary {describe(next(iter(boundary.each())), dbu) if not boundary.is_empty() else 'none'}"

    # the pin the finding names, as the LEF gives it
    match = PIN.search(finding["message"])
    if match and match.group(1) in macro.pins:
        pin = macro.pins[match.group(1)]
        yield f"LEF pin {pin.name} USE {pin.use}"
        for layer, items in pin.shapes.items():
            for points in items[:SHOWN]:
                xs, ys = [x for x, _ in points], [y for _, y in points]
                yield f"  {layer}: ({min(xs):.3f}, {min(ys):.3f}) to ({max(xs):.3f}, {max(ys):.3f})" + ("" if len(points) == 4 else f", {len(points)} points")
        if finding["check"] == "grid":
            for layer, access in template.pin_access.items():
                if layer not in pin.shapes:
                    continue
                xs = [x for points in pin.shapes[layer] for x, _ in points]
                ys = [y for points in pin.shapes[layer] for _, y in points]
                columns = tracks_near(template, access.vertical, "X", min(xs), max(xs))
                rows = tracks_near(template, access.horizontal, "Y", min(ys), max(ys))
                yield (
                    f"  {layer} access: a {access.size:g} um {access.cut}; columns near the pin x = "
                    f"{', '.join(f'{x:.3f}' for x in columns)}; rows y = {', '.join(f'{y:.3f}' for y in rows)}"
                )

    # the vertices off the grid, on the GDS layer the finding names
    if finding["kind"] == "gds-off-grid":
        step = cell.units(template.grid)
        for layer, datatype in LAYER_PAIR.findall(finding["message"])[:1]:
            region = cell.region((int(layer), int(datatype)))
            points = [point for polygon in region.each() for point in polygon.each_point_hull() if point.x % step or point.y % step]
            yield f"GDS {layer}/{datatype}: {len(points)} vertices off the {template.grid:g} grid: " + ", ".join(
                f"({microns(point.x, dbu)}, {microns(point.y, dbu)})" for point in points[:SHOWN]
            )
        return

    # the GDS shapes of each layer the finding names, around the pin or where it points
    box = area_of_interest(finding, bounds, dbu)
    names = layers_named(finding, template)
    if match and match.group(1) in macro.pins and finding["check"] == "grid":
        pin = macro.pins[match.group(1)]
        region = kdb.Region()
        for items in pin.shapes.values():
            region += cell.lef_region(items)
        margin = round(0.5 / dbu)
        box = region.bbox().enlarged(margin, margin)
        names = [name for name in pin.shapes if name in template.layers]
    for name in names:
        region = cell.region(template.layer(name)) & kdb.Region(box)
        polygons = list(region.merged().each())
        yield f"GDS {name} {template.layer(name)[0]}/{template.layer(name)[1]} in ({microns(box.left, dbu)}, {microns(box.bottom, dbu)}) to ({microns(box.right, dbu)}, {microns(box.top, dbu)}): {len(polygons)} pieces"
        for polygon in polygons[:SHOWN]:
            yield f"  {describe(polygon, dbu)}"
        if len(polygons) > SHOWN:
            yield f"  and {len(polygons) - SHOWN} more"

    # the labels of the cell, at any depth
    if finding["check"] == "lef":
        labels = cell.labels(template.label_layers)
        yield "GDS labels: " + (", ".join(f"{label.text} on {label.layer} at ({microns(label.x, dbu)}, {microns(label.y, dbu)})" for label in labels) or "none")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m soundrows.qa.sample", description=__doc__)
    parser.add_argument("template", type=Path, help="the template the run used")
    parser.add_argument("findings", type=Path, help="findings.json of the run")
    parser.add_argument("labels", type=Path, help="labels file, which also holds the seed")
    arguments = parser.parse_args(argv)
    try:
        data = read_findings(arguments.findings)
        seed, labels, _ = read_labels(arguments.labels)
        template = load(arguments.template)
        drawn = draw(data["findings"], seed)
        cells = sorted({finding["cell"] for finding in drawn})
        library = read_library(template, cells) if cells else None
        print(f"sample of {data['library']}: {len(drawn)} of {len(data['findings'])} findings drawn with seed {seed}", flush=True)
        unlabelled = 0
        for number, finding in enumerate(drawn, start=1):
            print(f"\n[{number}] {line(finding)}")
            label = labels.get(line(finding))
            if label is None:
                unlabelled += 1
                print("label: none yet")
            else:
                print(f"label: {label.verdict}: {label.evidence}")
            for text in geometry(finding, template, library.cells[finding["cell"]]):
                print(f"    {text}")
        stale = [text for text in labels if text not in {line(finding) for finding in drawn}]
        for text in stale:
            print(f"\nstale label, no longer drawn: {text}")
        print(f"\nsample of {data['library']}: {len(drawn) - unlabelled} labelled, {unlabelled} unlabelled, {len(stale)} stale")
    except InputError as error:
        print(f"qa sample: error: {error}", file=sys.stderr)
        return 2
    return 1 if unlabelled else 0


if __name__ == "__main__":
    sys.exit(main())
