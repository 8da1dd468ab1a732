#!/usr/bin/env python3
# ==============================================================================
# datasheet.py
# Datasheet of fulsar from the last sign-off run
# ==============================================================================

import argparse
import csv
import dataclasses
import hashlib
import io
import itertools
import json
import math
import re
import struct
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fulsar import coderecord, corners, histogram, spectrum, spicelog  # noqa: E402

CONFIGURATIONS = ("fulsar", "fulsar_schematic", "core")
MAIN           = "fulsar"
BITS           = 8
DC_INPUTS      = 10
NUMBER         = spicelog.NUMBER
SPICE_SCALES   = {"": 1.0, "k": 1e3, "meg": 1e6}
VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER   = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

PLOTS = {
    "converter": "converter_codes.png",
    "delay":     "comparator_delay.png",
    "spectrum":  "model_spectrum.png",
    "dnl":       "model_dnl.png",
}
LAYOUT_PICTURE = "core_layout.png"

# Plain words for the netlist of each bench's figures, by configuration
NETLISTS = {
    ("fulsar", "converter"):                   "extracted core",
    ("fulsar", "converter_ripple"):            "extracted core",
    ("fulsar", "comparator_delay"):            "extracted",
    ("fulsar", "comparator_noise"):            "extracted",
    ("fulsar", "comparator_offset"):           "extracted",
    ("fulsar", "model"):                       "model",
    ("fulsar", "model_weights"):               "model, bank weights only",
    ("fulsar", "logic_bench"):                 "RTL",
    ("fulsar", "logic_flow"):                  "routed logic",
    ("fulsar_schematic", "comparator_offset"): "schematic",
    ("core", "comparator_delay"):              "extracted, core alone",
}

MACRO_PINS = {
    "vinp":      ("analog input", "Positive input, 0 to 0.9 V around a 0.45 V common mode"),
    "vinn":      ("analog input", "Negative input, 0 to 0.9 V around a 0.45 V common mode"),
    "vref":      ("analog input", "Reference, 0.9 V, switched onto the bottom plates by the reference drivers"),
    "clk":       ("input",        "Conversion clock, 1 MHz. The comparator evaluates while it is low"),
    "en":        ("input",        "Comparator clock enable, from the conversion control"),
    "sample":    ("input",        "Closes the sampling switches while high, from the conversion control"),
    "dacp[6:0]": ("input",        "Grounds bank k of the P array while bit k is high, from the conversion control"),
    "dacn[6:0]": ("input",        "Grounds bank k of the N array while bit k is high, from the conversion control"),
    "outp":      ("output",       "Decision, high when the P top plate is the higher, held by the decision latch"),
    "outn":      ("output",       "Complement of outp"),
    "vdda":      ("supply",       "Analog supply, 1.62 to 1.98 V"),
    "vssa":      ("ground",       "Analog ground"),
}

LOGIC_PINS = {
    "clk":    "Conversion clock. Every register takes the rising edge",
    "rst_n":  "Asynchronous reset, active low",
    "comp":   "Decision of the macro (outp)",
    "sample": "To the macro's sample pin, high in cycles 0 and 1",
    "en":     "To the macro's en pin, high in cycles 2 to 9",
    "dacp":   "To the macro's dacp pins",
    "dacn":   "To the macro's dacn pins",
    "code":   "Output code of the last frame, offset binary",
    "eoc":    "End of conversion, high for one cycle when code is updated",
}


class DatasheetError(Exception):
    """An input of the datasheet is missing, cut short or garbled."""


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
    configuration: str
    name: str
    bench: str
    figure: str
    kind: str
    limit: float
    unit: str
    about: str
    stretch: bool
    samples: int
    statistic: str
    corners: list
    at: dict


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

    found = {}
    rows = []
    for document in documents:
        for corner in document.get("corner", []):
            found[corner["name"]] = corner
        for spec in document.get("spec", []):
            kinds = [kind for kind in ("max", "min") if kind in spec]
            if len(kinds) != 1:
                raise DatasheetError(f"{path}: row {spec.get('name')} needs exactly one of max and min")
            bench, _, figure = spec["figure"].partition(".")
            at = {key: value if isinstance(value, list) else [value] for key, value in spec.get("at", {}).items()}
            rows.append(Row(path.stem, spec["name"], bench, figure, kinds[0], float(spec[kinds[0]]),
                            spec.get("unit", ""), spec.get("about", spec["name"]), bool(spec.get("stretch")),
                            int(spec.get("samples", 0)), spec.get("statistic", ""), spec.get("corners", []), at))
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
    sample = int(match[5]) if match[5] else 0
    statistic = f"{match[3]} of {match[4]}" if match[3] else ""
    return Place(match[1], at, sample, statistic)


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
        figure = number(value, f"{path}, line {index}")
        if place in values.setdefault(row, {}):
            raise DatasheetError(f"{path}, line {index}: {row} at {where} is given twice")
        values[row][place] = (figure, unit, netlist)
    return values


def expected_places(row):
    """Every place at which a row is judged."""
    keys = sorted(row.at)
    combinations = [tuple(zip(keys, combination)) for combination in itertools.product(*(row.at[key] for key in keys))]
    places = []
    for corner in row.corners:
        for at in combinations or [()]:
            at = tuple((key, float(value)) for key, value in at)
            if row.samples and row.statistic:
                places.append(Place(corner, at, 0, f"{row.statistic} of {row.samples}"))
            elif row.samples:
                places += [Place(corner, at, sample) for sample in range(1, row.samples + 1)]
            else:
                places.append(Place(corner, at))
    return places


# ------------------------------------------------------------------------------
# table.md
# ------------------------------------------------------------------------------

def read_table(path):
    """Status of each row of the run's table, in the order of the configuration."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-: ") for cell in cells[1]):
        raise DatasheetError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    for index, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER) or not row[7]:
            raise DatasheetError(f"{path}, line {index}: unparsed row {lines[index - 1]!r}")
    return [dict(zip(TABLE_HEADER, row)) for row in cells[2:]]


def match_table(path, table, rows):
    """Status of each row, after checking that the table lists the configuration's rows in order."""
    if len(table) != len(rows):
        raise DatasheetError(f"{path} lists {len(table)} rows and the configuration {len(rows)}")
    status = {}
    for entry, row in zip(table, rows):
        limit = re.fullmatch(rf"at (most|least) ({NUMBER})", entry["Limit"])
        if entry["Row"] != row.about or not limit or limit[1] != ("most" if row.kind == "max" else "least") \
                or float(limit[2]) != row.limit:
            raise DatasheetError(f"{path}: the row {entry['Row']!r} ({entry['Limit']}) is not {row.name} of the configuration")
        status[row.name] = entry["Status"]
    return status


# ------------------------------------------------------------------------------
# report.json and pending
# ------------------------------------------------------------------------------

