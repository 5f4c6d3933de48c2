"""Design review table"""

from pathlib import Path

import pytest

from soundrows.review import ReviewError, pending_keys, read_findings, read_table, unknown_references

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "review"


def fails(path, expected):
    with pytest.raises(ReviewError) as error:
        read_table(path)
    print(error.value)
    assert expected in str(error.value)


# project table

def test_table_holds_every_finding():
    findings = read_findings(ROOT / "doc" / "design_review.rst")
    print(f"Findings field: {findings[0]} to {findings[-1]}, {len(findings)} findings")
    rows = read_table(ROOT / "doc" / "design_review.rst")
    for finding, entry in rows.items():
        print(f"{finding:6} {entry['Severity']:7} {', '.join(entry['names'])}")
    assert list(rows) == list(findings)


def test_table_names_only_rows_tests_and_documents_that_exist():
    rows = read_table(ROOT / "doc" / "design_review.rst")
    unknown = unknown_references(rows, ROOT, pending_keys(ROOT / "signoff" / "pending"))
    print("\n".join(unknown) or "every named row, test and document exists")
    assert unknown == []


# cases

def test_complete_case_passes():
    rows = read_table(CASES / "complete.rst")
    print(f"{len(rows)} rows")
    assert list(rows) == list(read_findings(CASES / "complete.rst"))
    assert list(rows) == [f"DR-{n}" for n in range(1, 18)]


def test_set_with_a_gap_passes():
    rows = read_table(CASES / "set_with_a_gap.rst")
    print(f"{len(rows)} rows: {', '.join(rows)}")
    assert list(rows) == list(read_findings(CASES / "set_with_a_gap.rst"))
    assert list(rows) == ["DR-1", "DR-2", "DR-3", "DR-5"]


FAILING = {
    "missing_row.rst": "no row for DR-9",
    "past_last.rst": "DR-18: not a finding of the review (DR-1 to DR-17)",
    "row_in_the_gap.rst": "DR-4: not a finding of the review (DR-1 to DR-3, DR-5)",
    "duplicate.rst": "DR-4 appears twice",
    "empty_column.rst": "DR-12: Fix, or reason for none is empty",
    "bad_severity.rst": "DR-3: severity 'severe'",
    "no_severity_column.rst": "header is",
    "garbled.rst": "row 6 does not contain the same number of items as row 1",
    "truncated.rst": "(WARNING/2) Blank line required after table",
    "no_table.rst": "0 tables, not one",
    "no_such_review.rst": "cannot read",
    "not_text.rst": "not UTF-8 text",
    "no_field.rst": "no Findings field under the title",
    "field_in_body.rst": "the Findings field is not right under the title",
    "empty_field.rst": "the Findings field is empty",
    "garbled_field.rst": "Findings field: 'DR-x' is neither DR-n nor DR-a to DR-b",
    "reversed_range.rst": "Findings field: range DR-17 to DR-1 runs backwards",
    "two_fields.rst": "2 Findings fields, not one",
    "out_of_order.rst": "Findings field: DR-1 to DR-4 does not follow DR-17",
    "overlapping_ranges.rst": "Findings field: DR-8 to DR-17 does not follow DR-10",
}


@pytest.mark.parametrize("case", FAILING)
def test_broken_case_fails(case):
    fails(CASES / case, FAILING[case])


def test_names_that_do_not_exist_are_reported():
    rows = read_table(CASES / "unknown_names.rst")
    unknown = unknown_references(rows, ROOT, pending_keys(CASES / "pending"))
    print("\n".join(unknown))
    assert unknown == [
        "DR-1: no row brief:no:such:row in signoff/pending",
        "DR-2: no test test_no_such_test in tests/test_stage.py",
        "DR-3: no test file tests/test_no_such_file.py",
        "DR-4: no document doc/no_such_page.md",
    ]


def test_pending_row_without_reason_fails():
    with pytest.raises(ReviewError, match="row brief:cell:sr16_ha_1 gives no reason") as error:
        pending_keys(CASES / "pending_no_reason")
    print(error.value)


def test_missing_pending_list_fails():
    with pytest.raises(ReviewError, match="cannot read"):
        pending_keys(CASES / "no_such_pending")
