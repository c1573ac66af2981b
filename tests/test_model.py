import copy
import importlib.util
import json
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from model import fit, netlist, trim_yield
from model.channel import error_db, highpass_corner_hz, transimpedance, worst_db
from model.noise import BOLTZMANN, KELVIN, input_noise
from model.params import ParameterError, load_parameters, parameters_from_dict
from model.raw import RawError, read_raw
from model.spectra import SpectrumError, device_noise, group_noise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = load_bench()


def table():
    return json.loads((CASES / "model_params.json").read_text())


def ideal(data):
    condition = data["conditions"][0]
    condition["cfd_f"] = 0.0
    condition["a1"] = {"gm_s": 1e6, "go_s": 1e-12, "cout_f": 0.0, "pole_hz": 1e18}
    condition["a2"] = {"gain": 1e12, "pole1_hz": 1e15, "pole2_hz": 1e18, "zero_hz": 1e18}
    for point in data["reset"]:
        point["g_s"] = 1e-30
        point["coupling_f"] = 0.0
    return data


def parameters(data=None):
    return parameters_from_dict(table() if data is None else data, "case")


def relative(value, expected):
    return abs(value / expected - 1)


# transimpedance

@pytest.mark.parametrize("code", [0, 7, 16, 31])
def test_ideal_amplifiers_give_rd_cd_over_ci(code):
    model = parameters(ideal(table()))
    condition = model.condition()
    expected = condition.rd_ohm * condition.cd_f[code] / condition.ci_f
    assert relative(abs(transimpedance(10e3, model, code)), expected) < 1e-9
    assert expected == pytest.approx(25e3 * (15e-12 + 0.32e-12 * code) / 0.5e-12)


def test_rd_cfd_pole_falls_3db_at_its_corner():
    data = ideal(table())
    data["conditions"][0]["cfd_f"] = 3.5e-12
    model = parameters(data)
    corner = 1 / (2 * np.pi * 25e3 * 3.5e-12)
    midband = 25e3 * 15e-12 / 0.5e-12
    assert relative(abs(transimpedance(corner, model, 0)), midband / np.sqrt(2)) < 1e-6


def test_finite_a1_by_hand():
    data = ideal(table())
    data["conditions"][0]["a1"] = {"gm_s": 4e-3, "go_s": 4e-6, "cout_f": 2e-13, "pole_hz": 5e7}
    model = parameters(data)
    for frequency in (1e4, 1e6):
        s = 2j * np.pi * frequency
        load = 2e-13 + 0.5e-12 + 20.12e-12 + 4.8e-12 + 3e-14
        a1 = 4e-3 / (4e-6 + s * load) / (1 + s / (2 * np.pi * 5e7))
        beta = 0.5e-12 / (0.5e-12 + 2e-12 + 0.6e-12 + 2e-14)
        expected = 25e3 * 20.12e-12 / 0.5e-12 / (1 + 1 / (a1 * beta))
        assert relative(transimpedance(frequency, model, 16), expected) < 1e-9


def test_finite_a2_by_hand():
    data = ideal(table())
    data["conditions"][0]["a2"] = {"gain": 3600.0, "pole1_hz": 1e4, "pole2_hz": 1e8, "zero_hz": 2e8}
    data["conditions"][0]["cfd_f"] = 3.5e-12
    model = parameters(data)
    for frequency in (1e4, 1e6):
        s = 2j * np.pi * frequency
        a2 = 3600 * (1 + s / (2 * np.pi * 2e8)) / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e8)))
        yf = 1 / 25e3 + s * 3.5e-12
        beta = yf / (yf + s * (24.92e-12 + 5e-14 + 3.5e-13 + 3e-14))
        expected = 24.92e-12 / 0.5e-12 / yf / (1 + 1 / (a2 * beta))
        assert relative(transimpedance(frequency, model, 31), expected) < 1e-9


def test_reset_loop_by_hand():
    data = ideal(table())
    data["reset"][0].update(g_s=1.7e-8, k=0.005, zero_hz=2.3, coupling_f=1e-15)
    model = parameters(data)
    for frequency in (10.0, 100.0, 1e4):
        s = 2j * np.pi * frequency
        returned = 1.7e-8 * 0.005 * (1 + 2 * np.pi * 2.3 / s) + s * 1e-15
        expected = 25e3 * 15e-12 / 0.5e-12 / (1 + returned / (s * 0.5e-12))
        assert relative(transimpedance(frequency, model, 0), expected) < 1e-9


