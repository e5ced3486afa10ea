"""Read margin of the worst-leakage column"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMN_DECK = ROOT / "benches" / "read_margin.sp"
OFFSET_DECK = ROOT / "benches" / "sa_offset.sp"
NOISE_DECK = ROOT / "benches" / "sa_noise.sp"
SIGMAS = 6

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


def systematic_offset(trip_up_mv, trip_down_mv):
    """The larger magnitude of the nominal slice's two trip points, ramped up and down."""
    return max(abs(trip_up_mv), abs(trip_down_mv))


def worst_difference(inp1, inn1, inp0, inn0):
    """The smaller of RBL above VREF for a 1 and VREF above RBL for a 0, in the input nodes' unit."""
    return min(inp1 - inn1, inn0 - inp0)


def assemble(deck, header, netlist, params=None):
    """Return the text of deck behind the run's header and cells, with params set."""
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        pattern = re.compile(PARAM.format(name=re.escape(name)), re.MULTILINE | re.IGNORECASE)
        body, count = pattern.subn(f".param {name}={value:.6g}", body)
        if count != 1:
            raise MarginError(f"{deck} has {count} lines '.param {name}=', not one")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(deck, names, workdir, header, netlist, params=None):
    """Run one deck with ngspice in workdir and return the figures it printed."""
    stem = Path(deck).stem
    run_deck = workdir / f"{stem}.run.sp"
    run_deck.write_text(assemble(deck, header, netlist, params))
    print(f"margin: running {stem}", flush=True)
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

        # Read 1, 0, 1, 0 through the column
        column = simulate(COLUMN_DECK, ["inp1", "inn1", "inp0", "inn0", "vref_se", "tap_to_precharge_ns"],
                          workdir, header, netlist)
        dv_mv = 1e3 * worst_difference(column["inp1"], column["inn1"], column["inp0"], column["inn0"])

        # Systematic offset of the nominal slice at VREF's level, ramped both ways
        offset = simulate(OFFSET_DECK, ["trip_up_mv", "trip_down_mv"], workdir, header, netlist,
                          {"vref_level": column["vref_se"]})
        offset_mv = systematic_offset(offset["trip_up_mv"], offset["trip_down_mv"])

        # Noise of a static copy at the start of evaluation
        noise = simulate(NOISE_DECK, ["noise_mv"], workdir, header, netlist, {"cm_level": column["vref_se"]})

        result = margin(dv_mv, offset_mv, offset_sigma_mv, noise["noise_mv"])
    except (MarginError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"vref_se_mv = {1e3 * column['vref_se']:.2f}")
    print(f"tap_to_precharge_ns = {column['tap_to_precharge_ns']:.4f}")
    print(f"dv_mv = {dv_mv:.2f}")
    print(f"trip_up_mv = {offset['trip_up_mv']:.2f}")
    print(f"trip_down_mv = {offset['trip_down_mv']:.2f}")
    print(f"offset_systematic_mv = {offset_mv:.2f}")
    print(f"noise_mv = {noise['noise_mv']:.3f}")
    print(f"margin_mv = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
