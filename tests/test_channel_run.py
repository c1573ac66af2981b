"""The channel testbenches' runner: the solver variants of a header, the deck it builds, and when a run is solved."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("channel_run", ROOT / "bench" / "channel_run.py")
channel_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_run)


def option_line(path):
    return next(line for line in path.read_text().splitlines() if line.startswith(".option"))


def test_other_solver_is_klu_on_a_sparse_header(tmp_path):
    made = channel_run.solver_variant(CASES / "channel_run_header.spice", "other", tmp_path / "h.spice")
    assert option_line(made).split() == [".option", "seed=3", "gmin=1e-15", "gminfactor=4", "klu"]


def test_other_solver_of_klu_is_sparse(tmp_path):
    klu = tmp_path / "klu.spice"
    klu.write_text((CASES / "channel_run_header.spice").read_text().replace("seed=3 ", "seed=3 klu "))
    made = channel_run.solver_variant(klu, "other nodedamping", tmp_path / "h.spice")
    assert option_line(made).split() == [".option", "seed=3", "sparse", "gmin=1e-15", "gminfactor=4", "nodedamping"]


def test_variant_keeps_the_rest_of_the_header(tmp_path):
    made = channel_run.solver_variant(CASES / "channel_run_header.spice", "nodedamping", tmp_path / "h.spice")
    kept = [line for line in made.read_text().splitlines() if not line.startswith(".option")]
    given = [line for line in (CASES / "channel_run_header.spice").read_text().splitlines() if not line.startswith(".option")]
    assert kept == given


def test_cells_defined_in_the_deck_are_dropped_and_others_kept():
    title, lines = channel_run.body(CASES / "channel_run_deck.sp")
    assert title.startswith("channel_run case")
    text = "\n".join(lines)
    assert ".subckt bias" not in text and "iref vss" not in text
    assert ".subckt helper a b" in text and "x1 1 0 helper" in text
    assert ".end" not in [line.strip() for line in lines]


def test_a_run_is_solved_only_if_every_offset_holds():
    assert channel_run.solved((CASES / "channel_run_solved.log").read_text())
    assert not channel_run.solved((CASES / "channel_run_unsolved.log").read_text())
    assert not channel_run.solved("op_retries = 0\n")


def test_noise_decks_are_recognised():
    assert channel_run.NOISE.search("noise v(out) iin dec 10 1 1meg 1")
    assert not channel_run.NOISE.search("let in_noise = 1")
