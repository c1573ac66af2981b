#!/usr/bin/env python3
"""Runs one of the channel's ngspice decks at this run's corner, again with the other matrix solver
or with node damping while its operating point is no solution of the channel.

Usage: python3 bench/channel_run.py DECK [RUNS], from the project's root, as the command of a bench;
RUNS, 4 unless given, bounds the runs, for the long transients.

Newton, gmin stepping and source stepping each fail at some corner, and which of them fails moves
with the matrix solver. ngspice then ends in a transient of 10 us, which leaves the slow nodes
unsettled and vint some hundred millivolts off, and the deck's own retries with other gmin step
factors do not always find the solution. A run in which the deck printed vint_offset_mv above 50
is therefore repeated with the header's .option line changed: the other solver, then node damping,
then both; a deck with a noise analysis keeps the header's solver, since ngspice runs none with KLU. Each run is kept in run_N.log, run.log is the last, and the printed figures are those of
the first run whose operating points all held, or of the last run.

The deck is read as signoff reads one: $ROOT is the project's root, the project's files that it
includes are read in, and the cells' own definitions come from $SIGNOFF_NETLIST, the cells of this
run, schematic or extracted.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("bias", "references", "integrator", "reset_loop", "differentiator")
# the header's own solver first, then the other one, then each with ngspice's node damping
SOLVER_VARIANTS = (None, "other", "nodedamping", "other nodedamping")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
                   r"|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter"
                   r"|Unable to open input file|Nodeset on non-existent node|^\s*\S+.*failed!\s*$", re.I)
NOISE = re.compile(r"(?im)^\s*\.?noise\s")
VALUE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)\s*$")


def fail(message):
    print(f"channel_run: {message}", file=sys.stderr)
    sys.exit(1)


def deck_lines(path, seen=()):
    """The deck with $ROOT set and the project's included files read in."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    for line in text.splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            yield line
            continue
        other = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
        if other in seen or other == path:
            continue
        yield from deck_lines(other, (*seen, path))


def body(deck):
    """The deck's title and lines, less .end and the cells' own definitions, which this run's netlist gives."""
    lines = list(deck_lines(deck))
    title, kept, inside = lines[0], [], []
    for line in lines[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in CELLS for name in inside) and first != ".end":
            kept.append(line)
        if first == ".ends" and inside:
            inside.pop()
    return title, kept


def solver_variant(header, variant, path):
    """A copy of the corner's header whose .option line names the other matrix solver, node damping, or both."""
    lines = Path(header).read_text().splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".option"):
            words = line.split()
            if "other" in variant.split():
                words = ["sparse" if w == "klu" else w for w in words] if "klu" in words else words + ["klu"]
            if "nodedamping" in variant.split():
                words.append("nodedamping")
            lines[i] = " ".join(words)
            break
    else:
        raise ValueError(f"no .option line in {header}")
    path.write_text("\n".join(lines) + "\n")
    return path


def solved(log):
    offsets = [float(value) for name, value in (m.groups() for m in map(VALUE.match, log.splitlines()) if m)
               if name == "vint_offset_mv" and re.fullmatch(r"[-+0-9.eE]+", value)]
    return bool(offsets) and max(offsets) <= 50


def run(deck, runs, netlist, workdir):
    """The deck's runs in WORKDIR, as many as it takes to solve its operating points, within RUNS, and
    the figures of the one kept, with the count of runs first."""
    header, temp = os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_TEMP"])
    title, rest = body(deck)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", Path(header).read_text())
    if not vdd:
        fail(f"no .param vdd in {header}")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    # ngspice has no noise analysis with the KLU solver
    variants = [v for v in SOLVER_VARIANTS if v is None or "other" not in v.split()] if NOISE.search("\n".join(rest)) else SOLVER_VARIANTS
    for attempt, variant in enumerate(variants[:runs]):
        try:
            used = header if variant is None else solver_variant(header, variant, workdir / f"header_{attempt}.spice")
        except ValueError as error:
            fail(str(error))
        # the corner's supply is set last, so that it wins over a default in the deck
        text = "\n".join([title, f".include {used}", f".include {netlist}", *rest, f".param vdd={vdd[1]}", ".end", ""])
        (workdir / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (workdir / f"run_{attempt}.log").write_text(log)
        (workdir / "run.log").write_text(log)
        if result.returncode != 0:
            fail(f"ngspice exited with {result.returncode}, see {workdir / 'run.log'}")
        if solved(log):
            break

    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        fail(f"ngspice: {errors[0]}, see {workdir / 'run.log'}")
    temperatures = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temperatures:
        fail("the deck ran no analysis")
    if any(abs(t - temp) > 0.01 for t in temperatures):
        fail(f"the deck ran at {sorted(temperatures)} C, not {temp:g} C")
    return [f"solver_runs = {attempt + 1}"] + [line.strip() for line in log.splitlines() if VALUE.match(line)]


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: channel_run.py DECK [RUNS]")
    runs = int(sys.argv[2]) if len(sys.argv) == 3 else len(SOLVER_VARIANTS)
    for line in run(ROOT / sys.argv[1], runs, os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])):
        print(line)


if __name__ == "__main__":
    main()
