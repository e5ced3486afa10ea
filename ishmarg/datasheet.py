"""ishmarg datasheet"""

import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402

from ishmarg import margin as column  # noqa: E402
from ishmarg import model  # noqa: E402
from ishmarg.inputs import read_input  # noqa: E402
from ishmarg.stimulus import ADDRESS_BITS, BENCHES, HOLD_PS, PERIOD_PS, SETUP_PS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ishmarg.toml"
SLICE_CONFIG = ROOT / "signoff" / "ishmarg_sa_slice.toml"
PENDING = ROOT / "signoff" / "pending"
RUN = ROOT / "build" / "signoff" / "ishmarg"
SLICE_RUN = ROOT / "build" / "signoff" / "ishmarg_sa_slice"
STANDBY_RUN = ROOT / "build" / "datasheet" / "standby"
READ_RUN = ROOT / "build" / "datasheet" / "read_ssc"
OUTPUT = ROOT / "doc" / "datasheet.md"
SLICE_SNAPSHOT = ROOT / "doc" / "ishmarg_sa_slice.png"
MARGIN_PLOT = "datasheet_margin.png"
READ_PLOT = "datasheet_read.png"

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "extracted": "extracted layout",
            "configured": "as configured"}

# Rows and benches that the sections below are built on
HOLD_ROW = "input_hold"
ACCESS_ROW = "access_time"
LONG_HIGH_ROW = "longest_high_read"
LONG_HIGH_BENCH = "long_high"
ENERGY_ROW = "read_energy"
ENERGY_BENCH = "energy"
STANDBY_ROW = "standby_leakage"
READ_BENCH = "read_margin"
MARGIN_ROW = "read_margin"
HOT_CORNERS = ("ff_hot", "fs_hot")
WAVE_CORNER = "ss_cold"
SLICE_CELL = "ishmarg_sa_slice"

# The offset rows give the sigma of fixed-seed mismatch samples of the extracted slice. The
# seeds fall on the devices in the order of the extracted netlist, so a layout change that
# reorders the devices draws the mismatch anew with the circuit unchanged. Each figure here, as
# the datasheet writes it, is a low draw; the datasheet says so beside it and gives the draw of
# the same circuit with its devices in their previous order, with the run that made that draw.
OFFSET_FIGURE = "sa_offset.offset_mv"
LOW_OFFSET_DRAWS = {"3.904 mV": ("4.57 mV", "whole .ci/run of commit 3a2d162")}

SUPPLY_START, SUPPLY_STOP, SUPPLY_STEP = 0.9, 1.4, 0.01
TABLE_SUPPLIES = (0.9, 1.0, 1.08, 1.2, 1.32, 1.4)
PROCESS_ORDER = {name: index for index, name in enumerate(model.PROCESSES)}
PROBABILITY_FLOOR = 1e-300

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
WHERE = re.compile(r"^(?P<corner>\w+)(?P<params>(?: \w+=[^\s,=]+)*)"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<samples>\d+) samples)?$")
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)


class DatasheetError(Exception):
    """An input that gives no datasheet."""


