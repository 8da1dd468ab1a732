#!/usr/bin/env python3
# ==============================================================================
# datasheet.py
# Fills the datasheet template from sign-off runs
# ==============================================================================

import argparse
import csv
import dataclasses
import hashlib
import inspect
import io
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fulsar import coderecord, corners, histogram, spectrum, spicelog  # noqa: E402

BITS          = 8
NUMBER        = spicelog.NUMBER
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOGS          = ("run.log", "post.log", "command.log")
MARK          = re.compile(r"\{\{(.*?)\}\}")
PLACE_SUFFIX  = re.compile(rf"^(.+)_(temp|vdd|cm|vin)_({NUMBER})$")

PLOTS = {
    "converter": "converter_codes.png",
    "delay":     "comparator_delay.png",
    "spectrum":  "model_spectrum.png",
    "dnl":       "model_dnl.png",
    "burst":     "power_rate.png",
}

# Unit of a bench figure, from the end of its name
UNITS = {"lsb": "LSB", "uw": "uW", "nw": "nW", "ns": "ns", "pc": "pC", "pj": "pJ", "mv": "mV", "db": "dB", "pct": "%",
         "ff": "fF", "um2": "um2", "bits": "bit", "violations": "", "failures": "", "outputs": ""}


class DatasheetError(Exception):
    """A run, a template mark or a log can't give what the datasheet needs."""


# ==============================================================================
# Readers
# ==============================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path} can't be read: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    kind: str
    limit: float
    unit: str
    about: str
    stretch: bool
    samples: int
    statistic: str
    corners: list


@dataclasses.dataclass
class Configuration:
    name: str
    corners: dict
    rows: list


def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def read_configuration(path, root=ROOT):
    """Corners and rows of a sign-off configuration and the files it includes."""
    path = Path(path)
    documents = [load_toml(path)]
    include = documents[0].get("include", [])
    for name in [include] if isinstance(include, str) else include:
        documents.insert(0, load_toml(root / name))

    found, rows = {}, []
    for document in documents:
        for corner in document.get("corner", []):
            found[corner["name"]] = corner
        for spec in document.get("spec", []):
            kinds = [kind for kind in ("max", "min") if kind in spec]
            if len(kinds) != 1:
                raise DatasheetError(f"{path}: row {spec.get('name')} needs exactly one of max and min")
            rows.append(Row(spec["name"], kinds[0], float(spec[kinds[0]]), spec.get("unit", ""),
                            spec.get("about", spec["name"]), bool(spec.get("stretch")), int(spec.get("samples", 0)),
                            spec.get("statistic", ""), spec.get("corners", [])))
    if not found:
        raise DatasheetError(f"{path} and its includes give no corner")
    for row in rows:
        row.corners = row.corners or list(found)
        unknown = set(row.corners) - set(found)
        if unknown:
            raise DatasheetError(f"{path}: row {row.name} names unknown corners {sorted(unknown)}")
    return Configuration(path.stem, found, rows)


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

WHERE = re.compile(rf"^(\S+)((?: \w+={NUMBER})*)(?:, (\S+) of (\d+) samples| sample (\d+))?$")


@dataclasses.dataclass(frozen=True)
class Place:
    corner: str
    at: tuple
    sample: int = 0
    statistic: str = ""


def parse_where(text):
    match = WHERE.match(text)
    if not match:
        raise DatasheetError(f"unparsed place {text!r}")
    at = tuple((key, float(value)) for key, value in (item.split("=") for item in match[2].split()))
    statistic = f"{match[3]} of {match[4]}" if match[3] else ""
    return Place(match[1], at, int(match[5]) if match[5] else 0, statistic)


def read_values(path):
    """Figures of a run as {row: {place: (value, unit, netlist)}}."""
    text = read_text(path)
    if not text.endswith("\n"):
        raise DatasheetError(f"{path} does not end with a line break, so it was cut short")
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {index}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if not row or not netlist:
            raise DatasheetError(f"{path}, line {index}: the row or netlist is empty")
        try:
            place = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}, line {index}: {error}") from None
        if place in values.setdefault(row, {}):
            raise DatasheetError(f"{path}, line {index}: {row} at {where} is given twice")
        values[row][place] = (number(value, f"{path}, line {index}"), unit, netlist)
    return values


# ------------------------------------------------------------------------------
# report.json and pending
# ------------------------------------------------------------------------------

