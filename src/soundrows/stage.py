"""Stage timer for make test"""

import argparse
import resource
import subprocess
import sys
import time


def cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name: str, command: list[str]) -> int:
    print(f"stage {name}: start: {' '.join(command)}", flush=True)
    start_wall = time.monotonic()
    start_cpu = cpu_seconds()

    try:
        code = subprocess.run(command).returncode
    except OSError as error:
        print(f"stage {name}: can't start {command[0]}: {error.strerror}", flush=True)
        code = 127

    wall = time.monotonic() - start_wall
    cpu = cpu_seconds() - start_cpu
    verdict = "passed" if code == 0 else f"failed with exit {code}"

    # Count only waited-for processes, which is every process make starts
    print(f"stage {name}: {verdict}, wall {wall:.1f} s, CPU {cpu:.1f} s", flush=True)
    return code


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m soundrows.stage",
                                     description="Run one stage of make test and print its wall and CPU time.")
    parser.add_argument("name")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)

    command = arguments.command
    if command[:1] == ["--"]:
        command = command[1:]
    if not command:
        parser.error("no command given")
    return run(arguments.name, command)


if __name__ == "__main__":
    sys.exit(main())
