"""Operating point of the whole channel with the kit's BSIM4 parameter check switched on.

signoff's ngspice start-up file sets ng_nomodcheck, so a device whose size falls in a bin with a
broken parameter (Pclm < 0 at ss for nfet_01v8 at w=0.42, l=20) gives NaN at every node there
instead of an error. These runs load each corner's model set without that line.
"""

import os
import shutil
import subprocess
from pathlib import Path

import tomllib

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the leaf cells that the sign-off configuration lists, under the level that includes them
LEAVES = [cell["name"] for cell in tomllib.loads((ROOT / "signoff" / "cortia.toml").read_text())["cell"]]
CELLS = ["cortia_channel", *LEAVES]
CORNERS = {"tt": 1.8, "ss": 1.7, "ff": 1.9}


def deck(library, corner, vdd, temp):
    includes = "\n".join(f".include {ROOT}/spice/{cell}.sp" for cell in CELLS)
    return f"""model check of every device at {corner}, {temp} C
.lib {library} {corner}
.param vdd={vdd}
.temp {temp}
{includes}
.option gmin=1e-15

vdd vdd 0 {{vdd}}
iref vdd iref 10u
iin 0 iin dc 0
cs iin 0 2p
vd4 d4 0 {{vdd}}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vsettle settle 0 0
cover over 0 5f
xdut iin out d4 d3 d2 d1 d0 iref settle over vdd 0 cortia_channel

.control
op
echo "solved vint = $&v(xdut.vint)"
.endc
.end
"""


@pytest.mark.parametrize("temp", [0, 70])
@pytest.mark.parametrize("corner", CORNERS)
def test_no_device_in_a_broken_bin(corner, temp, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.exists(), f"no {library}"

    # the kit's own start-up lines, less ng_nomodcheck
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "check.sp").write_text(deck(library, corner, CORNERS[corner], temp))
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr

    lines = log.splitlines()
    fatal = [" ".join(lines[index:index + 3]) for index, line in enumerate(lines) if line.startswith("Fatal error")]
    assert not fatal, "\n".join(fatal)
    fatal = [line.strip() for line in lines if "Fatal" in line]
    assert not fatal, "\n".join(fatal)
    assert "op simulation(s) aborted" not in log, log[-2000:]
    assert "solved vint = " in log, log[-2000:]