# Numbers and formats
def number(text):
    """A SPICE number such as 1.08, -40 or 12n."""
    match = NUMBER.match(str(text).strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def key_number(value):
    return float(f"{value:.9g}")


def figure_text(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{figure_text(value)} {unit}".rstrip()


def probability_text(value):
    if value < PROBABILITY_FLOOR:
        return "below 1e-300"
    return f"{value:.2g}"


def seconds_text(seconds):
    return f"{seconds * 1e9:g} ns"


# Configuration
@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list
    at: dict
    samples: int | None
    statistic: str | None
    stretch: bool

    def limit_text(self):
        if self.minimum is None and self.maximum is None:
            return "none"
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.minimum == self.maximum:
            return f"exactly {figure_text(self.minimum)}{unit}"
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {figure_text(self.minimum)}{unit}")
        if self.maximum is not None:
            parts.append(f"at most {figure_text(self.maximum)}{unit}")
        return ", ".join(parts)

    def slack(self, value):
        """Distance inside the nearest limit, negative outside it; None for a row without limits."""
        distances = []
        if self.minimum is not None:
            distances.append(value - self.minimum)
        if self.maximum is not None:
            distances.append(self.maximum - value)
        return min(distances) if distances else None

    def meets(self, value):
        slack = self.slack(value)
        return slack is None or slack >= 0


@dataclass
class Config:
    name: str
    path: Path
    corners: dict
    rows: dict
    goals: list
    benches: dict
    drawn: list
    holding: dict = field(default_factory=dict)


def read_toml(path):
    text = read_input(path, "configuration", DatasheetError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def load_config(path):
    """Corners, rows, goals, benches and drawn cells of a configuration and the files it includes."""
    path = Path(path)
    top = read_toml(path)
    included = top.get("include", [])
    # Take the included limits first, in the order of the specification
    parts = [read_toml(ROOT / name) for name in ([included] if isinstance(included, str) else included)] + [top]

    corners, rows, goals, benches, drawn = {}, {}, [], {}, []
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            if cell.get("layout"):
                drawn.append(cell["name"])
        if part.get("library", {}).get("layout"):
            drawn.extend(part["library"].get("cells", []))
        goals.extend(part.get("goal", []))
        for spec in part.get("spec", []):
            at = {key: value if isinstance(value, list) else [value] for key, value in spec.get("at", {}).items()}
            rows[spec["name"]] = Row(
                name=spec["name"], figure=spec["figure"], about=spec.get("about", spec["name"]),
                unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                corners=spec.get("corners", None), at=at, samples=spec.get("samples"),
                statistic=spec.get("statistic"), stretch=bool(spec.get("stretch", False)))
    if not corners or not rows:
        raise DatasheetError(f"{path} names no corner or no row")
    for row in rows.values():
        if row.corners is None:
            row.corners = list(corners)
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise DatasheetError(f"{path}: row {row.name} names no corner {', '.join(unknown)}")
    holding = {name: drawn_in_bench(bench, drawn, path) for name, bench in benches.items()}
    return Config(top.get("name", path.stem), path, corners, rows, goals, benches, drawn, holding)


def deck_files(deck, source):
    """A deck and every file under the project that it includes, read in turn."""
    texts, queue, seen = [], [ROOT / deck], set()
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        text = read_input(path, f"deck of {source}", DatasheetError)
        texts.append(text)
        for match in re.finditer(r"^\.include\s+\$ROOT/(\S+)", text, re.MULTILINE | re.IGNORECASE):
            included = ROOT / match.group(1)
            # Generated netlists under build/ hold kit cells only
            if not match.group(1).startswith("build/"):
                queue.append(included)
    return texts


def drawn_in_bench(bench, drawn, path):
    """The drawn cells that a bench simulates: its cell list, or the decks it includes."""
    if not drawn:
        return []
    if "deck" not in bench:
        return [cell for cell in bench.get("cell", []) if cell in drawn]
    texts = deck_files(bench["deck"], f"bench {bench['name']} in {path}")
    return [cell for cell in drawn if any(re.search(rf"\b{cell}\b", text) for text in texts)]


def row_points(row, config):
    """Every point where a row is judged, as point keys."""
    keys = list(row.at)
    points = []
    for corner in row.corners:
        for values in itertools.product(*(row.at[key] for key in keys)):
            points.append(point_key(config, corner, {key: str(value) for key, value in zip(keys, values)}))
    return points


def point_key(config, corner, params):
    """Corner, supply, temperature and any other parameters, as a comparable key."""
    settings = config.corners[corner]
    vdd, temp, others = float(settings["vdd"]), float(settings["temp"]), []
    for name, text in params.items():
        try:
            value = number(text)
        except ValueError as error:
            raise DatasheetError(f"parameter {name}: {error}") from error
        if name == "vdd":
            vdd = value
        elif name == "temp":
            temp = value
        else:
            others.append((name, key_number(value), text))
    return corner, key_number(vdd), key_number(temp), tuple(sorted(others))


def point_text(key, statistic=None, samples=None):
    corner, vdd, temp, others = key
    parts = [corner, f"{vdd:g} V", f"{temp:g} C"] + [f"{name} {text}" for name, _, text in others]
    if statistic:
        parts.append(f"{statistic} of {samples} samples")
    return ", ".join(parts)


# Pending list
def load_pending(path):
    """Rows of the pending list, as (key, reason)."""
    text = read_input(path, "pending list", DatasheetError)
    entries = []
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries.append((key, reason.strip()))
    return entries


def pending_reason(pending, name, check, item):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and fnmatchcase(name, parts[0]) and parts[1] == check and fnmatchcase(item, parts[2]):
            return reason
        if len(parts) == 2 and fnmatchcase(name, parts[0]) and parts[1] == check:
            return reason
    return None


# Run folders
@dataclass
class Measurement:
    row: str
    where: str
    key: tuple
    statistic: str | None
    samples: int | None
    value: float
    unit: str
    netlist: str
    run: str


@dataclass
class Run:
    folder: Path
    text: str
    measurements: list
    report: dict | None


def parse_where(where, config, source):
    match = WHERE.match(where)
    if not match:
        raise DatasheetError(f"{source}: cannot read the point {where!r}")
    corner = match.group("corner")
    if corner not in config.corners:
        raise DatasheetError(f"{source}: {where!r} names no corner of {config.path.name}")
    params = dict(item.split("=", 1) for item in match.group("params").split())
    samples = int(match.group("samples")) if match.group("samples") else None
    return point_key(config, corner, params), match.group("statistic"), samples


def read_values(folder, config, run_text):
    """Every figure of a run's values.csv, checked against the configuration's rows."""
    path = folder / "spec" / "values.csv"
    text = read_input(path, "values table", DatasheetError)
    lines = list(csv.reader(text.splitlines()))
    if lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the header is {','.join(lines[0])}, not {','.join(COLUMNS)}")
    measurements, seen = [], set()
    for number_of_line, fields in enumerate(lines[1:], start=2):
        source = f"{path}, line {number_of_line}"
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{source}: {len(fields)} fields, not {len(COLUMNS)}")
        name, where, value_text, unit, netlist = fields
        if name not in config.rows:
            raise DatasheetError(f"{source}: {name} is no row of {config.path.name}")
        try:
            value = float(value_text)
        except ValueError:
            raise DatasheetError(f"{source}: the value of {name} is {value_text!r}, not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{source}: the value of {name} is {value_text}")
        if unit != config.rows[name].unit:
            raise DatasheetError(f"{source}: {name} is in {unit or 'no unit'!s}, "
                                 f"the configuration's row in {config.rows[name].unit or 'no unit'}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{source}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        key, statistic, samples = parse_where(where, config, source)
        if (name, where) in seen:
            raise DatasheetError(f"{source}: {name} at {where} is listed twice")
        seen.add((name, where))
        measurements.append(Measurement(name, where, key, statistic, samples, value, unit, netlist, run_text))
    return measurements


def read_report(folder, config):
    path = folder / "report.json"
    if not path.exists():
        return None
    try:
        report = json.loads(read_input(path, "report", DatasheetError))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path} holds no figures")
    if report.get("name") != config.name:
        raise DatasheetError(f"{path} is a run of {report.get('name')!r}, not of {config.name}")
    return report


def load_runs(folders, texts, config):
    if len(texts) not in (1, len(folders)):
        raise DatasheetError(f"give one --run text, or one for each of the {len(folders)} run folders")
    runs = []
    for folder, text in zip(folders, texts * len(folders) if len(texts) == 1 else texts):
        folder = Path(folder)
        print(f"datasheet: reading {folder} ({text})", flush=True)
        if not folder.is_dir():
            raise DatasheetError(f"run folder {folder} does not exist")
        runs.append(Run(folder, text, read_values(folder, config, text), read_report(folder, config)))
    return runs


# Rows against the runs
@dataclass
class RowResult:
    row: Row
    measurements: list
    missing: list
    pending: str | None
    worst: Measurement | None = None


@dataclass
class Results:
    config: Config
    runs: list
    rows: dict = field(default_factory=dict)
    goals: list = field(default_factory=list)
    left_out: list = field(default_factory=list)


def belongs(measurement, row, config):
    """Whether a figure is at one of the row's own points, with the row's samples."""
    if row.samples is not None:
        if measurement.samples != row.samples or measurement.statistic != (row.statistic or measurement.statistic):
            return False
    elif measurement.statistic is not None:
        return False
    return measurement.key in row_points(row, config)


def worst(measurements, row):
    """The figure nearest to or furthest past the row's limits; the first of equals. None without limits."""
    if row.minimum is None and row.maximum is None or not measurements:
        return None
    return min(measurements, key=lambda measurement: row.slack(measurement.value))


def judge(config, runs, pending):
    """Every row's figures at its points; a row with a point unmeasured must be pending."""
    results = Results(config, runs)
    unmeasured = []
    for row in config.rows.values():
        found = []
        for run in runs:
            for measurement in run.measurements:
                if measurement.row == row.name:
                    if belongs(measurement, row, config):
                        found.append(measurement)
                    else:
                        results.left_out.append((measurement, run))
        measured = {measurement.key for measurement in found}
        missing = [key for key in row_points(row, config) if key not in measured]
        reason = pending_reason(pending, config.name, "spec", row.name)
        if missing and reason is None:
            unmeasured.append(f"{row.name} at {'; '.join(point_text(key) for key in missing)}")
        result = RowResult(row, found, missing, reason)
        result.worst = worst(found, row)
        results.rows[row.name] = result
    if unmeasured:
        raise DatasheetError(f"{shown_path(config.path)}: these rows have no figure in the runs given, and "
                             f"the pending list does not list them: " + " | ".join(unmeasured))
    for measurement, run in results.left_out:
        print(f"datasheet: left out {measurement.row} at {measurement.where} from {run.folder}: "
              "not a point of that row", flush=True)

    # Goals from the reports
    reports = [run for run in runs if run.report is not None]
    for goal in config.goals:
        values = [(run.report["figures"][goal["figure"]], run.text) for run in reports
                  if goal["figure"] in run.report["figures"]]
        reason = pending_reason(pending, config.name, "goals", goal["figure"])
        if reports and not values and reason is None:
            raise DatasheetError(f"no report of the runs given holds goal {goal['figure']}, and the pending list "
                                 "does not list it")
        for value, _ in values:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise DatasheetError(f"goal {goal['figure']} is {value!r} in a report, not a number")
        results.goals.append((goal, values, reason, bool(reports)))
    return results


def status_text(value, row, reason=None):
    if row.minimum is None and row.maximum is None:
        text = "measured"
    elif row.meets(value):
        text = "met"
    else:
        text = f"missed (limit {row.limit_text()})"
        if reason is not None:
            text += ", listed as pending"
    return text + (", stretch" if row.stretch else "")


def low_draw(value, row):
    """The earlier draw of the same circuit and its run, where the figure is a known low offset draw."""
    if row.figure != OFFSET_FIGURE:
        return None
    return LOW_OFFSET_DRAWS.get(with_unit(value, row.unit))


def value_text(value, row):
    text = with_unit(value, row.unit)
    return f"{text}, a low draw" if low_draw(value, row) else text


def draw_text(results):
    """One sentence on each known low offset draw among the figures of the runs given."""
    sentences = {}
    for result in results:
        for row_result in result.rows.values():
            for measurement in row_result.measurements:
                earlier = low_draw(measurement.value, row_result.row)
                if earlier is None:
                    continue
                figure = with_unit(measurement.value, row_result.row.unit)
                sentences[figure] = (
                    f"The offset figure of {figure} is the sigma of {measurement.samples} fixed-seed samples, "
                    "whose seeds fall on the devices in the order of the extracted netlist. It is a low draw: "
                    f"the same circuit gave {earlier[0]} with its devices in their previous order ({earlier[1]}).")
    return " ".join(sentences.values())


def figure_cell(measurement, row):
    text = value_text(measurement.value, row)
    if not row.meets(measurement.value):
        text += f", missed (limit {row.limit_text()})"
    return text


# Extra runs
def point_folders(folder, bench):
    """Each point folder of a bench in a run."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{folder} holds no run of bench {bench} ({base} does not exist)")
    return sorted(path for path in base.iterdir() if path.is_dir())


def folder_point(name, config):
    """Point key of a run folder named like ss_cold or ss_cold_temp_105_vdd_1.08."""
    for corner in sorted(config.corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            tokens = name[len(corner):].strip("_").split("_") if name != corner else []
            params, words = {}, []
            for token in tokens:
                if words and NUMBER.match(token):
                    params["_".join(words)] = token
                    words = []
                else:
                    words.append(token)
            if words:
                break
            return point_key(config, corner, params)
    raise DatasheetError(f"run folder {name} names no corner and parameters")


def write_energies(runs, config):
    """write_pj from the energy bench's log of each run that has one."""
    energies = []
    for run in runs:
        base = run.folder / "spec" / ENERGY_BENCH
        if not base.is_dir():
            continue
        for folder in point_folders(run.folder, ENERGY_BENCH):
            # A command bench logs to command.log, a deck to run.log
            log = folder / "command.log"
            if not log.exists():
                log = folder / "run.log"
            text = read_input(log, "energy log", DatasheetError)
            try:
                value = column.read_figures(text, ["write_pj"], str(log))["write_pj"]
            except column.MarginError:
                print(f"datasheet: {log} prints no write_pj, so that run gives no write energy", flush=True)
                continue
            energies.append((folder_point(folder.name, config), value, run.text))
    if not energies:
        raise DatasheetError("no energy run of the runs given prints write_pj, so the write energy is unknown")
    return energies


def hot_standby(folder, config):
    """Standby current at each hot corner from the extra standby run."""
    path = Path(folder)
    if not path.is_dir():
        raise DatasheetError(f"standby run folder {path} does not exist")
    currents = {}
    for measurement in read_values(path, config, ""):
        if measurement.row == STANDBY_ROW and measurement.statistic is None:
            corner = measurement.key[0]
            if measurement.key == point_key(config, corner, {}) and corner in HOT_CORNERS:
                currents[corner] = measurement
    missing = [corner for corner in HOT_CORNERS if corner not in currents]
    if missing:
        raise DatasheetError(f"{path / 'spec' / 'values.csv'} has no {STANDBY_ROW} figure at "
                             f"{', '.join(missing)}; see the run's logs under {path / 'spec' / 'standby'}")
    return [currents[corner] for corner in HOT_CORNERS]


def read_waves(folder, config):
    """The read_margin bench's waveforms at the wave corner's own supply and temperature."""
    path = Path(folder)
    if not path.is_dir():
        raise DatasheetError(f"read run folder {path} does not exist")
    own = point_key(config, WAVE_CORNER, {})
    matches = [point for point in point_folders(path, READ_BENCH) if folder_point(point.name, config) == own]
    if not matches:
        raise DatasheetError(f"{path} holds no {READ_BENCH} run at {point_text(own)}")
    window = matches[0] / "window.txt"
    try:
        time, waves = column.read_waves(window, column.WINDOW_COLUMNS)
    except column.MarginError as error:
        raise DatasheetError(str(error)) from error
    return window, time, waves


def last_read(time, waves):
    """Start, sense time, end and bit of the last read that the waveforms hold."""
    half = float(np.max(waves["v(vdd)"])) / 2
    senses = column.crossings(time, waves["v(xcol.se)"], half, True)
    rises = column.crossings(time, waves["v(clk)"], half, True)
    if senses.size == 0:
        raise DatasheetError("the read waveforms hold no SE pulse")
    sense = senses[-1]
    before, after = rises[rises < sense], rises[rises > sense]
    if before.size == 0:
        raise DatasheetError("the read waveforms hold no rising CLK edge before the last SE pulse")
    end = after[0] if after.size else time[-1]
    inp = float(np.interp(sense, time, waves["v(xcol.xsa.inp)"]))
    inn = float(np.interp(sense, time, waves["v(xcol.xsa.inn)"]))
    return before[-1], sense, end, int(inp > inn), 1e3 * abs(inp - inn)


def deck_high_time(config):
    bench = config.benches.get(LONG_HIGH_BENCH)
    if bench is None or "deck" not in bench:
        raise DatasheetError(f"{config.path.name} has no deck for bench {LONG_HIGH_BENCH}")
    deck = ROOT / bench["deck"]
    for name, value in PARAM.findall(read_input(deck, "bench deck", DatasheetError)):
        if name == "high_time":
            try:
                return number(value)
            except ValueError as error:
                raise DatasheetError(f"{deck}: high_time {error}") from error
    raise DatasheetError(f"{deck} has no .param high_time")


# Model
def model_sweeps(path):
    """Margin and failure probabilities of every fitted point against supply."""
    try:
        points = model.load_parameters(path)
    except model.ModelError as error:
        raise DatasheetError(f"model parameters: {error}") from error
    order = sorted(points.items(), key=lambda item: (PROCESS_ORDER[item[1]["process"]], item[1]["temp"]))
    sweeps = []
    for label, point in order:
        low = max(SUPPLY_START, point["supply_min"])
        high = min(SUPPLY_STOP, point["supply_max"])
        try:
            # Leave out the supplies at which the model refuses unrestored nodes
            supplies, terms, refused = model.supply_sweep(point, low, high, SUPPLY_STEP, skip_unrestored=True)
            own = model.budget(point, point["vdd"])
        except model.ModelError as error:
            raise DatasheetError(f"model point {label}: {error}") from error
        sweeps.append((label, point, supplies, terms, own, refused))
    return sweeps


def point_label(point):
    return f"{point['process']}, {point['temp']:g} C"


# Plots
def plot_margin(sweeps, limit_mv, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6.4), sharex=True)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (_, point, supplies, terms, _, _) in enumerate(sweeps):
        color = colors[index % len(colors)]
        upper.plot(supplies, [term["margin_mv"] for term in terms], color=color, label=point_label(point))
        upper.plot([point["vdd"]], [point["column_margin_mv"]], "o", color=color)
        for key, style in (("p_read", "-"), ("p_macro", "--")):
            lower.semilogy(supplies, np.maximum([term[key] for term in terms], PROBABILITY_FLOOR), style,
                           color=color)
    if limit_mv is not None:
        upper.axhline(limit_mv, color="grey", linewidth=0.8, linestyle=":")

    # One legend entry per point, and the dots and line styles once
    handles, _ = upper.get_legend_handles_labels()
    handles.append(Line2D([], [], marker="o", linestyle="", color="grey", label="extracted column"))
    upper.legend(handles=handles, fontsize=8, ncol=2)
    lower.legend(handles=[Line2D([], [], color="black", label="one read"),
                          Line2D([], [], color="black", linestyle="--", label=f"all {model.BITS} bits")],
                 fontsize=8)

    upper.set_ylabel("read margin (mV)")
    upper.set_title("Read margin against supply, from the error-budget model")
    lower.set_ylim(PROBABILITY_FLOOR / 10, 10)
    lower.set_yticks([10.0 ** exponent for exponent in range(0, -301, -50)])
    lower.set_ylabel("failure probability")
    lower.set_xlabel("VDD (V)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    plt.close(figure)


def plot_read(time, waves, start, end, path):
    keep = (time >= start - 1e-9) & (time <= end + 1e-9)
    nanoseconds = 1e9 * time[keep]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1.6]})
    for name, label in (("v(clk)", "CLK"), ("v(xcol.se)", "SE")):
        upper.plot(nanoseconds, waves[name][keep], label=label)
    for name, label in (("v(xcol.rbl)", "RBL"), ("v(xcol.vref)", "VREF"),
                        ("v(xcol.xsa.inp)", "INP (from RBL)"), ("v(xcol.xsa.inn)", "INN (from VREF)")):
        lower.plot(nanoseconds, waves[name][keep], label=label)
    upper.set_ylabel("V")
    upper.set_title("One read at ss_cold")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    plt.close(figure)