def test_known_g_gives_the_highpass_corner():
    data = ideal(table())
    data["reset"][1].update(g_s=150e-9, k=1 / 200, zero_hz=1.0)
    model = parameters(data)
    point = model.reset_point(5e-9)
    midband = 25e3 * 15e-12 / 0.5e-12

    def below(log_frequency):
        return abs(transimpedance(10 ** log_frequency, model, 0, point=point)) / midband - 2 ** -0.5

    corner = 10 ** brentq(below, 0, 5)
    expected = 150e-9 / 200 / (2 * np.pi * 0.5e-12)
    assert highpass_corner_hz(model.condition(), point) == pytest.approx(expected, rel=1e-12)
    assert corner == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(238.7, rel=1e-3)


# noise

def test_noise_terms_match_their_hand_formulas():
    model = parameters(ideal(table()))
    terms = input_noise([1e4], model)
    omega = 2 * np.pi * 1e4
    cd = 15e-12 + 0.32e-12 * 16

    rd = np.sqrt(4 * BOLTZMANN * (27 + KELVIN) / 25e3) * 0.5e-12 / cd
    assert relative(terms.rd[0], rd) < 1e-9
    assert rd == pytest.approx(20.1e-15, rel=0.01)

    capacitance = 2e-12 + 0.5e-12 + 0.6e-12 + 2e-14
    assert relative(terms.a1[0], 2.5e-8 * omega * capacitance) < 1e-9

    gain = abs(1 + 1j * omega * 25e3 * (cd + 5e-14 + 3.5e-13 + 3e-14))
    zt = 25e3 * cd / 0.5e-12
    assert relative(terms.a2[0], 2.2e-8 * gain / zt) < 1e-9

    assert relative(terms.reset[0], 3.1e-14) < 1e-12
    assert terms.hamp[0] == pytest.approx(2.3e-7 * 1e-30, rel=1e-9)

    references = np.sqrt((3e-9 * gain / zt) ** 2 + (8e-9 * omega * capacitance) ** 2 + (1e-9 * 1e-30 * 0.005) ** 2)
    assert relative(terms.references[0], references) < 1e-6
    total = np.sqrt(sum(getattr(terms, name)[0] ** 2 for name in ("rd", "a1", "a2", "reset", "references", "hamp")))
    assert relative(terms.total[0], total) < 1e-12


def test_h_noise_goes_through_g():
    terms = input_noise([1e4], parameters())
    assert relative(terms.hamp[0], 2.3e-7 * 3.6e-8) < 1e-12


def test_noise_between_measured_points_is_straight_in_log_log():
    terms = input_noise([np.sqrt(1e4 * 1e5)], parameters())
    omega = 2 * np.pi * np.sqrt(1e9)
    capacitance = 2e-12 + 0.5e-12 + 0.6e-12 + 2e-14
    assert relative(terms.a1[0], 2.5e-8 * omega * capacitance) < 1e-9
    assert relative(terms.reset[0], np.sqrt(3.1e-14 * 3e-14)) < 1e-9


def flat_paths(value, path=()):
    if isinstance(value, dict):
        for key, item in value.items():
            yield from flat_paths(item, path + (key,))
    elif isinstance(value, list) and value and isinstance(value[0], dict):
        for index, item in enumerate(value):
            yield from flat_paths(item, path + (index,))
    elif isinstance(value, (int, float)) and not isinstance(value, bool) and value != 0:
        yield path


def outputs(model):
    values = []
    for code in (0, 16, 31):
        values += list(np.abs(transimpedance(np.array([100.0, 1e4, 1e6]), model, code)))
    terms = input_noise([1e3, 1e4, 3e4], model)
    for name in ("rd", "a1", "a2", "reset", "references", "hamp"):
        values += list(getattr(terms, name))
    for point in model.reset:
        values.append(highpass_corner_hz(model.condition(), point))
        values += list(np.abs(transimpedance(np.array([1.0, 100.0]), model, 16, point=point)))
    return np.array(values)


MODEL_PATHS = [path for path in flat_paths(table())
               if path[0] not in ("mismatch", "corner", "temp_c", "vdd_v") and path[-1] not in ("temp_c", "vdd_v", "idc_a", "code")]


@pytest.mark.parametrize("path", MODEL_PATHS, ids=lambda path: ".".join(map(str, path)))
def test_a_factor_of_two_in_any_parameter_shows(path):
    base = outputs(parameters())
    data = table()
    place = data
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] *= 2
    moved = outputs(parameters(data))
    assert np.max(np.abs(moved / base - 1)) > 1e-7