def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    for key in ("verdict", "checks", "not_run", "figures"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path}: the verdict is {report['verdict']}, so the run was not whole")
    if report["not_run"]:
        raise DatasheetError(f"{path}: checks {report['not_run']} were not run")
    for name, check in report["checks"].items():
        if "status" not in check or not isinstance(check.get("items"), list):
            raise DatasheetError(f"{path}: the check {name} has no status or items")
    return report


def read_table_status(path):
    """The status that signoff's own table gives each row, by its about text, kind and limit."""
    found = {}
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{path} is not signoff's table of rows")
    for index, line in enumerate(lines[2:], start=3):
        fields = [field.strip() for field in line.strip("|").split("|")]
        match = re.fullmatch(r"at (least|most) (\S+)", fields[1]) if len(fields) == 8 else None
        if not match:
            raise DatasheetError(f"{path}, row {index}: unparsed line {line!r}")
        kind = "min" if match[1] == "least" else "max"
        found[(fields[0], kind, number(match[2], f"{path}, row {index}"))] = fields[7]
    return found


def read_pending(path):
    """Open items as (key, reason), in the order listed."""
    items = []
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}, line {index}: the item {fields[0]} gives no reason")
        items.append((fields[0], fields[1].strip()))
    return items


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

def bench_figures(folder, names):
    """Named figures of one run of a bench, each printed exactly once over its logs."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds none of {', '.join(LOGS)}")
    found = {}
    for log in logs:
        for line in read_text(log).splitlines():
            if spicelog.ERROR.search(line):
                raise DatasheetError(f"{log}: the run reported an error: {line.strip()}")
            if match := spicelog.FIGURE.match(line):
                found.setdefault(match[1], []).append(number(match[2], f"{log}, {match[1]}"))
    values = {}
    for name in names:
        if len(found.get(name, [])) != 1:
            raise DatasheetError(f"{folder} gives the figure {name} {len(found.get(name, []))} times, not once")
        values[name] = found[name][0]
    return values


OFFSET_LINE = re.compile(rf"^offset at ({NUMBER}) V: ({NUMBER}) mV$")
NOISE_LINE  = re.compile(rf"^noise at ({NUMBER}) V: ({NUMBER}) mV rms \(\.noise estimate\)$")
DELAY_LINE  = re.compile(rf"^decision time at ({NUMBER}) V: ((?:{NUMBER}, )*{NUMBER}) ns at ((?:{NUMBER}, )*{NUMBER}) V; "
                         rf"fit ({NUMBER}) ns \+ ({NUMBER}) ns \* ln\(1 mV / overdrive\)$")
PREFIXES    = ("offset at", "noise at", "decision time at")
FIGURES_MARK = "Figures from the real-number model"


@dataclasses.dataclass
class ModelRun:
    offsets_mv: dict
    noises_mv: dict
    delays: dict


def read_model_log(path, mismatch):
    """The model bench's sweeps at a corner, or under a mismatch sample."""
    text = read_text(path)
    offsets, noises, delays = {}, {}, {}
    marks = 0
    for line in (line.strip() for line in text.splitlines()):
        if line.startswith("model:"):
            raise DatasheetError(f"{path}: the bench failed: {line}")
        marks += line.startswith(FIGURES_MARK)
        if not line.startswith(PREFIXES):
            continue
        if match := OFFSET_LINE.match(line):
            offsets[float(match[1])] = float(match[2])
        elif match := NOISE_LINE.match(line):
            noises[float(match[1])] = float(match[2])
        elif match := DELAY_LINE.match(line):
            times = [float(value) for value in match[2].split(", ")]
            overdrives = [float(value) for value in match[3].split(", ")]
            if len(times) != len(overdrives):
                raise DatasheetError(f"{path}: {len(times)} decision times for {len(overdrives)} overdrives")
            delays[float(match[1])] = (overdrives, times, float(match[4]), float(match[5]))
        else:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
    if marks != 1:
        raise DatasheetError(f"{path} has {marks} '{FIGURES_MARK}' lines, not one, so the run was cut short")
    if len(offsets) < 2:
        raise DatasheetError(f"{path} gives the offset at {len(offsets)} common modes")
    if not mismatch:
        if set(noises) != set(offsets):
            raise DatasheetError(f"{path} gives the noise at {sorted(noises)} V and the offset at {sorted(offsets)} V")
        if not delays:
            raise DatasheetError(f"{path} has no decision time line")
    return ModelRun(offsets, noises, delays)