# Document
def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def netlist_text(measurement, row, config):
    """The run's word for a figure's netlist, with the drawn cells that its bench holds."""
    text = NETLISTS[measurement.netlist]
    if measurement.netlist != "schematic" or not config.drawn:
        return text
    bench = row.figure.split(".")[0]
    if bench not in config.holding:
        raise DatasheetError(f"row {row.name}: bench {bench} is not in {config.path}")
    cells = config.holding[bench]
    return f"schematic, {', '.join(cells)} extracted" if cells else text


def timing_section(results, config):
    hold = results.rows[HOLD_ROW]
    access = results.rows[ACCESS_ROW]
    long_high = results.rows[LONG_HIGH_ROW]
    high_time = deck_high_time(config)

    def summary(result, present):
        if result.worst is None:
            return "not measured (pending)", "", ""
        measurement = result.worst
        return present(measurement), point_text(measurement.key), measurement.run

    def window(measurement, value):
        if hold.row.meets(measurement.value):
            return value
        return f"{value}, missed ({with_unit(measurement.value, hold.row.unit)} read back wrong)"

    corners = ", ".join(hold.row.corners)
    setup, where, run = summary(hold, lambda item: window(item, f"{SETUP_PS / 1000:.1f} ns"))
    hold_value, _, _ = summary(hold, lambda item: window(item, f"{HOLD_PS / 1000:.1f} ns"))
    access_value, access_where, access_run = summary(access, lambda item: figure_cell(item, access.row))

    def high(item):
        text = seconds_text(high_time)
        if not long_high.row.meets(item.value):
            text += f", missed ({with_unit(item.value, long_high.row.unit)} read wrong)"
        return text

    high_value, _, high_run = summary(long_high, high)
    high_where = "; ".join(point_text(key) for key in row_points(long_high.row, config))
    lines = [
        ["Clock", f"{1e6 / PERIOD_PS:g} MHz, 50% duty", "every macro bench", "", ""],
        ["Setup of A, CE, WE and D before CLK rises", setup, f"every corner ({corners})",
         f"{HOLD_ROW}, worst {with_unit(hold.worst.value, hold.row.unit)} at {where}" if hold.worst else HOLD_ROW,
         run],
        ["Hold of A, CE, WE and D after CLK rises", hold_value, f"every corner ({corners})", HOLD_ROW, run],
        ["Access, CLK rising to Q", access_value, access_where, ACCESS_ROW, access_run],
        ["Longest CLK high time of a read", high_value, high_where, LONG_HIGH_ROW, high_run],
    ]
    return table(["Parameter", "Value", "Where", "Row", "Run"], lines)