def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    for key in ("verdict", "checks", "not_run"):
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
# Converter bench
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class ConverterRun:
    applied_lsb: list
    frame_codes: list
    inputs_lsb: list
    codes: list
    code_error_lsb: float
    gain: float
    power_uw: float
    logic_power_uw: float


def exact_figures(text, names, path):
    """Figures printed once each as 'name = number'; any other such line is garbled."""
    found = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        match = spicelog.FIGURE.match(line)
        if not match:
            raise DatasheetError(f"{path}: unparsed figure line {line.strip()!r}")
        found.setdefault(match[1], []).append(number(match[2], f"{path}, {match[1]}"))
    values = {}
    for name in names:
        if len(found.get(name, [])) != 1:
            raise DatasheetError(f"{path} gives the figure {name} {len(found.get(name, []))} times, not once")
        values[name] = found[name][0]
    return values


def read_converter(folder):
    """Inputs and codes in the order applied and in rising order, fit and power of one converter run."""
    run_log, post_log = folder / "run.log", folder / "post.log"
    inputs = [f"input_lsb_{index}" for index in range(DC_INPUTS)]
    frames = [f"frame_code_{index}" for index in range(DC_INPUTS)]
    try:
        run = spicelog.read(read_text(run_log), inputs + frames + ["power_uw", "logic_power_uw"], "frames_read")
    except spicelog.LogError as error:
        raise DatasheetError(f"{run_log}: {error}") from None
    codes = [f"code_{index}" for index in range(DC_INPUTS)]
    post = exact_figures(read_text(post_log), codes + ["code_error_lsb", "gain"], post_log)
    if any(value != int(value) for value in [post[name] for name in codes] + [run[name] for name in frames]):
        raise DatasheetError(f"{folder}: a code is not an integer")
    applied = [run[name] for name in inputs]
    return ConverterRun(applied, [int(run[name]) for name in frames], sorted(applied),
                        [int(post[name]) for name in codes], post["code_error_lsb"], post["gain"],
                        run["power_uw"], run["logic_power_uw"])


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

OFFSET_LINE = re.compile(rf"^offset at ({NUMBER}) V: ({NUMBER}) mV$")
NOISE_LINE  = re.compile(rf"^noise at ({NUMBER}) V: ({NUMBER}) mV rms \(\.noise estimate\)$")
DELAY_LINE  = re.compile(rf"^decision time at ({NUMBER}) V: ((?:{NUMBER}, )*{NUMBER}) ns at ((?:{NUMBER}, )*{NUMBER}) V; "
                         rf"fit ({NUMBER}) ns \+ ({NUMBER}) ns \* ln\(1 mV / overdrive\)$")
CODES_LINE  = re.compile(r"^codes on (transistors|the model):\s+(\d+(?: \d+)*)$")
PREFIXES    = ("offset at", "noise at", "decision time at", "codes on")
FIGURES_MARK = "Figures from the real-number model"
CORNER_FIGURES = ("sndr_db", "sfdr_db", "enob_bits", "dnl_lsb", "inl_lsb", "agreement_lsb")
SAMPLE_FIGURES = ("dnl_lsb", "inl_lsb")


@dataclasses.dataclass
class Delay:
    overdrives_v: list
    times_ns: list
    base_ns: float
    tau_ns: float


@dataclasses.dataclass
class ModelRun:
    offsets_mv: dict
    noises_mv: dict
    delays: dict
    transistor_codes: list
    model_codes: list
    figures: dict


def read_model_log(path, mismatch):
    """The model bench's printout at a corner, or under a mismatch sample."""
    text = read_text(path)
    offsets, noises, delays, codes = {}, {}, {}, {}
    marks = 0
    for line in (line.strip() for line in text.splitlines()):
        if line.startswith("model:"):
            raise DatasheetError(f"{path}: the bench failed: {line}")
        if line.startswith(FIGURES_MARK):
            marks += 1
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
            delays[float(match[1])] = Delay(overdrives, times, float(match[4]), float(match[5]))
        elif match := CODES_LINE.match(line):
            codes[match[1]] = [int(value) for value in match[2].split()]
        else:
            raise DatasheetError(f"{path}: unparsed line {line!r}")

    if marks != 1:
        raise DatasheetError(f"{path} has {marks} '{FIGURES_MARK}' lines, not one, so the run was cut short")
    figures = exact_figures(text, SAMPLE_FIGURES if mismatch else CORNER_FIGURES, path)
    if len(offsets) < 2:
        raise DatasheetError(f"{path} gives the offset at {len(offsets)} common modes")
    if not mismatch:
        if set(noises) != set(offsets):
            raise DatasheetError(f"{path} gives the noise at {sorted(noises)} V and the offset at {sorted(offsets)} V")
        if not delays:
            raise DatasheetError(f"{path} has no decision time line")
        for side in ("transistors", "the model"):
            if len(codes.get(side, [])) != DC_INPUTS:
                raise DatasheetError(f"{path} gives {len(codes.get(side, []))} codes on {side}, not {DC_INPUTS}")
    return ModelRun(offsets, noises, delays, codes.get("transistors", []), codes.get("the model", []), figures)


def read_record(path):
    try:
        return coderecord.load(path, BITS)[1]
    except OSError as error:
        raise DatasheetError(f"{path} can't be read: {error.strerror}") from None
    except coderecord.RecordError as error:
        raise DatasheetError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

GDS_UNITS, GDS_ENDLIB, GDS_XY = 0x03, 0x04, 0x10


