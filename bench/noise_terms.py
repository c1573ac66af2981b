#!/usr/bin/env python3
"""Groups the per-device output noise of bench/noise_terms.sp and refers it to iin."""

import os
import re
import sys
from pathlib import Path

GROUPS = (
    ("rd", ("xdut.xdiff.xrd.",)),
    ("a1", ("xdut.xint.",)),
    ("a2", ("xdut.xdiff.xamp.",)),
    ("reset", ("xdut.xreset.",)),
    ("references", ("xdut.xbias.", "xdut.xref.")),
)
# a device's own generators, which its total already holds
SUFFIXES = ("id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg", "rbpd", "rbps", "rbpb", "rbsb", "rbdb")
RESISTOR_SUFFIXES = ("_1overf", "_thermal")


def read(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+) = (\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def device_totals(values):
    totals = {}
    for name, value in values.items():
        if name.startswith("onoise.m."):
            device = name[len("onoise."):]
            if device.rsplit(".", 1)[-1] in SUFFIXES:
                continue
        elif name.startswith("onoise_r."):
            device = name[len("onoise_"):]
            if device.endswith(RESISTOR_SUFFIXES):
                continue
        else:
            continue
        totals[device] = value
    return totals


def group(device):
    # the device name follows its kind letter, so drop that first
    path = device.split(".", 1)[1] if "." in device else device
    for label, prefixes in GROUPS:
        if any(path.startswith(prefix) for prefix in prefixes):
            return label
    return "other"


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "terms.txt"
    if not path.exists():
        sys.exit(f"no noise terms in {path}")
    values = read(path)
    total_out = values.get("onoise_spectrum")
    total_in = values.get("inoise_spectrum")
    totals = device_totals(values)
    if not total_out or not total_in or not totals:
        sys.exit(f"garbled noise terms in {path}")
    gain = total_out / total_in

    sums = {label: 0.0 for label, _ in GROUPS}
    sums["other"] = 0.0
    for device, value in totals.items():
        sums[group(device)] += value ** 2
    closure = sum(sums.values()) ** 0.5 / total_out
    for label, power in sums.items():
        print(f"term_{label}_fa = {power ** 0.5 / gain * 1e15:.4g}")
    print(f"term_closure = {closure:.4f}")

    worst = sorted(totals.items(), key=lambda item: -item[1])[:8]
    for device, value in worst:
        print(f"# {value / gain * 1e15:8.3f} fA/rtHz  {device}")


if __name__ == "__main__":
    main()
