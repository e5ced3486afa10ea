"""Read-back checker tests"""

import contextlib
import io
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ishmarg import patterns, stimulus

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STIM = ROOT / "benches" / "stim"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Reads of the synthetic case: rising edges at 10 ns to 60 ns, Q settles 1 ns after each
RISES_NS = [10, 20, 30, 40, 50, 60]
WORDS = [0x0001, 0x8000, 0x1234, 0xFFFF, 0x0000, 0xA5C3]
ADDRESSES = [0, 5, 10, 15, 3, 12]
STOP_NS = 70


def popcount(value):
    return bin(value).count("1")


def reverse_bits(word):
    return int(f"{word:016b}"[::-1], 2)


def run_checker(waves, expect, vdd):
    """Run the command line in-process and return (status, stdout lines, stderr)."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            status = patterns.main(["--waves", str(waves), "--expect", str(expect), "--vdd", str(vdd)])
        except SystemExit as stop:
            status = stop.code
    print(stdout.getvalue() + stderr.getvalue())
    return status, stdout.getvalue().splitlines(), stderr.getvalue()


def error_count(waves, expect, vdd):
    status, lines, _ = run_checker(waves, expect, vdd)
    assert status == 0
    figures = [line for line in lines if FIGURE.match(line)]
    assert figures == [lines[-1]], "only the last line may look like a figure"
    name, value = FIGURE.match(lines[-1]).groups()
    assert name == "errors"
    return int(value)


def assert_refused(waves, expect, vdd, message):
    status, lines, error = run_checker(waves, expect, vdd)
    assert status not in (0, None)
    assert not any(FIGURE.match(line) for line in lines)
    assert re.search(message, error, re.IGNORECASE), error


def write_waves(path, times, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        table = np.column_stack([times] + [columns[name] for name in columns])
        for row in table:
            handle.write("".join(f" {value:.8e}" for value in row) + " \n")
    return path


def q_columns(times, words, vdd, rises_ns=RISES_NS, settle_ns=1.0, bit_overrides=None):
    """Return v(q0)..v(q15) for words that appear settle_ns after each rising edge."""
    columns = {}
    for bit in range(16):
        corners_t, corners_v = [0.0], [0.0]
        level = 0.0
        for rise, word in zip(rises_ns, words):
            new = vdd * ((word >> bit) & 1)
            start = (rise + settle_ns) * 1e-9
            corners_t += [start, start + 0.1e-9]
            corners_v += [level, new]
            level = new
        columns[f"v(q{bit})"] = np.interp(times, corners_t, corners_v)
    for (bit, start_ns, stop_ns), volts in (bit_overrides or {}).items():
        inside = (times >= start_ns * 1e-9) & (times <= stop_ns * 1e-9)
        columns[f"v(q{bit})"][inside] = volts
    return columns


def write_expect(path, words=WORDS, addresses=ADDRESSES, rises_ns=RISES_NS):
    lines = ["# synthetic reads", "# sample_time_s address expected_word_hex"]
    for rise, address, word in zip(rises_ns, addresses, words):
        lines.append(f"{(rise + 9.5) * 1e-9:.10g} {address} {word:04X}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def grid():
    return np.linspace(0, STOP_NS * 1e-9, STOP_NS * 20 + 1)


@pytest.fixture
def expect(tmp_path):
    return write_expect(tmp_path / "case.expect")


# Known answers


def test_ngspice_case_is_clean():
    assert error_count(CASES / "clean.waves", CASES / "clean.expect", 1.2) == 0


def test_ngspice_header_format(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "clean.cir", tmp_path)
    result = subprocess.run([ngspice, "-b", "clean.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    fresh = (tmp_path / "clean.waves").read_text().splitlines()
    stored = (CASES / "clean.waves").read_text().splitlines()
    header = "".join(f" {name:<15}" for name in ["time"] + [f"v(q{bit})" for bit in range(16)])
    assert fresh[0] == stored[0] == header
    assert error_count(tmp_path / "clean.waves", CASES / "clean.expect", 1.2) == 0


def test_synthetic_case_is_clean(tmp_path, grid, expect):
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, WORDS, 1.2))
    assert error_count(waves, expect, 1.2) == 0


def test_one_flipped_bit(tmp_path, grid, expect):
    words = list(WORDS)
    words[2] ^= 1 << 7
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, words, 1.2))
    assert error_count(waves, expect, 1.2) == 1


def test_whole_wrong_word(tmp_path, grid, expect):
    words = list(WORDS)
    words[4] ^= 0xFFFF
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, words, 1.2))
    assert error_count(waves, expect, 1.2) == 16


@pytest.mark.parametrize("window", [(9, 45, 55), (9, 55, 65)])
def test_mid_rail_level(tmp_path, grid, expect, window):
    # Hold q9 at half the supply through the read of 0xFFFF or of 0x0000
    columns = q_columns(grid, WORDS, 1.2, bit_overrides={window: 0.6})
    waves = write_waves(tmp_path / "case.waves", grid, columns)
    assert error_count(waves, expect, 1.2) == 1


@pytest.mark.parametrize("settle_ns", [-1.0, 9.8])
def test_edge_at_wrong_time(tmp_path, grid, expect, settle_ns):
    # Early data shows the next word at the sample; late data shows the previous one
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, WORDS, 1.2, settle_ns=settle_ns))
    if settle_ns < 0:
        expected = sum(popcount(a ^ b) for a, b in zip(WORDS, WORDS[1:]))
    else:
        expected = sum(popcount(a ^ b) for a, b in zip([0] + WORDS, WORDS))
    assert expected > 0
    assert error_count(waves, expect, 1.2) == expected


def test_swapped_words(tmp_path, grid, expect):
    words = list(WORDS)
    words[1], words[2] = words[2], words[1]
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, words, 1.2))
    assert error_count(waves, expect, 1.2) == 2 * popcount(WORDS[1] ^ WORDS[2])


def test_bit_order(tmp_path, grid):
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, WORDS, 1.2))
    mirrored = write_expect(tmp_path / "mirrored.expect", words=[reverse_bits(word) for word in WORDS])
    expected = sum(popcount(word ^ reverse_bits(word)) for word in WORDS)
    assert expected > 0
    assert error_count(waves, mirrored, 1.2) == expected


def test_polarity(tmp_path, grid):
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, WORDS, 1.2))
    inverted = write_expect(tmp_path / "inverted.expect", words=[word ^ 0xFFFF for word in WORDS])
    assert error_count(waves, inverted, 1.2) == 16 * len(WORDS)


def test_decoding_helpers():
    bits = patterns.decide([1.2, 0.0, 0.6, 1.1, 0.1], 1.2)
    assert list(bits) == [1, 0, patterns.UNDECIDED, 1, 0]
    word = np.array([(0x1234 >> bit) & 1 for bit in range(16)])
    assert patterns.format_word(word) == "1234"
    word[0] = patterns.UNDECIDED
    assert patterns.format_word(word) == "123X"


@pytest.mark.parametrize(
    "made_at, told, errors",
    [
        (0.6, 0.6, 0),
        (0.6, 1.2, sum(popcount(word) for word in WORDS)),
        (1.2, 2.4, sum(popcount(word) for word in WORDS)),
    ],
)
def test_vdd_scaling(tmp_path, grid, expect, made_at, told, errors):
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, WORDS, made_at))
    assert error_count(waves, expect, told) == errors


def test_interpolates_between_rows(tmp_path):
    times = np.array([0.0, 10e-9, 20e-9])
    columns = {f"v(q{bit})": np.array([0.0, 0.0, 0.0]) for bit in range(16)}
    columns["v(q0)"] = np.array([0.0, 1.2, 1.2])
    waves = write_waves(tmp_path / "ramp.waves", times, columns)

    # At 9.5 ns q0 is 1.14 V, above 0.9 vdd; at 8.5 ns it is 1.02 V and undecided
    settled = tmp_path / "settled.expect"
    settled.write_text("9.5e-09 0 0001\n")
    assert error_count(waves, settled, 1.2) == 0
    early = tmp_path / "early.expect"
    early.write_text("8.5e-09 0 0001\n")
    assert error_count(waves, early, 1.2) == 1


def test_bare_vector_names(tmp_path, grid, expect):
    columns = {name[2:-1]: values for name, values in q_columns(grid, WORDS, 1.2).items()}
    waves = write_waves(tmp_path / "case.waves", grid, columns)
    assert error_count(waves, expect, 1.2) == 0


def test_progress_and_wrong_word_lines(tmp_path, grid, expect):
    words = list(WORDS)
    words[2] ^= 0x0030
    waves = write_waves(tmp_path / "case.waves", grid, q_columns(grid, words, 1.2))
    status, lines, _ = run_checker(waves, expect, 1.2)
    assert status == 0
    wrong = [line for line in lines if line.startswith("wrong word")]
    assert wrong == ["wrong word at 39.5 ns, address 10: expected 1234, read 1204 (2 wrong bits)"]
    assert any(line.startswith("checked 6 of 6 reads (96 bits)") for line in lines)
    assert lines[-1] == "errors = 2"


def test_module_entry_point():
    result = subprocess.run(
        [sys.executable, "-m", "ishmarg.patterns", "--waves", str(CASES / "clean.waves"),
         "--expect", str(CASES / "clean.expect"), "--vdd", "1.2"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "errors = 0"


# Generated benches against ideal outputs


@pytest.mark.parametrize("name", ["patterns", "march", "access", "energy", "standby", "reset_write"])
def test_generated_expectations_check_clean(tmp_path, name):
    reads = patterns.read_expect(STIM / f"{name}.expect")
    rises_ns = [time * 1e9 - 9.5 for time, _, _ in reads]
    words = [word for _, _, word in reads]
    stop_ns = rises_ns[-1] + 20
    times = np.linspace(0, stop_ns * 1e-9, int(stop_ns * 10) + 1)
    columns = q_columns(times, words, 1.2, rises_ns=rises_ns, settle_ns=5.0)
    waves = write_waves(tmp_path / "ideal.waves", times, columns)
    assert error_count(waves, STIM / f"{name}.expect", 1.2) == 0

    # Damage one read
    words[len(words) // 2] ^= 0xFFFF
    columns = q_columns(times, words, 1.2, rises_ns=rises_ns, settle_ns=5.0)
    waves = write_waves(tmp_path / "damaged.waves", times, columns)
    assert error_count(waves, STIM / f"{name}.expect", 1.2) == 16


def reset_write_waves(tmp_path, stray_rows=()):
    """Ideal Q for the reset_write reads, with the cut write's word showing in stray_rows."""
    reads = patterns.read_expect(STIM / "reset_write.expect")
    rises_ns = [time * 1e9 - 9.5 for time, _, _ in reads]
    words = [stimulus.RESET_WORD if address in stray_rows else word for _, address, word in reads]
    times = np.linspace(0, (rises_ns[-1] + 10) * 1e-9, int((rises_ns[-1] + 10) * 10) + 1)
    columns = q_columns(times, words, 1.2, rises_ns=rises_ns, settle_ns=6.0)
    return write_waves(tmp_path / "reset_write.waves", times, columns)


