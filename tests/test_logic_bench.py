import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_clean_run():
    assert bench.read_summary((CASES / "logic_clean.log").read_text()) == 0


def test_counted_failures():
    assert bench.read_summary((CASES / "logic_failures.log").read_text()) == 3


@pytest.mark.parametrize("name", ["logic_no_summary.log", "logic_no_checks.log", "logic_garbled.log"])
def test_unreadable_run_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_summary((CASES / name).read_text())


def test_two_summaries_fail():
    text = (CASES / "logic_clean.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.read_summary(text + text)
