import hashlib
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet.toml"
sys.path.insert(0, str(ROOT / "doc"))

import figures  # noqa: E402
import plots  # noqa: E402
import runs  # noqa: E402
from runs import RunError  # noqa: E402

AC = ("frequency", "zt_out", "zt_vint")


# wrdata files

def test_columns_read_by_name():
    curve = runs.read_columns(CASES / "datasheet_ac_code_16.txt", AC)
    assert list(curve["frequency"]) == [1e3, 1e4, 1e6]
    assert curve["zt_out"][1] == 1e6
    assert curve["zt_vint"][1] == pytest.approx(1 / (2 * np.pi * 1e4 * 0.5e-12), rel=1e-9)


@pytest.mark.parametrize("name", ["datasheet_ac_garbled.txt", "datasheet_ac_falling.txt", "datasheet_ac_short_row.txt",
                                  "no_such_file.txt"])
def test_bad_columns_fail(name):
    with pytest.raises(RunError):
        runs.read_columns(CASES / name, AC)


def test_columns_under_other_names_fail():
    with pytest.raises(RunError, match="columns"):
        runs.read_columns(CASES / "datasheet_ac_code_16.txt", ("frequency", "zt_vint", "zt_out"))


# input range: vint of 1/(2 pi f 0.5 pF) and 1 MOhm to out

def test_input_range_known_answer():
    curve = runs.read_columns(CASES / "datasheet_ac_code_16.txt", AC)
    peak, by_vint, by_out = plots.input_range(curve["zt_vint"], curve["zt_out"], 0.8, 0.6)
    assert peak[1] == pytest.approx(0.45 * 2 * np.pi * 1e4 * 0.5e-12, rel=1e-6)
    assert peak[1] == pytest.approx(14.137e-9, rel=1e-3)
    assert peak[2] == pytest.approx(0.6e-6, rel=1e-9)
    assert list(peak) == list(np.minimum(by_vint, by_out))


def test_input_range_takes_the_smaller_swing_in_either_order():
    curve = runs.read_columns(CASES / "datasheet_ac_code_16.txt", AC)
    high_first = plots.input_range(curve["zt_vint"], curve["zt_out"], 0.8, 0.6)[0]
    low_first = plots.input_range(curve["zt_vint"], curve["zt_out"], 0.6, 0.8)[0]
    assert high_first[2] == low_first[2] == pytest.approx(0.6e-6)


def test_input_range_takes_the_smaller_limit_at_each_end():
    # vint binds at 10 kHz and out at 1 MHz
    curve = runs.read_columns(CASES / "datasheet_ac_code_16.txt", AC)
    peak, by_vint, by_out = plots.input_range(curve["zt_vint"], curve["zt_out"], 0.8, 0.6)
    assert by_vint[1] < by_out[1] and peak[1] == by_vint[1]
    assert by_out[2] < by_vint[2] and peak[2] == by_out[2]


def test_input_range_rejects_a_swing_of_no_width():
    with pytest.raises(RunError):
        plots.input_range(np.array([1e7]), np.array([1e6]), 0.8, 0.0)


# figures in logs

def test_command_figures_known_answer():
    figures_read = runs.read_command_figures(CASES / "trim_command.log", plots.TRIM_FIGURES)
    assert figures_read == {"zt_untrimmed_mohm": 0.98447, "zt_trimmed_mohm": 1.00013, "code": 17}


@pytest.mark.parametrize("name", ["trim_command_garbled.log", "trim_command_short.log", "no_such.log"])
def test_bad_command_log_fails(name):
    with pytest.raises(RunError):
        runs.read_command_figures(CASES / name, plots.TRIM_FIGURES)


def test_figures_found_in_an_ngspice_log():
    swing = runs.read_log_figures(CASES / "datasheet_ac_run.log", plots.SWING_FIGURES)
    assert swing == {"out_swing_high_v": 0.81613, "out_swing_low_v": 0.6}