def results_tables(results, config):
    summary_lines, every_lines = [], []
    for result in results.rows.values():
        row = result.row
        if result.worst is not None:
            status = status_text(result.worst.value, row, result.pending)
            summary_lines.append([row.about, row.limit_text(), value_text(result.worst.value, row),
                                  point_text(result.worst.key, result.worst.statistic, result.worst.samples),
                                  status])
        elif result.measurements:
            for measurement in result.measurements:
                summary_lines.append([row.about, row.limit_text(), value_text(measurement.value, row),
                                      point_text(measurement.key, measurement.statistic, measurement.samples),
                                      status_text(measurement.value, row)])
        else:
            summary_lines.append([row.about, row.limit_text(), "not measured", "", "listed as pending"])
        for measurement in result.measurements:
            every_lines.append([row.about, row.limit_text(),
                                point_text(measurement.key, measurement.statistic, measurement.samples),
                                figure_cell(measurement, row), netlist_text(measurement, row, config),
                                measurement.run])
        for key in result.missing:
            every_lines.append([row.about, row.limit_text(), point_text(key), "not measured", "", "listed as pending"])
    summary = table(["Row", "Limit", "Worst figure", "Where", "Status"], summary_lines)
    every = table(["Row", "Limit", "Where", "Figure", "Netlist", "Run"], every_lines)
    return summary, every


