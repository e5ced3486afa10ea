"""Read error budget of one column"""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares
from scipy.stats import norm

from ishmarg import margin as column

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "ishmarg" / "model_parameters.toml"
CELLS_DECK = ROOT / "benches" / "model_cells.sp"
CAPS_DECK = ROOT / "benches" / "model_caps.sp"
WINDOW_DECK = ROOT / "benches" / "model_window.sp"
FIT_FILE = "model_fit.toml"

ROWS = 16
REPLICA_ON = 7
BITS = 256
SIGMAS = column.SIGMAS
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Fit domain of the read-buffer tables, as a share of the supply
LOWEST_SHARE = 0.3

# Supplies at which the window, C(V) and the input lag are fitted, besides the point's own
FIT_SUPPLIES = (0.9, 1.32)
RANGE_VARIABLE = "ISHMARG_MODEL_SUPPLY_RANGE"

# Largest distance below the supply at which the capacitance probe may find a node
START_SHORTFALL = 0.05

# Drop below the supply from which the input nodes' lag has settled in the capacitance run
LAG_SETTLED = 0.1

# Largest distance between a read's SE edge and its isolation on the column
ISOLATION_SPREAD = 1e-9

# Currents below this are taken as this in the leakage fits
CURRENT_FLOOR = 1e-15

# Largest restore deficit, in mV, at which the model still gives a budget
# The model starts every read from nodes at the supply. The read-history row allows
# 2 mV between the sampled difference of a read of 1 after a 0 and after a 1, and a
# node left that far down after a read of 0 can take all of it from the next read.
RESTORE_BOUND_MV = 2.0

CELL_COLUMNS = ["i(vread0)", "i(vleak0)", "i(vread1)", "i(vleak1)",
                "i(vref0on)", "i(vref0off)", "i(vref1on)", "i(vref1off)"]
READ_FITS = {"read0": "i(vread0)", "replica_on": "i(vref0on)"}
LEAK_FITS = {"leak0": "i(vleak0)", "read1": "i(vread1)", "replica_off": "i(vref0off)", "replica1_on": "i(vref1on)"}
CAP_COLUMNS = ["v(vdd)", "v(xcol.rbl)", "v(xcol.vref)", "v(xcol.xsa.inp)", "v(xcol.xsa.inn)"]
COLUMN_COLUMNS = ["v(vdd)", "v(xcol.tap)", "v(xcol.rbl)", "v(xcol.vref)", "v(xcol.xsa.inp)", "v(xcol.xsa.inn)"]

# Budget terms in print order, in mV
TERMS = [
    ("swing0_mv", "read-0 swing, cell and 14 leaking cells"),
    ("leak1_mv", "read-1 drop, 15 leaking cells and the selected cell"),
    ("reference_mv", "replica drop"),
    ("half_swing_mv", "half read swing"),
    ("leakage_mv", "less half the read-1 drop"),
    ("reference_error_mv", "less reference error"),
    ("node_dv_mv", "difference on RBL and VREF at isolation"),
    ("lag_mv", "less input-node lag behind RBL and VREF"),
    ("kick_mv", "less isolation kick"),
    ("dv_mv", "difference at sense time"),
    ("offset_systematic_mv", "less systematic offset"),
    ("sigma_term_mv", f"less {SIGMAS} sigma of offset and noise"),
    ("margin_mv", "read margin"),
]


class ModelError(Exception):
    """A parameter, fit or run that gives no budget."""


class RestoreError(ModelError):
    """A supply at which the nodes are not restored between reads."""


# Read-buffer currents
def read_current(v, supply, fit):
    """Read stack on: alpha-power law with a smooth knee into the linear region."""
    overdrive = np.maximum(supply - fit["vt"], 1e-3)
    knee = fit["knee"] * overdrive
    return fit["k"] * overdrive ** fit["alpha"] * np.tanh(v / knee) * (1 + fit["lam"] * v)


def leakage_current(v, supply, fit):
    """Read stack off: subthreshold current with drain lowering."""
    return fit["i0"] * np.exp(fit["eta"] * v + fit["gamma"] * supply) * (1 - np.exp(-v / fit["vthermal"]))


def fit_domain(v, supply):
    return (v <= supply + 1e-9) & (v >= LOWEST_SHARE * supply)


def fit_read_current(v, supply, current):
    """Least-squares fit of read_current in relative error over the fit domain."""
    domain = fit_domain(v, supply)
    if np.any(current[domain] <= 0):
        raise ModelError("read current is not positive over the fit domain")
    names = ["k", "vt", "alpha", "knee", "lam"]

    def error(x):
        return read_current(v[domain], supply[domain], dict(zip(names, x))) / current[domain] - 1

    result = least_squares(error, [1e-5, 0.4, 1.5, 0.7, 0.0])
    fit = dict(zip(names, map(float, result.x)))
    fit["max_error_pct"] = float(100 * np.max(np.abs(error(result.x))))
    return fit


