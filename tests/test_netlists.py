import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL_FILES = sorted((ROOT / "spice").glob("*.sp"))
MOS = re.compile(r"^x\S+\s+(\S+\s+){4}sky130_fd_pr__[np]fet_\S+", re.IGNORECASE)


def lines(path):
    return [line.strip() for line in path.read_text().splitlines()]


@pytest.mark.parametrize("path", CELL_FILES, ids=lambda path: path.name)
def test_every_transistor_has_junctions(path):
    missing = [line for line in lines(path) if MOS.match(line) and not all(
        re.search(rf"\b{name}=", line) for name in ("ad", "as", "pd", "ps"))]
    assert not missing, f"{path.name}: no ad, as, pd or ps on {missing}"


@pytest.mark.parametrize("path", CELL_FILES, ids=lambda path: path.name)
def test_no_ideal_elements_in_cells(path):
    # estimated wire loads are the only ideal parts a cell may hold
    ideal = [line for line in lines(path) if re.match(r"^[vieghfbsw]\S*\s", line, re.IGNORECASE)]
    assert not ideal, f"{path.name}: {ideal}"


def size_of(path, instance):
    for line in lines(path):
        if line.split()[:1] == [instance]:
            return re.findall(r"\b(w|l)=(\S+)", line)
    raise AssertionError(f"{instance} not in {path.name}")


@pytest.mark.parametrize("bench", ["stab.sp"])
@pytest.mark.parametrize("cell, instance, copy", [
    ("integrator.sp", "xci", "xci"),
    ("differentiator.sp", "xrd", "xrd"),
    ("differentiator.sp", "xcfd", "xcfd"),
])
def test_opened_loops_repeat_the_cells_sizes(bench, cell, instance, copy):
    assert size_of(ROOT / "bench" / bench, copy) == size_of(ROOT / "spice" / cell, instance)