def goals_table(results):
    lines = []
    for goal, values, reason, reported in results.goals:
        limit = Row(goal["figure"], "", "", "", goal.get("min"), goal.get("max"), [], {}, None, None, False)
        if values:
            for value, run in values:
                text = figure_text(value) if limit.meets(value) else \
                    f"{figure_text(value)}, missed (limit {limit.limit_text()})"
                lines.append([f"`{goal['value']}`", limit.limit_text(), text, run])
        elif reported:
            lines.append([f"`{goal['value']}`", limit.limit_text(), "not measured", "listed as pending"])
    return table(["Goal", "Limit", "Figure", "Run"], lines) if lines else ""


def drawn_note(config):
    if not config.drawn:
        return "Every cell is simulated from its schematic."
    cells = ", ".join(config.drawn)
    return (f"The configuration names the drawn layout of {cells}, so every bench that holds it simulates it "
            "extracted (capacitance only), and the other cells from their schematics. The run itself labels "
            f"each figure of this configuration schematic, so the Netlist column adds {cells} where the "
            "bench's deck or cell list holds it.")


def area_section(runs, slice_runs):
    lines = []
    for run in runs + slice_runs:
        if run.report is None:
            continue
        for name, value in sorted(run.report["figures"].items()):
            if name.endswith(".area_um2"):
                lines.append([name.removesuffix(".area_um2"), f"{value:,.2f} um2", run.text])
    slice_reported = any(line[0] == SLICE_CELL for line in lines)
    text = []
    if lines:
        text.append(table(["Block", "Area", "Run"], lines))
    if not slice_reported:
        text.append(f"The slice's run reports no area for {SLICE_CELL}: an area comes from the LVS check of a "
                    "`signoff run`, and `signoff sim` runs leave none.")
    text.append("No run reports the area of the whole macro, because only the sense slice is drawn. "
                "The array, the replica column, the row decoder, the write drivers and the control logic have "
                "no layout yet.")
    return "\n\n".join(text)