def fit_leakage(v, supply, current):
    """Least-squares fit of leakage_current in log error over the fit domain."""
    domain = fit_domain(v, supply)
    target = np.maximum(current[domain], CURRENT_FLOOR)
    names = ["i0", "eta", "gamma", "vthermal"]

    def error(x):
        fit = dict(zip(names, x))
        fit["i0"] = math.exp(x[0])
        return np.log(np.maximum(leakage_current(v[domain], supply[domain], fit), 1e-30) / target)

    start = [math.log(float(np.median(target))), 0.5, 0.0, 0.02]
    result = least_squares(error, start, bounds=([-80, -10, -20, 5e-3], [0, 10, 20, 1.0]))
    fit = dict(zip(names, map(float, result.x)))
    fit["i0"] = math.exp(result.x[0])
    fit["max_log_error"] = float(np.max(np.abs(error(result.x))))
    return fit


# Bitline and reference capacitance
def capacitance_table(time, node, supply, probe, leakage, start, drops):
    """C at each drop below the supply: (probe + leakage at that level) over the node's slope."""
    keep = time >= start
    time, node = time[keep], node[keep]
    if time.size < 10:
        raise ModelError("too few samples after the probe starts")
    slope = np.gradient(node, time)
    level = supply - node
    if np.any(slope >= 0):
        raise ModelError("the probed node does not fall all the way")
    capacitance = (probe + leakage(node)) / -slope
    if level.max() < drops[-1]:
        raise ModelError(f"the probed node fell {level.max():.3f} V, less than the {drops[-1]:.2f} V table")
    order = np.argsort(level)
    table = []
    for drop in drops:
        # A weak precharge can leave the node a little down, so a drop above its first level takes C from there
        if drop < level.min() - START_SHORTFALL:
            raise ModelError(f"no samples near a drop of {drop:.2f} V (the node starts {level.min():.3f} V down)")
        window = np.abs(level[order] - max(drop, level.min())) <= 0.03
        if np.count_nonzero(window) < 2:
            raise ModelError(f"no samples near a drop of {drop:.2f} V (the node starts {level.min():.3f} V down)")
        table.append(float(np.median(capacitance[order][window])))
    return table


# Discharge of one node
def drop_after(window, supply, capacitance, current, drops, fit_floor):
    """Voltage lost by a node that starts at the supply and carries current(v) for window seconds."""

    def slope(_, v):
        drop = supply - v[0]
        if drop > drops[-1]:
            raise ModelError(f"a drop of {drop:.3f} V is past the capacitance table ({drops[-1]:.2f} V)")
        if v[0] < fit_floor:
            raise ModelError(f"a node at {v[0]:.3f} V is below the fitted current's domain")
        return [-current(v[0]) / np.interp(drop, drops, capacitance)]

    result = solve_ivp(slope, (0.0, window), [supply], rtol=1e-7, atol=1e-9)
    if not result.success:
        raise ModelError(f"discharge did not integrate: {result.message}")
    return supply - float(result.y[0, -1])


# Budget
def sigma_term(offset_sigma_mv, noise_mv):
    return SIGMAS * math.hypot(offset_sigma_mv, noise_mv)


def failure_probability(dv_mv, offset_systematic_mv, offset_sigma_mv, noise_mv):
    """Chance that offset and noise exceed the difference left after the systematic offset, one read."""
    sigma = math.hypot(offset_sigma_mv, noise_mv)
    left = dv_mv - abs(offset_systematic_mv)
    if sigma <= 0:
        return 0.0 if left > 0 else 1.0
    return float(norm.sf(left / sigma))


def macro_failure_probability(read_probability, bits=BITS):
    """Chance that any of the macro's bits fails in a read of every word."""
    return float(-np.expm1(bits * np.log1p(-read_probability)))


def at_supply(point, supply):
    """Window, C(V) tables and input lag of a point, interpolated linearly to a supply inside its fit."""
    check_supply(point, supply)
    supplies = point["fit_supply_v"]
    window, capacitance, lag, restore = point["window"], point["capacitance"], point["lag"], point["restore"]

    def scalar(values):
        return float(np.interp(supply, supplies, values))

    def table(rows):
        return [float(np.interp(supply, supplies, column)) for column in zip(*rows)]

    return {
        "read1_s": scalar(window["read1_s"]), "read0_s": scalar(window["read0_s"]),
        "rbl_f": table(capacitance["rbl_f"]), "vref_f": table(capacitance["vref_f"]),
        "rbl_lag_s": table(lag["rbl_s"]), "vref_lag_s": table(lag["vref_s"]),
        "restore_mv": max(scalar(restore["rbl_mv"]), scalar(restore["input_mv"])),
    }