def read_gds_size(path):
    """Width and height in um of everything drawn in a flat GDS file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DatasheetError(f"{path} can't be read: {error.strerror}") from None
    position, unit, x, y = 0, None, [], []
    while True:
        if position + 4 > len(data):
            raise DatasheetError(f"{path} ends before its ENDLIB record, so it was cut short")
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or position + length > len(data):
            raise DatasheetError(f"{path}: a record at byte {position} runs past the end of the file")
        body = data[position + 4:position + length]
        if kind == GDS_UNITS:
            unit = gds_real(body[8:16])
        elif kind == GDS_XY:
            points = struct.unpack(f">{len(body) // 4}i", body)
            x += points[0::2]
            y += points[1::2]
        elif kind == GDS_ENDLIB:
            break
        position += length
    if unit is None or not x:
        raise DatasheetError(f"{path} has no units or no drawn shape")
    return (max(x) - min(x)) * unit * 1e6, (max(y) - min(y)) * unit * 1e6


def gds_real(raw):
    """An eight-byte GDS real: sign, excess-64 base-16 exponent, 56-bit fraction."""
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    return sign * int.from_bytes(raw[1:], "big") / 2 ** 56 * 16.0 ** exponent


# ==============================================================================
# Run
# ==============================================================================

@dataclasses.dataclass
class Run:
    configuration: Configuration
    values: dict
    status: dict
    report: dict
    finished: datetime


def spec_item(run, name):
    for item in run.report["checks"].get("spec", {}).get("items", []):
        if item["name"] == name:
            return item
    return None


def pending_reason(run, row, pending):
    """Why a row may lack figures: its pending reason, or None."""
    if row.stretch:
        return dict(pending).get(row.name)
    item = spec_item(run, row.name)
    if item and item["status"] == "fail":
        return item.get("pending")
    return None


def read_run(folder, configuration, pending):
    values = read_values(folder / "spec" / "values.csv")
    status = match_table(folder / "spec" / "table.md", read_table(folder / "spec" / "table.md"), configuration.rows)
    report = read_report(folder / "report.json")
    run = Run(configuration, values, status, report,
              datetime.fromtimestamp((folder / "report.json").stat().st_mtime, timezone.utc))

    known = {row.name for row in configuration.rows}
    unknown = set(values) - known
    if unknown:
        raise DatasheetError(f"{folder}: values.csv holds rows {sorted(unknown)} that the configuration lacks")
    for row in configuration.rows:
        expected = expected_places(row)
        found = values.get(row.name, {})
        extra = set(found) - set(expected)
        if extra:
            raise DatasheetError(f"{folder}: {row.name} has figures at unexpected places {sorted(map(str, extra))}")
        for _, unit, _ in found.values():
            if unit != row.unit:
                raise DatasheetError(f"{folder}: {row.name} is given in {unit!r}, not {row.unit!r}")
        if len(found) < len(expected) and pending_reason(run, row, pending) is None:
            raise DatasheetError(f"{folder}: {row.name} has {len(found)} of {len(expected)} figures in "
                                 f"values.csv and is not pending")
    return run


def run_commit(runs):
    """Short commit checked out where the runs lie, and the top of that checkout."""
    try:
        top = subprocess.run(["git", "-C", str(runs), "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, check=True).stdout.strip()
        commit = subprocess.run(["git", "-C", str(runs), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no git commit can be found for {runs}: {error}") from None
    return commit, Path(top)


def changed_inputs(runs, top):
    """Source files that the runs read and that differ from the checkout now."""
    changed = set()
    for run in runs.values():
        for path, digest in run.report.get("inputs", {}).items():

            # Build outputs are made again from the sources on every make,
            # and Magic stamps the time into the GDS, so only sources count
            if Path(path).parts[0] == "build":
                continue
            file = top / path
            if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
                changed.add(str(Path(path)))
    return sorted(changed)


# ==============================================================================
# Formatting
# ==============================================================================

def fmt(value):
    """Three significant digits, trailing zeros kept; whole numbers and values from 100 up as integers."""
    if float(value) == int(value) or abs(value) >= 99.95:
        return f"{value:.0f}"
    return f"{value:#.3g}"


def limit_text(row):
    return f"{'at most' if row.kind == 'max' else 'at least'} {row.limit:g}"


def at_text(at):
    return ", ".join(f"{value:g} V" if key == "cm" else f"{key}={value:g}" for key, value in at)


def title(number, text, underline="="):
    heading = f"{number} {text}"
    return ["", heading, underline * len(heading), ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else []) + [""]


def list_table(intro, header, rows, widths=None):
    lines = paragraph(intro) + [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError(f"a table row has {len(row)} cells for {len(header)} columns")
        for index, cell in enumerate(row):
            bullet = "*" if index == 0 else " "
            lines.append(f"   {bullet} - {cell}".rstrip())
    return lines + [""]


def picture(name, caption, width="90%"):
    return [f".. figure:: {name}", f"   :width: {width}", ""] + ["   " + line for line in paragraph(caption)[:-1]] + [""]


def literal(block):
    return ["::", ""] + ["    " + line if line else "" for line in block.splitlines()] + [""]


# ==============================================================================
# Sources of the design
# ==============================================================================

def subckt_ports(path, name):
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return ports
    raise DatasheetError(f"{path} has no .subckt {name}")


def bus_names(ports):
    """Ports with bit numbers grouped into buses, as name[high:low]."""
    grouped = []
    for key, members in itertools.groupby(ports, key=lambda port: re.sub(r"\d+$", "", port)):
        members = list(members)
        if len(members) > 1:
            bits = [int(re.search(r"(\d+)$", member)[1]) for member in members]
            grouped.append(f"{key}[{bits[0]}:{bits[-1]}]")
        else:
            grouped += members
    return grouped


def module_ports(path, bits=BITS):
    """(direction, name, width) of each port of a SystemVerilog module header."""
    ports = []
    for match in re.finditer(r"^\s*(input|output)\s+logic\s*(\[[^\]]*\])?\s*(\w+)", read_text(path), re.M):
        width = ""
        if match[2]:
            high = re.fullmatch(r"\[\s*BITS\s*-\s*(\d+)\s*:\s*0\s*\]", match[2])
            if not high:
                raise DatasheetError(f"{path}: unparsed width {match[2]} of {match[3]}")
            width = f"[{bits - int(high[1])}:0]"
        ports.append((match[1], match[3], width))
    if not ports:
        raise DatasheetError(f"{path} has no port")
    return ports


def resistance(path, name):
    """Value in ohm of a resistor of a deck."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+({NUMBER})(k|meg)?\s*$", read_text(path), re.M | re.I)
    if not match:
        raise DatasheetError(f"{path} has no resistor {name} with a plain value")
    scale = SPICE_SCALES[(match[2] or "").lower()]
    return f"{float(match[1]) * scale:g}"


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
    """Writes a plot with a 64-colour palette, which keeps it to a few tens of kB."""
    from PIL import Image

    buffer.seek(0)
    with Image.open(buffer) as image:
        palette = image.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    palette.save(path, format="PNG", optimize=True)


