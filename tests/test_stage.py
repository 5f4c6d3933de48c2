"""Stage timer"""

import re
import sys

import pytest

from soundrows import stage

LINE = re.compile(r"stage (\S+): (passed|failed with exit \d+), wall ([\d.]+) s, CPU ([\d.]+) s")


def last_line(capsys):
    lines = capsys.readouterr().out.strip().splitlines()
    print(lines[-1])
    return LINE.fullmatch(lines[-1])


def test_passing_stage_reports_wall_and_cpu(capsys):
    burn = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"
    code = stage.main(["burn", "--", sys.executable, "-c", burn])
    match = last_line(capsys)
    assert code == 0
    assert match and match.group(2) == "passed"
    assert float(match.group(4)) >= 0.25
    assert float(match.group(3)) >= 0.25


def test_failing_command_keeps_its_exit_code(capsys):
    code = stage.main(["fails", "--", sys.executable, "-c", "raise SystemExit(3)"])
    match = last_line(capsys)
    assert code == 3
    assert match and match.group(2) == "failed with exit 3"


def test_missing_command_fails(capsys):
    code = stage.main(["missing", "--", "/nonexistent/soundrows-no-such-tool"])
    out = capsys.readouterr().out
    print(out)
    assert code == 127
    assert "can't start" in out
    assert "failed with exit 127" in out


def test_empty_command_is_a_usage_error():
    with pytest.raises(SystemExit) as stop:
        stage.main(["empty", "--"])
    assert stop.value.code == 2