def check_restore(fitted, supply):
    """Refuse a supply at which a read of 0 leaves RBL or its input node short of the supply."""
    if fitted["restore_mv"] > RESTORE_BOUND_MV:
        raise RestoreError(f"at {supply:g} V a read of 0 leaves RBL or its input node {fitted['restore_mv']:.2f} mV "
                           f"below the supply at the next rising edge, more than the {RESTORE_BOUND_MV:g} mV "
                           "restore deficit within which the model holds; it starts every read from restored nodes")


def budget(point, supply):
    """Every term of the read budget of a fitted point at a supply, in mV."""
    fitted = at_supply(point, supply)
    check_restore(fitted, supply)
    drops = point["capacitance"]["drop_v"]
    rbl, vref = fitted["rbl_f"], fitted["vref_f"]
    fits = point["fits"]
    floor = LOWEST_SHARE * supply

    def on(name):
        return lambda v: float(read_current(v, supply, fits[name]))

    def off(name):
        return lambda v: float(leakage_current(v, supply, fits[name]))

    read0, leak0, read1 = on("read0"), off("leak0"), off("read1")
    replica_on, replica_off, replica1_on = on("replica_on"), off("replica_off"), off("replica1_on")
    window1, window0 = fitted["read1_s"], fitted["read0_s"]

    # Read of 0 with the 14 other cells holding 0, read of 1 with 15
    def rbl0(v):
        return read0(v) + (ROWS - 2) * leak0(v)

    def rbl1(v):
        return read1(v) + (ROWS - 1) * leak0(v)

    swing0 = drop_after(window0, supply, rbl, rbl0, drops, floor)
    leak1 = drop_after(window1, supply, rbl, rbl1, drops, floor)

    # Replica row on, 15 replica rows off
    def replica(v):
        return REPLICA_ON * replica_on(v) + replica1_on(v) + (ROWS - 1) * REPLICA_ON * replica_off(v)

    reference1 = drop_after(window1, supply, vref, replica, drops, floor)
    reference0 = drop_after(window0, supply, vref, replica, drops, floor)

    # Input nodes trail each node by its lag times its slope at isolation
    def trail(drop, current, capacitance, lag):
        return float(np.interp(drop, drops, lag)) * current(supply - drop) / float(np.interp(drop, drops, capacitance))

    lag1 = trail(reference1, replica, vref, fitted["vref_lag_s"]) - trail(leak1, rbl1, rbl, fitted["rbl_lag_s"])
    lag0 = trail(swing0, rbl0, rbl, fitted["rbl_lag_s"]) - trail(reference0, replica, vref, fitted["vref_lag_s"])

    # Difference of each read on the nodes, at the input nodes and after the kick
    node1, node0 = reference1 - leak1, swing0 - reference0
    kick1, kick0 = 1e-3 * point["kick"]["read1_mv"], 1e-3 * point["kick"]["read0_mv"]
    sides = [(node1 - lag1 - kick1, node1, lag1, kick1), (node0 - lag0 - kick0, node0, lag0, kick0)]
    dv, node_dv, lag, kick = min(sides)

    terms = {
        "swing0_mv": 1e3 * swing0,
        "leak1_mv": 1e3 * leak1,
        "reference_mv": 1e3 * (reference0 + reference1) / 2,
        "half_swing_mv": 1e3 * swing0 / 2,
        "leakage_mv": 1e3 * leak1 / 2,
        "node_dv_mv": 1e3 * node_dv,
        "lag_mv": 1e3 * lag,
        "kick_mv": 1e3 * kick,
        "dv_mv": 1e3 * dv,
        "restore_mv": fitted["restore_mv"],
    }
    terms["reference_error_mv"] = terms["half_swing_mv"] - terms["leakage_mv"] - terms["node_dv_mv"]
    terms["offset_systematic_mv"] = abs(point["offset_systematic_mv"])
    terms["sigma_term_mv"] = sigma_term(point["offset_sigma_mv"], point["noise_mv"])
    terms["margin_mv"] = terms["dv_mv"] - terms["offset_systematic_mv"] - terms["sigma_term_mv"]
    terms["p_read"] = failure_probability(terms["dv_mv"], point["offset_systematic_mv"],
                                          point["offset_sigma_mv"], point["noise_mv"])
    terms["p_macro"] = macro_failure_probability(terms["p_read"])
    return terms


# Parameter file
REQUIRED = {
    "process": str, "temp": float, "vdd": float, "supply_min": float, "supply_max": float,
    "offset_systematic_mv": float, "offset_sigma_mv": float, "noise_mv": float,
    "column_margin_mv": float, "run": str,
}


def number_list(value, length=None):
    if not isinstance(value, list) or (length is not None and len(value) != length):
        return False
    return all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
               for item in value)


