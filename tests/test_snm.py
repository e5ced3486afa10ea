"""Hold SNM measurement tests"""

import contextlib
import io
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ishmarg import snm

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# The piecewise-linear cases run on 1.2 V with 10 mV steps. Each inverter holds its
# output at 1.2 V up to its first knee and falls straight to 0 V at its second.
TOLERANCE_MV = 0.01


def run_measure(forced_q, forced_qb):
    """Run the command line in-process and return (status, stdout lines, stderr)."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            status = snm.main(["--forced-q", str(forced_q), "--forced-qb", str(forced_qb)])
        except SystemExit as stop:
            status = stop.code
    print(stdout.getvalue() + stderr.getvalue())
    return status, stdout.getvalue().splitlines(), stderr.getvalue()


def measured_mv(forced_q, forced_qb):
    status, lines, _ = run_measure(forced_q, forced_qb)
    assert status == 0
    figures = [line for line in lines if FIGURE.match(line)]
    assert figures == [lines[-1]], "only the last line may look like a figure"
    name, value = FIGURE.match(lines[-1]).groups()
    assert name == "snm_mv"
    return float(value)


def assert_refused(forced_q, forced_qb, message):
    status, lines, error = run_measure(forced_q, forced_qb)
    assert status not in (0, None)
    assert not any(FIGURE.match(line) for line in lines)
    assert re.search(message, error, re.IGNORECASE), error


def case(name):
    return CASES / f"snm_{name}_forced_q.txt", CASES / f"snm_{name}_forced_qb.txt"


def direct_square(follower, leader, corners):
    """Largest side s with corner + (s, s) still below or left of the leader curve y(x)."""
    x_leader, y_leader = leader
    best = 0.0
    for x, y in corners:
        low, high = 0.0, 2.0
        for _ in range(60):
            side = (low + high) / 2
            inside = x + side <= x_leader[-1] and np.interp(x + side, x_leader, y_leader) >= y + side
            low, high = (side, high) if inside else (low, side)
        best = max(best, low)
    return best


def direct_search_mv(forced_q, forced_qb):
    """Search the largest square of each lobe from the corners on one curve, as a second method."""
    q_a, qb_a = snm.read_curve(forced_q, snm.Q_COLUMN)
    q_b, qb_b = snm.read_curve(forced_qb, snm.QB_COLUMN)

    # Sample the curves finely, then split them at the middle of the butterfly
    fine = np.linspace(0, 1, 20 * len(q_a))
    start = np.linspace(0, 1, len(q_a))
    a = np.interp(fine, start, q_a), np.interp(fine, start, qb_a)
    b = np.interp(fine, start, q_b), np.interp(fine, start, qb_b)

    # Q low: corners on the forced-QB curve, the forced-Q curve above and right
    corners = [(x, y) for x, y in zip(*b) if x < y]
    q_low = direct_square(b, a, corners)

    # Q high: corners on the forced-Q curve; swapping axes makes the forced-QB curve the leader
    corners = [(y, x) for x, y in zip(*a) if x > y]
    q_high = direct_square(a, (b[1], b[0]), corners)
    return 1e3 * min(q_low, q_high)


# Known answers


def test_symmetric_inverters():
    print("symmetric inverters, knees at 0.4 V and 0.8 V: the square is 400 mV")
    assert measured_mv(*case("symmetric")) == pytest.approx(400.0, abs=TOLERANCE_MV)


def test_q_low_lobe_smaller():
    print("knees at 0.3/0.7 V (Q to QB) and 0.5/0.9 V (QB to Q): lobes 300 mV with Q low, 500 mV with Q high")
    status, lines, _ = run_measure(*case("q_low_smaller"))
    assert status == 0
    assert "lobe holding Q low: 300.00 mV" in lines
    assert "lobe holding Q high: 500.00 mV" in lines
    assert measured_mv(*case("q_low_smaller")) == pytest.approx(300.0, abs=TOLERANCE_MV)


def test_q_high_lobe_smaller():
    print("the inverters swapped: lobes 500 mV with Q low, 300 mV with Q high")
    status, lines, _ = run_measure(*case("q_high_smaller"))
    assert status == 0
    assert "lobe holding Q low: 500.00 mV" in lines
    assert "lobe holding Q high: 300.00 mV" in lines
    assert measured_mv(*case("q_high_smaller")) == pytest.approx(300.0, abs=TOLERANCE_MV)


def test_ngspice_sample_against_direct_search():
    print("ngspice curves of one tt sample at 1.08 V and 105 C against a direct square search")
    rotated = measured_mv(*case("tt_sample"))
    direct = direct_search_mv(*case("tt_sample"))
    print(f"rotation {rotated:.3f} mV, direct search {direct:.3f} mV")
    assert 100 < rotated < 540
    assert rotated == pytest.approx(direct, abs=0.5)


# Inputs that must be refused


def test_missing_file(tmp_path):
    forced_q, _ = case("symmetric")
    assert_refused(forced_q, tmp_path / "absent.txt", "does not exist")


def test_empty_file():
    forced_q, _ = case("symmetric")
    assert_refused(forced_q, CASES / "snm_empty.txt", "empty")


def test_garbled_file():
    _, forced_qb = case("symmetric")
    assert_refused(CASES / "snm_garbled.txt", forced_qb, "fields|not numeric")


def test_header_without_nodes(tmp_path):
    forced_q, _ = case("symmetric")
    bare = tmp_path / "bare.txt"
    bare.write_text(" 0.0 0.0 1.2\n 0.6 0.6 0.6\n 1.2 1.2 0.0\n")
    assert_refused(forced_q, bare, "header must name")


def test_swapped_files():
    forced_q, forced_qb = case("q_low_smaller")
    assert_refused(forced_qb, forced_q, "not the forced node")


def test_monostable_curves():
    print("two inverters of gain 0.5 cross once, so there is no bistable lobe")
    assert_refused(*case("monostable"), "no bistable lobe")


def test_curves_that_do_not_cross():
    print("QB stuck high whatever Q is: the curves never pass each other")
    _, forced_qb = case("symmetric")
    assert_refused(CASES / "snm_stuck_forced_q.txt", forced_qb, "no bistable lobe")


def test_exit_status_of_module():
    print("python3 -m ishmarg.snm exits non-zero on a missing file")
    forced_q, _ = case("symmetric")
    result = subprocess.run(
        [sys.executable, "-m", "ishmarg.snm", "--forced-q", str(forced_q), "--forced-qb", "absent.txt"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