def render(args, results, slice_results, energies, standby, waves_info, sweeps, high_time):
    config = results.config
    read_energy = results.rows[ENERGY_ROW]
    standby_tt = results.rows[STANDBY_ROW]
    window_path, start, sense, end, bit, difference = waves_info
    output = Path(args.output)
    snapshot = os.path.relpath(SLICE_SNAPSHOT, output.parent)
    every_run = results.runs + slice_results.runs
    runs = "; ".join(f"{run.text} ({shown_path(run.folder)})" for run in every_run)
    verdicts = "; ".join(f"{run.report.get('verdict', 'no verdict')} in {shown_path(run.folder)}"
                         for run in every_run if run.report is not None)
    pending_path = shown_path(args.pending)
    parameters = shown_path(args.parameters)

    parts = [
        "# ishmarg 16 x 16 SRAM macro",
        f"Generated by `make datasheet` (`python3 -m ishmarg.datasheet`) from these runs: {runs}. The hot-corner "
        f"standby current and the read waveforms at ss_cold come from {args.extra_run} "
        f"({shown_path(args.standby)}, {shown_path(args.waves)}), and the model from {parameters}. "
        "Do not edit this file. Rerun `make datasheet` instead.",
        "ishmarg is a 16-word by 16-bit synchronous single-port SRAM for an always-on power domain, built from "
        "the 1.2 V MOS devices of IHP SG13G2. Each word is one row of sixteen 10T read-decoupled cells, so a read "
        "does not disturb the stored bit. A read lets the selected row discharge sixteen single-ended read bitlines "
        "(RBL) while CLK is high, and a replica column discharges the reference VREF at half that rate. On the "
        "falling edge one sense timer has every column's sense slice sample RBL and VREF, fire a StrongARM "
        "latch and drive Q, which holds until the next read.",
        f"Every figure names the run that made it. A figure that misses its limit is marked missed, with the "
        f"limit beside it. A row that the runs did not measure is shown as not measured only where "
        f"{pending_path} lists it."
        + (f" The verdicts in the runs' reports: {verdicts}." if verdicts else ""),

        "## Ports",
        table(["Port", "Direction", "Function"], [
            ["CLK", "in", "clock. The rising edge starts an access and the falling edge senses a read"],
            ["CE", "in", "access enable, active high, sampled at the rising edge"],
            ["WE", "in", "1 writes D to word A, 0 reads word A"],
            ["A[3:0]", "in", "word address"],
            ["D[15:0]", "in", "write data"],
            ["Q[15:0]", "out", "read data, held until the next read"],
            ["RST_N", "in", "asynchronous reset of the control logic, active low"],
            ["VDD, VSS", "supply", "1.08 to 1.32 V"],
        ]),

        "## Operation",
        "You start an access by holding CE high across a rising CLK edge. With WE high the macro writes D to "
        "word A, and with WE low it reads word A. A, CE, WE and D must be stable from the setup time before the "
        "rising edge to the hold time after it, and can change at any other time. Q changes one access time "
        "after the rising edge of a read and keeps the word until the next read. Writes and idle cycles leave Q "
        "as it is.",
        "While RST_N is low the control logic holds every word line off and clears its write data. RST_N does "
        "not clear the array, so the words not being written keep their contents. The reset test powers the "
        "macro up with RST_N low, so hold RST_N low until VDD is stable.",

        "## Timing",
        "The setup and hold times are those that the timing bench applies: each input holds its level only "
        "from the setup time before the rising edge to the hold time after it, takes the opposite level "
        "elsewhere, and every bit is read back. The longest CLK high time is the high phase that the "
        f"long-high bench holds in a read of a 1 and a read of a 0 ({seconds_text(high_time)}, "
        f"`.param high_time` of its deck). A longer high phase lets RBL and VREF run down too far before the "
        "falling edge.",
        timing_section(results, config),

        "## Read margin against supply",
        "The figures of this section come from the error-budget model (`ishmarg.model`), not from a "
        "transistor-level run. At each fitted point (a process and a temperature) the model integrates the "
        "fitted read and leakage currents of the cells on the fitted RBL and VREF capacitance over the measured "
        "sense window, and subtracts the slice's systematic offset and six sigmas of its random offset and "
        "noise. The failure probability is the Gaussian tail of offset and noise beyond the difference left at "
        f"sense time, for one read and for a read of every one of the {model.BITS} bits. Each dot is the margin "
        "of the extracted column that the model bench simulated at the point's own supply. The dotted line is "
        f"the limit of the read-margin row ({config.rows[MARGIN_ROW].limit_text()}). Probabilities below "
        f"{PROBABILITY_FLOOR:.0e} are drawn on the plot's floor. The model starts every read from nodes at "
        "the supply, so it gives no figure where a read of 0 leaves RBL or the slice's input node more than "
        f"{model.RESTORE_BOUND_MV:g} mV below the supply at the next rising edge; the tables mark such "
        "supplies as not restored.",
        f"![Read margin and failure probability against supply, from the model]({MARGIN_PLOT})",
    ]
    parts.extend(model_tables(sweeps))

    parts += [
        "## One read at ss_cold",
        f"The plot shows the last read of the read-margin bench at {point_text(point_key(config, WAVE_CORNER, {}))} "
        f"({args.extra_run}, {shown_path(window_path)}). It reads a {bit}: SE rises {1e9 * (sense - start):.2f} ns "
        f"after the rising edge, with {difference:.1f} mV between the sampled input nodes. RBL feeds INP and VREF feeds INN "
        "through the sampling gates, which isolate both on their capacitors at the falling edge, before SE "
        "fires the latch.",
        f"![CLK, SE, RBL, VREF and the sense slice's input nodes in one read at ss_cold]({READ_PLOT})",

        "## Energy",
        "The energy bench runs the whole macro at 100 MHz. The read figure is the supply energy per read cycle, "
        "averaged over six reads. The write figure is the supply energy per write cycle, averaged over two "
        "writes (FFFF to word 5, then 0000 to word 10), and has no row of its own.",
        table(["Access", "Energy", "Limit", "Where", "Run"],
              [["Read", figure_cell(item, read_energy.row), read_energy.row.limit_text(), point_text(item.key),
                item.run] for item in read_energy.measurements]
              + [["Write", f"{figure_text(value)} pJ", "none", point_text(key), run]
                 for key, value, run in energies]),

        "## Standby current",
        f"Standby current is the supply current of the whole macro with CLK stopped, low and then high, and "
        f"the larger of the two. The row's limit holds at tt. The hot corners are shown beside it because "
        f"leakage grows fast with temperature, and they have no limit.",
        table(["Corner", "Current", "Limit", "Run"],
              [[point_text(item.key), figure_cell(item, standby_tt.row), standby_tt.row.limit_text(), item.run]
               for item in standby_tt.measurements]
              + [[point_text(item.key), with_unit(item.value, item.unit), "none", args.extra_run]
                 for item in standby]),
        f"The highest hot-corner current is {with_unit(hottest(standby).value, 'nA')} at "
        f"{hottest(standby).key[0]}.",

        standby_data_text(),

        "## Area and layout",
        area_section(results.runs, slice_results.runs),
        "The sense slice is the one drawn block. It is 6.0 um wide, the column pitch, and is shown turned a "
        "quarter, so that it reads left to right.",
        f"![Drawn sense slice]({snapshot})",

        "## Corners",
        table(["Corner", "Process", "VDD", "Temperature", "Resistors, capacitors, HBT"],
              [[name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))]
               for name, corner in config.corners.items()]),

        "## Results",
        f"Each row of the specification ({os.path.relpath(config.path, ROOT)}) is judged at every point it "
        "names. The first table gives each row's worst figure, the one nearest to its limit or furthest past it. "
        "The table under Every figure gives each figure with the run that made it.",
    ]
    summary, every = results_tables(results, config)
    parts += [summary]
    goals = goals_table(results)
    if goals:
        parts += ["The hold static noise margin is judged as a goal, the mean less six sigmas of 40 mismatch "
                  "samples at 1.08 V and 105 C. The reports give these figures in mV.", goals]
    elif not any(run.report for run in results.runs):
        parts += ["The runs given have no report.json, so the goals of the configuration (the hold static noise "
                  "margin, mean less six sigmas) are not reported here."]
    _, slice_every = results_tables(slice_results, slice_results.config)
    parts += [
        "### Every figure",
        drawn_note(config),
        every,
        "### Drawn sense slice",
        " ".join(filter(None, [
            f"The slice's own configuration ({os.path.relpath(slice_results.config.path, ROOT)}) judges the "
            "offset row on the extracted slice alone.",
            draw_text([results, slice_results])])),
        slice_every,
    ]
    return "\n\n".join(parts) + "\n"