def plot_converter(converters, path):
    figure = new_figure(4.5)
    codes_axes, error_axes = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    span = np.linspace(-2 ** (BITS - 1), 2 ** (BITS - 1), 1025)
    codes_axes.plot(span, np.clip(np.floor(span + 2 ** (BITS - 1)), 0, 2 ** BITS - 1), color="0.6",
                    linewidth=0.8, label="ideal")
    for (corner, run), marker in zip(converters.items(), "os^"):
        inputs = np.array(run.inputs_lsb)
        ideal = np.floor(inputs + 2 ** (BITS - 1))
        codes_axes.plot(inputs, run.codes, marker, markersize=4, fillstyle="none", label=corner)
        error_axes.plot(inputs, np.array(run.codes) - ideal, marker + "-", markersize=4, fillstyle="none",
                        linewidth=0.6, label=corner)
    codes_axes.set_ylabel("code")
    codes_axes.legend(fontsize=7)
    error_axes.set_ylabel("code - ideal")
    error_axes.set_xlabel("differential input (LSB)")
    for axes in (codes_axes, error_axes):
        axes.grid(True, linewidth=0.3)
    codes_axes.set_title("Converter on transistors, extracted core, ten DC inputs", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def plot_delay(models, path):
    figure = new_figure()
    axes = figure.add_subplot()
    for (corner, model), colour in zip(models.items(), ("C0", "C1", "C2")):
        for (level, delay), style in zip(sorted(model.delays.items(), reverse=True), ("-", "--", ":")):
            drive = np.array(delay.overdrives_v)
            span = np.geomspace(drive.min(), drive.max(), 50)
            axes.semilogx(drive * 1e3, delay.times_ns, "o", color=colour, markersize=3)
            axes.semilogx(span * 1e3, delay.base_ns + delay.tau_ns * np.log(1e-3 / span), style, color=colour,
                          linewidth=0.8, label=f"{corner}, {level:g} V")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Comparator decision time, extracted core: points simulated, lines fitted", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# ==============================================================================
# Datasheet
# ==============================================================================

@dataclasses.dataclass
class Inputs:
    folder: Path
    runs: dict
    pending: list
    commit: str
    changed: list
    converters: dict
    models: dict
    samples: dict
    gds_size: tuple


def gather(runs_folder, root=ROOT):
    pending = read_pending(root / "signoff" / "pending")
    runs = {name: read_run(runs_folder / name, read_configuration(root / "signoff" / f"{name}.toml", root), pending)
            for name in CONFIGURATIONS}
    main = runs[MAIN]
    commit, top = run_commit(runs_folder)
    spec = runs_folder / MAIN / "spec"

    # Bench folders, wherever the run has figures of the bench
    converters, models, samples = {}, {}, {}
    if bench_ran(main, "converter"):
        converters = {corner: read_converter(spec / "converter" / corner) for corner in main.configuration.corners}
    if bench_ran(main, "model"):
        # The model bench takes the converter bench's inputs in the same order
        if not converters:
            raise DatasheetError("the run has model figures but no converter figures, which give the DC inputs")
        for corner in main.configuration.corners:
            models[corner] = read_model_log(spec / "model" / corner / "command.log", mismatch=False)
        for row in main.configuration.rows:
            if row.bench == "model" and row.samples:
                for sample in range(1, row.samples + 1):
                    folder = spec / "model" / f"{row.corners[0]}_sample_{sample}"
                    samples[sample] = read_model_log(folder / "command.log", mismatch=True)
        check_model_rows(main, models, samples)

    gds = runs_folder / "core" / "cells" / "core" / "flat.gds"
    return Inputs(runs_folder, runs, pending, commit, changed_inputs(runs, top), converters, models, samples,
                  read_gds_size(gds))


def bench_ran(run, bench):
    return any(run.values.get(row.name) for row in run.configuration.rows if row.bench == bench)


def check_model_rows(run, models, samples):
    """The bench folders must be those of the run's figures."""
    for row in run.configuration.rows:
        if row.bench != "model":
            continue
        for place, (value, _, _) in run.values.get(row.name, {}).items():
            source = samples.get(place.sample) if place.sample else models.get(place.corner)
            if source is None or row.figure not in source.figures:
                raise DatasheetError(f"values.csv has {row.name} at {place.corner} sample {place.sample}, "
                                     f"which no model bench folder gives")
            if not math.isclose(source.figures[row.figure], value, rel_tol=1e-4, abs_tol=1e-6):
                raise DatasheetError(f"{row.name} reads {value} in values.csv and {source.figures[row.figure]} in "
                                     f"the model bench folder, so they come from different runs")


# ------------------------------------------------------------------------------
# Row cells
# ------------------------------------------------------------------------------

def row_cell(run, row, corner):
    """What a row reads at one corner: a figure, a worst over samples, or 'not measured'."""
    if corner not in row.corners:
        return ""
    found = run.values.get(row.name, {})
    expected = [place for place in expected_places(row) if place.corner == corner]
    groups = {}
    for place in expected:
        groups.setdefault(place.at, []).append(place)
    parts = []
    for at, places in groups.items():
        present = {place.sample: found[place][0] for place in places if place in found}
        if not present:
            text = "not measured"
        elif row.samples and not row.statistic:
            worst = corners.worst(present, row.kind)[1]
            text = f"{fmt(worst)}, worst of {len(present)} samples"
            if len(present) < len(places):
                text += f" ({len(places) - len(present)} not measured)"
        else:
            text = fmt(next(iter(present.values())))
        parts.append(f"{text} at {at_text(at)}" if len(groups) > 1 else text)
    return "; ".join(parts)


def worst_value(run, row):
    """Worst figure of a row over every place, and its place; None if none was measured."""
    found = run.values.get(row.name, {})
    if not found:
        return None
    place = corners.worst({key: value[0] for key, value in found.items()}, row.kind)[0]
    return found[place][0], place


def status_text(run, row):
    """signoff's status of a row, less its netlist label, which the netlist column gives."""
    status = run.status[row.name].replace(" (stretch)", "").replace(" on the schematic", "")
    return f"{status}, stretch" if row.stretch else status


def netlist_of(row):
    key = (row.configuration, row.bench)
    if key not in NETLISTS:
        raise DatasheetError(f"the datasheet has no words for the netlist of bench {row.bench} in {row.configuration}")
    return NETLISTS[key]


def find_row(runs, configuration, name):
    for row in runs[configuration].configuration.rows:
        if row.name == name:
            return row
    raise DatasheetError(f"signoff/{configuration}.toml has no row {name}")


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

DIAGRAM = """\
vinp --[sampling switch]--+-- topp ---------------+
                          |                       |
                   [cdac P, 128 units]      [comparator]--[decision latch]--> outp, outn --> logic
                   [reference drivers P]          ^
                                             [clock buffer]<-- clk, en
vinn --[sampling switch]--+-- topn ---------------+
                   [cdac N, 128 units]
                   [reference drivers N]

logic (sar_control.sv): clk, rst_n, comp --> sample, en, dacp[6:0], dacn[6:0], code[7:0], eoc"""


def run_name(data):
    dates = sorted({run.finished.strftime("%Y-%m-%d") for run in data.runs.values()})
    when = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    return f"the sign-off run of commit {data.commit} on {when}"


def verdicts(data):
    return ", ".join(f"{name} {data.runs[name].report['verdict']}" for name in CONFIGURATIONS)


def section_design(data):
    main = data.runs[MAIN]
    corner_list = main.configuration.corners.values()
    vdd = [corner["vdd"] for corner in corner_list]
    temperature = [corner["temp"] for corner in corner_list]
    vref = next(iter(corner_list))["params"]["vref"]
    lsb_mv = 2 * vref / 2 ** BITS * 1e3

    def key(configuration, name, label):
        row = find_row(data.runs, configuration, name)
        worst = worst_value(data.runs[configuration], row)
        if worst is None:
            return [label, "not measured", row.unit, limit_text(row), "see section 12"]
        value, place = worst
        where = place.corner + (f", {at_text(place.at)}" if place.at else "")
        return [label, fmt(value), row.unit, limit_text(row), f"{netlist_of(row)}, {where}"]

    lines = title(1, "Design")
    lines += paragraph(
        "fulsar is an 8-bit, 100 kS/s fully differential SAR ADC hard macro on SKY130 for wearable ECG and EEG "
        "acquisition.")
    lines += list_table(
        f"The key figures are given in the following table. The design figures are fixed by the specification, "
        f"and the measured ones come from {run_name(data)}, at the worst place of each row.",
        ["Parameter", "Value", "Unit", "Limit", "Netlist and place"],
        [["Resolution", str(BITS), "bit", "", ""],
         ["Sample rate", "100", "kS/s", "", "1 MHz clock, ten cycles a frame"],
         ["Full scale, differential", f"{2 * vref:g}", "V peak-to-peak", "", f"VREF = {vref:g} V"],
         ["LSB", f"{lsb_mv:.2f}", "mV", "", ""],
         ["Supply", f"{min(vdd):g} to {max(vdd):g}", "V", "", ""],
         ["Temperature", f"{min(temperature):g} to {max(temperature):g}", "C", "", ""],
         key(MAIN, "converter_error", "Code error after best-fit gain and offset"),
         key(MAIN, "power", "Analog supply plus reference power"),
         key(MAIN, "model_sndr", "SNDR on the model"),
         key(MAIN, "comparator_noise", "Comparator noise (.noise estimate)"),
         key(MAIN, "comparator_offset_sigma", "Comparator offset sigma, untrimmed"),
         ["Core area", fmt(data.gds_size[0] * data.gds_size[1]), "um2", "", "drawn core"]],
        [30, 14, 12, 14, 30])
    lines += paragraph(
        "Each input is sampled on the top plate of a binary-weighted array of 128 MIM units per side, and the "
        "bottom plates are switched from VREF to ground one bank at a time (monotonic switching). A PMOS-input "
        "StrongARM comparator with a set-reset decision latch resolves each bit, and the conversion control is "
        "synthesisable SystemVerilog. Every analog block is differential, so supply and common-mode "
        "disturbances reach the code only through mismatch. The block diagram of the macro and its conversion "
        "control is shown below.")
    lines += literal(DIAGRAM)
    return lines


def section_pins(data):
    ports = bus_names(subckt_ports(ROOT / "circuit" / "fulsar.spice", "fulsar"))
    if set(ports) != set(MACRO_PINS):
        raise DatasheetError(f"circuit/fulsar.spice has the ports {ports}, and the datasheet describes {list(MACRO_PINS)}")
    logic = module_ports(ROOT / "logic" / "sar_control.sv")
    if {name for _, name, _ in logic} != set(LOGIC_PINS):
        raise DatasheetError(f"logic/sar_control.sv has the ports {[name for _, name, _ in logic]}, "
                             f"and the datasheet describes {list(LOGIC_PINS)}")

    lines = title(2, "Pins")
    lines += list_table(
        "The macro's pins are given in the following table, in the order of the subcircuit. The logic pins "
        "(clk, en, sample, dacp, dacn, outp) swing between ground and the supply.",
        ["Pin", "Direction", "Function"],
        [[f"``{port}``", *MACRO_PINS[port]] for port in ports], [18, 14, 68])
    lines += list_table(
        "The conversion control (module ``sar_control``, parameter BITS = 8) has the pins in the following table.",
        ["Pin", "Direction", "Function"],
        [[f"``{name}{width}``", direction, LOGIC_PINS[name]] for direction, name, width in logic], [18, 14, 68])
    return lines


def timing_diagram():
    """One frame and the first cycle of the next, six characters a cycle."""
    high, low, blank = "\u203e" * 6, "_" * 6, " " * 6
    cycles = list(range(10)) + [0]

    def plates(index, cycle):
        if index == 0:
            return "VREF  "
        if index == len(cycles) - 1:
            return "|VREF "
        return f"|b{9 - cycle}   " if cycle >= 3 else blank

    rows = {
        "time (us)":  [f"{index:<6}" for index in range(len(cycles))],
        "cycle":      [f"{cycle:<6}" for cycle in cycles],
        "clk":        [high[:3] + low[:3] for _ in cycles],
        "sample":     [high if cycle < 2 else low for cycle in cycles],
        "en":         [high if cycle >= 2 else low for cycle in cycles],
        "evaluate":   [f"   d{9 - cycle} " if cycle >= 2 else blank for cycle in cycles],
        "dacp, dacn": [plates(index, cycle) for index, cycle in enumerate(cycles)],
        "eoc":        [high if index == len(cycles) - 1 else low for index in range(len(cycles))],
    }
    return "\n".join(f"{name:<12}{''.join(row)}".rstrip() for name, row in rows.items())


def section_operation(data):
    vref = next(iter(data.runs[MAIN].configuration.corners.values()))["params"]["vref"]
    lsb_mv = 2 * vref / 2 ** BITS * 1e3
    sources = ROOT / "bench" / "converter_sources.inc"
    lines = title(3, "Operation and Timing")
    lines += paragraph(
        "A conversion frame is ten cycles of the 1 MHz clock, two to sample and eight to decide. The logic "
        "registers on the rising edge, and the comparator evaluates while the clock is low. The clock buffer "
        "gates the comparator clock with en, which changes only while the clock is high. The logic takes each "
        "decision at the rising edge that also returns the comparator to reset, and the decision latch holds "
        "it until the next evaluation.")
    lines += list_table(
        "The frame is given in the following table. Cycle k starts at the rising clock edge at k us.",
        ["Cycle", "sample", "en", "Comparator", "Bottom plates"],
        [["0, 1", "1", "0", "reset", "all at VREF, top plates track the inputs"],
         ["2", "0", "1", "decides d7 at 2.5 us", "all at VREF, switches open at the rising edge"],
         ["3 to 9", "0", "1", "decides d6 to d0", "at each rising edge the bank after the last decision (64 units "
          "down to 1) is grounded on the side that was higher"],
         ["next 0", "1", "0", "reset", "code and eoc are updated, every plate returns to VREF"]],
        [12, 10, 8, 25, 45])
    lines += paragraph(
        "The timing of one frame is drawn below. The row marked evaluate gives the decision taken in each low "
        "clock phase, and bN marks the edge at which bank N is grounded.")
    lines += literal(timing_diagram())
    lines += paragraph(
        f"The output code is offset binary. Code c covers a differential input from (c - 128) LSB to "
        f"(c - 127) LSB, and 1 LSB is {lsb_mv:.2f} mV at VREF = {vref:g} V. The decision bits d7 to d1 are "
        f"the dacp bits of the frame, and d0 is the last decision.")
    lines += list_table(
        "The testbenches drive the macro through the source resistances in the following table, with real "
        "edges, and every figure of this datasheet holds with them.",
        ["Source", "Resistance (ohm)", "Drive"],
        [["Clock", resistance(sources, "rclock"), "1 MHz, 50 % duty, 2 ns edges"],
         ["Reference VREF", resistance(sources, "rref"), "no decoupling inside the macro"],
         ["Inputs vinp, vinn", f"{resistance(ROOT / 'bench' / 'converter.sp', 'rinp')} each",
          "50 ns steps between DC levels"],
         ["Supplies VDDA, VDDD", "none", "ideal sources"]],
        [30, 25, 45])
    return lines


def ordered_rows(data):
    """Rows of the main configuration, each followed by the rows of the same name in the others."""
    rows = [(MAIN, row) for row in data.runs[MAIN].configuration.rows]
    for name in CONFIGURATIONS[1:]:
        for row in data.runs[name].configuration.rows:
            last = max((index for index, (_, other) in enumerate(rows) if other.name == row.name), default=len(rows) - 1)
            rows.insert(last + 1, (name, row))
    return rows


def section_electrical(data):
    main = data.runs[MAIN]
    corner_names = list(main.configuration.corners)
    lines = title(4, "Electrical Characteristics")
    lines += paragraph(
        "The converter rows simulate the core extracted from its layout, with the capacitor arrays and the "
        "reference drivers on their schematics, and the kit's buffers and inverters around the core from the "
        "kit's own layout. The sign-off tool labels these rows \"schematic\", because the arrays and drivers "
        "are schematics, and the comparator rows \"configured\", which names the netlists of the configuration "
        "and here means the extracted core. In this datasheet \"extracted\" means "
        "the extracted core, \"schematic\" the core on its schematic, and \"model\" the real-number model fitted "
        "at the same corner. A row judged under mismatch gives its worst sample, or its sigma, at tt_1v80_27.")
    body = []
    for configuration, row in ordered_rows(data):
        run = data.runs[configuration]
        about = row.about[0].upper() + row.about[1:]
        body.append([f"{about}{', stretch row' if row.stretch else ''} (``{row.name}``)", limit_text(row), row.unit,
                     netlist_of(row), *[row_cell(run, row, corner) for corner in corner_names],
                     status_text(run, row)])
    lines += list_table(
        f"Every row of the specification and every own row is given in the following table, from "
        f"{run_name(data)} ({verdicts(data)}). Stretch rows are printed and gate nothing.",
        ["Parameter", "Limit", "Unit", "Netlist", *corner_names, "Status"], body,
        [30, 9, 5, 10, 12, 12, 12, 10])
    corner_rows = [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                    f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"]
                   for name, corner in main.configuration.corners.items()]
    lines += list_table("The corners are given in the following table.",
                        ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors, capacitors"], corner_rows,
                        [25, 15, 15, 20, 25])
    return lines


def section_comparator(data):
    lines = title(5, "Comparator")
    lines += paragraph(
        "The comparator figures of section 4 are taken on the extracted core with the array capacitance on its "
        "top plates. The noise is an estimate, because ngspice has no periodic noise analysis. It is the latch "
        "output noise from .noise at the balanced regeneration-phase bias point, band-limited by the "
        "integration time and referred to the input by the integration gain, plus the input pair's thermal "
        "noise during the integration.")
    if not data.models:
        lines += paragraph("The sweeps of offset, noise and decision time come from the model bench, which has no "
                           "figure in this run (section 12).")
        return lines

    corner_names = list(data.models)
    levels = sorted(next(iter(data.models.values())).offsets_mv, reverse=True)
    for corner, model in data.models.items():
        if sorted(model.offsets_mv, reverse=True) != levels:
            raise DatasheetError(f"the model bench gives the offset at other common modes at {corner}")
    lines += list_table(
        f"The model bench's fit gives the offset and the noise against the top-plate common mode in the "
        f"following table, on the extracted core without mismatch, from {run_name(data)}. The common mode falls from 0.45 V at d7 "
        f"towards ground at d0.",
        ["Common mode (V)", *[f"Offset {corner} (mV)" for corner in corner_names],
         *[f"Noise {corner} (mV rms, .noise estimate)" for corner in corner_names]],
        [[f"{level:g}", *[fmt(data.models[corner].offsets_mv[level]) for corner in corner_names],
          *[fmt(data.models[corner].noises_mv[level]) for corner in corner_names]] for level in levels])

    delay_rows = []
    overdrives = None
    for corner, model in data.models.items():
        for level, delay in sorted(model.delays.items(), reverse=True):
            overdrives = overdrives or delay.overdrives_v
            if delay.overdrives_v != overdrives:
                raise DatasheetError(f"the model bench gives the decision time at other overdrives at {corner}")
            delay_rows.append([corner, f"{level:g}", *[f"{time:.1f}" for time in delay.times_ns],
                               f"{delay.base_ns:.2f} + {delay.tau_ns:.3f} ln(1 mV / overdrive)"])
    lines += list_table(
        f"The decision time against overdrive is given in the following table, from the same run. The model "
        f"takes the fitted line at each common mode.",
        ["Corner", "Common mode (V)", *[f"{drive * 1e3:g} mV (ns)" for drive in overdrives], "Fit (ns)"],
        delay_rows)
    lines += picture(PLOTS["delay"], "Comparator decision time against overdrive on the extracted core, at each "
                                    "corner and common mode.")
    return lines


def section_power(data):
    main = data.runs[MAIN]
    row = find_row(data.runs, MAIN, "power")
    lines = title(6, "Power")
    lines += paragraph(
        f"The power row counts the analog supply and the reference, averaged over ten whole frames of the "
        f"converter bench at 100 kS/s, and is judged at {', '.join(row.corners)}. The logic supply (VDDD) "
        f"feeds the kit buffers that drive the reference drivers' gates, and the power row does not count it.")
    if not data.converters:
        return lines + paragraph("The converter bench has no figure in this run (section 12).")
    corner_names = list(main.configuration.corners)
    lines += list_table(
        f"The power at each corner is given in the following table, from the converter bench of "
        f"{run_name(data)}, on the extracted core.",
        ["Supply", *[f"{corner} (uW)" for corner in corner_names], "Limit"],
        [["Analog supply plus reference", *[fmt(data.converters[corner].power_uw) for corner in corner_names],
          f"{limit_text(row)} {row.unit} at {', '.join(row.corners)}"],
         ["Logic supply", *[fmt(data.converters[corner].logic_power_uw) for corner in corner_names], "none"]])
    return lines


def section_supply(data):
    main = data.runs[MAIN]
    row = find_row(data.runs, MAIN, "converter_ripple")
    lines = title(7, "Supply Rejection")
    lines += paragraph(
        "The ripple bench converts the ten DC inputs clean and then again while VDDA and VDDD ride one "
        "disturbance together, a 50 mV sine at 113 kHz and a 50 mV droop of 1.3 us every 7.3 us. The figure is "
        "the largest input-referred change of the ten, code plus final top-plate residue. The reference is not "
        "disturbed, because the codes are ratiometric to it. Without mismatch both halves of the converter see "
        "the disturbance alike, so the row is judged over fixed-seed mismatch samples.")
    found = main.values.get(row.name, {})
    if not found:
        return lines + paragraph("The row has no figure in this run (section 12).")
    places = sorted(found, key=lambda place: place.sample)
    lines += list_table(
        f"The change under the disturbance in each of the {len(places)} mismatch samples at "
        f"{places[0].corner} is given in the following table, from {run_name(data)}, on the extracted core. "
        f"The limit is {limit_text(row)} {row.unit}.",
        ["Sample", *[str(place.sample) for place in places]],
        [[f"Change ({row.unit})", *[fmt(found[place][0]) for place in places]]])
    return lines


def section_mismatch(data):
    main, schematic = data.runs[MAIN], data.runs["fulsar_schematic"]
    lines = title(8, "Mismatch")
    lines += paragraph(
        "Mismatch is simulated with fixed seeds at tt_1v80_27. The offset is searched at the two ends of the "
        "top-plate common mode, 0.45 V at the first decision and 0.01 V at the last, and the drift is one "
        "sample's change between them.")
    body = []
    for configuration, run in ((MAIN, main), ("fulsar_schematic", schematic)):
        for name in ("comparator_offset_sigma", "comparator_offset_drift"):
            row = find_row(data.runs, configuration, name)
            body.append([f"{row.about[0].upper()}{row.about[1:]}", netlist_of(row),
                         row_cell(run, row, row.corners[0]), row.unit, limit_text(row)])
    for name in ("converter_error_mismatch", "model_dnl_stretch"):
        row = find_row(data.runs, MAIN, name)
        body.append([f"{row.about[0].upper()}{row.about[1:]}", netlist_of(row),
                     row_cell(main, row, row.corners[0]), row.unit, limit_text(row)])
    lines += list_table(
        f"The figures under mismatch are given in the following table, from {run_name(data)}.",
        ["Parameter", "Netlist", "Figure", "Unit", "Limit"], body, [40, 14, 26, 8, 12])

    if data.samples:
        dnl = [sample.figures["dnl_lsb"] for sample in data.samples.values()]
        inl = [sample.figures["inl_lsb"] for sample in data.samples.values()]
        lines += list_table(
            f"The DNL and INL on the model fitted to each of the {len(data.samples)} mismatch samples, from a "
            f"code-density ramp, are summed up in the following table.",
            ["Figure", "Least (LSB)", "Median (LSB)", "Largest (LSB)"],
            [["Largest DNL magnitude", fmt(min(dnl)), fmt(float(np.median(dnl))), fmt(max(dnl))],
             ["Largest INL magnitude", fmt(min(inl)), fmt(float(np.median(inl))), fmt(max(inl))]])
        lines += picture(PLOTS["dnl"], f"DNL and INL against code on the model, every one of the "
                                      f"{len(data.samples)} mismatch samples overlaid.")
    else:
        lines += paragraph("The model bench has no figure in this run, so DNL and INL under mismatch are not "
                           "given (section 12).")
    return lines


def section_model(data, worst_corner):
    lines = title(9, "Model and Agreement")
    lines += paragraph(
        "The real-number SystemVerilog model runs the conversion control RTL (``sar_control``) around an "
        "analog part whose parameters are fitted at each corner from transistor runs of the same netlists. It "
        "holds the top-plate step of each bank on each side, its change with the plate voltage and the share "
        "of it that the other plate follows, the held "
        "differential voltage against the input level (offset, gain, square and cube terms) and slope, the "
        "shift of the sampled common mode, and the droop of each top plate. The comparator's offset and noise "
        "are interpolated against its common mode, and its decision time follows the fitted line of section 5. "
        "A decision slower than half a clock period leaves the previous one in the latch. Under a mismatch "
        "sample only the bank steps, sampling terms and offset are fitted again, and the model runs without "
        "comparator noise.")
    lines += paragraph(
        "The bank steps are fitted from a run of the whole top level with the real drivers, both arrays and "
        "the core in reset, so the top-plate parasitic is carried as a gain error. The spectrum is taken "
        "from a coherent record of 4096 samples at bin 383 (9.351 kHz at -0.5 dBFS), and the DNL and INL from "
        "the code density of a ramp that runs 1 % past both ends of the range.")
    if not data.models:
        lines += paragraph("The model bench has no figure in this run, so its figures and its agreement with "
                           "the transistors are not given (section 12).")
    else:
        corner_names = list(data.models)
        names = [("sndr_db", "SNDR", "dB"), ("sfdr_db", "SFDR", "dB"), ("enob_bits", "ENOB", "bit"),
                 ("dnl_lsb", "Largest DNL", "LSB"), ("inl_lsb", "Largest INL", "LSB"),
                 ("agreement_lsb", "Largest code difference from the transistors", "LSB")]
        lines += list_table(
            f"The model's figures at each corner are given in the following table, from {run_name(data)}.",
            ["Figure", "Unit", *corner_names],
            [[label, unit, *[fmt(data.models[corner].figures[name]) for corner in corner_names]]
             for name, label, unit in names])

        applied = data.converters[corner_names[0]].applied_lsb
        lsb_mv = 2 * next(iter(data.runs[MAIN].configuration.corners.values()))["params"]["vref"] / 2 ** BITS * 1e3
        order = np.argsort(applied)
        for corner in corner_names:
            if data.converters[corner].applied_lsb != applied:
                raise DatasheetError(f"the converter bench applied other DC inputs at {corner}")

            # The model bench prints the codes in the order applied, which only a rising result confirms
            rising = np.array(data.models[corner].transistor_codes)[order]
            if np.any(np.diff(rising) <= 0):
                raise DatasheetError(f"the model bench's transistor codes at {corner} do not rise with the converter "
                                     f"bench's inputs, so the two apply them in another order")
        table = []
        for index in order:
            cells = []
            for corner in corner_names:
                cells += [str(data.models[corner].transistor_codes[index]), str(data.models[corner].model_codes[index])]
            table.append([f"{applied[index]:g}", f"{applied[index] * lsb_mv:.1f}", *cells])
        header = ["Input (LSB)", "Input (mV)"]
        for corner in corner_names:
            header += [f"{corner} transistors", f"{corner} model"]
        lines += list_table(
            "The codes of the model and of the transistors (extracted core) on the ten DC inputs of the "
            "converter bench are given side by side in the following table.", header, table)
        lines += picture(PLOTS["spectrum"], f"Spectrum of the model at {worst_corner}, the corner with the lowest "
                                           f"SNDR.")
    if data.converters:
        lines += picture(PLOTS["converter"], "Codes against input on transistors (extracted core) at each corner, "
                                            "with the ideal staircase, and each code's distance from it.")
    return lines


def section_layout(data):
    core = data.runs["core"]
    width, height = data.gds_size
    checks = core.report["checks"]
    lines = title(10, "Layout")
    lines += paragraph(
        f"The core (comparator, clock buffer, decision latch and both sampling switches) is drawn in Magic Tcl "
        f"from the kit's device generators and measures {width:.1f} um by {height:.1f} um "
        f"({width * height:.0f} um2). The input pair is common-centroid, with dummies at the row ends, and "
        f"both halves of the comparator and both sampling switches are mirror images. The capacitor arrays "
        f"and the reference drivers are not drawn.")
    body = []
    for name, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
        if name not in checks:
            raise DatasheetError(f"the core's report has no {name} check")
        check = checks[name]
        text = "; ".join(item["text"] for item in check["items"]) or "no item"
        notes = "; ".join(check["notes"])
        body.append([label, check["status"], text + (f" (note: {notes})" if notes else "")])
    lines += list_table(
        f"The checks of the drawn core are given in the following table, from {run_name(data)} "
        f"(core {core.report['verdict']}).", ["Check", "Status", "Result"], body, [15, 10, 75])
    lines += picture(LAYOUT_PICTURE, "Layout of the drawn core.", "60%")
    return lines


def section_stability():
    lines = title(11, "Stability and Start-up")
    lines += paragraph(
        "The macro contains no feedback amplifier and no self-biased block, so no stability or start-up "
        "figure applies. The reference and the supplies come from outside the macro.")
    return lines


def section_open(data):
    lines = title(12, "Open Items")
    failed = []
    for name in CONFIGURATIONS:
        run = data.runs[name]
        for check_name, check in run.report["checks"].items():
            for item in check["items"]:
                if item["status"] == "fail":
                    failed.append([name, f"{check_name}: {item['name']}", item["text"],
                                   item.get("pending", "not pending, so the run fails")])
    stretch = []
    for configuration, row in ordered_rows(data):
        status = data.runs[configuration].status[row.name]
        if row.stretch and not status.startswith("met"):
            stretch.append([f"``{row.name}``", status.replace(" (stretch)", ""),
                            dict(data.pending).get(row.name, "")])
    parts = [[f"``{key}``", reason] for key, reason in data.pending if ":" not in key and key not in
             {row.name for _, row in ordered_rows(data)}]

    lines += paragraph(f"The verdicts of {run_name(data)} are {verdicts(data)}. Only a verdict of PASS is "
                       f"signed off, and OPEN means that every failed item stands in the open items.")
    if failed:
        lines += list_table("The items that failed in the run are given in the following table.",
                            ["Configuration", "Item", "Seen", "Reason"], failed, [14, 22, 32, 32])
    else:
        lines += paragraph("No item failed in the run.")
    if stretch:
        lines += list_table("The stretch rows that are not met are given in the following table.",
                            ["Row", "Status", "Reason"], stretch, [25, 20, 55])
    if parts:
        lines += list_table("The parts of the specification that are not built yet are given in the following "
                            "table.", ["Part", "Reason"], parts, [25, 75])
    if not (failed or stretch or parts):
        lines += paragraph("Nothing stays unmet.")
    return lines


def header_lines(data):
    lines = [".. " + "=" * 76, ".. datasheet.rst", ".. Datasheet of fulsar, generated by doc/datasheet.py",
             ".. " + "=" * 76, ""]
    note = (f"Generated from the sign-off runs ({', '.join(CONFIGURATIONS[:-1])} and {CONFIGURATIONS[-1]}) of "
            f"commit {data.commit}, "
            f"finished {run_name(data).rsplit(' on ', 1)[1]}. Edit doc/datasheet.py and run make datasheet, "
            f"not this file.")
    if data.changed:
        note += f" Files that the run read differ from commit {data.commit} now: {', '.join(data.changed)}."
    return lines + [".. " + line for line in paragraph(note)[:-1]]


def write_datasheet(data, out):
    """Datasheet and plots, written only once every one of them is made."""
    main = data.runs[MAIN]
    plots = {}

    worst_corner = None
    if data.models:
        sndr = {corner: model.figures["sndr_db"] for corner, model in data.models.items()}
        worst_corner = corners.worst(sndr, "min")[0]
        record = read_record(runs_spec(data) / "model" / worst_corner / "sine.txt")
        plots["spectrum"] = io.BytesIO()
        tone = spectrum.plot(record, spectrum.TONE_BIN, plots["spectrum"], title=f"Model, {worst_corner}")
        if not math.isclose(tone.sndr_db, sndr[worst_corner], abs_tol=0.01):
            raise DatasheetError(f"the sine record at {worst_corner} gives {tone.sndr_db:.3f} dB and the bench "
                                 f"{sndr[worst_corner]} dB")
        plots["delay"] = io.BytesIO()
        plot_delay(data.models, plots["delay"])
    if data.samples:
        dnl_row = next(row for row in main.configuration.rows if row.bench == "model" and row.samples)
        folders = [runs_spec(data) / "model" / f"{dnl_row.corners[0]}_sample_{sample}" for sample in data.samples]
        records = [read_record(folder / "ramp.txt") for folder in folders]
        plots["dnl"] = io.BytesIO()
        results = histogram.plot(records, plots["dnl"], title=f"Model, {len(records)} mismatch samples")
        for folder, result, sample in zip(folders, results, data.samples.values()):
            if not math.isclose(result.dnl_max_lsb, sample.figures["dnl_lsb"], rel_tol=1e-4, abs_tol=1e-6):
                raise DatasheetError(f"{folder}: ramp.txt gives a DNL of {result.dnl_max_lsb:.6g} LSB and the bench "
                                     f"{sample.figures['dnl_lsb']}")
    if data.converters:
        plots["converter"] = io.BytesIO()
        plot_converter(data.converters, plots["converter"])

    lines = header_lines(data)
    lines += ["", "=" * 16, "fulsar Datasheet", "=" * 16]
    lines += section_design(data) + section_pins(data) + section_operation(data) + section_electrical(data)
    lines += section_comparator(data) + section_power(data) + section_supply(data) + section_mismatch(data)
    lines += section_model(data, worst_corner) + section_layout(data) + section_stability() + section_open(data)
    while lines[-1] == "":
        lines.pop()

    # Files
    out.mkdir(parents=True, exist_ok=True)
    written = [out / "datasheet.rst"]
    written[0].write_text("\n".join(lines) + "\n")
    for name, buffer in plots.items():
        written.append(out / PLOTS[name])
        compact_png(buffer, written[-1])

    # A plot that this run can't give would be left from another run
    removed = []
    for name in set(PLOTS) - set(plots):
        if (out / PLOTS[name]).exists():
            (out / PLOTS[name]).unlink()
            removed.append(out / PLOTS[name])
    return written, removed


def runs_spec(data):
    return data.folder / MAIN / "spec"


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py", description="Datasheet of fulsar from the last sign-off run")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder of the sign-off runs (default: build/signoff)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the datasheet and plots (default: doc)")
    arguments = parser.parse_args(argv)
    try:
        data = gather(arguments.runs.resolve())
        written, removed = write_datasheet(data, arguments.out)
    except (DatasheetError, corners.CornerError, spectrum.SpectrumError, histogram.HistogramError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: from {run_name(data)} in {data.folder}")
    for path in written:
        print(f"datasheet: wrote {path}")
    for path in removed:
        print(f"datasheet: removed {path}, because the run has no figure for it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