def test_a_figure_that_is_nan_or_absent_fails():
    with pytest.raises(RunError, match="finite"):
        runs.read_log_figures(CASES / "datasheet_ac_run_nan.log", plots.SWING_FIGURES)
    with pytest.raises(RunError, match="no out_swing"):
        runs.read_log_figures(CASES / "run_clean.log", plots.SWING_FIGURES)


# places and values.csv

def test_place_and_its_folder():
    place = runs.parse_place("tt temp=0 vdd=1.7 sample 2")
    assert (place.corner, place.temp, place.vdd, place.sample) == ("tt", 0, 1.7, 2)
    assert place.folder == "tt_temp_0_vdd_1.7_sample_2"
    assert plots.folder_place(place.folder) == place
    assert runs.parse_place("ff").folder == "ff"


@pytest.mark.parametrize("text", ["", "temp=0", "tt temp=zero", "tt cload", "tt sample", "tt temp=0 temp=70"])
def test_garbled_place_fails(text):
    with pytest.raises(RunError):
        runs.parse_place(text)


def test_values_known_answer():
    values = runs.read_values(CASES / "datasheet_values.csv")
    assert len(values) == 6
    assert values[1].row == "bandwidth" and values[1].value == 1370385.0
    assert values[1].place.corner == "ss" and values[1].place.temp == 70
    assert {value.netlist for value in values} == {"schematic"}


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_ac_code_16.txt", "no_such.csv"])
def test_bad_values_fail(name):
    with pytest.raises(RunError):
        runs.read_values(CASES / name)


# report.json

def test_report_statuses():
    verdict, items, notes, inputs = runs.read_report(CASES / "datasheet_report.json")
    assert verdict == "FAIL"
    assert runs.row_status(items, notes, "bandwidth", False).word == "pass"
    assert runs.row_status(items, notes, "model_agreement", False).pending.startswith("the error model")
    stretch = runs.row_status(items, notes, "bandwidth_stretch", True)
    assert stretch.word == "stretch, missed on the schematic"
    assert stretch.text.endswith("2 outside")
    with pytest.raises(RunError):
        runs.row_status(items, notes, "input_noise", False)


@pytest.mark.parametrize("name", ["datasheet_report_garbled.json", "datasheet_report_no_spec.json", "no_such.json"])
def test_bad_report_fails(name):
    with pytest.raises(RunError):
        runs.read_report(CASES / name)


def test_inputs_held_against_the_commit():
    _, _, _, inputs = runs.read_report(CASES / "datasheet_report.json")
    runs.check_inputs(inputs, {"bench/ac.sp": b"foo"}.get, "abc1234")
    with pytest.raises(RunError, match="bench/ac.sp"):
        runs.check_inputs(inputs, {"bench/ac.sp": b"bar"}.get, "abc1234")
    with pytest.raises(RunError, match="bench/ac.sp"):
        runs.check_inputs(inputs, {}.get, "abc1234")
    assert hashlib.sha256(b"foo").hexdigest() == inputs["bench/ac.sp"]


# netlists

CELLS = ["bias", "integrator", "reset_loop"]


def run_folder(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "cells.spice")
    return tmp_path


def test_extracted_core_and_schematic(tmp_path):
    assert runs.run_source(run_folder(tmp_path, "cells_core.spice"), CELLS, "schematic") == \
        "extracted core, rest schematic"
    assert runs.run_source(run_folder(tmp_path, "cells_schematic.spice"), CELLS, "schematic") == "schematic"
    assert runs.source_label({"integrator": True, "bias": False}) == "extracted integrator, rest schematic"
    assert runs.source_label({"integrator": True, "reset_loop": True}) == "extracted layout"


def test_netlist_column_against_cells(tmp_path):
    with pytest.raises(RunError, match="bias"):
        runs.run_source(run_folder(tmp_path, "cells_core.spice"), CELLS, "layout")
    with pytest.raises(RunError):
        runs.run_source(run_folder(tmp_path, "cells_schematic.spice"), CELLS, "configured")


def test_missing_or_foreign_cells_file_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        runs.run_source(tmp_path, CELLS)
    shutil.copy(CASES / "datasheet_values.csv", tmp_path / "cells.spice")
    with pytest.raises(RunError, match="header"):
        runs.run_source(tmp_path, CELLS)


