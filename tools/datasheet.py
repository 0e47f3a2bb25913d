#!/usr/bin/env python3
# ------------------------------------------------------------------
#  datasheet.py   builds doc/datasheet.rst from a whole run
# ------------------------------------------------------------------
"""Usage: python3 tools/datasheet.py RUN [--run-info FILE] [options]

RUN is the output folder of a whole `signoff run` of the models
configuration, for example build/signoff/woodgrain.
"""
import argparse
import csv
import datetime
import fnmatch
import math
import os
import re
import shlex
import sys
import textwrap
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from wgmeas import gm, table, trim_code  # noqa: E402
from wgmeas.table import DataError  # noqa: E402

RANGE_LABELS = {0: "25 uS", 1: "100 uS"}
RANGE_NAMES = {0: "low range", 1: "high range"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+) rng=(?P<rng>[0-9]+)"
                   r"(?: sample (?P<sample>[1-9][0-9]*))?")
RUN_KEYS = ("started", "finished", "wall_s")
STAMP = "%Y-%m-%dT%H:%M:%SZ"
LAYOUT_SIZE = re.compile(r"wg_input: (\S+) (\S+) (\S+) (\S+) um")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
RECORD_KEYS = ("thd_pct", "h2_dbc", "h3_dbc", "periods", "points")
GM_FALLS = (1, 10)
FIGURE_SIZE = (8, 3)
FIGURE_DPI = 100


