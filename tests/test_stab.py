"""The stab testbench's merge of its two decks' figures."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("stab", ROOT / "bench" / "stab.py")
stab = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stab)


def test_offsets_give_the_larger_in_either_order():
    first = ["solver_runs = 1", "pm_int_deg = 103.7", "vint_offset_mv = 0.67"]
    second = ["solver_runs = 2", "pm_buffer_deg = 38.99", "vint_offset_mv = 12.5"]
    lines = stab.merged(first, second)
    assert lines == ["solver_runs = 1", "pm_int_deg = 103.7", "buffer_solver_runs = 2", "pm_buffer_deg = 38.99",
                     "vint_offset_mv = 12.5"]
    first[-1], second[-1] = "vint_offset_mv = 12.5", "vint_offset_mv = 0.67"
    assert stab.merged(first, second)[-1] == "vint_offset_mv = 12.5"


def test_a_repeated_measure_within_one_deck_is_kept():
    lines = stab.merged(["vint_offset_mv = 1"], ["fc_cross = 2e5", "fc_cross = 1.4e5", "vint_offset_mv = 2"])
    assert lines.count("fc_cross = 2e5") == 1 and lines.count("fc_cross = 1.4e5") == 1


def test_an_offset_that_is_no_number_is_nan():
    assert stab.merged(["vint_offset_mv = 1"], ["vint_offset_mv = nan"])[-1] == "vint_offset_mv = nan"
    assert stab.merged(["vint_offset_mv = garbled"], ["vint_offset_mv = 2"])[-1] == "vint_offset_mv = nan"


def test_a_missing_offset_or_a_name_in_both_decks_fails():
    with pytest.raises(ValueError, match="1 operating point offsets"):
        stab.merged(["vint_offset_mv = 1"], ["pm_buffer_deg = 40"])
    with pytest.raises(ValueError, match="both decks print pm_int_deg"):
        stab.merged(["pm_int_deg = 1", "vint_offset_mv = 1"], ["pm_int_deg = 2", "vint_offset_mv = 1"])