# the model's noise terms

def test_model_noise_known_answer():
    model = runs.read_model_noise(CASES / "model_noise.csv")
    assert list(model["frequency_hz"]) == [1e3, 1e4, 1e5]
    assert model["reset"][1] == 32.0 and model["total"][1] == 45.0


@pytest.mark.parametrize("name", ["model_noise_garbled.csv", "datasheet_values.csv", "no_such.csv"])
def test_bad_model_noise_fails(name):
    with pytest.raises(RunError):
        runs.read_model_noise(CASES / name)


# the table of figures

def whole_run(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(CASES / "datasheet_report.json", tmp_path / "report.json")
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
    for place in ("tt_temp_0", "ss_temp_70"):
        (spec / "ac" / place).mkdir(parents=True)
        shutil.copy(CASES / "cells_core.spice", spec / "ac" / place / "cells.spice")
    return tmp_path


def test_figure_tables(tmp_path):
    text = figures.render(whole_run(tmp_path), CONFIG, "abc1234", "2026-12-21")
    assert text.startswith(".. generated by doc/figures.py")
    assert "commit abc1234, 2026-12-21" in text and "SIGNOFF FAIL" in text
    bandwidth = text[text.index(".. list-table:: bandwidth ("):text.index(".. list-table:: bandwidth_stretch")]
    assert "     - 70 C\n     - 1.7 V\n     -\n     - 1,370,385 Hz\n     - at least 1,000,000 Hz\n     - pass\n" \
           "     - extracted core, rest schematic" in bandwidth
    assert "stretch, missed on the schematic" in text
    model = text[text.index(".. list-table:: model_agreement"):]
    assert "not measured" in model and "fail (pending)" in model
    assert text.index("Rows of the specification") < text.index("model_agreement") < text.index("Rows of the project") \
        < text.index("op_ac")


def test_stab_margins_of_the_schematic_copies_are_labelled_schematic(tmp_path):
    folder = tmp_path / "spec" / "stab" / "tt_temp_0"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "cells_core.spice", folder / "cells.spice")
    sources = figures.Sources(tmp_path / "spec", CELLS)
    value = runs.Value("pm", runs.parse_place("tt temp=0"), "60", 60.0, "deg", "schematic")

    def row(name, figure):
        return runs.Row(name, name, "stab", "deg", 45, None, False, True, figure)

    assert sources.of(row("pm_integrator", "stab.pm_int_deg"), value) == "schematic"
    assert sources.of(row("pm_reset_amplifier", "stab.pm_hamp_deg"), value) == "schematic"
    assert sources.of(row("pm_return_buffer", "stab.pm_buffer_deg"), value) == "extracted core, rest schematic"
    assert sources.of(row("op_stab", "stab.vint_offset_mv"), value) == \
        "extracted core, rest schematic, and schematic copies of sub-blocks"


def test_figure_tables_need_each_run_folder(tmp_path):
    run = whole_run(tmp_path)
    (run / "spec" / "ac" / "ss_temp_70" / "cells.spice").unlink()
    with pytest.raises(RunError, match="cells.spice"):
        figures.render(run, CONFIG, "abc1234", "2026-12-21")


def test_figure_tables_need_every_row_reported(tmp_path):
    run = whole_run(tmp_path)
    report = (run / "report.json").read_text().replace('"name": "op_ac"', '"name": "op_dc"')
    (run / "report.json").write_text(report)
    with pytest.raises(RunError, match="op_ac"):
        figures.render(run, CONFIG, "abc1234", "2026-12-21")


def test_figure_tables_reject_a_row_outside_the_configuration(tmp_path):
    run = whole_run(tmp_path)
    with open(run / "spec" / "values.csv", "a") as stream:
        stream.write("noise_floor,tt temp=0,1.0,fA,schematic\n")
    with pytest.raises(RunError, match="noise_floor"):
        figures.render(run, CONFIG, "abc1234", "2026-12-21")


# plots from partial data