# ------------------------------------------------------------------
#  numbers and text
# ------------------------------------------------------------------
def number(value, digits=3):
    """A value with `digits` significant figures, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return "0" if text.strip("-0.") == "" else text


def escape(text):
    # an underscore matters to reST only at the end of a word
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def literal(text):
    return f"``{text}``"


def markdown_to_rst(text):
    parts = re.split(r"(`[^`]+`)", text)
    return "".join(literal(part[1:-1]) if part.startswith("`") and part.endswith("`")
                   else escape(part) for part in parts)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise ValueError(f"table row {row} has {len(row)} cells, the header {len(header)}")
        for index, cell in enumerate(row):
            lead = "   * - " if index == 0 else "     - "
            lines.append(lead + (str(cell) if str(cell) else "\\ "))
    return "\n".join(lines)


def wall_time(seconds):
    minutes, seconds = divmod(seconds, 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def relative(path, start):
    return os.path.relpath(path, start).replace(os.sep, "/")


# ------------------------------------------------------------------
#  files
# ------------------------------------------------------------------
def read_text(path, what="file"):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise DataError(f"{path}: {what} not found") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not plain text") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None


def read_csv(path, columns):
    """Rows of a CSV file with exactly these columns, with their line numbers."""
    lines = read_text(path).splitlines()
    numbered = [(index + 1, line) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise DataError(f"{path}: file is empty")
    header_line, header = numbered[0]
    names = [name.strip() for name in next(csv.reader([header]))]
    if names != list(columns):
        raise DataError(f"{path}: line {header_line} is '{header}', not the header "
                        f"{','.join(columns)}")
    rows = []
    for line_number, line in numbered[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(columns):
            raise DataError(f"{path}: line {line_number} has {len(fields)} fields, "
                            f"not {len(columns)}: {line}")
        rows.append((line_number, dict(zip(columns, fields))))
    if not rows:
        raise DataError(f"{path}: header only, no rows")
    return rows


def finite(text, path, line_number, name):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DataError(f"{path}: line {line_number}: {name} '{text}' is not a finite number")
    return value


def check_png(path):
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(PNG_SIGNATURE))
    except FileNotFoundError:
        raise DataError(f"{path}: picture not found") from None
    if head != PNG_SIGNATURE:
        raise DataError(f"{path}: not a PNG picture")


# ------------------------------------------------------------------
#  configuration
# ------------------------------------------------------------------
class Spec:

    def __init__(self, entry, path, locked, corners):
        self.name = entry.get("name")
        figure = entry.get("figure", "")
        if not self.name or "." not in figure:
            raise DataError(f"{path}: [[spec]] {self.name or '?'} has no name or no "
                            "BENCH.FIGURE figure")
        self.bench = figure.split(".", 1)[0]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        if self.minimum is None and self.maximum is None:
            raise DataError(f"{path}: [[spec]] {self.name} has neither min nor max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.stretch = bool(entry.get("stretch", False))
        self.samples = int(entry.get("samples", 0))
        self.locked = locked
        ranges = entry.get("at", {}).get("rng")
        if ranges is None:
            raise DataError(f"{path}: [[spec]] {self.name} has no at.rng")
        self.ranges = tuple(ranges) if isinstance(ranges, list) else (ranges,)
        for rng in self.ranges:
            if rng not in RANGE_LABELS:
                raise DataError(f"{path}: [[spec]] {self.name}: rng = {rng} is neither 0 nor 1")
        self.corners = tuple(entry.get("corners", corners))
        unknown = [corner for corner in self.corners if corner not in corners]
        if unknown:
            raise DataError(f"{path}: [[spec]] {self.name} names corner {unknown[0]}, "
                            "which is not a [[corner]]")

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts)

    def outside(self, value):
        return ((self.minimum is not None and value < self.minimum)
                or (self.maximum is not None and value > self.maximum))

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


class Config:

    def __init__(self, path):
        self.path = path
        data = read_toml(path)
        parts = []
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            parts.append((name, read_toml(name), True))
        parts.append((path, data, False))

        self.name = data.get("name", os.path.splitext(os.path.basename(path))[0])
        self.kind = next((part.get("kind") for _, part, _ in parts if part.get("kind")), "")
        self.corners = []
        for part_path, part, _ in parts:
            for corner in part.get("corner", []):
                for key in ("name", "process", "vdd", "temp"):
                    if key not in corner:
                        raise DataError(f"{part_path}: a [[corner]] has no {key}")
                self.corners.append(corner)
        if not self.corners:
            raise DataError(f"{path}: no [[corner]] in the configuration or its includes")
        names = [corner["name"] for corner in self.corners]
        typical = [corner["name"] for corner in self.corners if corner["process"] == "tt"]
        if len(typical) != 1:
            raise DataError(f"{path}: {len(typical)} corners of process tt, not one")
        self.typical = typical[0]

        self.specs = []
        self.benches = set()
        self.cells = []
        for part_path, part, locked in parts:
            self.specs += [Spec(entry, part_path, locked, names) for entry in part.get("spec", [])]
            self.benches |= {bench.get("name") for bench in part.get("bench", [])}
            self.cells += part.get("cell", [])
        if not self.specs:
            raise DataError(f"{path}: no [[spec]] row")

    def spec(self, name):
        for spec in self.specs:
            if spec.name == name:
                return spec
        return None

    def corner(self, name):
        return next(corner for corner in self.corners if corner["name"] == name)


# ------------------------------------------------------------------
#  run identity
# ------------------------------------------------------------------
class Run:

    def __init__(self, path):
        meta = table.read_meta(path)
        unknown = [name for name in meta if name not in RUN_KEYS]
        if unknown:
            raise DataError(f"{path}: unknown line {unknown[0]} (expected "
                            f"{', '.join(RUN_KEYS)})")
        stamps = {}
        for name in ("started", "finished"):
            try:
                stamps[name] = datetime.datetime.strptime(meta.text(name), STAMP)
            except ValueError:
                raise DataError(f"{path}: {name} = {meta.text(name)} is not a time "
                                "such as 2026-12-25T07:15:02Z") from None
        self.wall = meta.count("wall_s")
        if stamps["finished"] < stamps["started"]:
            raise DataError(f"{path}: finished lies before started")
        self.started = stamps["started"]
        self.finished = stamps["finished"]
        self.path = path

    def label(self):
        return f"the make test run started {self.started:%Y-%m-%d} at {self.started:%H:%M:%S} UTC"

    def short(self):
        return f"run: make test of {self.started:%Y-%m-%d %H:%M:%S} UTC"

    def comment(self):
        return (f"make test started {self.started.strftime(STAMP)}, finished "
                f"{self.finished.strftime(STAMP)}, {self.wall} s of wall time")


# ------------------------------------------------------------------
#  figures of the run
# ------------------------------------------------------------------
class Value:

    def __init__(self, corner, rng, sample, value, netlist):
        self.corner = corner
        self.rng = rng
        self.sample = sample
        self.value = value
        self.netlist = netlist


def read_values(path, config):
    """Every value of values.csv by row name, checked against the configuration."""
    lines = read_text(path, "values file").splitlines()
    if not lines or next(csv.reader([lines[0]])) != VALUES_HEADER:
        raise DataError(f"{path}: line 1 is not the header {','.join(VALUES_HEADER)}")

    values = {}
    for line_number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = next(csv.reader([line]))
        if len(fields) != len(VALUES_HEADER):
            raise DataError(f"{path}: line {line_number} has {len(fields)} fields, "
                            f"not {len(VALUES_HEADER)}: {line}")
        row, where, text, unit, netlist = fields
        spec = config.spec(row)
        if spec is None:
            raise DataError(f"{path}: line {line_number}: row {row} is not a [[spec]] "
                            f"of {config.path}")
        match = WHERE.fullmatch(where)
        if not match:
            raise DataError(f"{path}: line {line_number}: where '{where}' is not "
                            "'CORNER rng=R' or 'CORNER rng=R sample N'")
        corner, rng = match["corner"], int(match["rng"])
        sample = int(match["sample"]) if match["sample"] else None
        if corner not in spec.corners or rng not in spec.ranges:
            raise DataError(f"{path}: line {line_number}: {row} is not judged at {where}")
        if (sample is None) != (spec.samples == 0):
            raise DataError(f"{path}: line {line_number}: {row} at {where} "
                            f"{'lacks' if spec.samples else 'has'} a sample number")
        if unit != spec.unit:
            raise DataError(f"{path}: line {line_number}: unit '{unit}' of {row} is not "
                            f"'{spec.unit}'")
        if netlist not in ("schematic", "layout"):
            raise DataError(f"{path}: line {line_number}: netlist '{netlist}' is neither "
                            "schematic nor layout")
        value = finite(text, path, line_number, "value")
        values.setdefault(row, []).append(Value(corner, rng, sample, value, netlist))

    for spec in config.specs:
        points = values.get(spec.name)
        if not points:
            if spec.bench in config.benches:
                raise DataError(f"{path}: no value of row {spec.name}, whose bench "
                                f"{spec.bench} is in {config.path}")
            continue
        for rng in spec.ranges:
            if spec.samples:
                found = sorted(point.sample for point in points if point.rng == rng)
                if found != list(range(1, spec.samples + 1)):
                    raise DataError(f"{path}: {spec.name} in rng={rng} holds samples "
                                    f"{' '.join(map(str, found)) or 'none'}, not 1 to "
                                    f"{spec.samples} once each")
                continue
            for corner in spec.corners:
                if not any(point.corner == corner and point.rng == rng for point in points):
                    raise DataError(f"{path}: no value of {spec.name} at {corner} rng={rng}")
    return values


class Summary:

    def __init__(self, spec, points, typical_corner):
        numbers = [point.value for point in points]
        self.minimum = min(numbers)
        self.maximum = max(numbers)
        self.worst = min(points, key=lambda point: spec.margin(point.value))
        self.over = sum(1 for point in points if spec.outside(point.value))
        self.count = len(points)
        typical = [point for point in points if point.corner == typical_corner]
        self.typical = (min(typical, key=lambda point: spec.margin(point.value)).value
                        if typical and not spec.samples else None)


def summarise(spec, values, typical_corner):
    """Summary of each range of a row, None where the run holds no value."""
    summaries = {}
    for rng in spec.ranges:
        points = [point for point in values if point.rng == rng]
        summaries[rng] = Summary(spec, points, typical_corner) if points else None
    return summaries


# ------------------------------------------------------------------
#  parameter table
# ------------------------------------------------------------------
def names(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def cell_views(config):
    if not config.cells:
        raise DataError(f"{config.path}: no [[cell]]")
    parts = []
    for kind in ("c", "rc"):
        drawn = [cell["name"] for cell in config.cells
                 if cell.get("layout") and (cell.get("parasitics", "c") == "rc") == (kind == "rc")]
        if drawn:
            what = "resistance and capacitance" if kind == "rc" else "capacitance only"
            parts.append(f"{names(drawn)} from {'its' if len(drawn) == 1 else 'their'} "
                         f"extracted layout ({what})")
    undrawn = [cell["name"] for cell in config.cells if not cell.get("layout")]
    if undrawn:
        where = "its schematic" if len(undrawn) == 1 else "their schematics"
        parts.append(f"{names(undrawn)} from {where} with estimated wire loads")
    return names(parts)


def source_of(spec, config, analog):
    if spec.bench == "model":
        return "model"
    return "transistors" if config is not analog else f"{config.name} alone"


def status_text(spec, summary, pending, config):
    open_item = any(fnmatch.fnmatchcase(f"{config.name}:spec:{spec.name}", key)
                    for key in pending)
    if summary is None:
        text = "not measured"
    elif spec.samples:
        text = (f"{'missed' if summary.over else 'met'}, {summary.over} of "
                f"{summary.count} samples over")
    else:
        text = "missed" if summary.over else "met"
    if open_item and (summary is None or summary.over):
        text += ", open item"
    if spec.stretch:
        text += " (stretch)"
    return text


def parameter_rows(config, analog, values, analog_values, pending):
    ordered = ([(spec, config) for spec in config.specs if spec.locked]
               + [(spec, analog) for spec in analog.specs]
               + [(spec, config) for spec in config.specs if not spec.locked])
    definitions, parameters = [], []
    for spec, owner in ordered:
        found = (values if owner is config else analog_values).get(spec.name, [])
        corners = ("every corner" if len(spec.corners) == len(owner.corners)
                   else ", ".join(spec.corners))
        if spec.samples:
            corners = f"{spec.samples} fixed-seed samples a range at {owner.typical}"
        definitions.append([literal(spec.name),
                            escape(spec.about),
                            corners,
                            "specification" if spec.locked else "project"])
        for rng, summary in summarise(spec, found, owner.typical).items():
            if summary is None:
                cells = ["-", "-", "-"]
            else:
                worst = number(summary.worst.value)
                if spec.samples:
                    worst += f" (sample {summary.worst.sample})"
                low, high = number(summary.minimum), number(summary.maximum)
                if summary.worst.value == summary.minimum:
                    low = worst
                else:
                    high = worst
                typical = "-" if summary.typical is None else number(summary.typical)
                cells = [low, typical, high]
            name = literal(spec.name) + (" (stretch)" if spec.stretch else "")
            source = "-" if summary is None else source_of(spec, owner, analog)
            parameters.append([name, RANGE_LABELS[rng], *cells, spec.limit(),
                               escape(spec.unit), status_text(spec, summary, pending, owner),
                               source])
    return definitions, parameters


# ------------------------------------------------------------------
#  curves
# ------------------------------------------------------------------
def run_folder(run, bench, corner, rng):
    return os.path.join(run, "spec", bench, f"{corner}_rng_{rng}")


def read_gm_cm(folder):
    path = os.path.join(folder, "gm_cm.dat")
    data = table.read_table(path, ("vcm", "i_pos", "i_neg"))
    meta = table.read_meta(os.path.join(folder, "meta.txt"))
    try:
        values = gm.gm_sweep(data["vcm"], data["i_pos"], data["i_neg"], meta.number("dv", 0.01))
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    return data["vcm"], values * 1e6


def read_thd(folder, vdd):
    path = os.path.join(folder, "post.log")
    meta = table.read_meta(path)
    cm = {"cm_lo": 0.3, "cm_mid": vdd / 2, "cm_hi": vdd - 0.3}
    return (np.array(list(cm.values())),
            np.array([meta.number(f"thd_pct_{label}") for label in cm]))


def read_gm_code(folder):
    path = os.path.join(folder, "gm_code.csv")
    rows = read_csv(path, ("code", "gm_us"))
    codes, values = [], []
    for line_number, row in rows:
        codes.append(finite(row["code"], path, line_number, "code"))
        value = finite(row["gm_us"], path, line_number, "gm_us")
        if value <= 0:
            raise DataError(f"{path}: line {line_number}: gm {value:g} uS is not positive")
        values.append(value)
    if codes != list(range(32)):
        raise DataError(f"{path}: codes are not 0 to 31 in order")
    return np.array(codes), np.array(values)


def per_corner(run, bench, config, reader):
    curves = {}
    for rng in RANGE_LABELS:
        for corner in config.corners:
            folder = run_folder(run, bench, corner["name"], rng)
            curves[(corner["name"], rng)] = reader(folder, corner)
    return curves


def draw(path, panels, xlabel, ylabel, note, marker=None):
    figure, axes = plt.subplots(1, len(panels), figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    for axis, (title, curves) in zip(np.atleast_1d(axes), panels):
        for label, x, y, *style in curves:
            options = {"marker": marker, "markersize": 3, "linewidth": 1}
            options.update(*style)
            axis.plot(x, y, label=label, **options)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel(xlabel, fontsize=8)
        axis.set_ylabel(ylabel, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.5)
        axis.legend(fontsize=6, loc="best")
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def corner_panels(curves, config, title):
    return [(f"{RANGE_NAMES[rng]}, {title}",
             [(corner["name"], *curves[(corner["name"], rng)]) for corner in config.corners])
            for rng in RANGE_LABELS]


def figure_block(path, output_folder, alt, caption):
    return "\n".join([f".. figure:: {relative(path, output_folder)}",
                      f"   :alt: {alt}",
                      "",
                      f"   {caption}"])


# ------------------------------------------------------------------
#  model
# ------------------------------------------------------------------
def read_model_params(folder):
    path = os.path.join(folder, "model_params.csv")
    params = {}
    for line_number, row in read_csv(path, ("name", "value", "unit")):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", row["name"]):
            raise DataError(f"{path}: line {line_number}: '{row['name']}' is not a "
                            "parameter name")
        if row["name"] in params:
            raise DataError(f"{path}: line {line_number}: {row['name']} is given twice")
        params[row["name"]] = (finite(row["value"], path, line_number, "value"), row["unit"])
    return path, params


def read_compare(folder):
    path = os.path.join(folder, "compare.csv")
    columns = ("code", "vcm", "gm_transistor_us", "gm_model_us")
    data = {name: [] for name in columns}
    for line_number, row in read_csv(path, columns):
        for name in columns:
            data[name].append(finite(row[name], path, line_number, name))
        if data["gm_transistor_us"][-1] <= 0:
            raise DataError(f"{path}: line {line_number}: transistor gm is not positive")
    return {name: np.array(values) for name, values in data.items()}


def model_parameter_tables(run, config):
    tables = []
    for rng in RANGE_LABELS:
        by_corner = {}
        names = None
        for corner in config.corners:
            path, params = read_model_params(run_folder(run, "model", corner["name"], rng))
            if names is None:
                names, first = list(params), path
            elif list(params) != names:
                raise DataError(f"{path}: parameters {' '.join(params)} differ from "
                                f"{' '.join(names)} of {first}")
            by_corner[corner["name"]] = params
        rows = []
        for name in names:
            unit = by_corner[config.typical][name][1]
            rows.append([literal(name), escape(unit) or "\\ "]
                        + [f"{by_corner[corner['name']][name][0]:.4g}"
                           for corner in config.corners])
        tables.append((rng, list_table(["Parameter", "Unit"]
                                       + [corner["name"] for corner in config.corners], rows)))
    return tables


def read_linearity(path):
    rows = read_csv(path, ("vid_mv", "iout_ua", "gm_us"))
    data = {"vid_mv": [], "iout_ua": [], "gm_us": []}
    for line_number, row in rows:
        for name in data:
            data[name].append(finite(row[name], path, line_number, name))
    data = {name: np.array(values) for name, values in data.items()}
    if len(data["vid_mv"]) < 3:
        raise DataError(f"{path}: fewer than 3 points")
    if data["gm_us"][np.argmin(np.abs(data["vid_mv"]))] <= 0:
        raise DataError(f"{path}: gm at the smallest input is not positive")
    return data


def gm_falls(data, percent):
    """Smallest |vid| in mV at which gm falls `percent` below its value near 0."""
    order = np.argsort(np.abs(data["vid_mv"]), kind="stable")
    vid = np.abs(data["vid_mv"][order])
    values = data["gm_us"][order]
    floor = values[0] * (1 - percent / 100)
    below = np.nonzero(values < floor)[0]
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        return vid[0]
    fraction = (values[index - 1] - floor) / (values[index - 1] - values[index])
    return vid[index - 1] + fraction * (vid[index] - vid[index - 1])


def read_thd_record(path):
    meta = table.read_meta(path)
    unknown = [name for name in meta if name not in RECORD_KEYS]
    if unknown:
        raise DataError(f"{path}: unknown line {unknown[0]}")
    record = {name: meta.number(name) for name in RECORD_KEYS[:3]}
    record.update({name: meta.count(name) for name in RECORD_KEYS[3:]})
    return record


def model_equations(path):
    """The analog block of the Verilog-A source as a code block."""
    lines = read_text(path, "model source").splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"\s*analog\s+begin\b", line)), None)
    if start is None:
        raise DataError(f"{path}: no 'analog begin' line")
    depth = 0
    for index in range(start, len(lines)):
        code = lines[index].split("//", 1)[0]
        depth += len(re.findall(r"\bbegin\b", code)) - len(re.findall(r"\bend\b", code))
        if depth == 0:
            break
    if depth != 0:
        raise DataError(f"{path}: the analog block never ends")
    block = textwrap.dedent("\n".join(lines[start:index + 1]))
    return "::\n\n" + "\n".join(("   " + line).rstrip() for line in block.splitlines())


# ------------------------------------------------------------------
#  layout, open items and pins
# ------------------------------------------------------------------
def layout_size(path):
    sizes = []
    for line in read_text(path, "layout log").splitlines():
        match = LAYOUT_SIZE.fullmatch(line.strip())
        if match:
            try:
                x0, y0, x1, y1 = (float(field) for field in match.groups())
            except ValueError:
                raise DataError(f"{path}: '{line.strip()}' holds a field that is not a "
                                "number") from None
            sizes.append((x1 - x0, y1 - y0))
    if len(sizes) != 1:
        raise DataError(f"{path}: {len(sizes)} lines 'wg_input: X0 Y0 X1 Y1 um', not one")
    width, height = sizes[0]
    if width <= 0 or height <= 0:
        raise DataError(f"{path}: the bounding box is empty")
    return width, height


class Pending(dict):

    def __init__(self, path):
        super().__init__()
        for line_number, line in enumerate(read_text(path, "list of open items").splitlines(), 1):
            stripped = line.strip()
            if not stripped or stripped.startswith("#"):
                continue
            fields = stripped.split(None, 1)
            if len(fields) != 2:
                raise DataError(f"{path}: line {line_number} has a key and no reason")
            if fields[0] in self:
                raise DataError(f"{path}: line {line_number}: {fields[0]} is listed twice")
            self[fields[0]] = fields[1]


def readme_section(text, title, path):
    match = re.search(rf"^## \d+ {title}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DataError(f"{path}: no section '## N {title}'")
    return match.group(1)


def readme_diagram(text, path):
    section = readme_section(text, "Block diagram", path)
    match = re.search(r"^```[^\n]*\n(.*?)^```", section, re.MULTILINE | re.DOTALL)
    if not match:
        raise DataError(f"{path}: the block diagram section holds no ``` block")
    return "::\n\n" + "\n".join(("   " + line).rstrip() for line in match.group(1).splitlines())


def readme_pins(text, path):
    section = readme_section(text, "Pins", path)
    lines = [line.strip() for line in section.splitlines() if line.strip().startswith("|")]
    if len(lines) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise DataError(f"{path}: the pins section holds no Markdown table")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    header, body = rows[0], rows[2:]
    for row in body:
        if len(row) != len(header):
            raise DataError(f"{path}: pin row '{' | '.join(row)}' has {len(row)} cells, "
                            f"the header {len(header)}")
    return list_table(header, [[markdown_to_rst(cell) for cell in row] for row in body])


# ------------------------------------------------------------------
#  template
# ------------------------------------------------------------------
def fill(template, path, values, flags):
    lines, stack = [], []
    for line_number, line in enumerate(template.splitlines(), 1):
        command = re.fullmatch(r"\{%\s*(if|else|endif)\s*(\w*)\s*%\}", line.strip())
        if command:
            word, name = command.groups()
            if word == "if":
                if name not in flags:
                    raise DataError(f"{path}: line {line_number}: unknown condition {name}")
                stack.append(flags[name])
            elif not stack:
                raise DataError(f"{path}: line {line_number}: {word} without if")
            elif word == "else":
                stack[-1] = not stack[-1]
            else:
                stack.pop()
            continue
        if all(stack):
            lines.append(line)
    if stack:
        raise DataError(f"{path}: an if block is not closed")

    text = "\n".join(lines)
    while text.startswith(".."):
        text = text.split("\n", 1)[1] if "\n" in text else ""
    text = text.lstrip("\n")

    def replace(match):
        name = match.group(1)
        if name not in values:
            raise DataError(f"{path}: unknown field {{{{ {name} }}}}")
        return values[name]

    text = re.sub(r"\{\{\s*(\w+)\s*\}\}", replace, text)
    if "{{" in text or "{%" in text:
        raise DataError(f"{path}: a field or condition is not closed")
    return text


# ------------------------------------------------------------------
#  sections
# ------------------------------------------------------------------
class Inputs:

    def __init__(self, arguments):
        self.config = Config(arguments.config)
        self.analog = Config(arguments.analog_config)
        self.run = arguments.run
        self.analog_run = arguments.analog_run or os.path.join(
            os.path.dirname(os.path.normpath(self.run)), self.analog.name)
        self.info = Run(arguments.run_info)
        self.values = read_values(os.path.join(self.run, "spec", "values.csv"), self.config)
        self.analog_values = read_values(os.path.join(self.analog_run, "spec", "values.csv"),
                                         self.analog)
        self.pending = Pending(arguments.pending)
        self.readme = read_text(arguments.readme, "README")
        self.template = read_text(arguments.template, "template")
        self.layout = layout_size(arguments.layout_log)
        check_png(arguments.layout_png)
        self.flags = {name: name in self.config.benches
                      for name in ("gm_cm", "thd", "gm_code", "model")}

        # curves and the model, for the benches of the configuration
        config, run = self.config, self.run
        self.curves = {}
        if self.flags["gm_cm"]:
            self.curves["gm_cm"] = per_corner(run, "gm_cm", config,
                                              lambda folder, corner: read_gm_cm(folder))
        if self.flags["thd"]:
            self.curves["thd"] = per_corner(run, "thd", config,
                                            lambda folder, corner: read_thd(folder, corner["vdd"]))
        if self.flags["gm_code"]:
            self.curves["gm_code"] = per_corner(run, "gm_code", config,
                                                lambda folder, corner: read_gm_code(folder))
            self.trim_map = trim_code.load_map(arguments.trim_map)
        if self.flags["model"]:
            records = arguments.records
            self.equations = model_equations(arguments.model_source)
            self.model_tables = model_parameter_tables(run, config)
            self.compare = {rng: read_compare(run_folder(run, "model", config.typical, rng))
                            for rng in RANGE_LABELS}
            self.linearity = {rng: read_linearity(os.path.join(records, f"linearity_rng{rng}.csv"))
                              for rng in RANGE_LABELS}
            self.thd_record = {rng: read_thd_record(os.path.join(records, f"thd_rng{rng}.txt"))
                               for rng in RANGE_LABELS}


def conditions_fields(config):
    supplies = [corner["vdd"] for corner in config.corners]
    temperatures = [corner["temp"] for corner in config.corners]
    rows = []
    for corner in config.corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.1f} V",
                     f"{corner['temp']:g} C", passives])
    return {
        "supply": f"{min(supplies):.1f} to {max(supplies):.1f} V",
        "temperature": f"{min(temperatures):g} to {max(temperatures):g} C",
        "typical_supply": f"{config.corner(config.typical)['vdd']:.1f} V",
        "typical": config.typical,
        "corners": list_table(["Corner", "Process", "VDD", "Temperature",
                               "Resistors and capacitors"], rows),
    }


def parameter_fields(inputs):
    config, analog = inputs.config, inputs.analog
    sources = [["transistors", cell_views(config), f"{config.name} ({config.kind})"],
               [f"{analog.name} alone", cell_views(analog), f"{analog.name} ({analog.kind})"]]
    if inputs.flags["model"]:
        sources.append(["model", "the Verilog-A model against the transistors above",
                        f"{config.name} ({config.kind})"])
    definitions, parameters = parameter_rows(config, analog, inputs.values,
                                             inputs.analog_values, inputs.pending)
    return {
        "run": inputs.info.label(),
        "wall": wall_time(inputs.info.wall),
        "sources": list_table(["Source", "Netlists simulated", "Configuration"], sources),
        "definitions": list_table(["Row", "Definition", "Judged at", "Origin"], definitions,
                                  widths=[14, 60, 14, 12]),
        "parameters": list_table(["Row", "Range", "Minimum", "Typical", "Maximum", "Limit",
                                  "Unit", "Status", "Source"], parameters),
    }


# bench, file, panel note, x label, y label, marker, alt text, caption
CURVES = [
    ("gm_cm", "gm_cm_corners.png", "code 16", "input CM (V)", "gm (uS)", None,
     "gm against input CM at each corner",
     "gm against input common mode at code 16, at each corner in both ranges"),
    ("thd", "thd_cm_corners.png", "100 mVpp at 100 kHz", "input CM (V)", "THD (%)", "o",
     "THD against input CM at each corner",
     "THD of the differential output current at 0.3 V, VDD/2 and VDD-0.3 V input "
     "common mode, at each corner in both ranges"),
    ("gm_code", "gm_code_corners.png", "mid-supply CM", "trim code", "gm (uS)", None,
     "gm against trim code at each corner",
     "gm against trim code at mid-supply input common mode, at each corner in both ranges"),
]


def curve_fields(inputs, plots, output_folder):
    config, label = inputs.config, inputs.info.label()
    fields = {}
    for bench, name, note, xlabel, ylabel, marker, alt, caption in CURVES:
        if not inputs.flags[bench]:
            continue
        path = os.path.join(plots, name)
        draw(path, corner_panels(inputs.curves[bench], config, note), xlabel, ylabel,
             inputs.info.short(), marker=marker)
        fields[f"figure_{bench}"] = figure_block(path, output_folder, alt,
                                                 f"{caption}, from {label}.")
    return fields


def trim_fields(inputs, map_path):
    if not inputs.flags["gm_code"]:
        return {}
    ratios = inputs.trim_map
    rows = [[str(code), f"{ratios[0][code]:.4f}", f"{ratios[1][code]:.4f}"]
            for code in trim_code.CODES]
    return {
        "trim_map": list_table(["Code", f"gm(code)/gm(16), {RANGE_NAMES[0]}",
                                f"gm(code)/gm(16), {RANGE_NAMES[1]}"], rows),
        "trim_map_path": literal(relative(map_path, ".")),
    }


def model_fields(inputs, arguments, plots, output_folder):
    if not inputs.flags["model"]:
        return {}
    config, label = inputs.config, inputs.info.label()
    compare, linearity, thd = inputs.compare, inputs.linearity, inputs.thd_record
    fields = {"model_equations": inputs.equations,
              "model_source": literal(relative(arguments.model_source, ".")),
              "model_misses": model_misses(config, inputs.values)}
    (_, fields["model_params_low"]), (_, fields["model_params_high"]) = inputs.model_tables

    # model against transistors
    panels = []
    for rng in RANGE_LABELS:
        data = compare[rng]
        curves = []
        for index, code in enumerate(sorted(set(data["code"]))):
            chosen = data["code"] == code
            colour = f"C{index}"
            curves.append((f"code {code:g}, transistors", data["vcm"][chosen],
                           data["gm_transistor_us"][chosen], {"color": colour}))
            curves.append((f"code {code:g}, model", data["vcm"][chosen],
                           data["gm_model_us"][chosen], {"color": colour, "linestyle": "--"}))
        panels.append((f"{RANGE_NAMES[rng]}, {config.typical}", curves))
    path = os.path.join(plots, "model_compare_tt.png")
    draw(path, panels, "input CM (V)", "gm (uS)", inputs.info.short())
    fields["figure_model"] = figure_block(
        path, output_folder, "model against transistors at the typical corner",
        f"gm against input common mode of the model and of the transistors at "
        f"{config.typical}, from {label}.")

    # linearity record
    path = os.path.join(plots, "model_linearity.png")
    draw(path, [(RANGE_NAMES[rng], [("model", linearity[rng]["vid_mv"], linearity[rng]["gm_us"])])
                for rng in RANGE_LABELS],
         "differential input (mV)", "gm (uS)",
         f"make model-records on the {config.typical} cards, {inputs.info.short()}")
    fields["figure_linearity"] = figure_block(
        path, output_folder, "large-signal gm of the model",
        f"gm of the model against differential input at mid-supply common mode, with the "
        f"{config.typical} parameters of {label}.")
    rows = []
    for rng in RANGE_LABELS:
        end = np.max(np.abs(linearity[rng]["vid_mv"]))
        falls = [gm_falls(linearity[rng], percent) for percent in GM_FALLS]
        rows.append([RANGE_LABELS[rng]] + [f"beyond {number(end)}" if value is None
                                           else number(value) for value in falls])
    fields["linearity"] = list_table(
        ["Range"] + [f"Input where gm falls {percent} % (mV)" for percent in GM_FALLS], rows)

    # THD record
    limit = config.spec("thd")
    header = ["Range", "THD (%)", "H2 (dBc)", "H3 (dBc)", "Periods", "Points"]
    if limit:
        header.append(f"Against thd ({limit.limit()} {limit.unit})")
    rows = []
    for rng in RANGE_LABELS:
        record = thd[rng]
        row = [RANGE_LABELS[rng], number(record["thd_pct"]), number(record["h2_dbc"]),
               number(record["h3_dbc"]), str(record["periods"]), str(record["points"])]
        if limit:
            row.append("above" if limit.outside(record["thd_pct"]) else "within")
        rows.append(row)
    fields["thd_record"] = list_table(header, rows)
    return fields


def layout_fields(inputs, arguments, output_folder):
    width, height = inputs.layout
    undrawn = [cell["name"] for cell in inputs.config.cells if not cell.get("layout")]
    pending = inputs.pending
    return {
        "diagram": readme_diagram(inputs.readme, arguments.readme),
        "pins": readme_pins(inputs.readme, arguments.readme),
        "layout_size": f"{width:.1f} x {height:.1f} um",
        "layout_area": f"{width * height / 1e6:.4f} mm2",
        "undrawn": (f"{names(undrawn)} {'is' if len(undrawn) == 1 else 'are'} not drawn yet."
                    if undrawn else "Every other cell is drawn too."),
        "layout_figure": figure_block(arguments.layout_png, output_folder, "layout of wg_input",
                                      f"Layout of wg_input, {width:.1f} x {height:.1f} um."),
        "open_items": (list_table(["Item", "Reason"],
                                  [[literal(key), escape(reason)]
                                   for key, reason in pending.items()], widths=[25, 75])
                       if pending else "The list of open items is empty."),
    }


def model_misses(config, values):
    misses = []
    for spec in config.specs:
        if spec.bench != "model":
            continue
        for point in values.get(spec.name, []):
            if spec.outside(point.value):
                misses.append(f"{spec.name} at {point.corner} in the {RANGE_NAMES[point.rng]} "
                              f"({number(point.value)} {spec.unit})")
    if not misses:
        return "The model meets every model row at every corner in both ranges of this run."
    return "The model misses " + "; ".join(misses) + "."


def build(arguments, words):
    output_folder = os.path.dirname(os.path.abspath(arguments.output))

    # Every input is read before the first plot is drawn, so that a bad
    # one leaves the plots and the datasheet as they were.
    inputs = Inputs(arguments)
    fields = conditions_fields(inputs.config)
    fields.update(parameter_fields(inputs))
    fields.update(trim_fields(inputs, arguments.trim_map))
    fields.update(layout_fields(inputs, arguments, output_folder))
    os.makedirs(arguments.plots, exist_ok=True)
    fields.update(curve_fields(inputs, arguments.plots, output_folder))
    fields.update(model_fields(inputs, arguments, arguments.plots, output_folder))

    # document
    body = fill(inputs.template, arguments.template, fields, inputs.flags)
    command = " ".join(shlex.quote(word) for word in ["tools/datasheet.py", *words])
    header = [f"..  Generated by tools/datasheet.py from {relative(arguments.template, '.')}; "
              "do not edit.",
              f"..  Command: python3 {command}",
              f"..  Run: {inputs.info.comment()}."]
    temporary = arguments.output + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write("\n".join(header) + "\n\n" + body.rstrip("\n") + "\n")
    os.replace(temporary, arguments.output)
    return arguments.output


# ------------------------------------------------------------------
#  command line
# ------------------------------------------------------------------
def parse(words):
    parser = argparse.ArgumentParser(prog="datasheet.py",
                                     description="Builds the datasheet from a whole run.")
    parser.add_argument("run")
    parser.add_argument("--run-info", default="build/test/run.txt")
    parser.add_argument("--config", default="signoff/woodgrain.toml")
    parser.add_argument("--analog-config", default="signoff/wg_input.toml")
    parser.add_argument("--analog-run", default=None,
                        help="default: the folder beside RUN named after the analog configuration")
    parser.add_argument("--records", default="build/model-records")
    parser.add_argument("--model-source", default="va/woodgrain.va")
    parser.add_argument("--trim-map", default="wgmeas/trim_map.csv")
    parser.add_argument("--layout-log", default="build/layout/wg_input.log")
    parser.add_argument("--layout-png", default="doc/plots/wg_input_layout.png")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--template", default="doc/datasheet.in.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--output", default="doc/datasheet.rst")
    return parser.parse_args(words)


def main(words=None):
    words = sys.argv[1:] if words is None else list(words)
    arguments = parse(words)
    try:
        output = build(arguments, words)
    except (DataError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {output} from {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