def read_record(path):
    try:
        return coderecord.load(path, BITS)[1]
    except OSError as error:
        raise DatasheetError(f"{path} can't be read: {error.strerror}") from None
    except coderecord.RecordError as error:
        raise DatasheetError(f"{path}: {error}") from None


# ==============================================================================
# Runs
# ==============================================================================

@dataclasses.dataclass
class Run:
    name: str
    folder: Path
    configuration: Configuration
    values: dict
    status: dict
    report: dict
    finished: datetime


def read_run(folder, root=ROOT):
    """A run of signoff run, with its configuration's rows and the status of each."""
    configuration = read_configuration(root / "signoff" / f"{folder.name}.toml", root)
    values = read_values(folder / "spec" / "values.csv")
    report = read_report(folder / "report.json")
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    unknown = set(values) - {row.name for row in configuration.rows}
    if unknown:
        raise DatasheetError(f"{folder}: values.csv holds rows {sorted(unknown)} that the configuration lacks")
    status = {}
    table = None
    for row in configuration.rows:
        # A met stretch row is no item of the report, so its status is read
        # from signoff's own table
        if row.name not in items and row.stretch:
            table = table if table is not None else read_table_status(folder / "spec" / "table.md")
            key = (row.about, row.kind, row.limit)
            if key not in table:
                raise DatasheetError(f"{folder}/spec/table.md has no row '{row.about}' with its limit {row.limit:g}")
            status[row.name] = table[key]
            continue
        if row.name not in items:
            raise DatasheetError(f"{folder}/report.json has no spec item {row.name}")
        if any(unit != row.unit for _, unit, _ in values.get(row.name, {}).values()):
            raise DatasheetError(f"{folder}: {row.name} is not given in {row.unit!r}")
        item = items[row.name]
        status[row.name] = {"pass": "met", "fail": "unmet"}.get(item["status"], item["status"])
        if item.get("pending"):
            status[row.name] += ", pending"
    finished = datetime.fromtimestamp((folder / "report.json").stat().st_mtime, timezone.utc)
    return Run(folder.name, folder, configuration, values, status, report, finished)


class Runs:
    """Runs under the build folder, read when a mark first names them."""

    def __init__(self, build, root=ROOT):
        self.build, self.root = build, root
        self.pending = read_pending(root / "signoff" / "pending")
        self.signed = {}

    def signoff(self, name):
        folder = self.build / name
        if folder.parent.name != "signoff":
            raise DatasheetError(f"{name} is not a run of signoff run under signoff/")
        if name not in self.signed:
            self.signed[name] = read_run(folder, self.root)
        return self.signed[name]

    def places(self, name, bench):
        folder = self.build / name / "spec" / bench
        found = [path.name for path in folder.glob("*") if path.is_dir()] if folder.is_dir() else []
        if not found:
            raise DatasheetError(f"{folder} holds no run of the bench")

        # A signed-off run's places follow its configuration's corners
        order = list(self.signoff(name).configuration.corners) if Path(name).parent.name == "signoff" else []
        return sorted(found, key=lambda place: (next((index for index, corner in enumerate(order)
                                                      if place.startswith(corner)), len(order)), place))

    def figures(self, name, bench, place, names):
        return bench_figures(self.build / name / "spec" / bench / place, names)


def commit_of(root):
    try:
        return subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no git commit can be found for {root}: {error}") from None


def changed_inputs(runs, root):
    """Source files that the runs read and that differ from the checkout now."""
    changed = set()
    for run in runs:
        for path, digest in run.report.get("inputs", {}).items():
            file = root / path
            if Path(path).parts[0] == "build":
                continue
            if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
                changed.add(str(Path(path)))
    return sorted(changed)


# ==============================================================================
# Formatting
# ==============================================================================

def fmt(value):
    """Three significant digits; whole numbers and values from 100 up as integers."""
    if float(value) == int(value) or abs(value) >= 99.95:
        return f"{value:.0f}"
    return f"{value:#.3g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {' '.join(map(str, widths))}"] if widths else [])
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines


def unit_of(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "")


def place_label(place):
    match = PLACE_SUFFIX.match(place)
    return f"{match[1]}, {match[2]}={float(match[3]):g}" if match else place


def limit_text(row):
    return f"{'at most' if row.kind == 'max' else 'at least'} {row.limit:g}"


