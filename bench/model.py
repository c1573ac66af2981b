#!/usr/bin/env python3
import importlib.util
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, netlist  # noqa: E402
from model.channel import error_db, highpass_corner_hz, transimpedance, worst_db  # noqa: E402
from model.noise import TERMS, a2_noise_gain, input_noise  # noqa: E402
from model.params import (CODES, ParameterError, condition_from_dict, load_parameters,  # noqa: E402
                          reset_point_from_dict)
from model.raw import RawError, read_raw  # noqa: E402
from model.spectra import SpectrumError, device_noise, group_noise  # noqa: E402
from trim.procedure import TRIM_FREQUENCY  # noqa: E402


def load_trim_bench():
    # bench/trim.py shares its name with the trim package, so it is loaded by path
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TRIM_BENCH = load_trim_bench()

# the specification's source and load, and the reference current at the iref port
SOURCE_F = 2e-12
LOAD_F = 5e-12
IREF_A = 10e-6

CHECK_CODES = (0, 16, 31)
CHECK_FREQUENCY_HZ = TRIM_FREQUENCY
NOISE_CODE = 16
NOISE_IDC_A = 1e-9
TRIM_CONDITIONS = ((27.0, 1.8), (27.0, 1.7), (27.0, 1.9), (0.0, 1.7), (0.0, 1.9), (70.0, 1.7), (70.0, 1.9))
RESET_POINTS = (("zero", 0.0), ("pos", 5e-9), ("neg", -5e-9), ("noise", NOISE_IDC_A))

# A1 is measured into two loads that span Cd, so that its gm and its own output capacitance separate
A1_LOADS_F = (15e-12, 25e-12)
AMPLIFIER_SWEEP = "dec 10 1 1g"
RESET_SWEEP = "dec 10 10m 1meg"
NOISE_SWEEP = "dec 10 100 10meg"
BIT_CODES = (0, 1, 2, 4, 8, 16)

ERROR_PATTERN = re.compile(r"\berror\b|singular|timestep too small|could not be simulated"
                           r"|nodeset on non-existent node|no such vector", re.I)


class BenchError(RuntimeError):
    pass