@pytest.mark.parametrize("index", [0, 16, 31])
def test_a_factor_of_two_in_a_codes_cd_moves_its_transimpedance(index):
    data = table()
    data["conditions"][0]["cd_f"][index] *= 2
    before = abs(transimpedance(1e4, parameters(), index))
    after = abs(transimpedance(1e4, parameters(data), index))
    assert after / before == pytest.approx(2, rel=0.01)


# the worst over the codes

@pytest.mark.parametrize("errors", [[0.1, -0.2, 0.05], [-0.2, 0.1, 0.05], [0.05, 0.1, -0.2]])
def test_worst_error_is_the_largest_magnitude_in_any_order(errors):
    assert worst_db(errors) == pytest.approx(0.2)


def test_worst_error_of_positive_values_in_both_orders():
    assert worst_db([0.25, 0.05]) == worst_db([0.05, 0.25]) == pytest.approx(0.25)


def test_error_db_sign_follows_the_model():
    assert error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert error_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert error_db(1j, -1.0) == pytest.approx(0.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_db([])


# parameter file

def test_case_file_loads():
    model = load_parameters(CASES / "model_params.json")
    assert model.condition().rd_ohm == 25e3
    assert model.reset_point(-5e-9).g_s == 1.3e-7


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        load_parameters(tmp_path / "model_params.json")


def test_garbled_file_fails():
    with pytest.raises(ParameterError, match="garbled"):
        load_parameters(CASES / "model_params_garbled.json")


def test_value_that_is_not_finite_fails():
    with pytest.raises(ParameterError, match="source_f is not finite"):
        load_parameters(CASES / "model_params_not_finite.json")


def test_value_that_is_text_fails():
    with pytest.raises(ParameterError, match="vdd_v is not a number"):
        load_parameters(CASES / "model_params_text_value.json")


@pytest.mark.parametrize("path", [("conditions", 0, "ci_f"), ("conditions", 0, "a1", "gm_s"), ("noise", "e2_v"),
                                  ("reset", 2, "k"), ("channel", "source_f")])
def test_missing_key_fails_naming_it(tmp_path, path):
    data = table()
    place = data
    for key in path[:-1]:
        place = place[key]
    del place[path[-1]]
    (tmp_path / "model_params.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=f"missing key .*{path[-1]}"):
        load_parameters(tmp_path / "model_params.json")


def test_short_list_fails():
    data = table()
    data["conditions"][0]["cd_f"] = data["conditions"][0]["cd_f"][:31]
    with pytest.raises(ParameterError, match="31 values, 32 expected"):
        parameters(data)


def test_negative_resistance_fails():
    data = table()
    data["conditions"][0]["rd_ohm"] = -25e3
    with pytest.raises(ParameterError, match="rd_ohm must be positive"):
        parameters(data)


def test_missing_condition_fails():
    with pytest.raises(ParameterError, match="no parameters at 70 C"):
        parameters().condition(70.0, 1.9)


def test_noise_point_without_its_reset_point_fails():
    data = table()
    data["reset"] = data["reset"][:3]
    with pytest.raises(ParameterError, match="1 nA"):
        parameters(data)


# rawfiles

def test_ascii_rawfile():
    vectors = read_raw(CASES / "raw_ac_case.txt")
    assert list(vectors) == ["frequency", "v(b)"]
    assert vectors["frequency"].real.tolist() == [1e3, 1e4, 1e5]
    assert vectors["v(b)"][1] == 0.5 - 0.5j


def test_binary_rawfile(tmp_path):
    header = ("Title: test\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nBinary:\n")
    path = tmp_path / "noise.raw"
    path.write_bytes(header.encode() + np.array([1e3, 2e-9, 1e4, 3e-9], dtype="<f8").tobytes())
    vectors = read_raw(path)
    assert vectors["onoise_spectrum"].tolist() == [2e-9, 3e-9]


def test_rawfile_cut_short_fails():
    with pytest.raises(RawError):
        read_raw(CASES / "raw_cut_short_case.txt")


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "ac.raw")


# fits

FREQUENCY = np.logspace(0, 9, 91)


def a1_response(load, gm=4e-3, go=4e-6, cout=0.2e-12, pole=5e7):
    s = 2j * np.pi * FREQUENCY
    return gm / (go + s * (cout + load)) / (1 + s / (2 * np.pi * pole))


@pytest.mark.parametrize("loads", [(15.5e-12, 25.5e-12), (25.5e-12, 15.5e-12)])
def test_a1_fit_recovers_known_amplifier(loads):
    amplifier, error = fit.fit_a1(FREQUENCY, loads, [a1_response(load) for load in loads])
    assert amplifier.gm_s == pytest.approx(4e-3, rel=1e-3)
    assert amplifier.go_s == pytest.approx(4e-6, rel=1e-3)
    assert amplifier.cout_f == pytest.approx(0.2e-12, rel=0.02)
    assert amplifier.pole_hz == pytest.approx(5e7, rel=0.01)
    assert error < 0.01


def test_a1_fit_needs_two_loads():
    with pytest.raises(fit.FitError):
        fit.fit_a1(FREQUENCY, [15e-12, 15e-12], [a1_response(15e-12)] * 2)


def test_a2_fit_recovers_known_amplifier():
    s = 2j * np.pi * FREQUENCY
    response = 3600 * (1 + s / (2 * np.pi * 3e7)) / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 5e6)))
    amplifier, error = fit.fit_a2(FREQUENCY, response)
    assert amplifier.gain == pytest.approx(3600, rel=1e-3)
    assert amplifier.pole1_hz == pytest.approx(1e4, rel=1e-3)
    assert amplifier.pole2_hz == pytest.approx(5e6, rel=0.01)
    assert amplifier.zero_hz == pytest.approx(3e7, rel=0.02)
    assert error < 0.01


