"""Stimulus generator tests"""

import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from ishmarg import stimulus

ROOT = Path(__file__).resolve().parents[1]
STIM = ROOT / "benches" / "stim"
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ["patterns", "march", "access", "energy", "standby", "read_margin", "reset_write", "timing"]
LEAD_BENCHES = ["march", "access", "energy", "standby", "read_margin"]
HOLD_BENCHES = ["patterns", "reset_write"]
WINDOW_BENCHES = ["timing"]
UNCHECKED_BENCHES = ["read_margin", "timing"]
PINS = ["CLK", "CE", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(16)] + ["RST_N"]

# Hand-made expectations, in picoseconds
PARAMETERS = {
    "patterns": (670_000, 66),
    "march": (990_000, 98),
    "access": (90_000, 8),
    "energy": (130_000, 12),
    "standby": (1_260_000, 7),
    "read_margin": (80_000, 7),
    "reset_write": (180_000, 17),
    "timing": (80_000, 7),
}
READ_COUNTS = {"patterns": 32, "march": 48, "access": 3, "energy": 8, "standby": 1, "reset_write": 15, "read_margin": 5}

# Preset of reset_write worked out by hand: word r is r times 1111h, xor C3A5h
PRESET = {0: 0xC3A5, 1: 0xD2B4, 5: 0x96F0, 10: 0x690F, 15: 0x3C5A}


def to_ps(token):
    if token == "0":
        return 0
    assert token.endswith("n"), f"time {token!r} is not in ns"
    value = Decimal(token[:-1]) * 1000
    assert value == value.to_integral_value(), f"time {token!r} is off the 1 ps grid"
    return int(value)