def row_cell(run, row, corner):
    """What a row reads at one corner: a figure, a worst over samples, or 'not measured'."""
    if corner not in row.corners:
        return ""
    groups = {}
    for place, (value, _, _) in run.values.get(row.name, {}).items():
        if place.corner == corner:
            groups.setdefault(place.at, {})[place.sample] = value
    parts = []
    for at, present in groups.items():
        if row.samples and not row.statistic:
            text = f"{fmt(corners.worst(present, row.kind)[1])}, worst of {len(present)} samples"
        else:
            text = fmt(next(iter(present.values())))
        at_text = ", ".join(f"{value:g} V" if key == "cm" else f"{key}={value:g}" for key, value in at)
        parts.append(f"{text} at {at_text}" if len(groups) > 1 else text)
    return "; ".join(parts) or "not measured"


# ==============================================================================
# Plots
# ==============================================================================

def new_figure(height=3.5):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, height), dpi=100)
    FigureCanvasAgg(figure)
    return figure


def compact_png(buffer, path):
    """A 64-colour palette keeps each plot to a few tens of kB."""
    from PIL import Image

    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, format="PNG", optimize=True)


def plot_converter(converters, buffer):
    figure = new_figure(4.5)
    codes_axes, error_axes = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    span = np.linspace(-2 ** (BITS - 1), 2 ** (BITS - 1), 1025)
    codes_axes.plot(span, np.clip(np.floor(span + 2 ** (BITS - 1)), 0, 2 ** BITS - 1), color="0.6", linewidth=0.8,
                    label="ideal")
    for (corner, (inputs, codes)), marker in zip(converters.items(), "os^"):
        codes_axes.plot(inputs, codes, marker, markersize=4, fillstyle="none", label=corner)
        error_axes.plot(inputs, np.array(codes) - np.floor(np.array(inputs) + 2 ** (BITS - 1)), marker + "-",
                        markersize=4, fillstyle="none", linewidth=0.6)
    codes_axes.set_ylabel("code")
    codes_axes.legend(fontsize=7)
    error_axes.set_ylabel("code - ideal")
    error_axes.set_xlabel("differential input (LSB)")
    for axes in (codes_axes, error_axes):
        axes.grid(True, linewidth=0.3)
    codes_axes.set_title("Converter on transistors, ten DC inputs", fontsize=9)
    figure.tight_layout()
    figure.savefig(buffer)


def plot_delay(models, buffer):
    figure = new_figure()
    axes = figure.add_subplot()
    for (corner, model), colour in zip(models.items(), ("C0", "C1", "C2")):
        for (level, (overdrives, times, base, tau)), style in zip(sorted(model.delays.items(), reverse=True),
                                                                 ("-", "--", ":")):
            span = np.geomspace(min(overdrives), max(overdrives), 50)
            axes.semilogx(np.array(overdrives) * 1e3, times, "o", color=colour, markersize=3)
            axes.semilogx(span * 1e3, base + tau * np.log(1e-3 / span), style, color=colour, linewidth=0.8,
                          label=f"{corner}, {level:g} V")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Comparator decision time: points simulated, lines fitted", fontsize=9)
    figure.tight_layout()
    figure.savefig(buffer)


def plot_burst(energies, buffer):
    """Power against conversion rate, the energy of one conversion times the rate plus the idle draw."""
    figure = new_figure()
    axes = figure.add_subplot()
    rates = np.geomspace(1e3, 1e5, 41)
    for corner, (energy_pj, idle_nw) in energies.items():
        axes.loglog(rates / 1e3, energy_pj * 1e-12 * rates * 1e6 + idle_nw * 1e-3, label=corner)
    axes.set_xlabel("conversion rate (kS/s)")
    axes.set_ylabel("power (uW)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Whole IP in bursts of ten 1 MHz cycles", fontsize=9)
    figure.tight_layout()
    figure.savefig(buffer)


# ==============================================================================
# Marks
# ==============================================================================

