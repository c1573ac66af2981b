import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "noise_terms.py"

# a2 gives 3 and 4 nV, rd 12 nV, so the output is 13 nV and the gain 1 MOhm
TERMS = """\
frequency = 1.0000000000e+04
inoise_spectrum = 1.3000000000e-14
onoise_spectrum = 1.3000000000e-08
onoise.m.xdut.xdiff.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt = 3.0000000000e-09
onoise.m.xdut.xdiff.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 2.9000000000e-09
onoise.m.xdut.xdiff.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf = 7.0000000000e-10
onoise.m.xdut.xdiff.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt = 4.0000000000e-09
onoise_r.xdut.xdiff.xrd.rbody = 1.2000000000e-08
onoise_r.xdut.xdiff.xrd.rbody_thermal = 1.2000000000e-08
onoise_r.xdut.xdiff.xrd.rbody_1overf = 0.0000000000e+00
"""


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_groups_and_refers_to_input(tmp_path):
    (tmp_path / "terms.txt").write_text(TERMS)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["term_a2_fa"] - 5.0) < 1e-3
    assert abs(values["term_rd_fa"] - 12.0) < 1e-3
    assert values["term_reset_fa"] == 0
    assert abs(values["term_closure"] - 1.0) < 1e-4


def test_a_device_in_another_group_moves_its_term(tmp_path):
    moved = TERMS.replace("xdut.xdiff.xamp.xm2", "xdut.xreset.xret.xmn_out")
    (tmp_path / "terms.txt").write_text(moved)
    values = figures(run(tmp_path).stdout)
    assert abs(values["term_a2_fa"] - 3.0) < 1e-3
    assert abs(values["term_reset_fa"] - 4.0) < 1e-3


def test_missing_terms_fail(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_terms_fail(tmp_path):
    garbled = "\n".join(line for line in TERMS.splitlines() if not line.startswith("onoise_spectrum"))
    (tmp_path / "terms.txt").write_text(garbled)
    assert run(tmp_path).returncode != 0
