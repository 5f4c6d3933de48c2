"""QA findings and the report"""

import json
from dataclasses import asdict, dataclass, field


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