def test_fit_of_a_garbled_response_fails():
    response = a1_response(15e-12)
    response[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_a2(FREQUENCY, response)


def reset_sweep(g=1.4e-7, k=0.0052, zero=2.3, coupling=1e-16):
    frequency = np.logspace(-2, 6, 81)
    s = 2j * np.pi * frequency
    vint = np.full_like(s, 1e-3)
    h = k * (1 + 2 * np.pi * zero / s)
    x = np.full_like(s, 2e-4)
    vh = x - h * vint
    returned = g * h * vint + s * coupling * vint
    return frequency, vint, vh, x, returned


def test_reset_fit_recovers_g_k_and_the_zero():
    point, error = fit.fit_reset(*reset_sweep())
    assert error < 1e-9
    assert point["g_s"] == pytest.approx(1.4e-7, rel=1e-9)
    assert point["k"] == pytest.approx(0.0052, rel=1e-9)
    assert point["zero_hz"] == pytest.approx(2.3, rel=1e-9)
    assert point["coupling_f"] == pytest.approx(1e-16, rel=1e-6)


def test_reset_fit_reports_an_h_of_another_form():
    frequency, vint, vh, x, returned = reset_sweep()
    s = 2j * np.pi * frequency
    notch = (1 + s / (2 * np.pi * 30)) ** 2 / (1 + s / (2 * np.pi * 300)) ** 2
    _, error = fit.fit_reset(frequency, vint, x - (x - vh) * notch, x, returned * notch)
    assert error > 3


def test_reset_fit_refuses_a_positive_feedback_sign():
    frequency, vint, vh, x, returned = reset_sweep()
    with pytest.raises(fit.FitError):
        fit.fit_reset(frequency, vint, x + (x - vh), x, returned)


def test_capacitance_at_10k():
    frequency = np.array([1e3, 1e4, 1e5])
    current = 2j * np.pi * frequency * 0.5e-12
    assert fit.capacitance(frequency, current) == pytest.approx(0.5e-12)
    with pytest.raises(fit.FitError):
        fit.capacitance(np.array([1e3, 2e4]), current[:2])


# noise groups

def test_device_noise_and_groups():
    vectors = {
        "frequency": np.array([1e4]),
        "onoise_spectrum": np.array([5e-9]),
        "onoise.m.xdd.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt": np.array([3e-9]),
        "onoise.m.xdd.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt.id": np.array([2.9e-9]),
        "onoise.m.xdd.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt": np.array([4e-9]),
        "onoise_r.xdd.xrd.rbody": np.array([12e-9]),
        "onoise_r.xdd.xrd.rbody_thermal": np.array([12e-9]),
        "onoise_ra1n_feedback": np.array([1e-9]),
    }
    devices = device_noise(vectors)
    assert group_noise(devices, "xdd.xamp.")[0] == pytest.approx(5e-9)
    assert group_noise(devices, "xdd.xrd.")[0] == pytest.approx(12e-9)
    assert group_noise(devices, "xdd.")[0] == pytest.approx(13e-9)
    with pytest.raises(SpectrumError):
        group_noise(devices, "xreset.")


def test_integrated_plot_holds_no_device_noise():
    with pytest.raises(SpectrumError):
        device_noise({"onoise_total": np.array([1e-6]), "v(onoise_total.m.x1.m1)": np.array([1e-7])})


# netlists

def test_bank_of_the_design_holds_its_binary_units():
    cells = netlist.read_subcircuits((ROOT / "spice" / "cd_bank.sp").read_text())
    fixed, bits = netlist.bank_units(cells)
    assert len(fixed) == 6
    assert [len(bits[bit]) for bit in range(5)] == [1, 2, 4, 8, 16]


def test_bank_units_follow_the_netlist():
    cells = netlist.read_netlist(CASES / "model_cells.sp")
    fixed, bits = netlist.bank_units(cells)
    assert len(fixed) == 2
    assert [len(bits[bit]) for bit in range(5)] == [1, 2, 3, 1, 1]


def test_feedback_elements_and_input_devices():
    cells = netlist.read_netlist(CASES / "model_cells.sp")
    summing, output, elements = netlist.feedback_elements(cells)
    assert (summing, output) == ("sum", "out")
    assert sorted(element.name for element in elements) == ["cws", "xcfd", "xrd"]
    cfd = next(element for element in elements if element.name == "xcfd")
    assert cfd.area_um2 == pytest.approx(41.38 ** 2)
    devices = netlist.input_devices(cells["integrator"], ["iin", "vcmi"])
    assert len(devices) == 4


def test_missing_cell_fails():
    cells = netlist.read_netlist(CASES / "model_cells.sp")
    with pytest.raises(netlist.NetlistError, match="bias is not defined"):
        netlist.subcircuit(cells, "bias")


def test_offset_of_a_pair_from_its_gate_areas():
    cells = netlist.read_netlist(CASES / "model_cells.sp")
    devices = netlist.input_devices(cells["integrator"], ["iin", "vcmi"])
    kit = {"sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt": 1.089e-2}
    # two fingers of 8 um2 on each side
    assert BENCH.offset_sigma(kit, devices, ["iin", "vcmi"]) == pytest.approx(1.089e-2 / 4 * np.sqrt(2))


# bench helpers

@pytest.mark.parametrize("text, value", [("20f", 2e-14), ("3.45p", 3.45e-12), ("1meg", 1e6), ("10k", 1e4),
                                         ("2", 2.0), ("1e-9", 1e-9)])
def test_spice_values(text, value):
    assert BENCH.spice_value(text) == pytest.approx(value)


def test_channel_wires_and_flat_channel():
    cell = BENCH.channel_cell()
    assert BENCH.channel_wires(cell) == pytest.approx({"vint": 30e-15, "iin": 20e-15, "out": 20e-15})
    flat = BENCH.flat_channel(cell, ["vint", "iin", "vref", "tapm", "ibias", "settle", "vdd", "vss"])
    reset = next(line for line in flat.splitlines() if line.endswith("reset_loop"))
    assert reset.split()[1:9] == ["vint", "ret", "vref", "tapm", "ib_reset", "settle", "vdd", "0"]
    assert " vss" not in flat


def test_replica_renames_nets_and_refuses_others():
    cells = netlist.read_netlist(CASES / "model_cells.sp")
    _, _, elements = netlist.feedback_elements(cells)
    text = BENCH.replica(elements, "zf", {"sum": "zf_sum", "out": "zf_out", "vss": "0"})
    assert "xrd_zf zf_sum zf_out 0 sky130_fd_pr__res_high_po w=1.41 l=107.2" in text
    assert "cws_zf zf_sum 0 20f" in text
    with pytest.raises(netlist.NetlistError, match="out"):
        BENCH.replica(elements, "zf", {"sum": "zf_sum", "vss": "0"})


def test_echoed_figures():
    log = "vint_err_zero_mv = -0.98\nNote: something\nzt_code_0_real = 7.3E+05\nin_channel_fa = \n"
    values = BENCH.echoed(log)
    assert values == {"vint_err_zero_mv": "-0.98", "zt_code_0_real": "7.3E+05"}
    assert BENCH.number(values, "zt_code_0_real", "deck") == 7.3e5
    with pytest.raises(BENCH.BenchError, match="in_channel_fa"):
        BENCH.number(values, "in_channel_fa", "deck")


# trim yield

def conditions_of(data):
    # Rd moves as res_high_po does between 0 and 70 C, the rest stays
    base = data["conditions"][0]
    rows = []
    for temp, vdd in ((27.0, 1.8), (27.0, 1.7), (27.0, 1.9), (0.0, 1.7), (0.0, 1.9), (70.0, 1.7), (70.0, 1.9)):
        row = copy.deepcopy(base)
        row.update(temp_c=temp, vdd_v=vdd, rd_ohm=base["rd_ohm"] * (1 + 0.514e-3 * (temp - 27)))
        rows.append(row)
    data["conditions"] = rows
    return data


def test_trim_conditions_are_the_trim_bench_s():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert (trim_yield.TRIM_TEMP_C, trim_yield.TRIM_VDD_V) == (bench.TRIM_TEMP, bench.TRIM_VDD)
    assert trim_yield.SWEEP_CODES == bench.SWEEP_CODES
    assert "ac lin 9 8k 12k" in (ROOT / "bench" / "trim.py").read_text()
    assert trim_yield.SWEEP_HZ.tolist() == np.linspace(8e3, 12e3, 9).tolist()


def test_checks_come_from_the_specification():
    checks = trim_yield.read_checks()
    assert [(check.temp_c, check.vdd_v, check.limit_pct) for check in checks] == [
        (27, 1.7, 2), (27, 1.8, 2), (27, 1.9, 2), (0, 1.7, 5), (0, 1.9, 5), (70, 1.7, 5), (70, 1.9, 5)]


def test_limits_without_a_trim_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "zt_trim_27c"\nmax = 2\nat = {temp = 27, vdd = [1.7]}\n')
    with pytest.raises(ParameterError, match="zt_trim_span"):
        trim_yield.read_checks(path)


@pytest.mark.parametrize("rd, code", [(25e3, 16), (23e3, 21), (28e3, 9)])
def test_trim_picks_the_code_of_a_known_gain(rd, code):
    data = conditions_of(ideal(table()))
    for row in data["conditions"]:
        row["rd_ohm"] *= rd / 25e3
    result = trim_yield.trim(parameters(data))
    exact = (1e6 * 0.5e-12 / rd - 15e-12) / 0.32e-12
    assert result.code == code == int(np.floor(exact + 0.5))


def test_samples_without_spread_all_trim_alike():
    data = conditions_of(table())
    mismatch = data["mismatch"]
    mismatch["rd"]["sigma"] = 0.0
    for entry in [mismatch["ci"], mismatch["cfd"], *mismatch["cd_fixed"], *[unit for bit in mismatch["cd_bits"] for unit in bit]]:
        entry["sigma"] = 0.0
    model = parameters(data)
    checks = trim_yield.read_checks()
    nominal = trim_yield.trim(model)
    samples = trim_yield.run_yield(model, checks, samples=5)
    for sample in samples:
        assert sample.code == nominal.code
        assert sample.residuals_pct == pytest.approx(trim_yield.residuals(model, nominal.code, checks))


def test_samples_spread_as_rd_does():
    data = conditions_of(ideal(table()))
    model = parameters(data)
    checks = trim_yield.read_checks()
    samples = trim_yield.run_yield(model, checks, samples=200)
    spread = np.std([sample.residuals_pct[1] for sample in samples])
    # Rd's 0.17% dominates, and a trim step of 1.6% leaves a spread of its own when the code changes
    assert 0.1 < spread < 0.6
    assert trim_yield.run_yield(model, checks, samples=3)[2].residuals_pct == samples[2].residuals_pct


@pytest.mark.parametrize("values, missed", [([1.9, 2.1], [1]), ([2.1, 1.9], [0]), ([-2.1, 1.0], [0]), ([1.0, -1.0], [])])
def test_misses_in_both_orders(values, missed):
    checks = [trim_yield.Check("zt_trim_27c", 27, 1.7, 2), trim_yield.Check("zt_trim_27c", 27, 1.9, 2)]
    sample = trim_yield.Sample(1, 17, False, values, 0.0, 0.0)
    assert [checks.index(check) for check in sample.misses(checks)] == missed


def test_yield_prints_every_sample(tmp_path, capsys):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(conditions_of(table())))
    assert trim_yield.main([str(path), "--samples", "12"]) == 0
    output = capsys.readouterr().out
    assert len(re.findall(r"^sample +\d+ code", output, re.MULTILINE)) == 12
    assert re.search(r"^yield_pct = 100\.0$", output, re.MULTILINE)


def test_yield_on_a_missing_file_fails(tmp_path, capsys):
    assert trim_yield.main([str(tmp_path / "model_params.json")]) == 1
    assert "missing" in capsys.readouterr().err
