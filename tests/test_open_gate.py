"""A cell opened at one device's gate, flat as extracted and hierarchical as a schematic."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("open_gate", ROOT / "bench" / "open_gate.py")
open_gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(open_gate)

BUFFER_INPUT = dict(cell="loop", model="sky130_fd_pr__nfet_01v8", gate="x", channel=("xret_vb", "xret_tail"),
                    ports=("x", "xg"))


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith(".")}


def test_flat_cell_moves_only_the_sensing_gate():
    text, moved = open_gate.opened((CASES / "open_gate_flat.spice").read_text(), **BUFFER_INPUT)
    assert moved == 1
    assert text.splitlines()[0] == ".subckt loop_open vin out vdd vss x xg"
    cell = devices(text)
    assert cell["X0"][:5] == ["X0", "xret_tail", "xg", "xret_vb", "vss"]
    # the other pair device, the follower's source and x's wiring stay on their nets
    assert cell["X1"][2] == "vin"
    assert cell["X4"][3] == "x" and cell["X4"][-2:] == ["w=2", "l=1"]
    assert cell["X5"][2] == "x"
    assert cell["C0"][1:3] == ["x", "vss"]


def test_schematic_child_is_drawn_in_with_magic_names():
    text, moved = open_gate.opened((CASES / "open_gate_hierarchy.spice").read_text(), **BUFFER_INPUT)
    assert moved == 1
    cell = devices(text)
    assert cell["xxret_a_in2"][:5] == ["xxret_a_in2", "xret_vb", "xg", "xret_tail", "vss"]
    assert cell["xxret_a_in1"][2] == "vin"
    assert cell["xxret_f"][1:3] == ["x", "xret_vb"]
    assert cell["cxret_w"][1:3] == ["xret_vb", "0"]
    assert "$" not in text


def test_swapped_channel_order_is_the_same_device():
    swapped = dict(BUFFER_INPUT, channel=("xret_tail", "xret_vb"))
    assert open_gate.opened((CASES / "open_gate_flat.spice").read_text(), **swapped)[1] == 1


@pytest.mark.parametrize("change, message", [
    (dict(cell="reset_loop"), "no .subckt reset_loop"),
    (dict(gate="vin"), "no sky130_fd_pr__nfet_01v8 in loop"),
    (dict(model="sky130_fd_pr__nfet_01v8_lvt"), "no sky130_fd_pr__nfet_01v8_lvt"),
    (dict(ports=("x", "out")), "out is a net of loop"),
])
def test_a_device_or_cell_not_there_fails(change, message):
    with pytest.raises(ValueError, match=message):
        open_gate.opened((CASES / "open_gate_flat.spice").read_text(), **dict(BUFFER_INPUT, **change))


@pytest.mark.parametrize("text, message", [
    (".subckt loop a b\nX0 a b c d sky130_fd_pr__nfet_01v8\n", "no .ends"),
    (".subckt loop a b w=1\n.ends loop\n", "has parameters"),
    (".subckt loop a b\nE0 a b c d 2\n.ends loop\n", "no device of that letter"),
    (".subckt child p q\n.ends child\n.subckt loop a b\nX0 a child\n.ends loop\n", "gives 1 nodes to child"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        open_gate.opened(text, **BUFFER_INPUT)