def check_point(name, point):
    for key, kind in REQUIRED.items():
        if key not in point:
            raise ModelError(f"point {name} has no {key}")
        if kind is float and (isinstance(point[key], bool) or not isinstance(point[key], (int, float))):
            raise ModelError(f"point {name}: {key} is not a number")
        if kind is str and not isinstance(point[key], str):
            raise ModelError(f"point {name}: {key} is not text")
    if point["process"] not in PROCESSES:
        raise ModelError(f"point {name}: no process {point['process']!r}")
    for group, keys in (("fits", [*READ_FITS, *LEAK_FITS]), ("window", ["read1_s", "read0_s"]),
                        ("capacitance", ["drop_v", "rbl_f", "vref_f"]), ("lag", ["rbl_s", "vref_s"]),
                        ("kick", ["read1_mv", "read0_mv"]), ("restore", ["rbl_mv", "input_mv"])):
        if not isinstance(point.get(group), dict):
            raise ModelError(f"point {name} has no {group}")
        missing = [key for key in keys if key not in point[group]]
        if missing:
            raise ModelError(f"point {name}: {group} has no {', '.join(missing)}")

    # Supplies of the fit, in rising order, and the range that they span
    supplies = point.get("fit_supply_v")
    if not number_list(supplies) or len(supplies) < 2 or any(b <= a for a, b in zip(supplies, supplies[1:])):
        raise ModelError(f"point {name}: fit_supply_v is not a rising list of two or more supplies")
    if abs(supplies[0] - point["supply_min"]) > 1e-9 or abs(supplies[-1] - point["supply_max"]) > 1e-9:
        raise ModelError(f"point {name}: supply_min and supply_max are not the ends of fit_supply_v")
    count = len(supplies)
    for group, key in (("window", "read1_s"), ("window", "read0_s"), ("restore", "rbl_mv"), ("restore", "input_mv")):
        if not number_list(point[group][key], count):
            raise ModelError(f"point {name}: {group} {key} is not a list of {count} numbers, one a fitted supply")
    for key in ("read1_mv", "read0_mv"):
        if not number_list([point["kick"][key]]):
            raise ModelError(f"point {name}: kick {key} is not a number")

    # One C(V) table a fitted supply, each as long as the drops
    table = point["capacitance"]
    drops = table["drop_v"]
    if not number_list(drops) or len(drops) < 2:
        raise ModelError(f"point {name}: capacitance drop_v is not a list of two or more drops")
    for group, key in (("capacitance", "rbl_f"), ("capacitance", "vref_f"), ("lag", "rbl_s"), ("lag", "vref_s")):
        rows = point[group][key]
        if not isinstance(rows, list) or len(rows) != count or not all(number_list(row, len(drops)) for row in rows):
            raise ModelError(f"point {name}: {group} {key} is not {count} tables of {len(drops)} values")
    if any(value <= 0 for key in ("rbl_f", "vref_f") for row in table[key] for value in row):
        raise ModelError(f"point {name}: a capacitance is not positive")


def load_parameters(path=PARAMETERS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from error
    points = data.get("point")
    if not isinstance(points, dict) or not points:
        raise ModelError(f"{path} holds no fitted points")
    for name, point in points.items():
        check_point(name, point)
    return points


def select_point(points, process, temp):
    """The fitted point of a process at a temperature; anything else is an error, not an extrapolation."""
    matches = [point for point in points.values() if point["process"] == process and point["temp"] == temp]
    if not matches:
        fitted = ", ".join(sorted(f"{point['process']} at {point['temp']:g} C" for point in points.values()))
        raise ModelError(f"no fit for {process} at {temp:g} C; fitted: {fitted}")
    return matches[0]


def check_supply(point, supply):
    if not point["supply_min"] - 1e-9 <= supply <= point["supply_max"] + 1e-9:
        raise ModelError(f"{supply:g} V is outside the fitted supply range "
                         f"{point['supply_min']:g} to {point['supply_max']:g} V")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(value))


def toml_table(prefix, table):
    lines = [f"[{prefix}]"]
    nested = []
    for key, value in table.items():
        if isinstance(value, dict):
            nested.append((f"{prefix}.{key}", value))
        else:
            lines.append(f"{key} = {toml_value(value)}")
    text = "\n".join(lines) + "\n"
    for name, inner in nested:
        text += "\n" + toml_table(name, inner)
    return text


