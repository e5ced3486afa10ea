"""Read energy of the whole macro and each part's share, each part on its own supply"""

import argparse
import os
import re
import sys
from pathlib import Path

from ishmarg.margin import MarginError, simulate

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "spice" / "ishmarg_macro.spice"
WHOLE_DECK = ROOT / "benches" / "energy.sp"
PARTS_DECK = ROOT / "benches" / "energy_parts.sp"
SLICE = "ishmarg_sa_slice"
SUPPLY = "VDD"
AGREEMENT_PCT = 1.0

# Supply net of each block of the macro
BLOCK_SUPPLIES = {
    "ishmarg_ctrl": "VDD_CONTROL",
    "ishmarg_rowdec": "VDD_DECODER",
    "ishmarg_array": "VDD_ARRAY",
    "ishmarg_refcol": "VDD_ARRAY",
    "ishmarg_wdrv": "VDD_WRITE",
    "ishmarg_sense_timer": "VDD_TIMER",
}

# Supply nets of the slice's device groups, in the order of the split slice's ports
SLICE_SUPPLIES = ["VDD_PRECHARGE", "VDD_STRONGARM", "VDD_OUTPUT", "VDD_SLICE"]

# Figures of the parts deck, in pJ a read
PART_FIGURES = ["control_pj", "decoder_pj", "array_pj", "write_drivers_pj", "timer_pj", "precharge_pj",
                "strongarm_pj", "output_pj", "slice_other_pj"]

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")


class EnergyError(Exception):
    """A netlist that cannot be split, or runs that disagree."""


def logical_lines(text):
    """Join SPICE continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise EnergyError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Return (ports, body lines) of subcircuit name among logical lines."""
    start = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt ") and line.split()[1] == name]
    if len(start) != 1:
        raise EnergyError(f"{len(start)} definitions of subcircuit {name}, not one")
    header = lines[start[0]].split()
    ports = [token for token in header[2:] if "=" not in token]
    body = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise EnergyError(f"subcircuit {name} has no .ends")


def instance_nodes(line):
    """Split an instance line into (name, nodes, cell, parameters)."""
    tokens = line.split()
    plain = [token for token in tokens if "=" not in token]
    parameters = [token for token in tokens if "=" in token]
    if len(plain) < 3:
        raise EnergyError(f"instance line has no nodes and cell: {line}")
    return plain[0], plain[1:-1], plain[-1], parameters


def is_mos(cell, nodes):
    """A kit MOS device with its four terminals."""
    return bool(MOS.search(cell)) and len(nodes) == 4


def device_group(gate, channel, strongarm_nodes):
    """Group of a MOS device from its gate net and its channel nets other than the supply."""
    if gate == "PREG":
        return "VDD_PRECHARGE"
    if gate == "SE" or any(net in strongarm_nodes for net in channel):
        return "VDD_STRONGARM"
    return "VDD_OUTPUT"


def split_slice(lines):
    """Return the slice as subcircuit ishmarg_sa_slice_parts, its supply split by device group.

    Precharge is every device gated by PREG. The StrongARM is every device gated by SE and
    every device on a node that the SE-gated reset devices pull to the supply. The output
    latch and Q driver are the other devices that reach the supply. A PMOS whose well alone
    is on the supply (a pass gate) takes the precharge supply, and any other element on the
    supply (extracted capacitance) takes VDD_SLICE.
    """
    ports, body = subcircuit(lines, SLICE)
    if SUPPLY not in ports:
        raise EnergyError(f"{SLICE} has no port {SUPPLY}")
    strongarm_nodes = set()
    for line in body:
        if line[0] not in "xX":
            continue
        _, nodes, cell, _ = instance_nodes(line)
        if is_mos(cell, nodes) and nodes[1] == "SE" and SUPPLY in (nodes[0], nodes[2]):
            strongarm_nodes.update(net for net in (nodes[0], nodes[2]) if net != SUPPLY)
    if not strongarm_nodes:
        raise EnergyError(f"{SLICE} has no device gated by SE on the supply, so its StrongARM cannot be found")

    split = []
    counts = {net: 0 for net in SLICE_SUPPLIES}
    for line in body:
        tokens = line.split()
        if line[0] in "xX":
            name, nodes, cell, parameters = instance_nodes(line)
            if SUPPLY not in nodes:
                split.append(line)
                continue
            if is_mos(cell, nodes):
                drain, gate, source, bulk = nodes
                channel = [net for net in (drain, source) if net != SUPPLY]
                if SUPPLY in (drain, source):
                    group = device_group(gate, channel, strongarm_nodes)
                else:
                    group = "VDD_PRECHARGE"
            else:
                group = "VDD_SLICE"
            counts[group] += 1
            nodes = [group if net == SUPPLY else net for net in nodes]
            split.append(" ".join([name, *nodes, cell, *parameters]))
        elif SUPPLY in tokens[1:3]:
            counts["VDD_SLICE"] += 1
            split.append(" ".join(["VDD_SLICE" if token == SUPPLY else token for token in tokens]))
        else:
            split.append(line)
    for group in ("VDD_PRECHARGE", "VDD_STRONGARM", "VDD_OUTPUT"):
        if counts[group] == 0:
            raise EnergyError(f"no device of {SLICE} falls in {group}")
    new_ports = [net for port in ports for net in (SLICE_SUPPLIES if port == SUPPLY else [port])]
    text = [f".subckt {SLICE}_parts {' '.join(new_ports)}", *split, f".ends {SLICE}_parts"]
    return "\n".join(text), counts


