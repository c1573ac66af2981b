import argparse
import copy
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.channel import transimpedance
from model.params import CODES, ParameterError, load_parameters
from trim.procedure import TARGET_OHM, TRIM_FREQUENCY, Sweep, SweepError, choose_code

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cortia.limits.toml"
ROWS = ("zt_trim_27c", "zt_trim_span")

# the production trim as the trim bench runs it: ac lin 9 8k 12k at codes 8 and 24, 27 C and 1.8 V
TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.8
SWEEP_CODES = (8, 24)
SWEEP_HZ = np.linspace(8e3, 12e3, 9)

SAMPLES = 200
SEED = 1


@dataclass
class Check:
    row: str
    temp_c: float
    vdd_v: float
    limit_pct: float


@dataclass
class Sample:
    number: int
    code: int
    clamped: bool
    residuals_pct: list
    a1_offset_v: float
    a2_offset_v: float

    def misses(self, checks):
        return [check for check, value in zip(checks, self.residuals_pct) if abs(value) > check.limit_pct]


def read_checks(path=LIMITS):
    """The trim rows' limits and the temperatures and supplies at which they hold."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"limits file is missing: {path}")
    rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    checks = []
    for name in ROWS:
        if name not in rows:
            raise ParameterError(f"{path}: no row {name}")
        row = rows[name]
        at = row.get("at", {})
        temps = at.get("temp")
        supplies = at.get("vdd")
        if "max" not in row or temps is None or supplies is None:
            raise ParameterError(f"{path}: row {name} has no max, temp or vdd")
        for temp in np.atleast_1d(temps):
            for vdd in np.atleast_1d(supplies):
                checks.append(Check(name, float(temp), float(vdd), float(row["max"])))
    return checks


def mismatch_entry(table, key):
    entry = table.get(key)
    if not isinstance(entry, dict) or not all(isinstance(entry.get(name), (int, float)) for name in ("c_f", "sigma")):
        raise ParameterError(f"mismatch.{key} needs c_f and sigma")
    return float(entry["c_f"]), float(entry["sigma"])


def read_mismatch(parameters):
    table = parameters.mismatch
    try:
        rd_sigma = float(table["rd"]["sigma"])
        offsets = float(table["a1_offset_v"]), float(table["a2_offset_v"])
        fixed = [mismatch_entry({"unit": unit}, "unit") for unit in table["cd_fixed"]]
        bits = [[mismatch_entry({"unit": unit}, "unit") for unit in units] for units in table["cd_bits"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"mismatch table is incomplete: {error}") from None
    if len(bits) != 5 or not fixed or any(not units for units in bits):
        raise ParameterError("mismatch table needs the fixed Cd units and five bits of units")
    values = [rd_sigma, *offsets] + [value for unit in fixed for value in unit]
    values += [value for units in bits for unit in units for value in unit]
    if not np.all(np.isfinite(values)) or min(values) < 0:
        raise ParameterError("mismatch table holds a value that is negative or not finite")
    return {"rd": rd_sigma, "ci": mismatch_entry(table, "ci"), "cfd": mismatch_entry(table, "cfd"),
            "fixed": fixed, "bits": bits, "offsets": offsets}


def draw(parameters, mismatch, rng):
    """One sample: every condition's parameters moved by the same draw of each device."""
    rd = rng.standard_normal() * mismatch["rd"]
    ci = rng.standard_normal() * mismatch["ci"][0] * mismatch["ci"][1]
    cfd = rng.standard_normal() * mismatch["cfd"][0] * mismatch["cfd"][1]
    fixed = sum(rng.standard_normal() * c_f * sigma for c_f, sigma in mismatch["fixed"])
    bits = [sum(rng.standard_normal() * c_f * sigma for c_f, sigma in units) for units in mismatch["bits"]]
    offsets = [rng.standard_normal() * sigma for sigma in mismatch["offsets"]]

    # each bit's units move together only in that they share its switch, each has its own draw
    bank = np.array([fixed + sum(bits[bit] for bit in range(5) if code >> bit & 1) for code in range(CODES)])
    sample = copy.deepcopy(parameters)
    for condition in sample.conditions:
        condition.rd_ohm *= 1 + rd
        condition.ci_f += ci
        condition.cfd_f += cfd
        condition.cd_f = condition.cd_f + bank
    return sample, offsets


def trim(parameters):
    """The production trim on the model: two sweeps at 27 C and 1.8 V, then choose_code."""
    condition = parameters.condition(TRIM_TEMP_C, TRIM_VDD_V)
    point = parameters.reset_point(0.0)
    sweeps = [Sweep(code=code, frequency=SWEEP_HZ,
                    magnitude=np.abs(transimpedance(SWEEP_HZ, parameters, code, condition, point)))
              for code in SWEEP_CODES]
    return choose_code(*sweeps)


def residuals(parameters, code, checks):
    point = parameters.reset_point(0.0)
    values = []
    for check in checks:
        condition = parameters.condition(check.temp_c, check.vdd_v)
        zt = abs(transimpedance(TRIM_FREQUENCY, parameters, code, condition, point))
        values.append(float((zt / TARGET_OHM - 1) * 100))
    return values


def run_yield(parameters, checks, samples=SAMPLES, seed=SEED):
    mismatch = read_mismatch(parameters)
    rng = np.random.default_rng(seed)
    results = []
    for number in range(1, samples + 1):
        sample, offsets = draw(parameters, mismatch, rng)
        result = trim(sample)
        results.append(Sample(number, result.code, result.clamped, residuals(sample, result.code, checks), *offsets))
    return results


def label(check):
    return f"{check.temp_c:g} C {check.vdd_v:g} V"


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim yield of the model's mismatch samples")
    parser.add_argument("parameters", help="model_params.json of a model bench run")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)

    try:
        parameters = load_parameters(args.parameters)
        checks = read_checks(args.limits)
        nominal = trim(parameters)
        nominal_residuals = residuals(parameters, nominal.code, checks)
        samples = run_yield(parameters, checks, args.samples, args.seed)
    except (ParameterError, SweepError) as error:
        print(f"trim yield: {error}", file=sys.stderr)
        return 1

    print(f"# {parameters.corner}, {args.samples} samples, seed {args.seed}; residual in % at " +
          ", ".join(label(check) for check in checks))
    print(f"# without mismatch: code {nominal.code}, " + " ".join(f"{value:+.3f}" for value in nominal_residuals))
    for sample in samples:
        flag = " clamped" if sample.clamped else ""
        print(f"sample {sample.number:3d} code {sample.code:2d}{flag} offsets {sample.a1_offset_v * 1e3:+.2f} "
              f"{sample.a2_offset_v * 1e3:+.2f} mV  " + " ".join(f"{value:+.3f}" for value in sample.residuals_pct))

    missed = [sample for sample in samples if sample.misses(checks)]
    for sample in missed:
        for check in sample.misses(checks):
            value = sample.residuals_pct[checks.index(check)]
            print(f"miss: sample {sample.number} at {label(check)}, {value:+.3f}% against {check.row} {check.limit_pct:g}%")
    for row in ROWS:
        columns = [index for index, check in enumerate(checks) if check.row == row]
        worst = max(abs(sample.residuals_pct[index]) for sample in samples for index in columns)
        print(f"worst_{row}_pct = {worst:.3f}")
    print(f"misses = {len(missed)}")
    print(f"yield_pct = {100 * (len(samples) - len(missed)) / len(samples):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
