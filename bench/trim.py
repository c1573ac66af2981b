#!/usr/bin/env python3
"""Production trim of one channel, then its check at this run's corner, in one ngspice run."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27
TRIM_VDD = 1.8
SWEEP_CODES = (8, 24)
NOMINAL_CODE = 16

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def code_levels(code, high):
    return [high if code >> bit & 1 else 0.0 for bit in range(4, -1, -1)]


def alter_code(levels):
    return "\n".join(f"alter vd{bit} dc = {level}" for bit, level in zip(range(4, -1, -1), levels))


def alter_code_from_raw():
    return "\n".join(f"alter vd{bit} dc = $trim_level{bit}" for bit in range(4, -1, -1))


def channel_subcircuit():
    text = (ROOT / "spice" / "cortia_channel.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def off_its_levels(prefix, differentiator):
    """The control-language test of a reference off its tap, or, where the deck has the differentiator,
    of vcm off its tap or out off vcm."""
    off = f"abs(v({prefix}vref) - v(vdd)/2) gt 0.05"
    if differentiator:
        off += f" or abs(v({prefix}vcm) - v(vdd)/2) gt 0.05 or abs(v(out) - v({prefix}vcm)) gt 0.05"
    return off


def settled_op(name, prefix="xdut.", differentiator=True):
    """op, retried with other gmin step factors while it is no solution of the channel.

    A failed gmin stepping ends in ngspice's transient op, which leaves the slow nodes unsettled: vint
    off vref, a collapsed reference beside which vint may still sit, or vcm off its tap with the
    differentiator's output away from it, which a run at ss, 0 C and 1.7 V gave with vint 0.4 mV from
    vref and 7.9 kOhm in place of 1 MOhm. So vref and vcm are held to vdd/2 and out to vcm as well,
    where the deck has the differentiator.
    """
    error = f"(v({prefix}vint) - v({prefix}vref))*1000"
    off = off_its_levels(prefix, differentiator)
    retries = "".join(f"""if abs({name}) gt 50 or {off}
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor={factor}
  op
  let {name} = {error}
end
""" for factor in (3, 6, 1.5, 1.2))
    collapsed = f"if {off}\n  let {name} = 1000\nend\n"
    return f"op\nlet {name} = {error}\n{retries}{collapsed}"


def ac_op_check(name, prefix="xdut."):
    """Replaces name with vint - vref of the operating point that the ac analysis just run solved for itself.

    An ac analysis solves its own operating point, and after a retried op it can start from another state
    and land elsewhere: at ss, 0 C and 1.7 V the op held vint 0.4 mV from vref, and the ac that followed
    gave 7.9 kOhm in place of 1 MOhm. With keepopinfo the ac's operating point is the plot before it.
    """
    off = off_its_levels(prefix, differentiator=True)
    return f"""setplot previous
let {name} = (v({prefix}vint) - v({prefix}vref))*1000
if {off}
  let {name} = 1000
end
set {name} = "$&{name}"
setplot next
"""


# the solver variants of a run, shared with the runner of the channel's decks, which is loaded by path
# because bench/ is not a package
_spec = importlib.util.spec_from_file_location("channel_run", ROOT / "bench" / "channel_run.py")
CHANNEL_RUN = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(CHANNEL_RUN)
SOLVER_VARIANTS, solver_variant = CHANNEL_RUN.SOLVER_VARIANTS, CHANNEL_RUN.solver_variant


def log_errors(log):
    """Lines of an ngspice log that void its figures. A nodeset on a missing node is dropped with a
    warning, so it counts too; every operating point that a figure rests on is held to vint within
    50 mV of vref by operating_points_solved and the op rows."""
    return [line for line in log.splitlines()
            if re.search(r"\berror\b|singular|timestep too small|could not be simulated"
                         r"|nodeset on non-existent node", line, re.I)]


def operating_points_solved(values):
    """Every operating point of the run has vint within 50 mV of vref."""
    names = ["vint_err_untrimmed_mv", "vint_err_mv"] + [f"vint_err_trim_{code}_mv" for code in SWEEP_CODES]
    try:
        return all(abs(float(values[name])) <= 50 for name in names)
    except (KeyError, ValueError):
        return False


def deck(header, netlist, check_temp, check_vdd):
    sweep_runs = []
    for code in SWEEP_CODES:
        sweep_runs.append(f"""{alter_code(code_levels(code, TRIM_VDD))}
{settled_op(f"err_sweep_{code}")}ac lin 9 8k 12k
{ac_op_check(f"err_sweep_{code}")}echo "vint_err_trim_{code}_mv = $err_sweep_{code}"
wrdata sweep_{code}.txt v(out)
""")
    return f"""cortia trim: production trim at {TRIM_TEMP} C and {TRIM_VDD} V, check at {check_temp} C and {check_vdd} V
.include {header}
.include {netlist}
{channel_subcircuit()}
.include {ROOT}/bench/channel_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15
* each ac analysis keeps the operating point that it solved, which ac_op_check reads
.option keepopinfo

vdd vdd 0 {{vdd}}
iref vdd iref 10u
iin 0 iin dc 0 ac 1
cs iin 0 2p
cl out 0 5p
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vsettle settle 0 0
cover over 0 5f
xdut iin out d4 d3 d2 d1 d0 iref settle over vdd 0 cortia_channel

* thermometer: 1 V at 27 C, 1 mV more for every degree
itemp 0 thermometer 1m
rtemp thermometer 0 1k tc1=1e-3

.control
set retries = 0
alterparam vdd = {TRIM_VDD}
reset
option temp = {TRIM_TEMP}
op
let trim_temp = (v(thermometer) - 1)*1000 + 27
echo "trim_temp_c = $&trim_temp"