# Block benches
def cell_fits(workdir, header, netlist):
    """Fit the read-buffer currents of every cell state over RBL voltage and supply."""
    figures = column.simulate(CELLS_DECK, ["points"], workdir, header, netlist, label="model")
    deck = CELLS_DECK.read_text()
    settings = {}
    for name in ("rbl_step", "rbl_stop", "supply_start", "supply_stop", "supply_step"):
        settings[name] = deck_param(deck, name)
    rbl_count = round(settings["rbl_stop"] / settings["rbl_step"]) + 1
    supply_count = round((settings["supply_stop"] - settings["supply_start"]) / settings["supply_step"]) + 1
    rbl, currents = column.read_waves(workdir / "cells.txt", CELL_COLUMNS, scale="v-sweep")
    if rbl.size != rbl_count * supply_count or figures["points"] != rbl.size:
        raise ModelError(f"cells.txt has {rbl.size} rows, not {rbl_count} x {supply_count}")
    supply = np.repeat(settings["supply_start"] + settings["supply_step"] * np.arange(supply_count), rbl_count)
    expected = np.tile(settings["rbl_step"] * np.arange(rbl_count), supply_count)
    if not np.allclose(rbl, expected, atol=1e-6):
        raise ModelError("cells.txt does not hold the RBL sweep once for each supply")
    fits = {name: fit_read_current(rbl, supply, currents[key]) for name, key in READ_FITS.items()}
    fits.update({name: fit_leakage(rbl, supply, currents[key]) for name, key in LEAK_FITS.items()})
    return fits, (settings["supply_start"], settings["supply_stop"])


def deck_param(deck, name):
    for line in deck.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 3 and parts[0].lower() == ".param" and parts[1] == name:
            return float(parts[2].rstrip("numkgp")) * {"n": 1e-9, "u": 1e-6}.get(parts[2][-1], 1)
    raise ModelError(f"deck has no .param {name}")


def lag_table(time, node, follower, start, supply, drops):
    """Delay of an input node behind a node falling at a steady rate, at each drop below the supply.

    The follower needs a few of its own time constants to settle after the probe starts, so drops
    smaller than LAG_SETTLED take the delay at LAG_SETTLED.
    """
    keep = time >= start
    time, node, follower = time[keep], node[keep], follower[keep]
    slope = np.gradient(node, time)
    level = supply - node
    table = []
    for drop in drops:
        window = (np.abs(level - max(drop, LAG_SETTLED)) <= 0.03) & (slope < 0)
        if np.count_nonzero(window) < 2:
            raise ModelError(f"too few samples near a drop of {max(drop, LAG_SETTLED):.2f} V to take the lag")
        table.append(float(np.median((follower[window] - node[window]) / -slope[window])))
    return table


def capacitance_fits(workdir, header, netlist, fits, supply, drops):
    """C(V) of RBL and VREF and the input nodes' lag from a constant-current discharge of the idle column."""
    column.simulate(CAPS_DECK, [], workdir, header, netlist, label="model")
    deck = CAPS_DECK.read_text()
    time, waves = column.read_waves(workdir / "caps.txt", CAP_COLUMNS)
    start = deck_param(deck, "probe_start") + 0.3e-9

    def rbl_leakage(v):
        return (ROWS - 1) * leakage_current(v, supply, fits["leak0"])

    def vref_leakage(v):
        return ROWS * REPLICA_ON * leakage_current(v, supply, fits["replica_off"])

    rbl = capacitance_table(time, waves["v(xcol.rbl)"], supply, deck_param(deck, "rbl_probe"), rbl_leakage,
                            start, drops)
    vref = capacitance_table(time, waves["v(xcol.vref)"], supply, deck_param(deck, "vref_probe"), vref_leakage,
                             start, drops)
    lag = {"rbl_s": lag_table(time, waves["v(xcol.rbl)"], waves["v(xcol.xsa.inp)"], start, supply, drops),
           "vref_s": lag_table(time, waves["v(xcol.vref)"], waves["v(xcol.xsa.inn)"], start, supply, drops)}
    return rbl, vref, lag


def window_fit(workdir, header, netlist):
    """Evaluation window of a read, and the restore deficit that a read of 0 leaves at the next edge."""
    names = ["window1", "window0", "release_after_clk1", "restore_swing", "restore_rbl", "restore_input"]
    figures = column.simulate(WINDOW_DECK, names, workdir, header, netlist, label="model")
    window = {"read1_s": figures["window1"], "read0_s": figures["window0"],
              "release_after_clk_s": figures["release_after_clk1"]}
    restore = {"swing_mv": 1e3 * figures["restore_swing"], "rbl_mv": 1e3 * figures["restore_rbl"],
               "input_mv": 1e3 * figures["restore_input"]}
    return window, restore


def supply_header(header, supply, folder):
    """Copy of the run's header with the supply parameter set to supply."""
    try:
        text = column.set_param(Path(header).read_text(), "vdd", supply, header)
    except column.MarginError as error:
        raise ModelError(str(error)) from error
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text if text.endswith("\n") else text + "\n")
    return path


