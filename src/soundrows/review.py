"""Design review table"""

import fnmatch
import io
import re
from pathlib import Path

import docutils.core
import docutils.utils
from docutils import nodes

COLUMNS = ("Finding", "Failing case", "Severity", "Fix, or reason for none", "Covered by")
SEVERITIES = ("high", "medium", "low")

PENDING_KEY = re.compile(r"(brief|sr16):\S+")
TEST_ID = re.compile(r"(tests/\S+\.py)(?:::(\w+))?")
DOCUMENT = re.compile(r"doc/\S+")

# Findings field and its items
FIELD = "Findings"
SINGLE = re.compile(r"DR-([1-9][0-9]*)")
RANGE = re.compile(r"DR-([1-9][0-9]*) to DR-([1-9][0-9]*)")


class ReviewError(ValueError):
    pass


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise ReviewError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise ReviewError(f"{path}: not UTF-8 text (byte {error.start})") from None


def read_document(path):
    path = Path(path)
    text = read_text(path)

    # Stop on the first warning, because docutils otherwise carries on with a broken table
    settings = {"report_level": 5, "halt_level": 2, "warning_stream": io.StringIO()}
    try:
        return docutils.core.publish_doctree(text, source_path=str(path), settings_overrides=settings)
    except docutils.utils.SystemMessage as error:
        raise ReviewError(f"{path}: docutils: {error}") from None


def read_findings(path):
    """Return the findings that the Findings field of PATH names, in order"""
    return findings_field(path, read_document(path))[0]


def read_table(path):
    """Return the review table of PATH as a dict of finding to row, in file order"""
    document = read_document(path)
    findings, named = findings_field(path, document)

    tables = list(document.findall(nodes.table))
    if len(tables) != 1:
        raise ReviewError(f"{path}: {len(tables)} tables, not one")
    return table_rows(path, tables[0], findings, named)


def findings_field(path, document):
    """Return the findings of the document's Findings field and the field's text"""
    fields = [field for field in document.findall(nodes.field)
              if field[0].astext().strip().lower() == FIELD.lower()]
    if not fields:
        raise ReviewError(f"{path}: no {FIELD} field under the title")
    if len(fields) > 1:
        raise ReviewError(f"{path}: {len(fields)} {FIELD} fields, not one")
    field = fields[0]

    # Accept the field only in the docinfo, because a field lower down is body text
    if not isinstance(field.parent, nodes.docinfo):
        raise ReviewError(f"{path}: the {FIELD} field is not right under the title")
    body = field[1]
    if not body.children:
        raise ReviewError(f"{path}: the {FIELD} field is empty")
    if len(body.children) != 1 or not isinstance(body[0], nodes.paragraph):
        raise ReviewError(f"{path}: the {FIELD} field is not a single paragraph")

    named = " ".join(body.astext().split())
    findings = []
    last = 0
    for item in (part.strip() for part in named.split(",")):
        if single := SINGLE.fullmatch(item):
            first = end = int(single.group(1))
        elif span := RANGE.fullmatch(item):
            first, end = int(span.group(1)), int(span.group(2))
            if end < first:
                raise ReviewError(f"{path}: {FIELD} field: range {item} runs backwards")
        else:
            raise ReviewError(f"{path}: {FIELD} field: {item!r} is neither DR-n nor DR-a to DR-b")

        # Keep the items rising, so that the set has one order and no finding twice
        if first <= last:
            raise ReviewError(f"{path}: {FIELD} field: {item} does not follow DR-{last}")
        findings.extend(f"DR-{n}" for n in range(first, end + 1))
        last = end
    return tuple(findings), named


def entries(row):
    return [entry for entry in row.children if isinstance(entry, nodes.entry)]


def cells(row):
    return [entry.astext().strip() for entry in entries(row)]


def table_rows(path, table, findings, named):
    header = [cells(row) for row in table.findall(nodes.row) if isinstance(row.parent, nodes.thead)]
    if header != [list(COLUMNS)]:
        raise ReviewError(f"{path}: header is {header}, not {list(COLUMNS)}")

    rows = {}
    for body in table.findall(nodes.tbody):
        for line, row in enumerate(body.findall(nodes.row), start=1):
            values = cells(row)
            if len(values) != len(COLUMNS):
                raise ReviewError(f"{path}: row {line} has {len(values)} cells, not {len(COLUMNS)}")
            entry = dict(zip(COLUMNS, values))
            entry["names"] = [literal.astext() for literal in entries(row)[-1].findall(nodes.literal)]
            finding = entry["Finding"]

            # Check every cell, naming the row by its finding where it has one
            name = finding or f"row {line}"
            for column in COLUMNS:
                if not entry[column]:
                    raise ReviewError(f"{path}: {name}: {column} is empty")
            if finding not in findings:
                raise ReviewError(f"{path}: {name}: not a finding of the review ({named})")
            if finding in rows:
                raise ReviewError(f"{path}: {finding} appears twice")
            if entry["Severity"] not in SEVERITIES:
                raise ReviewError(f"{path}: {finding}: severity {entry['Severity']!r} is not one of {', '.join(SEVERITIES)}")
            rows[finding] = entry

    missing = [finding for finding in findings if finding not in rows]
    if missing:
        raise ReviewError(f"{path}: no row for {', '.join(missing)}")
    return rows


def pending_keys(path):
    """Return the row keys of a signoff pending list"""
    path = Path(path)
    lines = read_text(path).splitlines()
    keys = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        if not reason:
            raise ReviewError(f"{path}:{number}: row {key} gives no reason")
        keys.append(key)
    return keys


def unknown_references(rows, root, pending):
    """Return each pending key, test or document named in the table that does not exist"""
    root = Path(root)
    unknown = []
    for finding, entry in rows.items():
        for literal in entry["names"]:
            if PENDING_KEY.fullmatch(literal):
                if not fnmatch.filter(pending, literal):
                    unknown.append(f"{finding}: no row {literal} in signoff/pending")
            elif match := TEST_ID.fullmatch(literal):
                test_file = root / match.group(1)
                if not test_file.is_file():
                    unknown.append(f"{finding}: no test file {match.group(1)}")
                elif match.group(2) and f"def {match.group(2)}(" not in test_file.read_text():
                    unknown.append(f"{finding}: no test {match.group(2)} in {match.group(1)}")
            elif DOCUMENT.fullmatch(literal):
                if not (root / literal).is_file():
                    unknown.append(f"{finding}: no document {literal}")
    return unknown

