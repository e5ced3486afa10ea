"""Hold static noise margin from butterfly curves"""

import argparse
import math
import sys

import numpy as np

from ishmarg.inputs import read_input

Q_COLUMN = "v(xcell.q)"
QB_COLUMN = "v(xcell.qb)"
MINIMUM_POINTS = 3

# Differences between the curves below this many volts have no sign. This keeps
# solver noise where the curves cross at a stable point from adding crossings.
ZERO_TOLERANCE = 1e-6


class CurveError(Exception):
    """Curves that cannot be measured."""


def read_curve(path, forced):
    """Return arrays (q, qb) of one DC sweep in which the column named forced is driven."""
    text = read_input(path, "curve", CurveError)
    lines = [line.split() for line in text.splitlines() if line.strip()]

    # Find the two node columns
    header = [name.lower() for name in lines[0]]
    for name in (Q_COLUMN, QB_COLUMN):
        if header.count(name) != 1:
            raise CurveError(f"curve file {path} header must name {name} once: {' '.join(lines[0])}")
    q_position = header.index(Q_COLUMN)
    qb_position = header.index(QB_COLUMN)

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError(f"curve file {path} row {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"curve file {path} row {number} is not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"curve file {path} row {number} is not finite: {' '.join(fields)}")
        rows.append((values[q_position], values[qb_position]))
    if len(rows) < MINIMUM_POINTS:
        raise CurveError(f"curve file {path} has {len(rows)} data rows, at least {MINIMUM_POINTS} are needed")
    q, qb = np.array(rows).T

    # Check that the named node is the driven one
    driven, follower = (q, qb) if forced == Q_COLUMN else (qb, q)
    other = QB_COLUMN if forced == Q_COLUMN else Q_COLUMN
    if np.any(np.diff(driven) < 0) or driven[-1] <= driven[0]:
        raise CurveError(f"curve file {path}: {forced} does not rise along the sweep, so it is not the forced node")
    if follower[-1] >= follower[0]:
        raise CurveError(f"curve file {path}: {other} does not fall along the sweep, so it is no inverter output")
    return q, qb


def rotate(q, qb):
    """Turn the butterfly by 45 degrees: u runs along Q - QB, v along Q + QB."""
    return (q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)


def lobes(forced_q, forced_qb):
    """Return the squares (volts) of the lobe with Q low and the lobe with Q high, from the rotated butterfly."""

    # Rotate both curves and order them by u
    u_a, v_a = rotate(*forced_q)
    u_b, v_b = rotate(*forced_qb)
    u_b, v_b = u_b[::-1], v_b[::-1]
    for name, u in (("forced-Q", u_a), ("forced-QB", u_b)):
        if np.any(np.diff(u) <= 0):
            raise CurveError(f"the {name} curve folds back on itself after rotation, so it is no inverter curve")

    # Compare the curves on every point of either within their common range
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if low >= high:
        raise CurveError("the two curves share no range after rotation")
    grid = np.union1d(u_a, u_b)
    grid = grid[(grid >= low) & (grid <= high)]
    difference = np.interp(grid, u_b, v_b) - np.interp(grid, u_a, v_a)

    # Find the metastable point, where the forced-QB curve passes the forced-Q one
    signs = np.sign(np.where(np.abs(difference) > ZERO_TOLERANCE, difference, 0.0))
    signed = np.flatnonzero(signs)
    rising = [(before, after) for before, after in zip(signed[:-1], signed[1:]) if signs[before] < 0 < signs[after]]
    if not rising:
        raise CurveError("the curves have no bistable lobe (no metastable crossing)")
    if len(rising) > 1:
        raise CurveError(f"the curves cross {len(rising)} times in the direction of a metastable point, expected once")
    before, after = rising[0]

    # Measure the longest diagonal in each lobe; a square's side is the diagonal over root 2
    q_low = np.max(-difference[: before + 1]) / math.sqrt(2)
    q_high = np.max(difference[after:]) / math.sqrt(2)
    return q_low, q_high


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ishmarg.snm",
        description="Measure the hold static noise margin of one cell from its two DC sweeps, as the side of "
        "the largest square in the smaller lobe of the butterfly. The last line is the figure 'snm_mv = N'. "
        "The exit status is non-zero when the curves cannot be measured.",
    )
    parser.add_argument("--forced-q", required=True, help="wrdata file of the sweep that forces Q")
    parser.add_argument("--forced-qb", required=True, help="wrdata file of the sweep that forces QB")
    arguments = parser.parse_args(argv)

    try:
        forced_q = read_curve(arguments.forced_q, Q_COLUMN)
        print(f"forced-Q curve {arguments.forced_q}: {len(forced_q[0])} points")
        forced_qb = read_curve(arguments.forced_qb, QB_COLUMN)
        print(f"forced-QB curve {arguments.forced_qb}: {len(forced_qb[0])} points")
        q_low, q_high = lobes(forced_q, forced_qb)
    except CurveError as error:
        print(f"ishmarg.snm: cannot measure: {error}", file=sys.stderr)
        return 1
    print(f"lobe holding Q low: {1e3 * q_low:.2f} mV")
    print(f"lobe holding Q high: {1e3 * q_high:.2f} mV")
    print(f"snm_mv = {1e3 * min(q_low, q_high):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
