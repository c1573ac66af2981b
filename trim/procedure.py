"""Cd code from two gain sweeps taken at unequal codes at 27 C and 1.8 V.

Each sweep is a text file of rows "frequency real imaginary" (ngspice's wrdata of
v(out) with a 1 A ac input), so its magnitude is the transimpedance in ohms.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TRIM_FREQUENCY = 10e3
TARGET_OHM = 1e6
CODE_MIN = 0
CODE_MAX = 31
MIN_POINTS = 3


class SweepError(ValueError):
    pass


@dataclass
class Sweep:
    code: int
    frequency: np.ndarray
    magnitude: np.ndarray


@dataclass
class TrimResult:
    code: int
    clamped: bool
    exact_code: float
    gain_per_code_ohm: float
    gain_at_code_zero_ohm: float

    def predicted_ohm(self, code):
        return self.gain_at_code_zero_ohm + self.gain_per_code_ohm * code


def read_sweep(path, code):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep for code {code} is missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise SweepError(f"{path}:{number}: expected frequency, real and imaginary, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < MIN_POINTS:
        raise SweepError(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{path}: frequencies do not rise")
    if not frequency[0] <= TRIM_FREQUENCY <= frequency[-1]:
        raise SweepError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {TRIM_FREQUENCY:g} Hz")
    magnitude = np.hypot(data[:, 1], data[:, 2])
    if np.any(magnitude <= 0):
        raise SweepError(f"{path}: zero gain in the sweep")
    return Sweep(code=code, frequency=frequency, magnitude=magnitude)


def gain_at_trim_frequency(sweep):
    # a quadratic in log frequency smooths the sweep and reads it at 10 kHz
    x = np.log10(sweep.frequency / TRIM_FREQUENCY)
    degree = min(2, len(x) - 1)
    coefficients = np.polyfit(x, sweep.magnitude, degree)
    return float(np.polyval(coefficients, 0.0))


def choose_code(first, second, target_ohm=TARGET_OHM):
    if first.code == second.code:
        raise SweepError(f"both sweeps are at code {first.code}; two unequal codes are needed")
    gain_first = gain_at_trim_frequency(first)
    gain_second = gain_at_trim_frequency(second)

    # gain is linear in Cd, and Cd in the code
    slope = (gain_second - gain_first) / (second.code - first.code)
    if slope <= 0:
        raise SweepError(
            f"gain does not rise with code: {gain_first:.6g} ohm at code {first.code}, "
            f"{gain_second:.6g} ohm at code {second.code}"
        )
    intercept = gain_first - slope * first.code
    exact = (target_ohm - intercept) / slope
    nearest = math.floor(exact + 0.5)
    code = min(max(nearest, CODE_MIN), CODE_MAX)
    return TrimResult(
        code=code,
        clamped=code != nearest,
        exact_code=exact,
        gain_per_code_ohm=slope,
        gain_at_code_zero_ohm=intercept,
    )


def write_code_raw(path, result, high_level):
    """An ASCII rawfile that ngspice loads to set the code pins in the same run."""
    names = ["trim_code", "trim_clamped"] + [f"level{bit}" for bit in range(4, -1, -1)]
    values = [result.code, int(result.clamped)]
    values += [high_level if result.code >> bit & 1 else 0.0 for bit in range(4, -1, -1)]
    lines = [
        "Title: cortia trim code",
        "Date: none",
        "Plotname: trim",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        "No. Points: 1",
        "Variables:",
        "\t0\tindex\tnotype",
    ]
    lines += [f"\t{number}\t{name}\tnotype" for number, name in enumerate(names, start=1)]
    lines.append("Values:")
    lines.append(" 0\t0")
    lines += [f"\t{value:.12g}" for value in values]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", nargs=2, action="append", metavar=("CODE", "FILE"), required=True)
    parser.add_argument("--raw", help="rawfile for ngspice with the chosen code")
    parser.add_argument("--high", type=float, default=1.8, help="level of a set code bit, in volts")
    args = parser.parse_args(argv)
    if len(args.sweep) != 2:
        parser.error("exactly two sweeps are needed")

    try:
        sweeps = [read_sweep(path, int(code)) for code, path in args.sweep]
        result = choose_code(*sweeps)
    except (SweepError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    if args.raw:
        write_code_raw(args.raw, result, args.high)
    print(f"trim_code = {result.code}")
    print(f"trim_clamped = {int(result.clamped)}")
    print(f"trim_exact_code = {result.exact_code:.4f}")
    print(f"trim_gain_per_code_ohm = {result.gain_per_code_ohm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
