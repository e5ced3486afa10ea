"""Read margin of the worst-leakage column"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
COLUMN_DECK = ROOT / "benches" / "read_margin.sp"
OFFSET_DECK = ROOT / "benches" / "sa_offset.sp"
NOISE_DECK = ROOT / "benches" / "sa_noise.sp"
WINDOW_DECK = ROOT / "benches" / "sa_window.sp"
SIGMAS = 6
WINDOW_COLUMNS = ["v(vdd)", "v(clk)", "v(xcol.se)", "v(xcol.rbl)", "v(xcol.vref)", "v(xcol.xsa.inp)", "v(xcol.xsa.inn)"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARAM = r"^\.param\s+{name}\s*=.*$"


class MarginError(Exception):
    """A run or an input that gives no margin."""


def read_figures(text, names, source):
    """Return {name: value} for each of names printed as 'name = number' in text."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise MarginError(f"{source}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MarginError(f"{source} printed no {', '.join(missing)}")
    return found


def margin(dv_mv, offset_systematic_mv, offset_sigma_mv, noise_mv):
    """Difference at sense time less the systematic offset and six sigmas of offset and noise."""
    for name, value in (("offset sigma", offset_sigma_mv), ("noise", noise_mv)):
        if value < 0:
            raise MarginError(f"{name} of {value} mV is negative")
    return dv_mv - abs(offset_systematic_mv) - SIGMAS * math.hypot(offset_sigma_mv, noise_mv)


def history(inp_after0, inn_after0, inp_after1, inn_after1):
    """How far the difference of a read of 1 after a 0 lies from that of a read of 1 after a 1."""
    return abs((inp_after0 - inn_after0) - (inp_after1 - inn_after1))


def check_reads(read_errors, margin_mv):
    """A wrong read must come with a margin below zero, or the figures contradict each other."""
    if read_errors > 0 and margin_mv >= 0:
        raise MarginError(f"{read_errors:g} reads came out wrong with {margin_mv:.2f} mV of margin")


def systematic_offset(trip_up_mv, trip_down_mv):
    """The larger magnitude of the nominal slice's two trip points, ramped up and down."""
    return max(abs(trip_up_mv), abs(trip_down_mv))


def worst_difference(inp1, inn1, inp0, inn0):
    """The smaller of RBL above VREF for a 1 and VREF above RBL for a 0, in the input nodes' unit."""
    return min(inp1 - inn1, inn0 - inp0)


def read_waves(path, columns, scale="time"):
    """Return the scale vector and {column: vector} of an ngspice wrdata file with vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MarginError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in [scale, *columns] if name not in names]
    if missing:
        raise MarginError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MarginError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MarginError(f"{path} has no complete rows of {len(names)} values")
    if not np.all(np.isfinite(data)) or (scale == "time" and np.any(np.diff(data[:, 0]) < 0)):
        raise MarginError(f"{path} holds values that are not finite or times that run backwards")
    return data[:, 0], {name: data[:, names.index(name)] for name in columns}


def crossings(time, value, level, rising):
    """Times where value crosses level upwards (rising) or downwards, interpolated linearly."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sense_window(time, clk, se, supply, t_se):
    """SE pulses and the time from the window's end to the next rising CLK edge, for the read sensed at t_se.

    The read's low phase runs from the last CLK fall before t_se to the next CLK rise.
    Returns (pulses, end_to_edge_ns); a window still open at the next edge gives a negative figure.
    """
    half = supply / 2
    falls = crossings(time, clk, half, False)
    rises = crossings(time, clk, half, True)
    before = falls[falls <= t_se]
    after = rises[rises > t_se]
    if before.size == 0 or after.size == 0:
        raise MarginError(f"no CLK fall before or rise after SE at {t_se * 1e9:.2f} ns")
    start, edge = before[-1], after[0]
    se_rises = crossings(time, se, half, True)
    se_falls = crossings(time, se, half, False)
    pulses = int(np.count_nonzero((se_rises >= start) & (se_rises < edge)))
    ends = se_falls[(se_falls > start) & (se_falls <= edge)]
    if pulses == 0:
        raise MarginError(f"no SE pulse between {start * 1e9:.2f} ns and {edge * 1e9:.2f} ns")
    if ends.size == 0 or se[np.searchsorted(time, edge) - 1] > half:
        return pulses, 1e9 * (start - edge)
    return pulses, 1e9 * (edge - ends[-1])