def spice_number(value):
    return f"{value:.6g}"


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise netlist.NetlistError(f"not a value: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def code_pins(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


def channel_cell():
    text = (ROOT / "spice" / "cortia_channel.sp").read_text()
    return netlist.subcircuit(netlist.read_subcircuits(text), "cortia_channel")


def channel_wires(cell):
    """The estimated wire loads that cortia_channel puts on its nets, by net."""
    wires = {}
    for element in cell.elements:
        if element.kind == "c":
            if "vss" not in element.nodes:
                raise netlist.NetlistError(f"{element.name} in cortia_channel does not go to vss")
            net = element.nodes[0] if element.nodes[1] == "vss" else element.nodes[1]
            wires[net] = wires.get(net, 0.0) + spice_value(element.parameters["value"])
    return wires


def replica(elements, suffix, nets):
    """Copies of netlist elements under new names, their nets renamed; any other net is an error."""
    lines = []
    for element in elements:
        tokens = element.line.split()
        count = len(element.nodes)
        renamed = []
        for node in tokens[1:1 + count]:
            if node.lower() not in nets:
                raise netlist.NetlistError(f"{element.name} reaches net {node}, which its copy does not hold")
            renamed.append(nets[node.lower()])
        lines.append(" ".join([f"{tokens[0]}_{suffix}"] + renamed + tokens[1 + count:]))
    return "\n".join(lines)


def write_noise(path):
    # a swept noise run leaves its integrated plot current, and its spectra are the plot before it.
    # Plot numbers run on across analyses and resets, so the plot is found by its place in the list.
    return f"""set last = const
foreach name $plots
  set spectra = $last
  set last = $name
end
setplot $spectra
write {path} all
"""


# decks

REFERENCES = """* the bias and references cells set the reference levels, buffered, with settle low
xbias iref tapi tapm ib_int ib_diff ib_reset vdd 0 bias
xref tapi tapm 0 vcmi_b vref_b vcm_b vdd 0 references
eref_cmi ref_vcmi 0 vcmi_b 0 1
eref_mid ref_mid 0 vref_b 0 1
eref_cm ref_vcm 0 vcm_b 0 1
"""


def deck_head(title, header, netlist_path):
    return f"""cortia model: {title}
.include {header}
.include {netlist_path}

* the bias cell's references sit behind TOhm, where the default gmin of 1 pS would move them
.option gmin=1e-15

vdd vdd 0 {{vdd}}
iref vdd iref {spice_number(IREF_A)}

* thermometer in ac: 1 V at 27 C, 1 mV more for every degree
itemp 0 thermometer dc 0 ac 1m
rtemp thermometer 0 1k tc1=1e-3
"""


def at_conditions(conditions, body):
    return "".join(f"""
alter vdd dc = {vdd}
option temp = {temp}
{body(index)}""" for index, (temp, vdd) in enumerate(conditions))


def bank_deck(header, netlist_path, conditions):
    banks = [f"""xcd{code} cd{code}_top cd{code}_bot {code_pins(code)} vdd 0 cd_bank
vcd{code}_top cd{code}_top ref_mid dc 0 ac 1
vcd{code}_bot cd{code}_bot ref_vcm dc 0""" for code in range(CODES)]
    banks += [f"""xcb{code} cb{code}_top cb{code}_bot {code_pins(code)} vdd 0 cd_bank
vcb{code}_top cb{code}_top ref_mid dc 0
vcb{code}_bot cb{code}_bot ref_vcm dc 0 ac 1""" for code in BIT_CODES]
    vectors = ["v(thermometer)"] + [f"i(vcd{code}_top) i(vcd{code}_bot)" for code in range(CODES)]
    vectors += [f"i(vcb{code}_bot)" for code in BIT_CODES]
    point = spice_number(CHECK_FREQUENCY_HZ)

    def body(index):
        return f"ac lin 1 {point} {point}\nwrite bank_{index}.raw {' '.join(vectors)}\n"

    return f"""{deck_head("Cd of every code at each temperature and supply", header, netlist_path)}
{REFERENCES}
* Cd of every code with the top plate driven, and the bottom plate's own capacitance of code 0
* and of each bit alone, which add up because every bit is its own branch between top and bot
{chr(10).join(banks)}

.control
{at_conditions(conditions, body)}
.endc
.end
"""


def amplifier_deck(header, netlist_path, feedback, conditions, kit_names, load):
    summing, output, elements = feedback
    vectors = "v(thermometer) v(a1a_vint) v(a1b_vint) v(a2g_out) i(vcia_in) i(vcib_in) i(va2c_in) i(vzf_sum) i(vzf_out)"
    op_vectors = "v(a1a_vint) v(a1b_vint) v(a2g_out) v(ref_mid) v(ref_vcm) " + \
        " ".join(f"v(kit{index})" for index in range(len(kit_names)))

    def body(index):
        return f"op\nwrite op_{index}.raw {op_vectors}\nac {AMPLIFIER_SWEEP}\nwrite amplifier_{index}.raw {vectors}\n"

    kit_probes = "\n".join(f"vkit{index} kit{index} 0 {{{name}}}" for index, name in enumerate(kit_names))
    feedback_nets = {summing: "a2g_sum", output: "a2g_out", "vss": "0", "vdd": "vdd"}
    replica_nets = {summing: "zf_sum", output: "zf_out", "vss": "0", "vdd": "vdd"}
    return f"""{deck_head("A1, A2, Ci, Rd and Cfd at each temperature and supply", header, netlist_path)}
{REFERENCES}
* every amplifier is biased with a copy of the current that the bias cell gives the first of its kind
vsense_int ib_int cia_ib 0
vsense_diff ib_diff a2c_ib 0
fcib vdd cib_ib vsense_int 1
fa1a vdd a1a_ib vsense_int 1
fa1b vdd a1b_ib vsense_int 1
fa2g vdd a2g_ib vsense_diff 1

* Ci, with vint driven and iin held at vcmi
xcia cia_iin cia_vint ref_vcmi cia_ib cia_over vdd 0 integrator
vcia_out cia_vint ref_mid dc 0 ac 1
vcia_in cia_iin ref_vcmi dc 0

* everything on iin, with iin driven and vint held
xcib cib_iin cib_vint ref_vcmi cib_ib cib_over vdd 0 integrator
vcib_out cib_vint ref_mid dc 0
vcib_in cib_iin ref_vcmi dc 0 ac 1

* A1's gain: vcmi driven, iin at ac ground and held at dc by feedback from vint
bset a1_set 0 v = 2*v(ref_vcmi) - v(ref_mid)
xa1a a1a_iin a1a_vint a1a_vcmi a1a_ib a1a_over vdd 0 integrator
va1a a1a_vcmi ref_vcmi dc 0 ac 1
ca1a_ground a1a_iin 0 1
ra1a_feedback a1a_vint a1a_iin 1e9
ra1a_set a1a_iin a1_set 1e9
ca1a_load a1a_vint 0 {spice_number(A1_LOADS_F[0])}
xa1b a1b_iin a1b_vint a1b_vcmi a1b_ib a1b_over vdd 0 integrator
va1b a1b_vcmi ref_vcmi dc 0 ac 1
ca1b_ground a1b_iin 0 1
ra1b_feedback a1b_vint a1b_iin 1e9
ra1b_set a1b_iin a1_set 1e9
ca1b_load a1b_vint 0 {spice_number(A1_LOADS_F[1])}

* A2's gain into the channel's load and Rd || Cfd, inn at ac ground and held by feedback from out
xa2g a2g_inn a2g_inp a2g_out a2g_ib 0 vdd 0 a2_opamp
va2g a2g_inp ref_vcm dc 0 ac 1
ca2g_ground a2g_inn 0 1
ra2g_feedback a2g_out a2g_inn 1e9
ca2g_load a2g_out 0 {spice_number(load)}
va2g_sum a2g_sum ref_vcm dc 0
{replica(elements, "a2g", feedback_nets)}

* A2's input capacitance, out held
xa2c a2c_inn ref_vcm a2c_out a2c_ib 0 vdd 0 a2_opamp
va2c_in a2c_inn ref_vcm dc 0 ac 1
va2c_out a2c_out ref_vcm dc 0

* Rd and Cfd as the differentiator holds them, and whatever else sits on its summing node
vzf_sum zf_sum ref_vcm dc 0 ac 1
vzf_out zf_out ref_vcm dc 0
{replica(elements, "zf", replica_nets)}

* the kit's parameters at this corner
{kit_probes}

.control
{at_conditions(conditions, body)}
.endc
.end
"""


def noise_deck(header, netlist_path, wires, load):
    return f"""{deck_head("noise of A1, A2 and the references where the channel has them", header, netlist_path)}
{REFERENCES}
* the integrator as in the channel: its source on iin, the bank at the noise code on vint, its
* references and bias straight from the bias cell, and its dc held by a TOhm stand-in for the reset loop
bset a1_set 0 v = 2*v(ref_vcmi) - v(ref_mid)
xa1n a1n_iin a1n_vint vcmi_b ib_int a1n_over vdd 0 integrator
ia1n 0 a1n_iin dc 0 ac 1
ca1n_source a1n_iin 0 {spice_number(SOURCE_F + wires.get("iin", 0.0))}
ca1n_wire a1n_vint 0 {spice_number(wires.get("vint", 0.0))}
xa1n_bank a1n_vint a1n_sum {code_pins(NOISE_CODE)} vdd 0 cd_bank
va1n_sum a1n_sum ref_vcm dc 0
ra1n_feedback a1n_vint a1n_iin 1e12
ra1n_set a1n_iin a1_set 1e12
.nodeset v(a1n_vint)={{vdd/2}} v(a1n_iin)={{vdd/2-0.4}}

* the differentiator at the noise code, vint from an ideal source, vcm and its bias from the bias cell
xdd dd_vint dd_out vcm_b {code_pins(NOISE_CODE)} ib_diff 0 vdd 0 differentiator
vdd_in dd_vint ref_mid dc 0 ac 1
cdd_load dd_out 0 {spice_number(load)}

.control
op
write op_noise.raw v(a1n_vint) v(dd_out) v(ref_mid) v(ref_vcm)
noise v(a1n_vint) ia1n {NOISE_SWEEP} 1
{write_noise("noise_a1.raw")}noise v(dd_out) vdd_in {NOISE_SWEEP} 1
{write_noise("noise_a2.raw")}noise v(vref_b) vdd_in {NOISE_SWEEP} 1
{write_noise("noise_vref.raw")}.endc
.end
"""


def flat_channel(cell, reset_ports):
    """cortia_channel's body at the top level, with the reset loop's output brought out to ret."""
    lines = []
    found = 0
    for element in cell.elements:
        tokens = element.line.split()
        nodes = ["0" if node.lower() == "vss" else node for node in tokens[1:1 + len(element.nodes)]]
        if element.model == "reset_loop":
            nodes[reset_ports.index("iin")] = "ret"
            found += 1
        lines.append(" ".join([tokens[0]] + nodes + tokens[1 + len(element.nodes):]))
    if found != 1:
        raise netlist.NetlistError(f"cortia_channel holds {found} reset_loop instances, one expected")
    return "\n".join(lines)


def stimulus(code_level):
    return f"""vdd vdd 0 {{vdd}}
iref vdd iref {spice_number(IREF_A)}
iin 0 iin dc {{idc}} ac 1
cs iin 0 {spice_number(SOURCE_F)}
cl out 0 {spice_number(LOAD_F)}
vd4 d4 0 {code_level[0]}
vd3 d3 0 {code_level[1]}
vd2 d2 0 {code_level[2]}
vd1 d1 0 {code_level[3]}
vd0 d0 0 {code_level[4]}
vsettle settle 0 0
cover over 0 5f
"""


def reset_deck(header, netlist_path, cell, reset_ports, vdd):
    nodesets = (ROOT / "bench" / "channel_nodeset.sp").read_text().replace("xdut.", "")
    runs = []
    for number, (tag, idc) in enumerate(RESET_POINTS):
        step = "" if number == 0 else f"alterparam idc = {idc!r}\nreset\n"
        noise = ""
        if tag == "noise":
            noise = f"""noise v(vint) iin {NOISE_SWEEP} 1
{write_noise("noise_front.raw")}noise v(xreset.vh, xreset.x) iin {NOISE_SWEEP} 1
{write_noise("noise_hamp.raw")}"""
        runs.append(f"""{step}{TRIM_BENCH.settled_op(f"err_{tag}", prefix="", differentiator=False)}echo "vint_err_{tag}_mv = $&err_{tag}"
ac {RESET_SWEEP}
write reset_{tag}.raw v(vint) v(xreset.vh) v(xreset.x) i(vret)
{noise}""")
    levels = TRIM_BENCH.code_levels(NOISE_CODE, vdd)
    return f"""cortia model: the reset loop cell in the channel, opened at its output for its current
.include {header}
.include {netlist_path}
{nodesets}.nodeset v(ret)={{vdd/2-0.4}}

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

.param idc=0
{stimulus(levels)}
{flat_channel(cell, reset_ports)}
vret ret iin 0

.control
set retries = 0
{"".join(runs)}echo "op_retries = $retries"
.endc
.end
"""


def channel_deck(header, netlist_path, vdd):
    runs = []
    for code in CHECK_CODES:
        runs.append(f"""{TRIM_BENCH.alter_code(TRIM_BENCH.code_levels(code, vdd))}
{TRIM_BENCH.settled_op(f"err_code_{code}")}echo "vint_err_code_{code}_mv = $&err_code_{code}"
ac lin 1 {spice_number(CHECK_FREQUENCY_HZ)} {spice_number(CHECK_FREQUENCY_HZ)}
let zt_real = real(v(out))
let zt_imag = imag(v(out))
echo "zt_code_{code}_real = $&zt_real"
echo "zt_code_{code}_imag = $&zt_imag"
""")
    return f"""cortia model: channel transimpedance at 10 kHz at codes {", ".join(map(str, CHECK_CODES))}, and its noise
.include {header}
.include {netlist_path}
{TRIM_BENCH.channel_subcircuit()}
.include {ROOT}/bench/channel_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

.param idc=0
{stimulus([0, 0, 0, 0, 0])}
xdut iin out d4 d3 d2 d1 d0 iref settle over vdd 0 cortia_channel

.control
set retries = 0
{"".join(runs)}
alterparam idc = {NOISE_IDC_A!r}
reset
{TRIM_BENCH.alter_code(TRIM_BENCH.code_levels(NOISE_CODE, vdd))}
{TRIM_BENCH.settled_op("err_noise")}echo "vint_err_noise_mv = $&err_noise"
noise v(out) iin lin 1 {spice_number(CHECK_FREQUENCY_HZ)} {spice_number(CHECK_FREQUENCY_HZ)}
let in_fa = inoise_spectrum*1e15
echo "in_channel_fa = $&in_fa"
echo "op_retries = $retries"
.endc
.end
"""


# runs

def start(workdir, name, text):
    (workdir / f"{name}.sp").write_text(text)
    log = open(workdir / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


def run_decks(workdir, decks, workers=2):
    """Every deck in its own ngspice, two at a time, in the order given."""
    waiting = list(decks)
    running = []
    values = {}
    try:
        while waiting or running:
            while waiting and len(running) < workers:
                running.append(start(workdir, *waiting.pop(0)))
            done = next((job for job in running if job[1].poll() is not None), None)
            if done is None:
                time.sleep(0.2)
                continue
            running.remove(done)
            values[done[0]] = finish(workdir, done)
    finally:
        for name, process, log in running:
            process.kill()
            process.wait()
            log.close()
    return values


def finish(workdir, job):
    name, process, log = job
    process.wait()
    log.close()
    text = (workdir / f"{name}.log").read_text()
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {name}.sp, see {name}.log")
    for line in text.splitlines():
        # a nodeset on a missing node is dropped with a warning, so it counts as a failure too
        if ERROR_PATTERN.search(line):
            raise BenchError(f"ngspice on {name}.sp: {line.strip()}")
    return echoed(text)


def echoed(log):
    values = {}
    for match in re.finditer(r"^([a-z_0-9]+) = (\S+)\s*$", log, re.MULTILINE):
        values[match.group(1)] = match.group(2)
    return values


def number(values, name, deck):
    if name not in values:
        raise BenchError(f"no {name} in the log of {deck}")
    value = float(values[name])
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite in the log of {deck}")
    return value


# parameters

def thermometer_check(frequency, response, temp):
    temperature = (abs(fit.response_at(frequency, response)) / 1e-3 / 1e3 - 1) * 1000 + 27
    if abs(temperature - temp) > 0.5:
        raise BenchError(f"temperature did not take: {temperature:.2f} C in place of {temp} C")


def operating_point_check(op, pairs, where):
    # an open-loop bench must sit at its operating point, not at a rail
    for node, reference in pairs:
        offset = abs(op[f"v({node})"][0] - op[f"v({reference})"][0])
        if offset > 0.05:
            raise BenchError(f"{node} sits {offset * 1000:.0f} mV from {reference} {where}")


def signal_parameters(workdir, conditions, kit_names):
    loads = list(A1_LOADS_F)
    results = []
    fits = []
    kit = None
    for index, (temp, vdd) in enumerate(conditions):
        op = read_raw(workdir / f"op_{index}.raw")
        ac = read_raw(workdir / f"amplifier_{index}.raw")
        bank = read_raw(workdir / f"bank_{index}.raw")
        frequency = ac["frequency"].real
        bank_frequency = bank["frequency"].real
        operating_point_check(op, (("a1a_vint", "ref_mid"), ("a1b_vint", "ref_mid"), ("a2g_out", "ref_vcm")),
                              f"at {temp} C and {vdd} V")
        thermometer_check(frequency, ac["v(thermometer)"], temp)
        thermometer_check(bank_frequency, bank["v(thermometer)"], temp)
        if kit is None:
            kit = {name: float(op[f"v(kit{number})"][0]) for number, name in enumerate(kit_names)}

        ci = fit.capacitance(frequency, ac["i(vcia_in)"])
        cin1 = fit.capacitance(frequency, -ac["i(vcib_in)"]) - ci
        rd = 1 / fit.response_at(frequency, ac["i(vzf_out)"]).real
        cfd = fit.capacitance(frequency, ac["i(vzf_out)"])
        sum_f = fit.capacitance(frequency, -ac["i(vzf_sum)"]) - cfd
        cin2 = fit.capacitance(frequency, -ac["i(va2c_in)"])

        cd = np.array([fit.capacitance(bank_frequency, bank[f"i(vcd{code}_bot)"]) for code in range(CODES)])
        top = np.array([fit.capacitance(bank_frequency, -bank[f"i(vcd{code}_top)"]) for code in range(CODES)]) - cd
        bits = {code: fit.capacitance(bank_frequency, -bank[f"i(vcb{code}_bot)"]) - cd[code] for code in BIT_CODES}
        bottom = np.array([bits[0] + sum(bits[1 << bit] - bits[0] for bit in range(5) if code >> bit & 1)
                           for code in range(CODES)])

        a1, a1_error = fit.fit_a1(frequency, [ci + load for load in loads], [ac["v(a1a_vint)"], ac["v(a1b_vint)"]])
        a2, a2_error = fit.fit_a2(frequency, ac["v(a2g_out)"])
        fits.append((a1_error, a2_error))
        results.append({
            "temp_c": temp, "vdd_v": vdd, "rd_ohm": rd, "cfd_f": cfd, "sum_f": sum_f, "ci_f": ci,
            "cin1_f": cin1, "cin2_f": cin2, "cd_f": cd.tolist(), "cd_top_f": top.tolist(),
            "cd_bottom_f": bottom.tolist(), "a1": vars(a1), "a2": vars(a2),
        })
    noise_op = read_raw(workdir / "op_noise.raw")
    operating_point_check(noise_op, (("a1n_vint", "ref_mid"), ("dd_out", "ref_vcm")), "in the noise deck")
    return results, kit, fits


def reset_parameters(workdir):
    points = []
    errors = []
    for tag, idc in RESET_POINTS:
        ac = read_raw(workdir / f"reset_{tag}.raw")
        point, error = fit.fit_reset(ac["frequency"].real, ac["v(vint)"], ac["v(xreset.vh)"], ac["v(xreset.x)"],
                                     ac["i(vret)"])
        points.append(dict(idc_a=idc, **point))
        errors.append(error)
    return points, errors


def spectra_gain(vectors):
    """A noise run's gain from its input source to its output."""
    if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise BenchError("a noise rawfile holds no spectra")
    return vectors["onoise_spectrum"] / vectors["inoise_spectrum"]


def noise_parameters(workdir, condition, point, capacitance, temp):
    """Densities from the noise runs, each referred back to where the model puts its source."""
    a1_run = read_raw(workdir / "noise_a1.raw")
    frequency = a1_run["frequency"]
    omega = 2 * np.pi * frequency

    # the integrator's own devices and the bias cell, as currents at iin, and as the voltages at A1's
    # input that give them through Cs + Ci + Cin1
    a1_devices = device_noise(a1_run)
    a1_gain = spectra_gain(a1_run)
    e1 = group_noise(a1_devices, "xa1n.") / a1_gain / (omega * capacitance)
    vcmi = group_noise(a1_devices, "xbias.") / a1_gain / (omega * capacitance)

    # A2's devices and the bias cell at out, as the voltages at A2's input that give them
    a2_devices = device_noise(read_raw(workdir / "noise_a2.raw"))
    a2_gain = np.abs(a2_noise_gain(1j * omega, condition, NOISE_CODE))
    e2 = group_noise(a2_devices, "xdd.xamp.") / a2_gain
    vcm = group_noise(a2_devices, "xbias.") / a2_gain

    vref = group_noise(device_noise(read_raw(workdir / "noise_vref.raw")), "xbias.")

    # H's share leaves the cell's current noise at iin through G, and the rest is the return path's own
    front_run = read_raw(workdir / "noise_front.raw")
    cell = group_noise(device_noise(front_run), "xreset.") / spectra_gain(front_run)
    hamp = group_noise(device_noise(read_raw(workdir / "noise_hamp.raw")), "xreset.")
    reset = cell ** 2 - (hamp * point.g_s) ** 2
    if np.any(reset < 0):
        raise BenchError("the reset loop cell's current noise at iin is below its H amplifier's share")

    return {
        "temp_c": temp, "idc_a": NOISE_IDC_A, "code": NOISE_CODE, "frequency_hz": frequency.tolist(),
        "e1_v": e1.tolist(), "e2_v": e2.tolist(), "vcm_v": vcm.tolist(), "vcmi_v": vcmi.tolist(),
        "vref_v": vref.tolist(), "hamp_v": hamp.tolist(), "reset_a": np.sqrt(reset).tolist(),
    }


def mismatch_table(subcircuits, kit, kit_names, feedback):
    """Each device that the trim yield draws, with its area and the kit's constant for it."""
    dw_um = kit["sw_cap_mim_dw"] * 1e6
    mim_constant = kit["sw_mm_cmim"]
    ca = kit["sw_cap_mim_ca"]

    def mim(element):
        width, length = element.number("w") + dw_um, element.number("l") + dw_um
        return {"c_f": ca * width * length, "sigma": mim_constant / np.sqrt(width * length)}

    _, _, elements = feedback
    resistors = [element for element in elements if "res_" in element.model]
    capacitors = [element for element in elements if "cap_mim" in element.model]
    if len(resistors) != 1 or len(capacitors) != 1:
        raise netlist.NetlistError("the differentiator's feedback holds other than one poly resistor and one MIM")
    rd = resistors[0]
    integrator = netlist.subcircuit(subcircuits, "integrator")
    ci = [element for element in integrator.elements if "cap_mim" in element.model and set(element.nodes) == {"vint", "iin"}]
    if len(ci) != 1:
        raise netlist.NetlistError(f"the integrator holds {len(ci)} MIMs between vint and iin, one expected")
    fixed, bits = netlist.bank_units(subcircuits)

    return {
        "rd": {"sigma": kit[mismatch_name(rd.model)] / np.sqrt(rd.area_um2)},
        "cfd": mim(capacitors[0]),
        "ci": mim(ci[0]),
        "cd_fixed": [mim(unit) for unit in fixed],
        "cd_bits": [[mim(unit) for unit in bits[bit]] for bit in range(5)],
        "a1_offset_v": offset_sigma(kit, netlist.input_devices(integrator, ["iin", "vcmi"]), ["iin", "vcmi"]),
        "a2_offset_v": offset_sigma(kit, netlist.input_devices(netlist.subcircuit(subcircuits, "a2_opamp"),
                                                               ["inn", "inp"]), ["inn", "inp"]),
        "constants": {name: kit[name] for name in kit_names},
    }


def mismatch_name(model):
    if "res_" in model:
        return f"sw_mm_{model}"
    return f"sw_mm_vth0_{model}"


def offset_sigma(kit, devices, inputs):
    # each side's threshold spread falls with its whole gate area, and the two sides add
    variance = 0.0
    for net in inputs:
        side = [device for device in devices if device.nodes[1] == net]
        area = sum(device.area_um2 for device in side)
        constants = {kit[mismatch_name(device.model)] for device in side}
        if len(constants) != 1:
            raise netlist.NetlistError(f"the devices on {net} are of more than one kind")
        variance += (constants.pop() / np.sqrt(area)) ** 2
    return float(np.sqrt(variance))


def kit_parameter_names(subcircuits, feedback):
    names = ["sw_cap_mim_ca", "sw_cap_mim_dw", "sw_mm_cmim"]
    _, _, elements = feedback
    names += sorted({mismatch_name(element.model) for element in elements if "res_" in element.model})
    devices = netlist.input_devices(netlist.subcircuit(subcircuits, "integrator"), ["iin", "vcmi"])
    devices += netlist.input_devices(netlist.subcircuit(subcircuits, "a2_opamp"), ["inn", "inp"])
    names += sorted({mismatch_name(device.model) for device in devices})
    return names


# figures

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        run_temp = float(os.environ["SIGNOFF_TEMP"])
        run_vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        fail(f"{missing} is not set; the bench runs under signoff")

    # An open-loop block bench whose operating point ngspice did not find sits at a rail (operating_point_check).
    # Which of Newton, gmin stepping and source stepping fails moves with the solver's settings, so such a run
    # is repeated once with node damping. KLU is no choice here: ngspice runs no noise analysis with it.
    try:
        try:
            run(header, netlist_path, workdir, corner, run_temp, run_vdd)
        except BenchError as error:
            if " sits " not in str(error):
                raise
            print(f"model bench: {error}; repeated with node damping", file=sys.stderr)
            try:
                damped = TRIM_BENCH.solver_variant(header, "nodedamping", workdir / "header_damped.spice")
            except ValueError as missing:
                raise BenchError(str(missing)) from None
            run(str(damped), netlist_path, workdir, corner, run_temp, run_vdd)
    except (BenchError, netlist.NetlistError, fit.FitError, RawError, ParameterError, SpectrumError) as error:
        fail(str(error))


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(header, netlist_path, workdir, corner, run_temp, run_vdd):
    subcircuits = netlist.read_netlist(netlist_path)
    for name in ("bias", "integrator", "reset_loop", "differentiator", "a2_opamp", "cd_bank"):
        netlist.subcircuit(subcircuits, name)
    feedback = netlist.feedback_elements(subcircuits)
    cell = channel_cell()
    wires = channel_wires(cell)
    kit_names = kit_parameter_names(subcircuits, feedback)
    conditions = [(run_temp, run_vdd)] + [pair for pair in TRIM_CONDITIONS if pair != (run_temp, run_vdd)]

    (workdir / ".spiceinit").write_text(TRIM_BENCH.SPICEINIT)
    reset_ports = netlist.subcircuit(subcircuits, "reset_loop").ports
    load = LOAD_F + wires.get("out", 0.0)
    decks = [
        ("model_channel", channel_deck(header, netlist_path, run_vdd)),
        ("model_reset", reset_deck(header, netlist_path, cell, reset_ports, run_vdd)),
        ("model_amplifiers", amplifier_deck(header, netlist_path, feedback, conditions, kit_names, load)),
        ("model_banks", bank_deck(header, netlist_path, conditions)),
        ("model_noise", noise_deck(header, netlist_path, wires, load)),
    ]
    values = run_decks(workdir, decks)
    channel_values, reset_values = values["model_channel"], values["model_reset"]

    offsets = [abs(number(channel_values, f"vint_err_code_{code}_mv", "model_channel")) for code in CHECK_CODES]
    offsets.append(abs(number(channel_values, "vint_err_noise_mv", "model_channel")))
    offsets += [abs(number(reset_values, f"vint_err_{tag}_mv", "model_reset")) for tag, _ in RESET_POINTS]
    retries = int(number(channel_values, "op_retries", "model_channel") + number(reset_values, "op_retries", "model_reset"))
    measured = {code: complex(number(channel_values, f"zt_code_{code}_real", "model_channel"),
                              number(channel_values, f"zt_code_{code}_imag", "model_channel")) for code in CHECK_CODES}
    in_channel = number(channel_values, "in_channel_fa", "model_channel")

    condition_tables, kit, fits = signal_parameters(workdir, conditions, kit_names)
    reset_points, h_errors = reset_parameters(workdir)
    table = {
        "corner": corner, "temp_c": run_temp, "vdd_v": run_vdd,
        "channel": {"source_f": SOURCE_F, "wire_iin_f": wires.get("iin", 0.0), "wire_vint_f": wires.get("vint", 0.0)},
        "conditions": condition_tables,
        "reset": reset_points,
        "mismatch": mismatch_table(subcircuits, kit, kit_names, feedback),
    }
    noise_point = next(point for point in table["reset"] if point["idc_a"] == NOISE_IDC_A)
    first = condition_from_dict(condition_tables[0])
    capacitance = SOURCE_F + wires.get("iin", 0.0) + first.cin1_f + first.ci_f
    table["noise"] = noise_parameters(workdir, first, reset_point_from_dict(noise_point), capacitance, run_temp)
    (workdir / "model_params.json").write_text(json.dumps(table, indent=1) + "\n")
    parameters = load_parameters(workdir / "model_params.json")

    condition = parameters.condition()
    zero = parameters.reset_point(0.0)
    signed = {code: error_db(transimpedance(CHECK_FREQUENCY_HZ, parameters, code, condition, zero), measured[code])
              for code in CHECK_CODES}
    write_noise_table(workdir / "model_noise.csv", input_noise(np.logspace(2, 7, 51), parameters))
    noise = input_noise([CHECK_FREQUENCY_HZ], parameters)

    figures = [("vint_offset_mv", max(offsets), "{:.4g}"), ("op_retries", retries, "{:d}"),
               ("zt_error_db", worst_db(signed.values()), "{:.4f}")]
    for code in CHECK_CODES:
        figures += [(f"zt_error_signed_code{code}_db", signed[code], "{:.4f}"),
                    (f"zt_channel_code{code}_mohm", abs(measured[code]) / 1e6, "{:.5f}")]
    figures += [(f"in_{term}_fa", getattr(noise, term)[0] * 1e15, "{:.4g}") for term in TERMS]
    figures += [("in_total_fa", noise.total[0] * 1e15, "{:.4g}"), ("in_channel_fa", in_channel, "{:.4g}")]
    figures += [("rd_kohm", condition.rd_ohm / 1e3, "{:.4f}"), ("ci_ff", condition.ci_f * 1e15, "{:.2f}"),
                ("cfd_pf", condition.cfd_f * 1e12, "{:.4f}"), ("cin1_pf", condition.cin1_f * 1e12, "{:.4f}"),
                ("cin2_pf", condition.cin2_f * 1e12, "{:.4f}")]
    figures += [(f"cd_code{code}_pf", condition.cd_f[code] * 1e12, "{:.4f}") for code in CHECK_CODES]
    figures += [("a1_gain_db", 20 * np.log10(condition.a1.gm_s / condition.a1.go_s), "{:.2f}"),
                ("a1_gm_ms", condition.a1.gm_s * 1e3, "{:.4f}"), ("a1_fit_error_db", fits[0][0], "{:.3f}"),
                ("a2_gain_db", 20 * np.log10(condition.a2.gain), "{:.2f}"),
                ("a2_gbw_mhz", condition.a2.gain * condition.a2.pole1_hz / 1e6, "{:.2f}"),
                ("a2_fit_error_db", fits[0][1], "{:.3f}")]
    for (tag, idc), h_error in zip(RESET_POINTS, h_errors):
        figures += [(f"g_{tag}_ns", parameters.reset_point(idc).g_s * 1e9, "{:.4g}"),
                    (f"h_fit_error_{tag}_db", h_error, "{:.3f}")]
    figures += [("h_k_inverse", 1 / zero.k, "{:.1f}"), ("h_zero_hz", zero.zero_hz, "{:.3g}"),
                ("highpass_zero_hz", highpass_corner_hz(condition, zero), "{:.3g}"),
                ("highpass_pos_hz", highpass_corner_hz(condition, parameters.reset_point(5e-9)), "{:.3g}")]

    bad = [name for name, value, _ in figures if not np.isfinite(value)]
    if bad:
        raise BenchError(f"not finite: {', '.join(bad)}")
    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")


def write_noise_table(path, terms):
    columns = ["frequency_hz"] + list(TERMS) + ["total"]
    rows = [",".join(columns)]
    for index, frequency in enumerate(terms.frequency_hz):
        values = [getattr(terms, term)[index] * 1e15 for term in TERMS] + [terms.total[index] * 1e15]
        rows.append(",".join([f"{frequency:.6g}"] + [f"{value:.5g}" for value in values]))
    path.write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