{"".join(sweep_runs)}
shell sh trim_code.sh
load code.raw
set trim_code = "$&trim_code"
set trim_clamped = "$&trim_clamped"
{chr(10).join(f'set trim_level{bit} = "$&level{bit}"' for bit in range(4, -1, -1))}
echo "code = $trim_code"
echo "clamped = $trim_clamped"

alterparam vdd = {check_vdd}
reset
option temp = {check_temp}
{alter_code(code_levels(NOMINAL_CODE, check_vdd))}
{settled_op("err_untrimmed")}let check_temp = (v(thermometer) - 1)*1000 + 27
echo "check_temp_c = $&check_temp"
ac lin 1 10k 10k
let zt_untrimmed = mag(v(out))
echo "zt_untrimmed_ohm = $&zt_untrimmed"
{ac_op_check("err_untrimmed")}echo "vint_err_untrimmed_mv = $err_untrimmed"

{alter_code_from_raw()}
{settled_op("err_check")}ac lin 1 10k 10k
let zt_trimmed = mag(v(out))
echo "zt_trimmed_ohm = $&zt_trimmed"
{ac_op_check("err_check")}echo "vint_err_mv = $err_check"
echo "op_retries = $retries"
.endc
.end
"""


def figures(log):
    values = {}
    for match in re.finditer(r"^([a-z_0-9]+) = (\S+)\s*$", log, re.MULTILINE):
        values[match.group(1)] = match.group(2)
    return values


def fail(message):
    print(f"trim bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    check_temp = float(os.environ["SIGNOFF_TEMP"])
    check_vdd = float(os.environ["SIGNOFF_VDD"])

    (workdir / ".spiceinit").write_text(SPICEINIT)

    # ngspice reads a redirect on its own command line, so the trim runs from a script
    sweep_args = " ".join(f"--sweep {code} sweep_{code}.txt" for code in SWEEP_CODES)
    (workdir / "trim_code.sh").write_text(
        f"PYTHONPATH={ROOT} {sys.executable} -m trim.procedure {sweep_args} --raw code.raw --high {check_vdd} > trim.log 2>&1\n"
    )
    # Newton, gmin stepping and source stepping each fail at some corner or sample, and which of them
    # fails moves with the matrix solver, so a run whose operating points are no solution of the channel
    # (vint more than 50 mV from vref after the deck's own retries) is repeated with the other solver and
    # with node damping. Every run is kept in trim_run_N.log, and the first good one gives the figures.
    for attempt, variant in enumerate(SOLVER_VARIANTS):
        try:
            deck_header = header if variant is None else solver_variant(header, variant, workdir / f"header_{attempt}.spice")
        except ValueError as error:
            fail(str(error))
        (workdir / "trim.sp").write_text(deck(deck_header, netlist, check_temp, check_vdd))
        run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=workdir, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (workdir / f"trim_run_{attempt}.log").write_text(log)
        (workdir / "trim_run.log").write_text(log)
        if run.returncode != 0:
            fail(f"ngspice exited with {run.returncode}, see trim_run.log")
        if operating_points_solved(figures(log)) and not log_errors(log):
            break
    print(f"op_solver_runs = {attempt + 1}")
    for line in log_errors(log):
        fail(f"ngspice: {line.strip()}, see trim_run.log")
    values = figures(log)
    needed = ["trim_temp_c", "check_temp_c", "code", "clamped", "zt_untrimmed_ohm", "zt_trimmed_ohm", "vint_err_mv",
              "vint_err_untrimmed_mv", "op_retries"]
    missing = [name for name in needed if name not in values]
    if missing:
        trim_log = workdir / "trim.log"
        detail = trim_log.read_text().strip() if trim_log.exists() else "no trim.log"
        fail(f"no {', '.join(missing)} in the ngspice log ({detail})")
    number = {name: float(values[name]) for name in needed}

    # the temperature must have taken at both steps
    if abs(number["trim_temp_c"] - TRIM_TEMP) > 0.5 or abs(number["check_temp_c"] - check_temp) > 0.5:
        fail(f"temperature did not take: trim at {number['trim_temp_c']} C, check at {number['check_temp_c']} C")

    signed = (number["zt_trimmed_ohm"] / 1e6 - 1) * 100
    untrimmed = (number["zt_untrimmed_ohm"] / 1e6 - 1) * 100
    offsets = [abs(number["vint_err_mv"]), abs(number["vint_err_untrimmed_mv"])]
    for code in SWEEP_CODES:
        name = f"vint_err_trim_{code}_mv"
        if name not in values:
            fail(f"no {name} in the ngspice log")
        offsets.append(abs(float(values[name])))
        print(f"{name} = {values[name]}")
    print(f"vint_err_mv = {number['vint_err_mv']:.4g}")
    print(f"vint_offset_mv = {max(offsets):.4g}")
    print(f"op_retries = {int(number['op_retries'])}")
    print(f"code = {int(number['code'])}")
    print(f"clamped = {int(number['clamped'])}")
    # an ac analysis at an operating point that is no solution of the channel measures nothing, so then
    # the transimpedance and its error are not printed, and the rows that read them have no value here
    if not operating_points_solved(values):
        print("trim bench: no run found a solution of the channel at every operating point, so no "
              "transimpedance is given; see trim_run_N.log", file=sys.stderr)
        return
    print(f"zt_untrimmed_mohm = {number['zt_untrimmed_ohm'] / 1e6:.5f}")
    print(f"zt_trimmed_mohm = {number['zt_trimmed_ohm'] / 1e6:.5f}")
    print(f"err_untrimmed_signed_pct = {untrimmed:.3f}")
    print(f"err_signed_pct = {signed:.3f}")
    print(f"err_pct = {abs(signed):.3f}")


if __name__ == "__main__":
    main()
