"""Readers of what a sign-off run leaves in its folder, for the datasheet's plots and tables."""

import csv
import hashlib
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORE = ("integrator", "reset_loop")
NETLIST_COLUMN = ("schematic", "layout", "configured")
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
# the stab bench opens the loops of A1, A2 and H in its own schematic copies of their sub-blocks, whatever
# cells the run had, and its operating point figure is the worse of those copies and the run's own cells
ON_SCHEMATIC_COPIES = {"stab.pm_int_deg", "stab.pm_diff_deg", "stab.pm_hamp_deg"}
PARTLY_ON_COPIES = {"stab.vint_offset_mv"}


class RunError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not a finite number")
    return value


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    return path


# wrdata files, written with wr_singlescale and wr_vecnames

def read_columns(path, names):
    path = existing(path)
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise RunError(f"{path} is empty")
    if rows[0] != list(names):
        raise RunError(f"{path}: columns {' '.join(rows[0])}, expected {' '.join(names)}")
    values = []
    for line, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise RunError(f"{path}, line {line}: {len(fields)} fields, expected {len(names)}")
        values.append([number(field, f"{path}, line {line}") for field in fields])
    if len(values) < 2:
        raise RunError(f"{path} has fewer than two rows")
    table = np.array(values)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path}: {names[0]} does not rise from row to row")
    return {name: table[:, column] for column, name in enumerate(names)}


# figures printed as "name = number"

def read_command_figures(path, names):
    """Every line of a command bench's log is a figure, so any other line is garbled."""
    path = existing(path)
    figures = {}
    for line, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not text.strip():
            continue
        match = FIGURE_LINE.fullmatch(text.strip())
        if not match:
            raise RunError(f"{path}, line {line}: not a figure: {text.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise RunError(f"{path}: {name} is printed twice")
        figures[name] = number(value, f"{path}, line {line}")
    return pick(figures, names, path)


def read_log_figures(path, names):
    """ngspice's log holds much else, so only the lines of the wanted figures are read."""
    path = existing(path)
    figures = {}
    for text in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.fullmatch(text.strip())
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in figures:
                raise RunError(f"{path}: {name} is printed twice")
            figures[name] = number(value, f"{path}: {name}")
    return pick(figures, names, path)


def pick(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


# places, as values.csv names them

@dataclass(frozen=True)
class Place:
    corner: str
    temp: float | None = None
    vdd: float | None = None
    sample: int | None = None
    text: str = ""

    @property
    def folder(self):
        return re.sub(r"[^\w.+-]", "_", self.text)


def parse_place(text):
    words = text.split()
    if not words or "=" in words[0]:
        raise RunError(f"place {text!r} has no corner")
    fields = {"corner": words[0], "text": text}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        key, equals, value = word.partition("=")
        if word == "sample" and rest and rest[0].isdigit() and "sample" not in fields:
            fields["sample"] = int(rest.pop(0))
        elif equals and key in ("temp", "vdd") and key not in fields:
            fields[key] = number(value, f"place {text!r}")
        else:
            raise RunError(f"place {text!r}: {word!r} is not understood")
    return Place(**fields)


# values.csv

@dataclass(frozen=True)
class Value:
    row: str
    place: Place
    text: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    path = existing(path)
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path}: the header is not row,where,value,unit,netlist")
    values = []
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5 or not fields[0]:
            raise RunError(f"{path}, line {line}: expected five fields and a row name")
        row, where, text, unit, netlist = fields
        if netlist not in NETLIST_COLUMN:
            raise RunError(f"{path}, line {line}: netlist {netlist!r} is none of {', '.join(NETLIST_COLUMN)}")
        values.append(Value(row, parse_place(where), text, number(text, f"{path}, line {line}"), unit, netlist))
    return values


# report.json

@dataclass(frozen=True)
class Status:
    word: str
    text: str
    pending: str = ""


def read_report(path):
    path = existing(path)
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = {item["name"]: Status(item["status"], item["text"], item.get("pending", "")) for item in spec["items"]}
        notes = list(spec["notes"])
        inputs = dict(report.get("inputs", {}))
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError) as error:
        raise RunError(f"{path} lacks the spec check's items or the verdict ({error})") from None
    return verdict, items, notes, inputs


def row_status(items, notes, name, stretch):
    """A binding row is an item of the spec check, and a stretch row a note."""
    if not stretch:
        if name not in items:
            raise RunError(f"the report has no item for row {name}")
        return items[name]
    for note in notes:
        match = re.fullmatch(rf"stretch row {re.escape(name)}, ([^:]+): (.*)", note)
        if match:
            return Status(f"stretch, {match.group(1)}", match.group(2))
    if name in items:
        return items[name]
    raise RunError(f"the report has no note for stretch row {name}")


