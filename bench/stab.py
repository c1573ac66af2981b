#!/usr/bin/env python3
"""Loop gains of the channel's amplifiers: the stab deck on the channel built from its sub-blocks, then
the reset loop's return buffer opened at its input gate inside this run's reset_loop cell, which is the
drawn one where the layout is extracted."""

import importlib.util
import math
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("channel_run", ROOT / "bench" / "channel_run.py")
CHANNEL_RUN = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(CHANNEL_RUN)
_spec = importlib.util.spec_from_file_location("open_gate", ROOT / "bench" / "open_gate.py")
OPEN_GATE = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(OPEN_GATE)

# xa_in2 of reset_return, as the reset_loop cell names its nets
BUFFER_INPUT = dict(cell="reset_loop", model="sky130_fd_pr__nfet_01v8", gate="x",
                    channel=("xret_vb", "xret_tail"), ports=("x", "xg"))


def merged(first, second):
    """Both decks' figures, the second's count of runs under its own name and the larger of the two
    operating point offsets in place of each deck's own."""
    def split(line):
        return [word.strip() for word in line.split("=", 1)]
    names = {split(line)[0] for line in first}
    offsets, lines = [], []
    for deck in (first, second):
        for line in deck:
            name, value = split(line)
            if deck is second and name == "solver_runs":
                name = "buffer_solver_runs"
            elif name == "vint_offset_mv":
                offsets.append(value)
                continue
            elif deck is second and name in names:
                raise ValueError(f"both decks print {name}")
            lines.append(f"{name} = {value}")
    if len(offsets) != 2:
        raise ValueError(f"{len(offsets)} operating point offsets printed, not one from each deck")
    try:
        numbers = [float(value) for value in offsets]
    except ValueError:
        numbers = [math.nan]
    worst = "nan" if any(math.isnan(number) for number in numbers) else repr(max(numbers))
    return lines + [f"vint_offset_mv = {worst}"]


def main():
    workdir, netlist = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"])
    stab = CHANNEL_RUN.run(ROOT / "bench" / "stab.sp", len(CHANNEL_RUN.SOLVER_VARIANTS), netlist, workdir)

    try:
        cell, moved = OPEN_GATE.opened(netlist.read_text(), **BUFFER_INPUT)
    except ValueError as error:
        CHANNEL_RUN.fail(f"the buffer's input gate: {error}")
    buffer = workdir / "buffer"
    buffer.mkdir(exist_ok=True)
    (buffer / "cells_open.spice").write_text(netlist.read_text() + "\n" + cell)
    loop = CHANNEL_RUN.run(ROOT / "bench" / "stab_buffer.sp", len(CHANNEL_RUN.SOLVER_VARIANTS),
                           buffer / "cells_open.spice", buffer)

    try:
        lines = merged(stab, loop + [f"buffer_gates_opened = {moved}"])
    except ValueError as error:
        CHANNEL_RUN.fail(str(error))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