def overshoot(time, supply_wave, nodes, start, stop):
    """Highest excursion of any of nodes above the supply between start and stop, in mV."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MarginError(f"no samples between {start * 1e9:.2f} ns and {stop * 1e9:.2f} ns")
    return 1e3 * max(float(np.max(node[window] - supply_wave[window])) for node in nodes)


def window_figures(path, sense_times):
    """Per read sensed at sense_times: (SE pulses, window end to next edge in ns, overshoot in mV)."""
    time, waves = read_waves(path, WINDOW_COLUMNS)
    supply = float(np.max(waves["v(vdd)"]))
    half = supply / 2
    rises = crossings(time, waves["v(clk)"], half, True)
    falls = crossings(time, waves["v(clk)"], half, False)
    nodes = [waves[name] for name in WINDOW_COLUMNS[3:]]
    figures = []
    for t_se in sense_times:
        pulses, edge = sense_window(time, waves["v(clk)"], waves["v(xcol.se)"], supply, t_se)
        # Evaluation is the high phase that ends at the read's falling edge
        fall = falls[falls <= t_se][-1]
        earlier = rises[rises < fall]
        if earlier.size == 0:
            raise MarginError(f"no CLK rise before the fall at {fall * 1e9:.2f} ns")
        figures.append((pulses, edge, overshoot(time, waves["v(vdd)"], nodes, earlier[-1], fall)))
    return figures


def worst_window(figures):
    """The shortest window end to edge and the highest overshoot; any read without exactly one pulse fails."""
    if not figures:
        raise MarginError("no reads to judge")
    for index, (pulses, _, _) in enumerate(figures):
        if pulses != 1:
            raise MarginError(f"{pulses} SE pulses in measured read {index}, not one")
    return min(edge for _, edge, _ in figures), max(high for _, _, high in figures)


def set_param(text, name, value, source):
    """Text with its one '.param name=' line set to value."""
    pattern = re.compile(PARAM.format(name=re.escape(name)), re.MULTILINE | re.IGNORECASE)
    text, count = pattern.subn(f".param {name}={value:.6g}", text)
    if count != 1:
        raise MarginError(f"{source} has {count} lines '.param {name}=', not one")
    return text


def assemble(deck, header, netlist, params=None):
    """Return the text of deck behind the run's header and cells, with params set."""
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        body = set_param(body, name, value, deck)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(deck, names, workdir, header, netlist, params=None, label="margin"):
    """Run one deck with ngspice in workdir and return the figures it printed."""
    stem = Path(deck).stem
    run_deck = workdir / f"{stem}.run.sp"
    run_deck.write_text(assemble(deck, header, netlist, params))
    print(f"{label}: running {stem}", flush=True)
    result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{stem}.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-15:])
        raise MarginError(f"{stem} failed with status {result.returncode}:\n{tail}")
    return read_figures(log, names, stem)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    try:
        environment = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "offset_sigma_mv")}
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    workdir = Path(environment["dir"])
    header, netlist = environment["header"], environment["netlist"]

    try:
        offset_sigma_mv = float(environment["offset_sigma_mv"])

        # Read 1, 0, 1, 1, 0 through the column
        column = simulate(COLUMN_DECK, ["tse1", "tse11", "tse0", "inp1", "inn1", "inp11", "inn11", "inp0", "inn0",
                                        "vref_se", "tap_to_precharge_ns", "read_errors"], workdir, header, netlist)
        dv_mv = 1e3 * worst_difference(column["inp1"], column["inn1"], column["inp0"], column["inn0"])
        history_mv = 1e3 * history(column["inp1"], column["inn1"], column["inp11"], column["inn11"])

        # One SE pulse in each measured read, ended before the next edge, no overshoot
        print("margin: checking the sense windows", flush=True)
        windows = window_figures(workdir / "window.txt", [column["tse1"], column["tse11"], column["tse0"]])
        print(f"se_pulses_read1 = {windows[0][0]}", flush=True)
        print(f"se_pulses_read0 = {windows[2][0]}", flush=True)
        end_to_edge_ns, overshoot_mv = worst_window(windows)

        # Systematic offset of the nominal slice at VREF's level, ramped both ways
        offset = simulate(OFFSET_DECK, ["trip_up_mv", "trip_down_mv"], workdir, header, netlist,
                          {"vref_level": column["vref_se"]})
        offset_mv = systematic_offset(offset["trip_up_mv"], offset["trip_down_mv"])

        # Window end of the timer and the nominal slice with RBL equal to VREF
        equal = simulate(WINDOW_DECK, ["equal_se_end_to_edge_ns"], workdir, header, netlist,
                         {"vref_level": column["vref_se"]})

        # Noise of a static copy at the start of evaluation
        noise = simulate(NOISE_DECK, ["noise_mv"], workdir, header, netlist, {"cm_level": column["vref_se"]})

        result = margin(dv_mv, offset_mv, offset_sigma_mv, noise["noise_mv"])
        check_reads(column["read_errors"], result)
    except (MarginError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"vref_se_mv = {1e3 * column['vref_se']:.2f}")
    print(f"tap_to_precharge_ns = {column['tap_to_precharge_ns']:.4f}")
    print(f"se_end_to_edge_ns = {end_to_edge_ns:.3f}")
    print(f"overshoot_mv = {overshoot_mv:.2f}")
    print(f"equal_se_end_to_edge_ns = {equal['equal_se_end_to_edge_ns']:.3f}")
    print(f"dv_mv = {dv_mv:.2f}")
    print(f"history_mv = {history_mv:.2f}")
    print(f"trip_up_mv = {offset['trip_up_mv']:.2f}")
    print(f"trip_down_mv = {offset['trip_down_mv']:.2f}")
    print(f"offset_systematic_mv = {offset_mv:.2f}")
    print(f"noise_mv = {noise['noise_mv']:.3f}")
    print(f"read_errors = {column['read_errors']:g}")
    print(f"margin_mv = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