def check_inputs(inputs, committed, commit):
    """The run's inputs must be the commit's files, or the run is not of that commit.

    committed(path) gives the file's bytes at the commit, or None. Built files (the layouts)
    are not in the repository and are left out.
    """
    if not inputs:
        raise RunError("the report lists no inputs, so its commit cannot be checked")
    differ = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        content = committed(path)
        if content is None or hashlib.sha256(content).hexdigest() != digest:
            differ.append(path)
    if differ:
        raise RunError(f"the run is not of commit {commit}: {', '.join(differ[:5])} differ"
                       + (f" and {len(differ) - 5} more" if len(differ) > 5 else ""))


def committed_reader(commit):
    def read(path):
        shown = subprocess.run(["git", "show", f"{commit}:{path}"], capture_output=True)
        return shown.stdout if shown.returncode == 0 else None

    return read


# the configuration's rows and benches

@dataclass(frozen=True)
class Row:
    name: str
    about: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    locked: bool
    figure: str = ""

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{plain(self.low)} to {plain(self.high)}{unit}"
        if self.high is not None:
            return f"at most {plain(self.high)}{unit}"
        return f"at least {plain(self.low)}{unit}"


def plain(value):
    if abs(value) >= 1e5:
        return f"{value:,.0f}"
    return f"{value:.6g}"


def read_config(path):
    """Rows in the order of the configuration, the included (locked) file's first, with the corners.

    The include is taken from the project's root, as signoff takes it.
    """
    path = existing(path)
    try:
        config = tomllib.loads(path.read_text())
        included = tomllib.loads(existing(ROOT / config["include"]).read_text()) if "include" in config else {}
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path} or its include does not parse: {error}") from None
    rows = []
    for source, locked in ((included, True), (config, False)):
        for spec in source.get("spec", []):
            bench = spec["figure"].split(".")[0]
            rows.append(Row(spec["name"], spec.get("about", spec["name"]), bench, spec.get("unit", ""), spec.get("min"),
                            spec.get("max"), bool(spec.get("stretch")), locked, spec["figure"]))
    corners = {corner["name"]: corner for corner in included.get("corner", []) + config.get("corner", [])}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    cells = [cell["name"] for cell in config.get("cell", [])]
    return rows, corners, benches, cells


# netlists

def cell_sources(path, cells):
    """Which cells a run simulated from their layouts, from the headers signoff writes into cells.spice."""
    path = existing(path)
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise RunError(f"{path} does not begin with signoff's header")
    sources = {}
    for text in lines[1:]:
        match = re.fullmatch(r"\* (\w+)(, extracted by \w+.*)?", text.strip())
        if match and match.group(1) in cells:
            if match.group(1) in sources:
                raise RunError(f"{path} holds {match.group(1)} twice")
            sources[match.group(1)] = bool(match.group(2))
    return sources


def source_label(sources):
    drawn = [cell for cell, extracted in sources.items() if extracted]
    if not sources:
        return "no cell netlist"
    if not drawn:
        return "schematic"
    if len(drawn) == len(sources):
        return "extracted layout"
    if sorted(drawn) == sorted(CORE):
        return "extracted core, rest schematic"
    return f"extracted {', '.join(drawn)}, rest schematic"


def run_source(folder, cells, column=None):
    """The netlist of one run, from its cells.spice, held against values.csv's netlist column."""
    sources = cell_sources(Path(folder) / "cells.spice", cells)
    on_schematic = [cell for cell, extracted in sources.items() if not extracted]
    if column == "schematic" and not on_schematic or column in ("layout", "configured") and on_schematic:
        raise RunError(f"{folder}: values.csv says {column}, but cells.spice has "
                       + (f"{', '.join(on_schematic)} on schematic" if on_schematic else "every cell extracted"))
    return source_label(sources)


# the error model's noise terms

MODEL_NOISE = ("frequency_hz", "rd", "a1", "a2", "reset", "references", "hamp", "total")


def read_model_noise(path):
    path = existing(path)
    with open(path, newline="") as stream:
        lines = [fields for fields in csv.reader(stream) if fields]
    if not lines or [field.strip() for field in lines[0]] != list(MODEL_NOISE):
        raise RunError(f"{path}: the header is not {','.join(MODEL_NOISE)}")
    values = []
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(MODEL_NOISE):
            raise RunError(f"{path}, line {line}: {len(fields)} fields, expected {len(MODEL_NOISE)}")
        values.append([number(field.strip(), f"{path}, line {line}") for field in fields])
    if len(values) < 2:
        raise RunError(f"{path} has fewer than two rows")
    table = np.array(values)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path}: frequency_hz does not rise from row to row")
    return {name: table[:, column] for column, name in enumerate(MODEL_NOISE)}