def supply_fits(workdir, header, netlist, fits, supplies, drops):
    """Window, C(V) tables and input lag at each fitted supply, each run in its own folder."""
    window = {"read1_s": [], "read0_s": [], "release_after_clk_s": []}
    capacitance = {"drop_v": list(map(float, drops)), "rbl_f": [], "vref_f": []}
    lag = {"rbl_s": [], "vref_s": []}
    restore = {"swing_mv": [], "rbl_mv": [], "input_mv": []}
    for supply in supplies:
        folder = workdir / f"supply_{supply:.2f}V"
        print(f"model: fitting the window, C(V) and lag at {supply:g} V", flush=True)
        supplied = supply_header(header, supply, folder)
        rbl, vref, lags = capacitance_fits(folder, supplied, netlist, fits, supply, drops)
        capacitance["rbl_f"].append(rbl)
        capacitance["vref_f"].append(vref)
        for key in lag:
            lag[key].append(lags[key])
        times, deficits = window_fit(folder, supplied, netlist)
        for key, value in times.items():
            window[key].append(value)
        for key, value in deficits.items():
            restore[key].append(value)
    return window, capacitance, lag, restore


def column_terms(path, sense_times):
    """Node difference at isolation, input lag and isolation kick of a read of 1 and of 0 on the column, in V.

    Isolation is the TAP fall through half the supply that ends each read's high phase. The timer
    drives SE beside TAP, so SE can lead that fall by tens of ps; a fall more than
    ISOLATION_SPREAD from SE either way is not the read's own.
    """
    time, waves = column.read_waves(path, COLUMN_COLUMNS)
    supply = float(np.max(waves["v(vdd)"]))
    falls = column.crossings(time, waves["v(xcol.tap)"], supply / 2, False)
    rises = column.crossings(time, waves["v(xcol.tap)"], supply / 2, True)
    terms = {}
    for side, sign in (("read1", 1.0), ("read0", -1.0)):
        sense = sense_times[side]
        reconnect = rises[rises < sense]
        start = reconnect[-1] if reconnect.size else time[0]
        after = falls[falls > start]
        if after.size == 0 or abs(after[0] - sense) > ISOLATION_SPREAD:
            raise ModelError(f"no isolation within {1e9 * ISOLATION_SPREAD:g} ns of SE at {1e9 * sense:.2f} ns")
        isolate = after[0]

        def difference(positive, negative, moment):
            return sign * float(np.interp(moment, time, waves[positive]) - np.interp(moment, time, waves[negative]))

        nodes = difference("v(xcol.rbl)", "v(xcol.vref)", isolate)
        inputs = difference("v(xcol.xsa.inp)", "v(xcol.xsa.inn)", isolate)
        sensed = difference("v(xcol.xsa.inp)", "v(xcol.xsa.inn)", sense)
        terms[side] = {"node_dv": nodes, "lag": nodes - inputs, "kick": inputs - sensed, "dv": sensed}
    return terms


def print_budget(terms, heading):
    print(heading)
    for key, label in TERMS:
        print(f"  {label:<52} {terms[key]:9.2f} mV")
    print(f"  {'failure probability, one read':<52} {terms['p_read']:9.3g}")
    print(f"  {'failure probability, whole-macro read':<52} {terms['p_macro']:9.3g}")