class Filler:
    """Replaces each mark of the template by what the runs give."""

    def __init__(self, runs, root=ROOT):
        self.runs, self.root = runs, root
        self.plots = {}

    # --------------------------------------------------------------------------
    # Inline marks
    # --------------------------------------------------------------------------

    def mark_value(self, run, figure, place):
        bench, _, name = figure.partition(".")
        value = self.runs.figures(run, bench, place, [name])[name]
        return f"{fmt(value)} {unit_of(name)}".rstrip()

    def mark_figure(self, run, name):
        figures = self.runs.signoff(run).report["figures"]
        if name not in figures:
            raise DatasheetError(f"{run}/report.json has no figure {name}")
        return fmt(figures[name])

    def mark_worst(self, name, row_name):
        run = self.runs.signoff(name)
        row = next((row for row in run.configuration.rows if row.name == row_name), None)
        found = run.values.get(row_name)
        if row is None or not found:
            raise DatasheetError(f"{name} has no figure of a row {row_name}")
        place, value = corners.worst({place: value for place, (value, _, _) in found.items()}, row.kind)
        return f"{fmt(value)} {row.unit} at {place.corner}".replace(" %", "%")

    def mark_run(self, name, *others):
        names = (name, *others)
        finished = sorted({self.runs.signoff(name).finished.strftime("%Y-%m-%d") for name in names})
        when = finished[0] if len(finished) == 1 else f"{finished[0]} to {finished[-1]}"
        return f"the sign-off run of commit {commit_of(self.root)} on {when}"

    def mark_verdicts(self, name, *others):
        names = (name, *others)
        return ", ".join(f"{Path(name).name} {self.runs.signoff(name).report['verdict']}" for name in names)

    # --------------------------------------------------------------------------
    # Block marks
    # --------------------------------------------------------------------------

    def mark_rows(self, name):
        run = self.runs.signoff(name)
        corner_names = list(run.configuration.corners)
        body = []
        for row in run.configuration.rows:
            netlists = sorted({netlist for _, _, netlist in run.values.get(row.name, {}).values()})
            status = run.status[row.name]
            body.append([f"{row.about[0].upper()}{row.about[1:]} (``{row.name}``)", limit_text(row), row.unit,
                         ", ".join(netlists), *[row_cell(run, row, corner) for corner in corner_names],
                         f"{status}, stretch" if row.stretch else status])
        return list_table(["Parameter", "Limit", "Unit", "Netlist", *corner_names, "Status"], body)

    def mark_corners(self, name):
        corner_rows = [[corner, values["process"], f"{values['vdd']:g}", f"{values['temp']:g}",
                        f"{values.get('res', 'typical')}, {values.get('cap', 'typical')}"]
                       for corner, values in self.runs.signoff(name).configuration.corners.items()]
        return list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors, capacitors"],
                          corner_rows)

    def mark_figures(self, run, bench, names, places=None):
        names = names.split(",")
        places = places.split(",") if places else self.runs.places(run, bench)
        table = {place: self.runs.figures(run, bench, place, names) for place in places}
        body = [[f"``{name}``", unit_of(name), *[fmt(table[place][name]) for place in places]] for name in names]
        return list_table(["Figure", "Unit", *map(place_label, places)], body)

    def mark_checks(self, name):
        checks = self.runs.signoff(name).report["checks"]
        body = []
        for check, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction"), ("lef", "LEF")):
            if check not in checks:
                raise DatasheetError(f"{name}/report.json has no {check} check")
            items = "; ".join(item["text"] for item in checks[check]["items"]) or "; ".join(checks[check]["notes"])
            body.append([label, checks[check]["status"], items])
        return list_table(["Check", "Status", "Result"], body, [15, 10, 75])

    def models(self, name):
        run = self.runs.signoff(name)
        spec = run.folder / "spec" / "model"
        return {corner: read_model_log(spec / corner / "command.log", mismatch=False)
                for corner in run.configuration.corners}

    def mark_sweep(self, name):
        models = self.models(name)
        levels = sorted(next(iter(models.values())).offsets_mv, reverse=True)
        if any(sorted(model.offsets_mv, reverse=True) != levels for model in models.values()):
            raise DatasheetError("the model bench gives the offset at other common modes at another corner")
        return list_table(
            ["Common mode (V)", *[f"Offset {corner} (mV)" for corner in models],
             *[f"Noise {corner} (mV rms)" for corner in models]],
            [[f"{level:g}", *[fmt(model.offsets_mv[level]) for model in models.values()],
              *[fmt(model.noises_mv[level]) for model in models.values()]] for level in levels])

    def mark_delays(self, name):
        body = []
        for corner, model in self.models(name).items():
            for level, (overdrives, times, base, tau) in sorted(model.delays.items(), reverse=True):
                drives = ", ".join(f"{drive * 1e3:g}" for drive in overdrives)
                body.append([corner, f"{level:g}", drives, ", ".join(f"{time:.1f}" for time in times),
                             f"{base:.2f} + {tau:.3f} ln(1 mV / overdrive)"])
        return list_table(["Corner", "Common mode (V)", "Overdrive (mV)", "Decision time (ns)", "Fit (ns)"], body)

    def converter_codes(self, name):
        run = self.runs.signoff(name)
        names = [f"input_lsb_{index}" for index in range(10)] + [f"code_{index}" for index in range(10)]
        found = {}
        for corner in run.configuration.corners:
            figures = self.runs.figures(name, "converter", corner, names)
            codes = [figures[f"code_{index}"] for index in range(10)]
            if any(code != int(code) for code in codes) or np.any(np.diff(codes) <= 0):
                raise DatasheetError(f"{name}: the converter codes at {corner} are not rising integers")
            found[corner] = (sorted(figures[f"input_lsb_{index}"] for index in range(10)), [int(code) for code in codes])
        return found

    def mark_plot(self, kind, name, *caption):
        buffer = io.BytesIO()
        if kind == "converter":
            plot_converter(self.converter_codes(name), buffer)
        elif kind == "delay":
            plot_delay(self.models(name), buffer)
        elif kind == "spectrum":
            run = self.runs.signoff(name)
            sndr = {corner: self.runs.figures(name, "model", corner, ["sndr_db"])["sndr_db"]
                    for corner in run.configuration.corners}
            worst = corners.worst(sndr, "min")[0]
            record = read_record(run.folder / "spec" / "model" / worst / "sine.txt")
            tone = spectrum.plot(record, spectrum.TONE_BIN, buffer, title=f"Model, {worst}")
            if not math.isclose(tone.sndr_db, sndr[worst], abs_tol=0.01):
                raise DatasheetError(f"the sine record at {worst} gives {tone.sndr_db:.3f} dB and the bench {sndr[worst]} dB")
        elif kind == "burst":
            energies = {}
            for place in self.runs.places(name, "power_burst"):
                figures = self.runs.figures(name, "power_burst", place, ["conversion_pj", "idle_nw"])
                if figures["conversion_pj"] <= 0 or figures["idle_nw"] <= 0:
                    raise DatasheetError(f"{name} at {place} gives no positive conversion energy and idle draw")
                energies[place] = (figures["conversion_pj"], figures["idle_nw"])
            plot_burst(energies, buffer)
        elif kind == "dnl":
            folders = sorted((self.runs.signoff(name).folder / "spec" / "model").glob("*_sample_*"))
            if not folders:
                raise DatasheetError(f"{name} has no model run under mismatch")
            records = [read_record(folder / "ramp.txt") for folder in folders]
            for folder, result in zip(folders, histogram.plot(records, buffer, title=f"Model, {len(records)} samples")):
                bench = bench_figures(folder, ["dnl_lsb"])["dnl_lsb"]
                if not math.isclose(result.dnl_max_lsb, bench, rel_tol=1e-4, abs_tol=1e-6):
                    raise DatasheetError(f"{folder}: ramp.txt gives a DNL of {result.dnl_max_lsb:.6g} LSB and the bench {bench}")
        else:
            raise DatasheetError(f"no plot {kind}; the plots are {', '.join(PLOTS)}")
        self.plots[kind] = buffer
        return [f".. figure:: {PLOTS[kind]}", "   :width: 90%", "", "   " + " ".join(caption)]

    def mark_open(self, name, *others):
        names = (name, *others)
        failed, stretch = [], []
        for name in names:
            run = self.runs.signoff(name)
            for check_name, check in run.report["checks"].items():
                failed += [[run.name, f"{check_name}: {item['name']}", item["text"],
                            item.get("pending", "not pending, so the run fails")]
                           for item in check["items"] if item["status"] == "fail"]
            stretch += [[f"``{row.name}``", run.status[row.name],
                         dict(self.runs.pending).get(row.name, "")]
                        for row in run.configuration.rows if row.stretch and not run.status[row.name].startswith("met")]
        rows = {row.name for name in names for row in self.runs.signoff(name).configuration.rows}
        parts = [[f"``{key}``", reason] for key, reason in self.runs.pending if ":" not in key and key not in rows]
        if not (failed or stretch or parts):
            return ["Nothing stays unmet: no item failed, every stretch row is met, and every part is built."]
        lines = []
        for intro, header, body in (("The items that failed are given in the following table.",
                                     ["Configuration", "Item", "Seen", "Reason"], failed),
                                    ("The stretch rows that are not met are given in the following table.",
                                     ["Row", "Status", "Reason"], stretch),
                                    ("The parts that are not built yet are given in the following table.",
                                     ["Part", "Reason"], parts)):
            if body:
                lines += [intro, ""] + list_table(header, body) + [""]
        return lines[:-1]

    # --------------------------------------------------------------------------
    # Template
    # --------------------------------------------------------------------------

    INLINE = ("value", "figure", "worst", "run", "verdicts")
    BLOCK  = ("rows", "corners", "figures", "checks", "sweep", "delays", "plot", "open")

    def method(self, text, block):
        """The method of a mark, once its kind and number of arguments are found valid."""
        kind, *arguments = text.split() or [""]
        if kind not in (self.BLOCK if block else self.INLINE):
            where = "on a line of its own" if block else "inside a sentence"
            raise DatasheetError(f"unknown mark {{{{{text}}}}} {where}")
        method = getattr(self, f"mark_{kind}")
        try:
            inspect.signature(method).bind(*arguments)
        except TypeError:
            raise DatasheetError(f"the mark {{{{{text}}}}} has the wrong number of arguments") from None
        return lambda: method(*arguments)

    def marks(self, template, first=1):
        """Each line of the template with its block mark, or its inline marks, checked before any run is read."""
        found = []
        for number_, line in enumerate(template, start=first):
            try:
                whole = MARK.fullmatch(line.strip())
                if whole and line.startswith("{{"):
                    found.append((number_, line, self.method(whole[1], block=True), []))
                else:
                    found.append((number_, line, None, [self.method(text, block=False) for text in MARK.findall(line)]))
            except DatasheetError as error:
                raise DatasheetError(f"template line {number_}: {error}") from None
            rest = MARK.sub("", line)
            if "{{" in rest or "}}" in rest:
                raise DatasheetError(f"template line {number_}: a mark is left unreplaced: {line.strip()!r}")
        return found

    def fill(self, template, first=1):
        lines = []
        for number_, line, block, inline in self.marks(template, first):
            try:
                if block:
                    lines += block()
                else:
                    calls = iter(inline)
                    lines.append(MARK.sub(lambda match: next(calls)(), line))
            except (DatasheetError, corners.CornerError, spectrum.SpectrumError, histogram.HistogramError) as error:
                raise DatasheetError(f"template line {number_}: {error}") from None
        return lines