def test_reset_write_skips_the_cut_row(tmp_path):
    reads = patterns.read_expect(STIM / "reset_write.expect")
    assert 5 not in [address for _, address, _ in reads]
    assert len(reads) == 15
    assert error_count(reset_write_waves(tmp_path), STIM / "reset_write.expect", 1.2) == 0


@pytest.mark.parametrize("rows", [(4,), (6,), (0, 15)])
def test_reset_write_catches_a_stray_write(tmp_path, rows):
    # The cut write differs from every preset word in 8 bits
    waves = reset_write_waves(tmp_path, stray_rows=rows)
    assert error_count(waves, STIM / "reset_write.expect", 1.2) == 8 * len(rows)


# Inputs that cannot be checked


def clean_lines():
    return (CASES / "clean.waves").read_text().splitlines()


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def drop_column(lines, index):
    return ["".join(f" {field:<15}" for position, field in enumerate(line.split()) if position != index) for line in lines]


def test_missing_waves(tmp_path):
    assert_refused(tmp_path / "absent.waves", CASES / "clean.expect", 1.2, "does not exist")


def test_missing_expect(tmp_path):
    assert_refused(CASES / "clean.waves", tmp_path / "absent.expect", 1.2, "does not exist")


@pytest.mark.parametrize("content", ["", "\n  \n"])
def test_empty_waves(tmp_path, content):
    waves = tmp_path / "empty.waves"
    waves.write_text(content)
    assert_refused(waves, CASES / "clean.expect", 1.2, "empty")


