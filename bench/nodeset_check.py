#!/usr/bin/env python3
"""Fails a run in which ngspice dropped a nodeset on a node that does not exist."""

import os
import sys
from pathlib import Path

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
if not log.exists():
    sys.exit(f"no run.log in {log.parent}")

dropped = [line.strip() for line in log.read_text(errors="replace").splitlines()
           if "Nodeset on non-existent node" in line]
if dropped:
    sys.exit("ngspice ignored nodesets:\n" + "\n".join(dropped))