def ac_run(tmp_path, corners):
    spec = tmp_path / "cortia.sim.datasheet_ac" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner in corners:
        folder = spec / "datasheet_ac" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "cells_core.spice", folder / "cells.spice")
        shutil.copy(CASES / "datasheet_ac_run.log", folder / "run.log")
        (folder / "post.log").write_text("")
        for code in plots.CODES:
            shutil.copy(CASES / "datasheet_ac_code_16.txt", folder / f"datasheet_ac_code_{code}.txt")
    return spec.parent


def noise_run(tmp_path, corners):
    spec = tmp_path / "cortia.sim.datasheet_noise" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner in corners:
        folder = spec / "datasheet_noise" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "cells_core.spice", folder / "cells.spice")
        shutil.copy(CASES / "datasheet_ac_run.log", folder / "run.log")
        (folder / "post.log").write_text("")
        shutil.copy(CASES / "datasheet_noise.txt", folder / "datasheet_noise.txt")
    return spec.parent


def draw(tmp_path, ac, only, noise=None):
    # every run folder lies in tmp_path, so that the runs of a working tree are never read
    out = tmp_path / "out"
    out.mkdir()
    nothing = tmp_path / "nothing"
    noise = nothing if noise is None else noise
    status = plots.main(["--commit", "abc1234", "--config", str(CONFIG), "--ac", str(ac), "--noise", str(noise),
                         "--model", str(nothing), "--run", str(nothing),
                         "--out", str(out), "--only", only])
    return status, sorted(path.name for path in out.iterdir())


def test_range_plot_from_every_corner(tmp_path):
    status, made = draw(tmp_path, ac_run(tmp_path, ["tt", "ss", "ff"]), "range")
    assert status == 0
    assert made == ["datasheet_range.inc", "datasheet_range.png"]
    caption = (tmp_path / "out" / "datasheet_range.inc").read_text()
    assert caption.startswith(".. generated by doc/plots.py")
    words = " ".join(caption.split())
    assert "cortia.sim.datasheet_ac on commit abc1234" in words and "extracted core, rest schematic" in words


def test_no_plot_from_a_missing_corner(tmp_path):
    status, made = draw(tmp_path, ac_run(tmp_path, ["tt", "ss"]), "response")
    assert status != 0
    assert made == []


def test_no_plot_from_a_garbled_curve(tmp_path):
    ac = ac_run(tmp_path, ["tt", "ss", "ff"])
    shutil.copy(CASES / "datasheet_ac_garbled.txt", ac / "spec" / "datasheet_ac" / "ss" / "datasheet_ac_code_31.txt")
    status, made = draw(tmp_path, ac, "response")
    assert status != 0
    assert made == []


def test_no_noise_plot_without_the_model(tmp_path, capsys):
    status, made = draw(tmp_path, tmp_path / "nothing", "noise", noise_run(tmp_path, ["tt", "ss", "ff"]))
    assert status != 0
    assert made == []
    assert "the model's noise terms are not there" in capsys.readouterr().err


def test_no_plot_from_a_run_whose_post_script_failed(tmp_path):
    ac = ac_run(tmp_path, ["tt", "ss", "ff"])
    (ac / "spec" / "datasheet_ac" / "ff" / "post.log").write_text("ngspice ignored nodesets:\nxdut.vint\n")
    status, made = draw(tmp_path, ac, "response")
    assert status != 0
    assert made == []


@pytest.mark.parametrize("offsets", [(3.0, 0.5, 1.0), (0.5, 1.0, 3.0)])
def test_caption_gives_the_largest_offset_in_either_order(tmp_path, offsets):
    ac = ac_run(tmp_path, ["tt", "ss", "ff"])
    for corner, offset in zip(plots.CORNERS, offsets):
        log = ac / "spec" / "datasheet_ac" / corner / "run.log"
        log.write_text(log.read_text().replace("vint_offset_mv = 0.98148", f"vint_offset_mv = {offset}"))
    status, _ = draw(tmp_path, ac, "response")
    assert status == 0
    words = " ".join((tmp_path / "out" / "datasheet_response.inc").read_text().split())
    assert "held vint within 3 mV of vref" in words