def split_macro(lines):
    """Return the macro as subcircuit ishmarg_macro_parts, each block on its own supply."""
    ports, body = subcircuit(lines, "ishmarg_macro")
    if SUPPLY not in ports:
        raise EnergyError(f"ishmarg_macro has no port {SUPPLY}")
    split = []
    for line in body:
        if line[0] not in "xX":
            if SUPPLY in line.split()[1:]:
                raise EnergyError(f"element on the macro's supply outside any block: {line}")
            split.append(line)
            continue
        name, nodes, cell, parameters = instance_nodes(line)
        if cell == SLICE:
            nodes = [net for node in nodes for net in (SLICE_SUPPLIES if node == SUPPLY else [node])]
            cell = f"{SLICE}_parts"
        elif cell in BLOCK_SUPPLIES:
            nodes = [BLOCK_SUPPLIES[cell] if node == SUPPLY else node for node in nodes]
        else:
            raise EnergyError(f"block {name} is a {cell}, which has no supply of its own here")
        split.append(" ".join([name, *nodes, cell, *parameters]))
    supplies = list(dict.fromkeys([*BLOCK_SUPPLIES.values(), *SLICE_SUPPLIES]))
    new_ports = [net for port in ports for net in (supplies if port == SUPPLY else [port])]
    return "\n".join([f".subckt ishmarg_macro_parts {' '.join(new_ports)}", *split, ".ends ishmarg_macro_parts"])


def agreement_pct(parts_pj, whole_pj):
    """Difference of the parts' sum from the single-supply figure, in percent of the latter."""
    if whole_pj <= 0:
        raise EnergyError(f"single-supply read energy of {whole_pj} pJ")
    return 100 * (sum(parts_pj) - whole_pj) / whole_pj


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    try:
        workdir, header, netlist = (Path(os.environ[f"SIGNOFF_{key}"]) for key in ("DIR", "HEADER", "NETLIST"))
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2

    try:
        # Split the macro and its slices by supply
        print("energy: splitting the macro and the slice by supply", flush=True)
        slice_text, counts = split_slice(logical_lines(netlist.read_text()))
        macro_text = split_macro(logical_lines(MACRO.read_text()))
        parts = workdir / "cells_parts.spice"
        parts.write_text(f"* cells and ishmarg_macro with a supply a part, written by ishmarg.energy\n"
                         f".include {netlist}\n{slice_text}\n{macro_text}\n")
        print("energy: slice devices on each supply: "
              + ", ".join(f"{net} {count}" for net, count in counts.items()), flush=True)

        # Whole macro on one supply, then each part on its own
        whole = simulate(WHOLE_DECK, ["read_pj", "write_pj", "rbl_swing_mv", "vref_swing_mv"], workdir, header,
                         netlist, label="energy")
        shares = simulate(PARTS_DECK, PART_FIGURES, workdir, header, parts, label="energy")
        error_pct = agreement_pct([shares[name] for name in PART_FIGURES], whole["read_pj"])
        if abs(error_pct) > AGREEMENT_PCT:
            raise EnergyError(f"the parts add up to {error_pct:+.2f}% of the single-supply read energy, "
                              f"more than {AGREEMENT_PCT}% apart")
    except (EnergyError, MarginError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("read_pj", "write_pj", "rbl_swing_mv", "vref_swing_mv"):
        print(f"{name} = {whole[name]:.4f}")
    for name in PART_FIGURES:
        print(f"{name} = {shares[name]:.4f}")
    print(f"parts_error_pct = {error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