def shown_path(path):
    """A path relative to the project when it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def hottest(standby):
    return max(standby, key=lambda measurement: measurement.value)


def standby_data_text():
    """The array data behind the standby figures, from the standby bench's own sequence."""
    bench = BENCHES["standby"]
    if bench.preset:
        raise DatasheetError("the standby bench now presets the array; describe its data in the datasheet")
    writes = [(cycle.address, cycle.word) for cycle in bench.sequence() if cycle.kind == "write"]
    written = " and ".join(f"{word:04X} to word {address}" for address, word in writes)
    unwritten = (1 << ADDRESS_BITS) - len({address for address, _ in writes})
    return (f"These figures hold for the data that the testbench leaves in the array. It writes {written} "
            f"before CLK stops. The other {unwritten} words are never written and keep the states that the "
            "supply ramp leaves in their cells, which the testbench does not record. The current grows with the "
            "number of stored zeros. A cell that holds 0 turns on the lower device of its read stack, so its read "
            "access device and the lower device of its keeper are both off across the whole supply, where a cell "
            "that holds 1 has only the lower device of its stack off. A macro that holds more zeros can therefore "
            "draw more than these figures. The testbench has not been run with every word at 0000.")


def model_tables(sweeps):
    header = ["VDD"] + [f"{point_label(point)}" for _, point, _, _, _, _ in sweeps]
    margin_lines, read_lines, macro_lines = [], [], []
    for supply in TABLE_SUPPLIES:
        margins, reads, macros = [f"{supply:.2f} V"], [f"{supply:.2f} V"], [f"{supply:.2f} V"]
        for _, _, supplies, terms, _, refused in sweeps:
            matches = [term for value, term in zip(supplies, terms) if abs(value - supply) < 1e-6]
            if matches:
                margins.append(f"{matches[0]['margin_mv']:.1f} mV")
                reads.append(probability_text(matches[0]["p_read"]))
                macros.append(probability_text(matches[0]["p_macro"]))
            elif any(abs(value - supply) < 1e-6 for value in refused):
                margins += ["not restored"]
                reads += ["not restored"]
                macros += ["not restored"]
            else:
                margins += ["outside the fit"]
                reads += ["outside the fit"]
                macros += ["outside the fit"]
        margin_lines.append(margins)
        read_lines.append(reads)
        macro_lines.append(macros)
    agreement = [[point_label(point), f"{point['vdd']:g} V", f"{own['margin_mv']:.1f} mV",
                  f"{point['column_margin_mv']:.1f} mV",
                  f"{100 * abs(own['margin_mv'] - point['column_margin_mv']) / abs(point['column_margin_mv']):.1f}%",
                  point["run"]] for _, point, _, _, own, _ in sweeps]
    return [
        "Read margin from the model:",
        table(header, margin_lines),
        "Failure probability of one read, from the model:",
        table(header, read_lines),
        f"Failure probability of a read of all {model.BITS} bits, from the model:",
        table(header, macro_lines),
        "The model against the extracted column at each point's own supply:",
        table(["Point", "VDD", "Model", "Extracted column", "Difference", "Fitted in"], agreement),
    ]