def parse_include(text, presets=None):
    """Return ({pin: [(time_ps, level)]}, {param: text}, {pin: resistor line}); .ic lines go to presets."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())

    sources, parameters, resistors = {}, {}, {}
    for line in joined:
        if not line or line.startswith("*"):
            continue
        if line.startswith(".param"):
            name, value = line.split()[1].split("=")
            parameters[name] = value
            continue
        if line.startswith(".ic "):
            assert presets is not None, f"unexpected .ic line {line!r}"
            presets.append(line)
            continue
        source = re.fullmatch(r"V(\w+) (\w+)_src 0 PWL\((.*)\)", line)
        if source:
            assert source.group(1) == source.group(2)
            tokens = source.group(3).split()
            assert len(tokens) % 2 == 0
            corners = []
            for time, level in zip(tokens[::2], tokens[1::2]):
                assert level in ("0", "{vdd}"), f"level {level!r} is neither 0 nor {{vdd}}"
                corners.append((to_ps(time), 1 if level == "{vdd}" else 0))
            sources[source.group(1)] = corners
            continue
        resistor = re.fullmatch(r"R(\w+) (\w+)_src (\w+) (\S+)", line)
        assert resistor, f"unexpected line {line!r}"
        resistors[resistor.group(1)] = resistor.groups()
    return sources, parameters, resistors


def load(name):
    presets = []
    parsed = parse_include((STIM / f"{name}.inc").read_text(), presets)
    assert bool(presets) == (name == "reset_write"), f"{name} has {len(presets)} .ic lines"
    return parsed


def load_preset(name):
    """Return {row: word} from the .ic lines of an include, checking that q and qb are opposite."""
    lines = []
    parse_include((STIM / f"{name}.inc").read_text(), lines)
    cells = {}
    for line in lines:
        match = re.fullmatch(
            r"\.ic v\(xdut\.xarr\.xr(\d+)\.xc(\d+)\.q\)=(0|\{vdd\}) v\(xdut\.xarr\.xr\1\.xc\2\.qb\)=(0|\{vdd\})", line
        )
        assert match, f"unexpected .ic line {line!r}"
        row, column, q, qb = match.groups()
        assert q != qb, f"cell {row},{column} has q and qb at the same level"
        assert (int(row), int(column)) not in cells
        cells[int(row), int(column)] = 1 if q == "{vdd}" else 0
    rows = sorted({row for row, _ in cells})
    assert all((row, column) in cells for row in rows for column in range(16))
    return {row: sum(cells[row, column] << column for column in range(16)) for row in rows}


def edges(corners):
    """Return (start_ps, new_level) for each ramp."""
    return [(corners[i][0], corners[i + 1][1]) for i in range(1, len(corners), 2)]


def level_at(corners, time_ps):
    level = corners[0][1]
    for position in range(1, len(corners), 2):
        start, end = corners[position][0], corners[position + 1][0]
        if time_ps >= end:
            level = corners[position + 1][1]
        else:
            assert time_ps <= start, f"sampled at {time_ps} ps inside a ramp"
            break
    return level


def word_at(sources, prefix, width, time_ps):
    return sum(level_at(sources[f"{prefix}{bit}"], time_ps) << bit for bit in range(width))


def rises(sources):
    return [start for start, level in edges(sources["CLK"]) if level == 1]


def read_expect(name):
    rows = []
    for line in (STIM / f"{name}.expect").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        time, address, word = line.split()
        rows.append((round(float(time) * 1e12), int(address), int(word, 16)))
    return rows


def test_committed_files_match_generator(tmp_path):
    print("regenerating the stimulus into a scratch directory")
    subprocess.run([sys.executable, "-m", "ishmarg.stimulus", str(tmp_path)], cwd=ROOT, check=True)
    fresh = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in STIM.iterdir())
    assert fresh == committed
    for name in fresh:
        assert (tmp_path / name).read_text() == (STIM / name).read_text(), f"{name} is stale"
    print(f"{len(fresh)} files match")


def test_file_set_and_banner():
    for name in BENCHES:
        expected = {".inc", ".cycles"} | ({".expect"} if name not in UNCHECKED_BENCHES else set())
        present = {suffix for suffix in (".inc", ".cycles", ".expect") if (STIM / f"{name}{suffix}").exists()}
        assert present == expected, name
        for suffix in present:
            first = (STIM / f"{name}{suffix}").read_text().splitlines()[0]
            assert first[0] in "*#"
            assert "generated by ishmarg.stimulus" in first.lower()
            assert "do not edit" in first.lower()


@pytest.mark.parametrize("name", BENCHES)
def test_every_pin_has_source_and_resistor(name):
    sources, parameters, resistors = load(name)
    assert sorted(sources) == sorted(PINS)
    assert sorted(resistors) == sorted(PINS)
    for pin, (label, node_src, node, ohms) in resistors.items():
        assert (label, node_src, node, ohms) == (pin, pin, pin, "200")
    stop_ps, count = PARAMETERS[name]
    assert to_ps(parameters["tstop"]) == stop_ps
    assert int(parameters["ncycles"]) == count


@pytest.mark.parametrize("name", BENCHES)
def test_pwl_holds_only_edges_with_100ps_ramps(name):
    sources, _, _ = load(name)
    for pin, corners in sources.items():
        assert corners[0] == (0, 0), pin
        assert len(corners) % 2 == 1, pin
        previous_end = 0
        level = 0
        for position in range(1, len(corners), 2):
            (start, before), (end, after) = corners[position], corners[position + 1]
            assert before == level and after != before, f"{pin} has a corner that is not an edge"
            assert end - start == 100, f"{pin} ramp at {start} ps is not 100 ps"
            assert start >= previous_end
            previous_end, level = end, after


def test_clock_and_reset_timing():
    sources, _, _ = load("patterns")
    expected = [(0, 0)]
    for cycle in range(66):
        rise = 10_000 + cycle * 10_000
        expected += [(rise, 0), (rise + 100, 1), (rise + 5_000, 1), (rise + 5_100, 0)]
    assert sources["CLK"] == expected
    assert sources["RST_N"] == [(0, 0), (4_000, 0), (4_100, 1)]


@pytest.mark.parametrize("name", LEAD_BENCHES)
def test_inputs_lead_the_rising_edge_by_2500ps(name):
    sources, _, _ = load(name)
    starts = set(rises(sources))
    for pin in PINS:
        if pin in ("CLK", "RST_N"):
            continue
        for start, _ in edges(sources[pin]):
            assert start + 2_500 in starts, f"{name} {pin} edge at {start} ps"


@pytest.mark.parametrize("name", HOLD_BENCHES)
def test_inputs_follow_the_previous_rising_edge_by_400ps(name):
    sources, _, _ = load(name)
    starts = rises(sources)
    moved = 0
    for pin in PINS:
        if pin in ("CLK", "RST_N"):
            continue
        for start, _ in edges(sources[pin]):
            assert start - 400 in starts[:-1], f"{name} {pin} edge at {start} ps"
            moved += 1
    print(f"{name}: {moved} input edges, each 400 ps after a rising edge")


@pytest.mark.parametrize("name", [name for name in BENCHES if name not in WINDOW_BENCHES])
def test_inputs_respect_setup_and_hold(name):
    # Setup 1.0 ns and hold 0.3 ns, taken between the 50% points of 100 ps ramps
    sources, _, _ = load(name)
    starts = rises(sources)
    for pin in PINS:
        if pin in ("CLK", "RST_N"):
            continue
        for start, _ in edges(sources[pin]):
            for rise in starts:
                assert not rise - 1_000 < start <= rise + 300, f"{name} {pin} edge at {start} ps, clock at {rise} ps"


def test_patterns_input_edges():
    sources, _, _ = load("patterns")
    assert edges(sources["WE"]) == [(10_400, 1), (170_400, 0), (330_400, 1), (490_400, 0)]
    assert edges(sources["CE"]) == [(10_400, 1), (650_400, 0)]
    assert edges(sources["A0"])[:3] == [(20_400, 1), (30_400, 0), (40_400, 1)]
    assert edges(sources["D0"])[:2] == [(10_400, 1), (20_400, 0)]


def test_patterns_next_access_is_on_the_pins_at_the_falling_edge():
    sources, _, _ = load("patterns")
    # The last write of the checkerboard falls at 175 ns, with the read of row 0 already applied
    assert level_at(sources["CLK"], 175_500) == 0
    assert level_at(sources["WE"], 175_000) == 0
    assert word_at(sources, "A", 4, 175_000) == 0
    assert level_at(sources["WE"], 170_000) == 1
    assert word_at(sources, "A", 4, 170_000) == 15


def test_patterns_cycle_inputs():
    sources, _, _ = load("patterns")
    # (cycle, CE, WE, A, D) from the sequence definition, D of reads worked out by hand
    table = [
        (0, 0, 0, 0, 0x0000),
        (1, 1, 1, 0, 0x5555),
        (2, 1, 1, 1, 0xAAAA),
        (16, 1, 1, 15, 0xAAAA),
        (17, 1, 0, 0, 0x5555),
        (18, 1, 0, 1, 0xAAAA),
        (33, 1, 1, 0, 0xAAAA),
        (34, 1, 1, 1, 0x5555),
        (64, 1, 0, 15, 0x5555),
        (65, 0, 0, 15, 0x5555),
    ]
    for cycle, enable, write_enable, address, data in table:
        rise = 10_000 + cycle * 10_000
        got = (
            level_at(sources["CE"], rise),
            level_at(sources["WE"], rise),
            word_at(sources, "A", 4, rise),
            word_at(sources, "D", 16, rise),
        )
        assert got == (enable, write_enable, address, data), f"cycle {cycle}"


@pytest.mark.parametrize("name", BENCHES)
def test_data_toggles_during_reads(name):
    sources, _, _ = load(name)
    times = rises(sources)
    reads = 0
    for previous, current in zip(times, times[1:]):
        if level_at(sources["CE"], current) and not level_at(sources["WE"], current):
            reads += 1
            assert word_at(sources, "D", 16, current) == word_at(sources, "D", 16, previous) ^ 0xFFFF
    print(f"{name}: D toggled on {reads} reads")
    assert reads == READ_COUNTS.get(name, 4)


def test_energy_address_alternates():
    sources, _, _ = load("energy")
    addresses = [word_at(sources, "A", 4, time) for time in rises(sources)]
    assert addresses[3:11] == [5, 10] * 4
    assert all(a ^ b == 0xF for a, b in zip(addresses[3:10], addresses[4:11]))


def test_patterns_expectations():
    rows = read_expect("patterns")
    assert len(rows) == READ_COUNTS["patterns"]
    hand = [
        (189_500, 0, 0x5555),
        (199_500, 1, 0xAAAA),
        (339_500, 15, 0xAAAA),
        (509_500, 0, 0xAAAA),
        (519_500, 1, 0x5555),
        (659_500, 15, 0x5555),
    ]
    for row in hand:
        assert row in rows


def test_march_expectations():
    rows = read_expect("march")
    assert len(rows) == READ_COUNTS["march"]
    hand = [
        (189_500, 0, 0x0000),
        (209_500, 1, 0x0000),
        (489_500, 15, 0x0000),
        (509_500, 15, 0xFFFF),
        (529_500, 14, 0xFFFF),
        (809_500, 0, 0xFFFF),
        (829_500, 0, 0x0000),
        (979_500, 15, 0x0000),
    ]
    for row in hand:
        assert row in rows
    assert [word for _, _, word in rows] == [0x0000] * 16 + [0xFFFF] * 16 + [0x0000] * 16


def test_short_expectations():
    assert read_expect("access") == [(39_500, 15, 0x0000), (59_500, 15, 0xFFFF), (79_500, 15, 0x0000)]
    assert read_expect("standby") == [(49_500, 0, 0x5555)]
    energy = read_expect("energy")
    assert [(address, word) for _, address, word in energy] == [(5, 0xFFFF), (10, 0x0000)] * 4
    assert energy[0][0] == 49_500


def test_standby_holds_clock_low_then_high():
    sources, _, _ = load("standby")
    clock = edges(sources["CLK"])
    assert clock[-3:] == [(50_000, 1), (55_000, 0), (660_000, 1)]
    assert level_at(sources["CE"], 50_000) == 0
    assert level_at(sources["CE"], 60_000) == 0


def test_hold_shifts_later_cycles():
    def starts(cycles):
        return [slot.start_ps for slot in stimulus.schedule("probe", cycles, checked=False).slots]

    assert starts([stimulus.idle(), stimulus.idle(), stimulus.idle()]) == [10_000, 20_000, 30_000]
    assert starts([stimulus.idle(), stimulus.hold(0, 40), stimulus.idle()]) == [10_000, 20_000, 60_000]

    # A high hold falls at its end and keeps the usual low half period
    probe = stimulus.schedule("probe", [stimulus.idle(), stimulus.hold(1, 40), stimulus.idle()], checked=False)
    assert [slot.start_ps for slot in probe.slots] == [10_000, 20_000, 65_000]
    assert probe.edges["CLK"] == [10_000, 15_000, 20_000, 60_000, 65_000, 70_000]
    assert probe.stop_ps == 75_000


def test_reset_pulse_inside_the_write():
    sources, _, _ = load("reset_write")
    assert sources["RST_N"] == [(0, 0), (4_000, 0), (4_100, 1), (22_500, 1), (22_600, 0), (27_000, 0), (27_100, 1)]
    assert level_at(sources["CLK"], 22_000) == 1
    assert level_at(sources["WE"], 20_000) == 1
    assert word_at(sources, "A", 4, 20_000) == 5
    assert word_at(sources, "D", 16, 20_000) == 0x99FF


def test_reset_write_preset():
    preset = load_preset("reset_write")
    assert sorted(preset) == list(range(16))
    for row, word in PRESET.items():
        assert preset[row] == word, f"row {row}"
    assert len(set(preset.values())) == 16
    for column in range(16):
        ones = sum((word >> column) & 1 for word in preset.values())
        assert ones == 8, f"column {column} holds {ones} ones"
    for row, word in preset.items():
        assert bin(word ^ stimulus.RESET_WORD).count("1") == 8, f"row {row}"


def test_reset_write_expectations_follow_the_preset():
    preset = load_preset("reset_write")
    rows = read_expect("reset_write")
    assert [address for _, address, _ in rows] == [row for row in range(16) if row != 5]
    assert all(word == preset[address] for _, address, word in rows)
    assert rows[0] == (39_500, 0, 0xC3A5)
    assert rows[-1] == (179_500, 15, 0x3C5A)


def test_reset_pulse_is_checked():
    with pytest.raises(ValueError, match="high phase"):
        stimulus.write(5, 0x1234, reset_ns=(6.0, 7.0))
    with pytest.raises(ValueError, match="setup window"):
        stimulus.write(5, 0x1234, reset_ns=(2.5, 9.5))
    with pytest.raises(ValueError, match="setup window"):
        stimulus.write(5, 0x1234, reset_ns=(2.5, 2.0))


def test_read_of_a_cut_write_is_refused():
    cycles = [stimulus.idle(), stimulus.write(3, 0x1234, reset_ns=(2.5, 7.0)), stimulus.read(3)]
    with pytest.raises(ValueError, match="cut by reset"):
        stimulus.schedule("probe", cycles, preset={3: 0xFFFF})
    probe = stimulus.schedule("probe", cycles[:2] + [stimulus.write(3, 0x4321), stimulus.read(3)])
    assert probe.reads()[0].expected == 0x4321


def test_preset_is_checked():
    with pytest.raises(ValueError):
        stimulus.schedule("probe", [stimulus.idle()], preset={16: 0x0000})
    with pytest.raises(ValueError):
        stimulus.schedule("probe", [stimulus.idle()], preset={3: 0x10000})


def test_unknown_input_timing_is_refused():
    with pytest.raises(ValueError, match="input timing"):
        stimulus.schedule("probe", [stimulus.idle()], inputs="early")


def test_after_hold_timing_of_a_schedule():
    cycles = [stimulus.idle(), stimulus.write(2, 0x00F0), stimulus.idle(), stimulus.hold(0, 20), stimulus.read(2)]
    probe = stimulus.schedule("probe", cycles, inputs=stimulus.AFTER_HOLD)
    assert [slot.start_ps for slot in probe.slots] == [10_000, 20_000, 30_000, 40_000, 60_000]
    assert probe.edges["WE"] == [10_400, 20_400]
    assert probe.edges["CE"] == [10_400, 20_400, 40_400]
    assert probe.edges["A1"] == [10_400]
    lead = stimulus.schedule("probe", cycles, inputs=stimulus.BEFORE_RISE)
    assert lead.edges["WE"] == [17_500, 27_500]


def test_window_timing_of_a_schedule():
    # Edges worked out by hand: each level holds from 1.0 ns before its rising
    # edge to 0.3 ns after it, the opposite level elsewhere, flipping 4 ns in
    cycles = [stimulus.idle(), stimulus.write(2, 0x00F0), stimulus.read(2)]
    probe = stimulus.schedule("probe", cycles, inputs=stimulus.WINDOW)
    assert probe.edges["WE"] == [10_300, 14_000, 19_000, 20_300, 24_000, 29_000, 30_300]
    assert probe.edges["CE"] == [10_300, 14_000, 19_000, 20_300, 29_000, 30_300]
    assert probe.edges["A1"] == [10_300, 14_000, 19_000, 20_300, 29_000, 30_300]
    assert probe.edges["A0"] == [10_300, 19_000, 20_300, 29_000, 30_300]
    assert probe.edges["D4"] == [10_300, 14_000, 19_000, 20_300, 24_000, 29_000, 30_300]
    assert probe.edges["D0"] == [10_300, 19_000, 20_300, 24_000, 29_000, 30_300]
    assert probe.edges["RST_N"] == [4_000]
    assert probe.stop_ps == 40_000


def test_window_timing_refuses_a_stopped_clock():
    with pytest.raises(ValueError, match="window timing"):
        stimulus.schedule("probe", [stimulus.idle(), stimulus.hold(0, 20)], checked=False, inputs=stimulus.WINDOW)


def test_timing_cycle_inputs():
    sources, _, _ = load("timing")
    # (CE, WE, A, D) at each rising edge, D of reads worked out by hand
    table = [
        (0, 0, 0, 0x0000),
        (1, 1, 6, 0xFFFF),
        (1, 0, 6, 0x0000),
        (1, 1, 3, 0x0000),
        (1, 0, 3, 0xFFFF),
        (1, 0, 12, 0x0000),
        (1, 0, 9, 0xFFFF),
    ]
    got = [
        (
            level_at(sources["CE"], rise),
            level_at(sources["WE"], rise),
            word_at(sources, "A", 4, rise),
            word_at(sources, "D", 16, rise),
        )
        for rise in rises(sources)
    ]
    assert got == table


def test_timing_inputs_hold_only_inside_the_window():
    sources, _, _ = load("timing")
    starts = rises(sources)
    assert starts == [10_000 + cycle * 10_000 for cycle in range(7)]
    checked = 0
    for pin in PINS:
        if pin in ("CLK", "RST_N"):
            continue
        corners = sources[pin]
        for cycle, rise in enumerate(starts):
            level = level_at(corners, rise)
            # Valid from the setup edge's end to the hold edge's start
            for time in (rise - 900, rise, rise + 300):
                assert level_at(corners, time) == level, f"{pin} at {time} ps"
            # Opposite before the setup edge and after the hold edge
            if cycle > 0:
                assert level_at(corners, rise - 1_000) != level, f"{pin} misses setup at {rise} ps"
            assert level_at(corners, rise + 400) != level, f"{pin} misses hold at {rise} ps"
            if cycle + 1 < len(starts):
                following = level_at(corners, starts[cycle + 1])
                assert level_at(corners, rise + 4_100) != following, f"{pin} after {rise} ps"
            checked += 1
        allowed = {rise + offset for rise in starts for offset in (-1_000, 300, 4_000)}
        for start, _ in edges(corners):
            assert start in allowed, f"{pin} edge at {start} ps"
    print(f"timing: {checked} windows of 1.3 ns checked")


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        stimulus.schedule("probe", [stimulus.idle(), stimulus.read(3)])


def test_cycles_table_lists_every_cycle():
    for name in BENCHES:
        lines = [line for line in (STIM / f"{name}.cycles").read_text().splitlines() if line and not line.startswith("#")]
        assert lines[0].split()[:3] == ["index", "rise_ns", "kind"]
        assert len(lines) - 1 == PARAMETERS[name][1]


@pytest.mark.parametrize("vdd", ["1.2", "1.08"])
def test_ngspice_runs_the_include(tmp_path, vdd):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "probe.cir"
    deck.write_text(
        "* stimulus include probe\n"
        f".param vdd={vdd}\n"
        f".include {STIM / 'patterns.inc'}\n"
        + "".join(f"C{pin} {pin} 0 10f\n" for pin in PINS)
        + ".tran 0.1n {tstop}\n"
        ".control\n"
        "set num_threads=1\n"
        "run\n"
        "meas tran clk_high find v(CLK) at=12.5n\n"
        "meas tran clk_low find v(CLK) at=17.5n\n"
        "meas tran d0_write find v(D0) at=20n\n"
        "meas tran d1_write find v(D1) at=20n\n"
        "let stop_time = time[length(time) - 1]\n"
        "print stop_time\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE))
    print({name: figures.get(name) for name in ("clk_high", "clk_low", "d0_write", "d1_write", "stop_time")})
    supply = float(vdd)
    assert float(figures["clk_high"]) == pytest.approx(supply, abs=1e-3)
    assert float(figures["clk_low"]) == pytest.approx(0, abs=1e-3)
    assert float(figures["d0_write"]) == pytest.approx(supply, abs=1e-3)
    assert float(figures["d1_write"]) == pytest.approx(0, abs=1e-3)
    assert float(figures["stop_time"]) == pytest.approx(670e-9, rel=1e-6)


def test_ngspice_applies_the_preset(tmp_path):
    # A stand-in with the macro's instance names carries the .ic lines to real nodes
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "preset.cir"
    probes = [(0, 0), (0, 15), (5, 4), (10, 9), (15, 15), (7, 3)]
    deck.write_text(
        "* preset probe\n"
        ".param vdd=1.2\n"
        f".include {CASES / 'preset_standin.spice'}\n"
        f".include {STIM / 'reset_write.inc'}\n"
        + "".join(f"C{pin} {pin} 0 10f\n" for pin in PINS)
        + "xdut standin_macro\n"
        ".tran 0.1n 30n uic\n"
        ".control\n"
        "set num_threads=1\n"
        "run\n"
        + "".join(
            f"meas tran q_{row}_{column} find v(xdut.xarr.xr{row}.xc{column}.q) at=1n\n"
            f"meas tran qb_{row}_{column} find v(xdut.xarr.xr{row}.xc{column}.qb) at=1n\n"
            for row, column in probes
        )
        + "meas tran reset_in_write find v(RST_N) at=25n\n"
        "meas tran reset_released find v(RST_N) at=29n\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "non-existent node" not in output, output
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE))
    for row, column in probes:
        bit = (stimulus.preset_word(row) >> column) & 1
        print(f"row {row} column {column}: q {figures[f'q_{row}_{column}']} V, bit {bit}")
        assert float(figures[f"q_{row}_{column}"]) == pytest.approx(1.2 * bit, abs=1e-3)
        assert float(figures[f"qb_{row}_{column}"]) == pytest.approx(1.2 * (1 - bit), abs=1e-3)
    assert float(figures["reset_in_write"]) == pytest.approx(0, abs=1e-3)
    assert float(figures["reset_released"]) == pytest.approx(1.2, abs=1e-3)
