"""Control logic testbench and reset test in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "ishmarg_ctrl.sv"
NETLIST = ROOT / "build" / "ctrl" / "ishmarg_ctrl.v"
MODEL_DIR = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
MODEL_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
STEP_SECONDS = 300

# Icarus prints this for specify paths of kit cells that the design does not use;
# specify blocks are not simulated here, so the line is counted, not shown.
SPECIFY_NOTE = re.compile(r"^\S+:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")


class LogicError(Exception):
    """A testbench that did not compile, run or finish."""


@dataclass
class Testbench:
    source: Path
    figure: str

    @property
    def top(self):
        return self.source.stem

    @property
    def marker(self):
        return f"end of {self.top}"


def read_figure(text, figure, marker, source):
    """Return the count printed as 'figure = N', which must come once, before the end marker."""
    lines = [line.strip() for line in text.splitlines()]
    named = [(number, line) for number, line in enumerate(lines) if re.match(rf"^{re.escape(figure)}\b", line)]
    if not named:
        raise LogicError(f"{source} printed no '{figure} = N'")
    if len(named) > 1:
        raise LogicError(f"{source} printed {figure} {len(named)} times")
    number, line = named[0]
    match = re.fullmatch(rf"{re.escape(figure)} = (\d+)", line)
    if not match:
        raise LogicError(f"{source}: {line!r} is not '{figure} = N' with N a count")
    ends = [position for position, text_line in enumerate(lines) if text_line == marker]
    if not ends:
        raise LogicError(f"{source} did not reach its end ('{marker}' is missing)")
    if ends[0] < number:
        raise LogicError(f"{source} printed {figure} after '{marker}'")
    return int(match.group(1))


def step(command, log, source):
    """Run one tool, keep its output in log and return it."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=STEP_SECONDS)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{source}: {command[0]} ran past {STEP_SECONDS} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise LogicError(f"{source}: {command[0]} exited with status {result.returncode} (log {log})\n{tail}")
    return output


def run(testbench, design, design_file, defines, models, work):
    """Compile and simulate one testbench on one design and return its figure."""
    source = f"{testbench.top} on the {design}"
    for path in (testbench.source, design_file, *models):
        if not path.is_file():
            raise LogicError(f"{source}: {path} does not exist")
    name = f"{testbench.top}.{design}"
    program = work / f"{name}.vvp"

    # Compile
    command = ["iverilog", "-g2012", "-o", str(program), "-s", testbench.top, f"-I{testbench.source.parent}",
               *[f"-D{define}" for define in defines], str(testbench.source), str(design_file), *map(str, models)]
    output = step(command, work / f"{name}.compile.log", source)
    notes = [line for line in output.splitlines() if line.strip()]
    other = [line for line in notes if not SPECIFY_NOTE.match(line)]
    print(f"{source}: compiled, {len(notes) - len(other)} specify notes on unused kit cells")
    for line in other:
        print(f"  {line}")

    # Simulate
    output = step(["vvp", "-n", str(program)], work / f"{name}.log", source)
    count = read_figure(output, testbench.figure, testbench.marker, source)
    for line in output.splitlines():
        if not line.startswith(testbench.figure):
            print(f"  {line}")
    print(f"{source}: {count} {testbench.figure.replace('_', ' ')}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ishmarg.logic",
        description="Run the control logic's testbench and reset test in Icarus on the RTL and on the "
        "synthesised netlist, and print the sums of both as 'failures = N' and 'unknown_outputs = N'. "
        "The exit status is non-zero, and no figure is printed, when a run does not compile, crash or finish.",
    )
    parser.add_argument("--testbench", type=Path, default=BENCH_DIR / "ishmarg_ctrl_tb.sv")
    parser.add_argument("--reset-test", type=Path, default=BENCH_DIR / "ishmarg_ctrl_reset_tb.sv")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="made by make ctrl")
    parser.add_argument("--work", type=Path, help="output folder (default $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)

    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = [kit / MODEL_DIR / name for name in MODEL_FILES]
    testbenches = [Testbench(arguments.testbench.resolve(), "failures"),
                   Testbench(arguments.reset_test.resolve(), "unknown_outputs")]
    designs = [("rtl", arguments.rtl.resolve(), []), ("netlist", arguments.netlist.resolve(), ["NETLIST"])]

    try:
        work.mkdir(parents=True, exist_ok=True)
        if arguments.netlist.is_file() and arguments.rtl.is_file() \
                and arguments.netlist.stat().st_mtime < arguments.rtl.stat().st_mtime:
            print(f"note: {arguments.netlist} is older than {arguments.rtl}; make ctrl rebuilds it")
        totals = {}
        for testbench in testbenches:
            counts = [run(testbench, design, path, defines, models, work) for design, path, defines in designs]
            totals[testbench.figure] = counts
    except LogicError as error:
        print(f"ishmarg.logic: {error}", file=sys.stderr)
        return 1

    # Sums over the RTL and the netlist
    for figure, (rtl, netlist) in totals.items():
        print(f"{figure.replace('_', ' ')}: {rtl} on the rtl and {netlist} on the netlist, summed below")
    for figure, counts in totals.items():
        print(f"{figure} = {sum(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