def build(args):
    config = load_config(args.config)
    slice_config = load_config(args.slice_config)
    pending = load_pending(args.pending)
    for name in (HOLD_ROW, ACCESS_ROW, LONG_HIGH_ROW, ENERGY_ROW, STANDBY_ROW, MARGIN_ROW):
        if name not in config.rows:
            raise DatasheetError(f"{config.path.name} has no row {name}")

    # Sign-off tables
    results = judge(config, load_runs(args.runs or [RUN], args.run, config), pending)
    slice_results = judge(slice_config, load_runs(args.slice, args.slice_run or args.run[:1], slice_config),
                          pending)

    # Extra runs and the model
    energies = write_energies(results.runs, config)
    standby = hot_standby(args.standby, config)
    window, time, waves = read_waves(args.waves, config)
    start, sense, end, bit, difference = last_read(time, waves)
    sweeps = model_sweeps(args.parameters)
    high_time = deck_high_time(config)

    # Plots and page
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    plot_margin(sweeps, config.rows[MARGIN_ROW].minimum, output.parent / MARGIN_PLOT)
    plot_read(time, waves, start, end, output.parent / READ_PLOT)
    text = render(args, results, slice_results, energies, standby, (window, start, sense, end, bit, difference),
                  sweeps, high_time)
    output.write_text(text)
    for name in (MARGIN_PLOT, READ_PLOT):
        print(f"datasheet: wrote {output.parent / name} ({(output.parent / name).stat().st_size // 1000} kB)")
    print(f"datasheet: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", help=f"run folders of {CONFIG.name} (default {RUN.relative_to(ROOT)})")
    parser.add_argument("--run", action="append", required=True,
                        help="what made the runs, once for all or once for each folder")
    parser.add_argument("--slice", action="append", default=None,
                        help=f"run folders of {SLICE_CONFIG.name} (default {SLICE_RUN.relative_to(ROOT)})")
    parser.add_argument("--slice-run", action="append", help="what made the slice runs (default the first --run)")
    parser.add_argument("--standby", default=str(STANDBY_RUN), help="signoff sim folder of standby at the hot corners")
    parser.add_argument("--waves", default=str(READ_RUN), help="signoff sim folder of read_margin at ss_cold")
    parser.add_argument("--extra-run", required=True, help="what made the standby and waveform runs")
    parser.add_argument("--parameters", default=str(model.PARAMETERS))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--slice-config", default=str(SLICE_CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    args.slice = args.slice or [str(SLICE_RUN)]
    try:
        build(args)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