def test_empty_expect(tmp_path):
    expect = tmp_path / "empty.expect"
    expect.write_text("")
    assert_refused(CASES / "clean.waves", expect, 1.2, "empty")


def test_expect_without_reads(tmp_path):
    expect = write_lines(tmp_path / "comments.expect", ["# nothing to read", "# sample_time_s address expected_word_hex"])
    assert_refused(CASES / "clean.waves", expect, 1.2, "no reads")


def test_header_only(tmp_path):
    waves = write_lines(tmp_path / "header.waves", clean_lines()[:1])
    assert_refused(waves, CASES / "clean.expect", 1.2, "no data rows")


def test_header_missing(tmp_path):
    waves = write_lines(tmp_path / "bare.waves", clean_lines()[1:])
    assert_refused(waves, CASES / "clean.expect", 1.2, "without a header")


def test_header_lacks_time(tmp_path):
    lines = clean_lines()
    lines[0] = lines[0].replace(" time ", " t    ")
    waves = write_lines(tmp_path / "notime.waves", lines)
    assert_refused(waves, CASES / "clean.expect", 1.2, "lacks time")


@pytest.mark.parametrize("bit", [0, 7, 15])
def test_header_lacks_output(tmp_path, bit):
    waves = write_lines(tmp_path / "short.waves", drop_column(clean_lines(), bit + 1))
    assert_refused(waves, CASES / "clean.expect", 1.2, f"lacks q{bit}")


