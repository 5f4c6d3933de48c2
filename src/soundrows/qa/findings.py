"""QA findings and the report"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .errors import InputError


@dataclass
class Finding:
    check: str
    cell: str
    kind: str
    message: str

    def line(self):
        return f"qa {self.check} {self.cell}: {self.kind}: {self.message}"


@dataclass
class Report:
    library: str
    template: str
    checks: dict = field(default_factory=dict)
    findings: list = field(default_factory=list)
    listed: dict = field(default_factory=dict)

    def add(self, finding):
        self.findings.append(finding)
        self.checks[finding.check]["findings"] += 1
        print(finding.line(), flush=True)

    def list(self, what, cell, reason):
        self.listed.setdefault(what, []).append({"cell": cell, "reason": reason})

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        data = {
            "library": self.library,
            "template": self.template,
            "checks": self.checks,
            "findings": [asdict(finding) for finding in self.findings],
            "listed": self.listed,
        }
        path.write_text(json.dumps(data, indent=1) + "\n")


def read_findings(path):
    """Read a findings.json that the kit wrote"""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    for key in ("library", "checks", "findings", "listed"):
        if key not in data:
            raise InputError(f"{path}: no {key}")
    return data