def bench(_):
    """Command bench: fit the blocks at this corner, then compare the model with the extracted column."""
    try:
        environment = {key: os.environ[f"SIGNOFF_{key.upper()}"]
                       for key in ("dir", "header", "netlist", "offset_sigma_mv", "process", "vdd", "temp", "corner")}
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    workdir = Path(environment["dir"])
    header, netlist = environment["header"], environment["netlist"]
    supply = float(environment["vdd"])
    drops = np.round(np.arange(0.0, 0.801, 0.05), 3)
    # Fit over the supply range for make model; the agreement row needs only the point's own supply
    if os.environ.get(RANGE_VARIABLE) == "1":
        supplies = sorted({round(value, 4) for value in (*FIT_SUPPLIES, supply)})
    else:
        supplies = [supply]

    try:
        # Block benches
        fits, (cell_min, cell_max) = cell_fits(workdir, header, netlist)
        if supplies[0] < cell_min - 1e-9 or supplies[-1] > cell_max + 1e-9:
            raise ModelError(f"the cell fit covers {cell_min:g} to {cell_max:g} V, not every fitted supply")
        window, capacitance, lag, restore = supply_fits(workdir, header, netlist, fits, supplies, drops)

        # Extracted column, then slice offset and noise at its VREF level
        figures = column.simulate(column.COLUMN_DECK, ["tse1", "tse0", "inp1", "inn1", "inp0", "inn0", "vref_se"],
                                  workdir, header, netlist, label="model")
        measured = column_terms(workdir / "window.txt", {"read1": figures["tse1"], "read0": figures["tse0"]})
        offset = column.simulate(column.OFFSET_DECK, ["trip_up_mv", "trip_down_mv"], workdir, header, netlist,
                                 {"vref_level": figures["vref_se"]}, label="model")
        noise = column.simulate(column.NOISE_DECK, ["noise_mv"], workdir, header, netlist,
                                {"cm_level": figures["vref_se"]}, label="model")

        point = {
            "process": environment["process"], "temp": float(environment["temp"]), "vdd": supply,
            "supply_min": supplies[0], "supply_max": supplies[-1],
            "offset_systematic_mv": column.systematic_offset(offset["trip_up_mv"], offset["trip_down_mv"]),
            "offset_sigma_mv": float(environment["offset_sigma_mv"]),
            "noise_mv": noise["noise_mv"],
            "column_margin_mv": 0.0,
            "run": "",
            "fit_supply_v": supplies,
            "fits": fits, "window": window, "capacitance": capacitance, "lag": lag, "restore": restore,
            "kick": {"read1_mv": 1e3 * measured["read1"]["kick"], "read0_mv": 1e3 * measured["read0"]["kick"]},
        }

        # Extracted column against the model
        column_dv = 1e3 * column.worst_difference(figures["inp1"], figures["inn1"], figures["inp0"], figures["inn0"])
        column_margin = column.margin(column_dv, point["offset_systematic_mv"], point["offset_sigma_mv"],
                                      point["noise_mv"])
        point["column_dv_mv"] = column_dv
        point["column_margin_mv"] = column_margin

        # Record the fit for make model, even where the model then refuses this supply
        (workdir / FIT_FILE).write_text(toml_table(f"point.{environment['corner']}", point))
        own = supplies.index(supply)
        for key in ("swing_mv", "rbl_mv", "input_mv"):
            print(f"restore_{key} = {restore[key][own]:.2f}", flush=True)
        terms = budget(point, supply)
        if column_margin == 0:
            raise ModelError("the column margin is exactly zero, so no relative error exists")
        error_pct = 100 * abs(terms["margin_mv"] - column_margin) / abs(column_margin)
    except (ModelError, column.MarginError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_budget(terms, f"model: budget at {environment['corner']}, {supply:g} V, {point['temp']:g} C")
    for name, fit in fits.items():
        quality = fit.get("max_error_pct", fit.get("max_log_error"))
        print(f"fit_{name}_error = {quality:.4g}")
    print(f"window_read1_ns = {1e9 * window['read1_s'][own]:.4f}")
    print(f"c_rbl_ff = {1e15 * capacitance['rbl_f'][own][0]:.2f}")
    print(f"c_vref_ff = {1e15 * capacitance['vref_f'][own][0]:.2f}")
    print(f"lag_rbl_ps = {1e12 * np.interp(LAG_SETTLED, drops, lag['rbl_s'][own]):.2f}")
    print(f"lag_vref_ps = {1e12 * np.interp(LAG_SETTLED, drops, lag['vref_s'][own]):.2f}")

    # The column's own terms of the binding read beside the model's
    side = "read1" if measured["read1"]["dv"] <= measured["read0"]["dv"] else "read0"
    print(f"column_side = {1 if side == 'read1' else 0}")
    for key in ("node_dv", "lag", "kick"):
        print(f"column_{key}_mv = {1e3 * measured[side][key]:.2f}")
    print(f"model_node_dv_mv = {terms['node_dv_mv']:.2f}")
    print(f"model_lag_mv = {terms['lag_mv']:.2f}")
    print(f"model_dv_mv = {terms['dv_mv']:.2f}")
    print(f"column_dv_mv = {column_dv:.2f}")
    print(f"model_margin_mv = {terms['margin_mv']:.2f}")
    print(f"column_margin_mv = {column_margin:.2f}")
    print(f"margin_error_pct = {error_pct:.2f}")
    return 0


def collect(args):
    """Gather the fits that the model bench left in its run folders into the parameter file."""
    points = {}
    for folder in args.runs:
        fits = sorted(Path(folder).glob(f"**/{FIT_FILE}"))
        if not fits:
            print(f"error: {folder} holds no {FIT_FILE}; run the model bench there first", file=sys.stderr)
            return 1
        for path in fits:
            try:
                data = tomllib.loads(path.read_text())
                for name, point in data["point"].items():
                    label = f"{point['process']}_{point['temp']:g}C".replace("-", "m")
                    point["run"] = f"{args.run}, {path.parent.name}"
                    check_point(label, point)
                    if label in points:
                        raise ModelError(f"{label} is fitted twice ({name})")
                    points[label] = point
                    print(f"model: collected {label} from {path.parent}", flush=True)
            except (OSError, KeyError, tomllib.TOMLDecodeError, ModelError) as error:
                print(f"error: {path}: {error}", file=sys.stderr)
                return 1
    if args.expect and len(points) != args.expect:
        print(f"error: {len(points)} points fitted, not {args.expect}", file=sys.stderr)
        return 1
    header = ("# Error-budget model parameters, one point per process and temperature\n"
              f"# Generated by `python -m ishmarg.model collect` ({args.run}); do not edit, rerun `make model`.\n\n")
    body = "\n".join(toml_table(f"point.{label}", point) for label, point in sorted(points.items()))
    Path(args.output).write_text(header + body)
    print(f"model: wrote {len(points)} points to {args.output}")
    return 0


def show_margin(args):
    try:
        point = select_point(load_parameters(args.parameters), args.corner, args.temp)
        terms = budget(point, args.vdd)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    fitted = ", ".join(f"{supply:g}" for supply in point["fit_supply_v"])
    print_budget(terms, f"Read budget, {args.corner}, {args.vdd:g} V, {args.temp:g} C "
                        f"(model; window, C(V) and lag fitted at {fitted} V, {point['run']})")
    print(f"  restore deficit after a read of 0: {terms['restore_mv']:.2f} mV, within the {RESTORE_BOUND_MV:g} mV bound")
    print(f"  the isolation kick is the extracted column's at {point['vdd']:g} V, held at every supply")
    print(f"  noise is an estimate from .noise: {point['noise_mv']:.3f} mV; "
          f"offset sigma {point['offset_sigma_mv']:.2f} mV")
    return 0


def show_budget(args):
    try:
        points = load_parameters(args.parameters)
        rows = [(label, point, budget(point, point["vdd"])) for label, point in sorted(points.items())]
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    keys = [key for key, _ in TERMS]
    print("| Point | Supply (V) | " + " | ".join(label for _, label in TERMS) +
          " | Column margin (mV) | Error (%) | P(fail), one read | P(fail), macro read |")
    print("|" + "---|" * (len(keys) + 6))
    for label, point, terms in rows:
        error_pct = 100 * abs(terms["margin_mv"] - point["column_margin_mv"]) / abs(point["column_margin_mv"])
        cells = " | ".join(f"{terms[key]:.1f}" for key in keys)
        print(f"| {label} | {point['vdd']:g} | {cells} | {point['column_margin_mv']:.1f} | {error_pct:.1f} | "
              f"{terms['p_read']:.3g} | {terms['p_macro']:.3g} |")
    return 0


def supply_sweep(point, start, stop, step, skip_unrestored=False):
    """Budgets of a fitted point on a supply grid from start to stop.

    Returns the supplies with a budget, their budgets, and the supplies left out because the
    nodes are not restored there; without skip_unrestored the first such supply raises.
    """
    supplies, budgets, refused = [], [], []
    for supply in (float(value) for value in np.round(np.arange(start, stop + 1e-9, step), 4)):
        try:
            budgets.append(budget(point, supply))
            supplies.append(supply)
        except RestoreError:
            if not skip_unrestored:
                raise
            refused.append(supply)
    return supplies, budgets, refused


def sweep(args):
    """Margin and failure probability of one point against supply, as CSV."""
    try:
        point = select_point(load_parameters(args.parameters), args.corner, args.temp)
        supplies, budgets, _ = supply_sweep(point, args.start, args.stop, args.step)
        print("vdd,margin_mv,dv_mv,p_read,p_macro")
        for supply, terms in zip(supplies, budgets):
            print(f"{supply:g},{terms['margin_mv']:.3f},{terms['dv_mv']:.3f},{terms['p_read']:.4g},"
                  f"{terms['p_macro']:.4g}")
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit and compare at one corner, through signoff")

    gather = commands.add_parser("collect", help="write the parameter file from model bench runs")
    gather.add_argument("runs", nargs="+", help="output folders of signoff sim runs of the model bench")
    gather.add_argument("--output", default=str(PARAMETERS))
    gather.add_argument("--run", required=True, help="what made the runs, for the file's header")
    gather.add_argument("--expect", type=int, default=0, help="number of points that must be fitted")

    for name, helptext in (("margin", "print the budget at one point"), ("sweep", "margin against supply")):
        command = commands.add_parser(name, help=helptext)
        command.add_argument("--corner", required=True, choices=PROCESSES, help="process corner")
        command.add_argument("--temp", type=float, required=True, help="temperature in C")
        command.add_argument("--parameters", default=str(PARAMETERS))
        if name == "margin":
            command.add_argument("--vdd", type=float, required=True, help="supply in V")
        else:
            command.add_argument("--start", type=float, default=0.9)
            command.add_argument("--stop", type=float, default=1.32)
            command.add_argument("--step", type=float, default=0.02)

    table = commands.add_parser("budget", help="print the budget table at every fitted point")
    table.add_argument("--parameters", default=str(PARAMETERS))

    args = parser.parse_args(argv)
    handlers = {"bench": bench, "collect": collect, "margin": show_margin, "budget": show_budget, "sweep": sweep}
    return handlers[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