def test_header_without_singlescale(tmp_path):
    lines = clean_lines()
    lines[0] = lines[0].replace("v(q3) ", "time  ")
    waves = write_lines(tmp_path / "twice.waves", lines)
    assert_refused(waves, CASES / "clean.expect", 1.2, "twice")


def test_short_row(tmp_path):
    lines = clean_lines()
    lines[20] = " ".join(lines[20].split()[:-1])
    waves = write_lines(tmp_path / "row.waves", lines)
    assert_refused(waves, CASES / "clean.expect", 1.2, "line 21 has 16 fields")


@pytest.mark.parametrize("token", ["abc", "1.2.3", "nan", "inf"])
def test_row_not_numeric(tmp_path, token):
    lines = clean_lines()
    fields = lines[30].split()
    fields[5] = token
    lines[30] = " ".join(fields)
    waves = write_lines(tmp_path / "text.waves", lines)
    assert_refused(waves, CASES / "clean.expect", 1.2, "line 31")


def test_time_runs_backwards(tmp_path):
    lines = clean_lines()
    waves = write_lines(tmp_path / "twoplots.waves", lines + lines[1:])
    assert_refused(waves, CASES / "clean.expect", 1.2, "backwards")


def test_sample_after_waveform(tmp_path):
    expect = write_lines(tmp_path / "late.expect", ["1.95e-08 3 0001", "6.05e-08 3 0001"])
    assert_refused(CASES / "clean.waves", expect, 1.2, "outside the waveform")


def test_sample_before_waveform(tmp_path):
    lines = clean_lines()
    late_start = [line for line in lines[1:] if float(line.split()[0]) > 25e-9]
    waves = write_lines(tmp_path / "cut.waves", lines[:1] + late_start)
    assert_refused(waves, CASES / "clean.expect", 1.2, "outside the waveform")


@pytest.mark.parametrize(
    "line, message",
    [
        ("1.95e-08 3", "2 fields"),
        ("1.95e-08 3 0001 extra", "4 fields"),
        ("soon 3 0001", "not a number"),
        ("-1e-09 3 0001", "non-negative"),
        ("1.95e-08 16 0001", "address"),
        ("1.95e-08 x 0001", "address"),
        ("1.95e-08 3 12345", "hexadecimal"),
        ("1.95e-08 3 GG", "hexadecimal"),
    ],
)
def test_garbled_expect(tmp_path, line, message):
    expect = write_lines(tmp_path / "garbled.expect", ["# reads", "2.95e-08 4 8000", line])
    assert_refused(CASES / "clean.waves", expect, 1.2, f"line 3.*{message}")


@pytest.mark.parametrize("vdd", ["0", "-1.2", "nan", "inf"])
def test_vdd_not_positive(vdd):
    assert_refused(CASES / "clean.waves", CASES / "clean.expect", vdd, "vdd")


def test_vdd_not_a_number():
    status, lines, error = run_checker(CASES / "clean.waves", CASES / "clean.expect", "one")
    assert status == 2
    assert "--vdd" in error
    assert not any(FIGURE.match(line) for line in lines)
