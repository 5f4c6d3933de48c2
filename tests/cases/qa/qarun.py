"""Run the QA kit on cells drawn with rowcells"""

import json
from dataclasses import dataclass
from pathlib import Path

from soundrows.qa.run import main
from rowcells import write_library


@dataclass
class Run:
    code: int
    out: str
    err: str
    findings: list

    def messages(self, kind):
        return [finding["message"] for finding in self.findings if finding["kind"] == kind]

    def kinds(self):
        return sorted({finding["kind"] for finding in self.findings})


def qa(capsys, folder, cells, *checks, lef_cells=None):
    """Write CELLS as a library in FOLDER and run the kit on it"""
    return run_kit(capsys, write_library(folder, cells, lef_cells), checks)


def run_kit(capsys, template, checks):
    """Run the kit on TEMPLATE, writing the findings beside it"""
    output = Path(template).parent / "qa"
    argv = [str(template), "--output", str(output)]
    if checks:
        argv += ["--checks", *checks]
    print("sound-rows qa", " ".join(argv))
    code = main(argv)
    out, err = capsys.readouterr()
    print(out + err)
    report = output / "findings.json"
    findings = json.loads(report.read_text())["findings"] if report.exists() else []
    print(f"exit {code}, findings: {[(f['cell'], f['kind']) for f in findings]}")
    return Run(code, out, err, findings)


def judged(run, kind, *texts):
    """Assert the run found KIND once with each of TEXTS in its message"""
    assert run.code == 1
    messages = [message for message in run.messages(kind) if all(text in message for text in texts)]
    assert len(messages) == 1, run.findings


def clean(run):
    assert run.code == 0
    assert run.findings == []
