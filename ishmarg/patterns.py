"""Read-back checker for macro benches"""

import argparse
import math
import re
import sys

import numpy as np

from ishmarg.inputs import read_input

WORD_BITS = 16
ADDRESS_LIMIT = 16
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
PROGRESS_EVERY = 16
UNDECIDED = -1

OUTPUT_NAME = re.compile(r"^(?:v\((q\d+)\)|(q\d+))$")
HEX_WORD = re.compile(r"^(?:0x)?([0-9a-f]{1,4})$", re.IGNORECASE)


class CheckError(Exception):
    """An input that cannot be checked."""


def _lines(path, role):
    return read_input(path, role, CheckError).splitlines()


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_expect(path):
    """Return a list of (sample_time_s, address, word) from an .expect file."""
    reads = []
    for number, line in enumerate(_lines(path, "expect"), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        where = f"expect file {path} line {number}"
        if len(fields) != 3:
            raise CheckError(f"{where} has {len(fields)} fields, not 'sample_time_s address word_hex': {stripped!r}")
        try:
            time = float(fields[0])
        except ValueError:
            raise CheckError(f"{where}: sample time {fields[0]!r} is not a number") from None
        if not math.isfinite(time) or time < 0:
            raise CheckError(f"{where}: sample time {fields[0]!r} is not a finite, non-negative time")
        if not fields[1].isdigit() or int(fields[1]) >= ADDRESS_LIMIT:
            raise CheckError(f"{where}: address {fields[1]!r} is not a row from 0 to {ADDRESS_LIMIT - 1}")
        match = HEX_WORD.match(fields[2])
        if not match:
            raise CheckError(f"{where}: word {fields[2]!r} is not a 16-bit hexadecimal word")
        reads.append((time, int(fields[1]), int(match.group(1), 16)))
    if not reads:
        raise CheckError(f"expect file {path} holds no reads")
    return reads


def read_waves(path):
    """Return the time column and a (rows, 16) array of q0..q15 from ngspice wrdata output."""
    lines = [(number, line.split()) for number, line in enumerate(_lines(path, "waves"), start=1) if line.strip()]
    header_number, header = lines[0]
    if all(_is_number(token) for token in header):
        raise CheckError(f"waves file {path} starts without a header of names (write it with set wr_vecnames)")

    # Locate the time and output columns
    columns = {}
    for position, token in enumerate(header):
        name = token.lower()
        match = OUTPUT_NAME.match(name)
        if match:
            name = match.group(1) or match.group(2)
        elif name != "time":
            continue
        if name in columns:
            raise CheckError(f"waves file {path} names {name} twice (write it with set wr_singlescale)")
        columns[name] = position
    wanted = ["time"] + [f"q{bit}" for bit in range(WORD_BITS)]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise CheckError(f"waves file {path} header lacks {', '.join(missing)}: {' '.join(header)}")

    # Parse the rows
    rows = lines[1:]
    if not rows:
        raise CheckError(f"waves file {path} has a header but no data rows")
    for number, fields in rows:
        if len(fields) != len(header):
            raise CheckError(f"waves file {path} line {number} has {len(fields)} fields, the header has {len(header)}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for token in fields:
                if not _is_number(token):
                    raise CheckError(f"waves file {path} line {number}: {token!r} is not a number") from None
        raise
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise CheckError(f"waves file {path} line {number} holds a value that is not finite")

    times = table[:, columns["time"]]
    backwards = np.nonzero(np.diff(times) < 0)[0]
    if backwards.size:
        number = rows[int(backwards[0]) + 1][0]
        raise CheckError(f"waves file {path} line {number}: time runs backwards (more than one plot in the file?)")
    outputs = table[:, [columns[f"q{bit}"] for bit in range(WORD_BITS)]]
    return times, outputs


def decide(volts, vdd):
    """Map voltages to 1, 0 or UNDECIDED."""
    volts = np.asarray(volts, dtype=float)
    bits = np.full(volts.shape, UNDECIDED, dtype=int)
    bits[volts > HIGH_FRACTION * vdd] = 1
    bits[volts < LOW_FRACTION * vdd] = 0
    return bits


def format_word(bits):
    """Show bits (q0 first) as hexadecimal, with X for a nibble that holds an undecided bit."""
    digits = []
    for nibble in reversed(range(WORD_BITS // 4)):
        group = bits[4 * nibble : 4 * nibble + 4]
        if (group == UNDECIDED).any():
            digits.append("X")
        else:
            digits.append(f"{int(sum(int(bit) << shift for shift, bit in enumerate(group))):X}")
    return "".join(digits)


def check(times, outputs, reads, vdd, report=print):
    """Count wrong or undecided bits over every read and return the count."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise CheckError(f"vdd must be a positive voltage, not {vdd}")
    samples = np.array([time for time, _, _ in reads])
    outside = (samples < times[0]) | (samples > times[-1])
    if outside.any():
        first = float(samples[np.argmax(outside)])
        raise CheckError(
            f"{int(outside.sum())} sample times fall outside the waveform "
            f"({times[0]:.6g} s to {times[-1]:.6g} s), the first at {first:.6g} s"
        )

    # Sample every output at every read
    volts = np.column_stack([np.interp(samples, times, outputs[:, bit]) for bit in range(WORD_BITS)])
    decided = decide(volts, vdd)
    shifts = np.arange(WORD_BITS)

    errors = 0
    for position, (time, address, word) in enumerate(reads, start=1):
        expected = (word >> shifts) & 1
        bits = decided[position - 1]
        wrong = int(np.count_nonzero(bits != expected))
        if wrong:
            errors += wrong
            undecided = int(np.count_nonzero(bits == UNDECIDED))
            note = f", {undecided} undecided" if undecided else ""
            report(
                f"wrong word at {time * 1e9:.4g} ns, address {address}: expected {word:04X}, "
                f"read {format_word(bits)} ({wrong} wrong {'bit' if wrong == 1 else 'bits'}{note})"
            )
        if position % PROGRESS_EVERY == 0 or position == len(reads):
            report(f"checked {position} of {len(reads)} reads ({position * WORD_BITS} bits), {errors} bit errors so far")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ishmarg.patterns",
        description="Check the Q outputs in an ngspice wrdata file against the reads of an .expect file. "
        "The last line is the figure 'errors = N'. The exit status is 0 whenever that line is printed "
        "and non-zero when the inputs cannot be checked.",
    )
    parser.add_argument("--waves", required=True, help="wrdata output with time and v(q0) to v(q15)")
    parser.add_argument("--expect", required=True, help="expect file written by ishmarg.stimulus")
    parser.add_argument("--vdd", required=True, type=float, help="supply voltage in volts")
    arguments = parser.parse_args(argv)

    try:
        if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
            raise CheckError(f"--vdd must be a positive voltage, not {arguments.vdd}")
        reads = read_expect(arguments.expect)
        print(f"expect file {arguments.expect}: {len(reads)} reads")
        times, outputs = read_waves(arguments.waves)
        print(f"waves file {arguments.waves}: {len(times)} rows from {times[0] * 1e9:.4g} ns to {times[-1] * 1e9:.4g} ns")
        print(f"thresholds: 1 above {HIGH_FRACTION * arguments.vdd:.4g} V, 0 below {LOW_FRACTION * arguments.vdd:.4g} V")
        errors = check(times, outputs, reads, arguments.vdd)
    except CheckError as error:
        print(f"ishmarg.patterns: cannot check: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