# ==============================================================================
# Command line
# ==============================================================================

def write_datasheet(template, build, out, root=ROOT):
    """Datasheet and plots, written only once every mark is filled."""
    runs = Runs(build, root)
    filler = Filler(runs, root)

    # The template's own banner and notes give way to the datasheet's
    lines = read_text(template).splitlines()
    skip = next((index for index, line in enumerate(lines) if line.strip() and not line.startswith("..")), len(lines))
    body = filler.fill(lines[skip:], skip + 1)
    commit = commit_of(root)
    note = (f"Filled from {template.name} and the runs under {build.name}/ at commit {commit} by doc/datasheet.py. "
            f"Edit the template and run make datasheet, not this file.")
    changed = changed_inputs(runs.signed.values(), root)
    if changed:
        note += f" Files that the runs read differ from the checkout now: {', '.join(changed)}."
    header = [".. " + "=" * 76, ".. datasheet.rst", ".. Datasheet of fulsar, filled by doc/datasheet.py",
              ".. " + "=" * 76, ""] + [".. " + line for line in textwrap.wrap(note, 76)] + [""]

    out.mkdir(parents=True, exist_ok=True)
    written = [out / "datasheet.rst"]
    written[0].write_text("\n".join(header + body).rstrip() + "\n")
    for kind, buffer in filler.plots.items():
        written.append(out / PLOTS[kind])
        compact_png(buffer, written[-1])
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py", description="Fills the datasheet template from the runs")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="folder of the runs (default: build)")
    parser.add_argument("--template", type=Path, default=ROOT / "doc" / "datasheet_template.rst")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the datasheet and plots (default: doc)")
    arguments = parser.parse_args(argv)
    try:
        written = write_datasheet(arguments.template, arguments.build.resolve(), arguments.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
