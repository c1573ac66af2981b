#!/usr/bin/env python3
"""Self-checking testbench and reset test of cortia_trim in Icarus Verilog."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
DESIGN = LOGIC / "cortia_trim.sv"
BENCHES = ("cortia_trim_testbench", "cortia_trim_reset_test")
SUMMARY = re.compile(r"^summary: checks (\d+) failures (\d+)$", re.MULTILINE)
RUN_SECONDS = 600


class BenchError(Exception):
    pass


def read_summary(text):
    """Failures from a bench's log, which must end its run with exactly one summary line."""
    found = SUMMARY.findall(text)
    if not found:
        raise BenchError("no summary line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} summary lines")
    checks, failures = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError("the summary counts no checks")
    if failures > checks:
        raise BenchError(f"{failures} failures in {checks} checks")
    return failures


def run_logged(command, log, folder):
    with open(log, "w") as output:
        try:
            return subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=RUN_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran out of time, see {log}")


def run_bench(name, folder):
    image = folder / f"{name}.vvp"
    compile_log = folder / f"{name}.compile.log"
    run_log = folder / f"{name}.log"

    if run_logged(["iverilog", "-g2012", "-o", str(image), str(DESIGN), str(LOGIC / f"{name}.sv")],
                  compile_log, folder) != 0:
        raise BenchError(f"{name} does not compile, see {compile_log}")

    status = run_logged(["vvp", "-n", str(image)], run_log, folder)
    if status != 0:
        raise BenchError(f"{name} stopped with status {status}, see {run_log}")
    try:
        return read_summary(run_log.read_text())
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {run_log}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"logic: {' and '.join(missing)} not found", file=sys.stderr)
        return 1

    try:
        failures = sum(run_bench(name, folder) for name in BENCHES)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
