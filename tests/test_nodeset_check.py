import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def check(folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "nodeset_check.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder)})


def test_clean_run_passes(tmp_path):
    shutil.copy(CASES / "run_clean.log", tmp_path / "run.log")
    assert check(tmp_path).returncode == 0


def test_dropped_nodeset_fails(tmp_path):
    shutil.copy(CASES / "run_dropped_nodeset.log", tmp_path / "run.log")
    run = check(tmp_path)
    assert run.returncode != 0
    assert "xdut.xint.xota_tail" in run.stderr


def test_missing_log_fails(tmp_path):
    run = check(tmp_path)
    assert run.returncode != 0
    assert "no run.log" in run.stderr
