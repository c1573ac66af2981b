#!/usr/bin/env python3
"""Generates the datasheet's plots, doc/datasheet_NAME.png, and beside each its caption in
doc/datasheet_NAME.inc, from the runs of the datasheet benches and a whole sign-off run.
"""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402
from runs import RunError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CODES = (0, 16, 31)
NOMINAL_CODE = 16
VINT_WINDOW_V = 0.45
TRIM_FIGURES = ("zt_untrimmed_mohm", "zt_trimmed_mohm", "code")
SWING_FIGURES = ("out_swing_high_v", "out_swing_low_v")
RECOVERY = {
    "recovery_powerup": "supply ramp from zero",
    "recovery_pos": "0 to +5 nA",
    "recovery_neg": "+5 to -5 nA",
    "recovery_zero": "-5 nA to 0",
    "recovery_supply": "50 mV supply step at 5 nA",
}
MODEL_TERMS = ("rd", "a1", "a2", "reset", "references", "hamp")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
CODE_COLOURS = {0: "tab:purple", 16: "tab:blue", 31: "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


class Setting:
    def __init__(self, args):
        self.args = args
        self.rows, self.corners, self.benches, self.cells = runs.read_config(args.config)

    def corner(self, name):
        if name not in self.corners:
            raise RunError(f"the configuration has no corner {name}")
        return self.corners[name]

    def corner_text(self, name):
        corner = self.corner(name)
        return f"{name} ({corner['vdd']:g} V, {corner['temp']:g} C)"

    def place_text(self, place):
        corner = self.corner(place.corner)
        temp = corner["temp"] if place.temp is None else place.temp
        vdd = corner["vdd"] if place.vdd is None else place.vdd
        return f"{place.corner}, {vdd:g} V, {temp:g} C" + (f", sample {place.sample}" if place.sample else "")

    def run_text(self, folder, how):
        return f"{how} in {folder} on commit {self.args.commit}"


def folder_place(name):
    words = name.split("_")
    text = [words.pop(0)]
    while words:
        key = words.pop(0)
        if not words:
            raise RunError(f"run folder {name} is not a place")
        text.append(f"{key} {words.pop(0)}" if key == "sample" else f"{key}={words.pop(0)}")
    return runs.parse_place(" ".join(text))


def bench_places(folder, bench, setting):
    """Every place that a bench ran at in a run folder, with its netlist.

    The folders on disk and the places in values.csv must agree, so a run that gave no value
    still has to be read, and fails there.
    """
    spec = Path(folder) / "spec"
    values = runs.read_values(spec / "values.csv")
    names = {row.name for row in setting.rows if row.bench == bench}
    columns = {}
    for value in values:
        if value.row in names:
            columns.setdefault(value.place.folder, set()).add(value.netlist)
    if not (spec / bench).is_dir():
        raise RunError(f"{spec / bench} is missing")
    places = {path.name: folder_place(path.name) for path in sorted((spec / bench).iterdir()) if path.is_dir()}
    if lost := sorted(set(columns) - set(places)):
        raise RunError(f"{spec / bench}: values.csv has {', '.join(lost)} but no such run folder")
    if not places:
        raise RunError(f"{spec / bench} holds no runs")
    found = {}
    for name, place in places.items():
        column = columns.get(name, {None})
        if len(column) > 1:
            raise RunError(f"{spec / bench / name}: values.csv gives it several netlists")
        found[name] = (place, runs.run_source(spec / bench / name, setting.cells, column.pop()))
    return found


def one_label(labels, where):
    labels = sorted(set(labels))
    if len(labels) != 1:
        raise RunError(f"{where}: the runs used different netlists ({'; '.join(labels)})")
    return labels[0]


def corner_folders(folder, bench, setting):
    """The runs of a datasheet bench at tt, ss and ff, with their netlist and the largest vint - vref
    of their operating points, which the captions give because no row judges these benches.
    """
    places = bench_places(folder, bench, setting)
    missing = [corner for corner in CORNERS if corner not in places]
    if missing:
        raise RunError(f"{Path(folder) / 'spec' / bench} has no run at {', '.join(missing)}")
    folders = {corner: Path(folder) / "spec" / bench / corner for corner in CORNERS}
    offsets = []
    for path in folders.values():
        if "post" in setting.benches.get(bench, {}):
            post = runs.existing(path / "post.log").read_text(errors="replace").strip()
            if post:
                raise RunError(f"{path}: the post script failed ({post.splitlines()[0]})")
        offsets.append(runs.read_log_figures(path / "run.log", ("vint_offset_mv",))["vint_offset_mv"])
    label = one_label([places[corner][1] for corner in CORNERS], Path(folder) / "spec" / bench)
    return folders, label, max(offsets)


# inputs

def ac_curves(folder, code):
    return runs.read_columns(Path(folder) / f"datasheet_ac_code_{code}.txt", ("frequency", "zt_out", "zt_vint"))


def input_range(zt_vint, zt_out, swing_high, swing_low, window=VINT_WINDOW_V):
    """Peak input current that keeps vint within the window and out within the smaller side of its swing."""
    if min(swing_high, swing_low) <= 0 or window <= 0:
        raise RunError(f"swing of {swing_high:g} and {swing_low:g} V or window of {window:g} V is not positive")
    by_vint = window / np.asarray(zt_vint)
    by_out = min(swing_high, swing_low) / np.asarray(zt_out)
    return np.minimum(by_vint, by_out), by_vint, by_out


# plots, each read whole before it is drawn

def gain(setting):
    folder = Path(setting.args.run)
    _, _, _, inputs = runs.read_report(folder / "report.json")
    runs.check_inputs(inputs, runs.committed_reader(setting.args.commit), setting.args.commit)
    places = bench_places(folder, "trim", setting)
    points = []
    for name, (place, label) in places.items():
        if place.sample is None:
            figures = runs.read_command_figures(folder / "spec" / "trim" / name / "command.log", TRIM_FIGURES)
            points.append((place, figures, label))
    if not points:
        raise RunError(f"{folder / 'spec' / 'trim'} holds no corner runs")
    label = one_label([point[2] for point in points], folder / "spec" / "trim")
    order = {name: index for index, name in enumerate(CORNERS)}
    points.sort(key=lambda point: (order.get(point[0].corner, 9), point[0].temp or 0, point[0].vdd or 0))

    def draw(figure):
        axes = figure.add_subplot()
        x = np.arange(len(points))
        untrimmed = [point[1]["zt_untrimmed_mohm"] for point in points]
        trimmed = [point[1]["zt_trimmed_mohm"] for point in points]
        axes.axhspan(0.95, 1.05, color="0.93", label="±5%")
        axes.axhspan(0.98, 1.02, color="0.83", label="±2%")
        axes.plot(x, untrimmed, "o", mfc="none", color="tab:red", label="code 16, untrimmed")
        axes.plot(x, trimmed, "o", color="tab:blue", label="trimmed code")
        axes.set_xticks(x, [f"{setting.place_text(point[0])}, code {int(point[1]['code'])}" for point in points],
                        rotation=90, fontsize=6)
        axes.set_ylabel("transimpedance at 10 kHz (MOhm)")
        axes.legend(fontsize=7, loc="lower left", ncol=2)

    caption = (f"Transimpedance at 10 kHz at code 16 and at the code that the production trim chose (named under "
               f"each place), at every corner, temperature and supply of the trim rows, from the trim testbench of "
               f"the {setting.run_text(folder, 'whole sign-off run')}, {label}.")
    return draw, caption


def response(setting):
    folder = Path(setting.args.ac)
    corners, label, offset = corner_folders(folder, "datasheet_ac", setting)
    curves = {(corner, code): ac_curves(path, code) for corner, path in corners.items() for code in CODES}

    def draw(figure):
        axes = figure.add_subplot()
        styles = {"tt": "-", "ss": "--", "ff": ":"}
        for (corner, code), curve in curves.items():
            axes.loglog(curve["frequency"], curve["zt_out"] / 1e6, styles[corner], color=CODE_COLOURS[code],
                        label=f"code {code}, {corner}")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("|out| / iin (MOhm)")
        axes.set_ylim(0.02, 3)
        axes.grid(True, which="both", color="0.9")
        axes.legend(fontsize=6, ncol=3, loc="lower center")

    corner_words = ", ".join(setting.corner_text(corner) for corner in CORNERS)
    caption = (f"Transimpedance against frequency with the 2 pF source and 5 pF load at codes 0, 16 and 31, at "
               f"{corner_words}, from {setting.run_text(folder, 'the datasheet_ac testbench')}, {label}. Its "
               f"operating points held vint within {offset:.2g} mV of vref.")
    return draw, caption


def noise(setting):
    folder = Path(setting.args.noise)
    corners, label, offset = corner_folders(folder, "datasheet_noise", setting)
    curves = {corner: runs.read_columns(path / "datasheet_noise.txt", ("frequency", "in_fa", "out_nv"))
              for corner, path in corners.items()}
    model_folder = Path(setting.args.model)
    model_file = model_folder / "spec" / "model" / "tt" / "model_noise.csv"
    if not model_file.is_file():
        raise RunError(f"the model's noise terms are not there ({model_file}); run "
                       f"'signoff sim signoff/cortia.toml model --corner tt' once the model testbench exists")
    model = runs.read_model_noise(model_file)

    def draw(figure):
        axes = figure.add_subplot()
        for corner, curve in curves.items():
            axes.loglog(curve["frequency"], curve["in_fa"], color=COLOURS[corner], label=f"{corner}, transistors")
        axes.loglog(model["frequency_hz"], model["total"], "k--", label="tt, model total")
        for term in MODEL_TERMS:
            axes.loglog(model["frequency_hz"], model[term], ":", linewidth=1, label=f"model, {term}")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("input current noise (fA/rtHz)")
        axes.grid(True, which="both", color="0.9")
        axes.legend(fontsize=6, ncol=2)

    corner_words = ", ".join(setting.corner_text(corner) for corner in CORNERS)
    caption = (f"Input current noise with 1 nA of DC input at code 16, at {corner_words}, from .noise in "
               f"{setting.run_text(folder, 'the datasheet_noise testbench')}, {label}, whose operating points held "
               f"vint within {offset:.2g} mV of vref. The dotted terms and the "
               f"dashed total are the error model's at tt, from {model_file.parent} on commit {setting.args.commit}.")
    return draw, caption


def input_ranges(setting):
    folder = Path(setting.args.ac)
    corners, label, _ = corner_folders(folder, "datasheet_ac", setting)
    ranges = {}
    swings = {}
    for corner, path in corners.items():
        curve = ac_curves(path, NOMINAL_CODE)
        swings[corner] = runs.read_log_figures(path / "run.log", SWING_FIGURES)
        ranges[corner] = (curve["frequency"], *input_range(curve["zt_vint"], curve["zt_out"],
                                                            swings[corner]["out_swing_high_v"],
                                                            swings[corner]["out_swing_low_v"]))

    def draw(figure):
        axes = figure.add_subplot()
        for corner, (frequency, peak, by_vint, by_out) in ranges.items():
            axes.loglog(frequency, peak * 1e9, color=COLOURS[corner], label=corner)
            axes.loglog(frequency, by_vint * 1e9, ":", color=COLOURS[corner], linewidth=0.8)
            axes.loglog(frequency, by_out * 1e9, "--", color=COLOURS[corner], linewidth=0.8)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("peak input current (nA)")
        axes.loglog([], [], ":", color="0.4", linewidth=0.8, label=f"vint within ±{VINT_WINDOW_V} V")
        axes.loglog([], [], "--", color="0.4", linewidth=0.8, label="out within its swing")
        axes.set_ylim(0.1, 1e4)
        axes.grid(True, which="both", color="0.9")
        axes.legend(fontsize=7, loc="upper left")

    swing_words = ", ".join(f"{corner} +{swing['out_swing_high_v']:.2f}/-{swing['out_swing_low_v']:.2f} V"
                            for corner, swing in swings.items())
    caption = (f"Input range at code 16, the peak input current for which vint stays within ±{VINT_WINDOW_V} V of "
               f"vref (dotted) and out within its swing (dashed), at "
               f"{', '.join(setting.corner_text(corner) for corner in CORNERS)}. Both limits are the transimpedance "
               f"curves to vint and to out of {setting.run_text(folder, 'the datasheet_ac testbench')}, {label}, "
               f"and out's swing is the range over which it stays within 10 mV of its ideal value in the same run "
               f"({swing_words}).")
    return draw, caption


def recovery(setting):
    # the whole sign-off run holds every recovery deck at every place that the datasheet shows
    folder = Path(setting.args.run)
    traces = {}
    labels = []
    for bench in RECOVERY:
        places = bench_places(folder, bench, setting)
        for name, (place, label) in places.items():
            trace = runs.read_columns(folder / "spec" / bench / name / "vint_error.txt", ("time", "vint_error"))
            traces.setdefault(bench, []).append((place, trace))
            labels.append(label)
        order = {name: index for index, name in enumerate(CORNERS)}
        traces[bench].sort(key=lambda item: (order.get(item[0].corner, 9), item[0].temp or 0))
    label = one_label(labels, "recovery runs")

    def draw(figure):
        panels = figure.subplots(2, 3)
        for axes, bench in zip(panels.flat, RECOVERY):
            for place, trace in traces.get(bench, []):
                temp = setting.corner(place.corner)["temp"] if place.temp is None else place.temp
                axes.plot(trace["time"] * 1e3, trace["vint_error"] * 1e3, "-" if temp < 35 else "--",
                          color=COLOURS.get(place.corner, "k"), linewidth=0.9, label=f"{place.corner} {temp:g} C")
            axes.axhspan(-50, 50, color="0.9")
            axes.set_title(RECOVERY[bench], fontsize=7)
            axes.tick_params(labelsize=6)
        for axes in panels[1]:
            axes.set_xlabel("time (ms)", fontsize=7)
        for axes in panels[:, 0]:
            axes.set_ylabel("vint - vref (mV)", fontsize=7)
        handles, names = panels.flat[0].get_legend_handles_labels()
        panels.flat[5].axis("off")
        panels.flat[5].legend(handles, names, fontsize=7, loc="center")

    caption = (f"vint - vref against time in the recovery decks, as simulated, at each corner at 0 C (solid) and "
               f"70 C (dashed). Each step, and the end of the supply ramp, is at 0.1 ms, and the grey band is the ±50 mV window. From "
               f"{setting.run_text(folder, 'the recovery decks of the whole sign-off run')}, {label}.")
    return draw, caption


PLOTS = {"gain": gain, "response": response, "noise": noise, "range": input_ranges, "recovery": recovery}


def save(name, made, out):
    draw, caption = made
    figure = plt.figure(figsize=SIZE, dpi=DPI)
    draw(figure)
    figure.tight_layout()
    picture = out / f"datasheet_{name}.png"
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)
    text = "\n".join(textwrap.wrap(caption, width=110, initial_indent="   ", subsequent_indent="   "))
    (out / f"datasheet_{name}.inc").write_text(
        f".. generated by doc/plots.py, do not edit\n\n.. figure:: datasheet_{name}.png\n   :width: 100%\n\n{text}\n")
    return picture, caption


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit that the runs were made from")
    parser.add_argument("--config", default="signoff/cortia.toml")
    parser.add_argument("--run", default="build/signoff/cortia", help="a whole sign-off run")
    parser.add_argument("--ac", default="build/signoff/cortia.sim.datasheet_ac")
    parser.add_argument("--noise", default="build/signoff/cortia.sim.datasheet_noise")
    parser.add_argument("--model", default="build/signoff/cortia.sim.model")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=list(PLOTS))
    args = parser.parse_args(argv)

    plt.rcParams.update({"font.size": 8})
    try:
        setting = Setting(args)
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    failed = []
    for name in args.only:
        try:
            made = PLOTS[name](setting)
        except RunError as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
            continue
        picture, caption = save(name, made, Path(args.out))
        print(f"{picture}: {caption}")
    if failed:
        print(f"plots: {', '.join(failed)} not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
