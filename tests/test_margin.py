"""Read-margin arithmetic and run handling tests"""

import os
import stat

import numpy as np
import pytest

from ishmarg import margin


# Margin arithmetic
def test_margin_known_answer():
    # 100 mV less 3 mV of systematic offset less 6 x sqrt(5^2 + 1.5^2) = 31.32 mV
    assert margin.margin(100.0, 3.0, 5.0, 1.5) == pytest.approx(65.68, abs=0.01)


def test_margin_takes_offset_magnitude():
    assert margin.margin(100.0, -3.0, 5.0, 1.5) == pytest.approx(margin.margin(100.0, 3.0, 5.0, 1.5))


def test_margin_six_sigma_not_three():
    # With no noise the sigma term is exactly 6 x 5 mV
    assert margin.margin(60.0, 0.0, 5.0, 0.0) == pytest.approx(30.0)


def test_margin_rejects_negative_sigma():
    with pytest.raises(margin.MarginError):
        margin.margin(60.0, 0.0, -5.0, 1.0)
    with pytest.raises(margin.MarginError):
        margin.margin(60.0, 0.0, 5.0, -1.0)


@pytest.mark.parametrize("up, down, expected", [
    (1.5, -0.5, 1.5),
    (0.5, -1.5, 1.5),
    (-2.0, -1.0, 2.0),
    (-1.0, -2.0, 2.0),
])
def test_systematic_offset_takes_larger_magnitude_in_both_orders(up, down, expected):
    assert margin.systematic_offset(up, down) == pytest.approx(expected)


@pytest.mark.parametrize("one, zero, expected", [
    ((0.95, 0.85), (0.80, 0.85), 0.05),
    ((0.88, 0.85), (0.70, 0.85), 0.03),
])
def test_worst_difference_in_both_orders(one, zero, expected):
    assert margin.worst_difference(one[0], one[1], zero[0], zero[1]) == pytest.approx(expected)


def test_worst_difference_sign():
    # A 1 that sampled below VREF must come out negative
    assert margin.worst_difference(0.80, 0.85, 0.70, 0.85) == pytest.approx(-0.05)


# Printed figures
def test_read_figures():
    text = "noise\ninp1 = 1.1\ninn1 = 9.5e-01\nother = 3\n"
    assert margin.read_figures(text, ["inp1", "inn1"], "deck") == {"inp1": 1.1, "inn1": 0.95}


@pytest.mark.parametrize("text", ["", "inp1 = abc\n", "inp1 =\n", "inp1 = nan\n", "garbage"])
def test_read_figures_missing_or_garbled(text):
    with pytest.raises(margin.MarginError):
        margin.read_figures(text, ["inp1"], "deck")


# Deck assembly
def test_assemble_sets_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vref_level=1.0\n.include $ROOT/x.spice\n.end\n")
    text = margin.assemble(deck, "h.spice", "c.spice", {"vref_level": 0.85})
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [".include h.spice", ".include c.spice"]
    assert ".param vref_level=0.85" in lines
    assert f".include {margin.ROOT}/x.spice" in lines


@pytest.mark.parametrize("body", ["title\n.end\n", "title\n.param level=1\n.param level=2\n"])
def test_assemble_needs_one_parameter_line(tmp_path, body):
    deck = tmp_path / "deck.sp"
    deck.write_text(body)
    with pytest.raises(margin.MarginError):
        margin.assemble(deck, "h", "c", {"level": 0.5})


def test_assemble_missing_deck(tmp_path):
    with pytest.raises(OSError):
        margin.assemble(tmp_path / "none.sp", "h", "c")


# Runs
def fake_ngspice(tmp_path, monkeypatch, script):
    binary = tmp_path / "bin"
    binary.mkdir()
    path = binary / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")


def test_simulate_failed_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: singular matrix'\nexit 1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(margin.MarginError, match="failed"):
        margin.simulate(deck, ["noise_mv"], tmp_path, "h", "c")


def test_simulate_reads_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'noise_mv = 1.25'\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    assert margin.simulate(deck, ["noise_mv"], tmp_path, "h", "c") == {"noise_mv": 1.25}
    assert (tmp_path / "deck.log").read_text().startswith("noise_mv")


def test_simulate_missing_figure(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'other = 1'\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(margin.MarginError, match="noise_mv"):
        margin.simulate(deck, ["noise_mv"], tmp_path, "h", "c")


def test_main_outside_signoff(monkeypatch, capsys):
    for key in ("DIR", "HEADER", "NETLIST", "OFFSET_SIGMA_MV"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert margin.main([]) == 2
    assert "signoff" in capsys.readouterr().err



# Sense window and overshoot
def write_waves(path, time, columns):
    names = ["time", *margin.WINDOW_COLUMNS]
    rows = [" ".join(names)]
    for k, t in enumerate(time):
        rows.append(" ".join(f"{value:.6e}" for value in [t, *(columns[name][k] for name in margin.WINDOW_COLUMNS)]))
    path.write_text("\n".join(rows) + "\n")


def square(time, edges, start_high=False, high=1.2):
    """A wave that toggles at each time in edges, with 10 ps ramps."""
    level = np.full_like(time, high if start_high else 0.0)
    state = start_high
    for edge in edges:
        state = not state
        ramp = np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
        level = level + (ramp if state else -ramp) * high
    return level


def two_reads(tmp_path, se_edges, rbl_bump=0.0):
    """CLK high 1-5 ns, 10-15 ns and from 20 ns, reads sensed after the falls at 5 and 15 ns."""
    time = np.arange(0, 22e-9, 5e-12)
    clk = square(time, [1e-9, 5e-9, 10e-9, 15e-9, 20e-9])
    se = square(time, se_edges)
    supply = np.full_like(time, 1.2)
    rbl = supply - 0.1 + rbl_bump * ((time > 11e-9) & (time < 12e-9))
    columns = {"v(vdd)": supply, "v(clk)": clk, "v(xcol.se)": se, "v(xcol.rbl)": rbl,
               "v(xcol.vref)": supply - 0.05, "v(xcol.xsa.inp)": supply - 0.1, "v(xcol.xsa.inn)": supply - 0.05}
    path = tmp_path / "window.txt"
    write_waves(path, time, columns)
    return path


def test_window_known_answer(tmp_path):
    # SE 5.3-6.3 ns ends 3.7 ns before the rise at 10 ns
    path = two_reads(tmp_path, [5.3e-9, 6.3e-9, 15.3e-9, 16.0e-9])
    figures = margin.window_figures(path, [5.3e-9])
    assert figures[0][0] == 1
    assert figures[0][1] == pytest.approx(3.7, abs=0.01)
    assert figures[0][2] == pytest.approx(-50.0, abs=0.1)


def test_window_counts_a_second_pulse(tmp_path):
    path = two_reads(tmp_path, [5.3e-9, 6.3e-9, 7.0e-9, 7.5e-9])
    figures = margin.window_figures(path, [5.3e-9])
    assert figures[0][0] == 2
    with pytest.raises(margin.MarginError, match="2 SE pulses"):
        margin.worst_window(figures)


def test_window_open_at_the_edge_is_negative(tmp_path):
    # SE rises at 5.3 ns and is still high when CLK rises at 10 ns
    path = two_reads(tmp_path, [5.3e-9, 10.2e-9])
    pulses, edge, _ = margin.window_figures(path, [5.3e-9])[0]
    assert pulses == 1
    assert edge < 0


def test_overshoot_known_answer(tmp_path):
    # RBL rises 30 mV above VDD between 11 and 12 ns, inside the high phase 10-15 ns
    path = two_reads(tmp_path, [5.3e-9, 6.3e-9, 15.3e-9, 16.3e-9], rbl_bump=0.13)
    figures = margin.window_figures(path, [5.3e-9, 15.3e-9])
    assert figures[0][2] == pytest.approx(-50.0, abs=0.1)
    assert figures[1][2] == pytest.approx(30.0, abs=0.1)


@pytest.mark.parametrize("figures, expected", [
    ([(1, 3.0, 5.0), (1, 2.5, -10.0)], (2.5, 5.0)),
    ([(1, 2.5, -10.0), (1, 3.0, 5.0)], (2.5, 5.0)),
])
def test_worst_window_in_both_orders(figures, expected):
    assert margin.worst_window(figures) == pytest.approx(expected)


def test_window_without_pulse_fails(tmp_path):
    path = two_reads(tmp_path, [])
    with pytest.raises(margin.MarginError, match="no SE pulse"):
        margin.window_figures(path, [5.3e-9])


@pytest.mark.parametrize("text", [
    "",
    "time v(vdd)\n0 1.2\n1e-9 1.2\n",
    "time v(vdd) v(clk) v(xcol.se) v(xcol.rbl) v(xcol.vref) v(xcol.xsa.inp) v(xcol.xsa.inn)\n0 1.2 x 0 1 1 1 1\n",
    "time v(vdd) v(clk) v(xcol.se) v(xcol.rbl) v(xcol.vref) v(xcol.xsa.inp) v(xcol.xsa.inn)\n0 1.2 0 0 1 1 1\n",
])
def test_window_garbled_input_fails(tmp_path, text):
    path = tmp_path / "window.txt"
    path.write_text(text)
    with pytest.raises(margin.MarginError):
        margin.window_figures(path, [5.3e-9])


def test_window_missing_file_fails(tmp_path):
    with pytest.raises(margin.MarginError):
        margin.window_figures(tmp_path / "none.txt", [5.3e-9])


@pytest.mark.parametrize("after0, after1, expected", [((1.00, 0.90), (1.00, 0.90), 0.0),
                                                      ((0.98, 0.90), (1.00, 0.90), 0.02),
                                                      ((1.00, 0.90), (0.98, 0.90), 0.02),
                                                      ((1.00, 0.91), (1.00, 0.90), 0.01)])
def test_history_of_the_previous_read(after0, after1, expected):
    assert margin.history(*after0, *after1) == pytest.approx(expected)


@pytest.mark.parametrize("errors, margin_mv", [(0, 40.0), (0, -5.0), (1, -36.0), (3, -0.01)])
def test_reads_agree_with_the_margin(errors, margin_mv):
    margin.check_reads(errors, margin_mv)


@pytest.mark.parametrize("errors, margin_mv", [(1, 0.0), (2, 35.0)])
def test_wrong_read_with_a_positive_margin_fails(errors, margin_mv):
    with pytest.raises(margin.MarginError, match="came out wrong"):
        margin.check_reads(errors, margin_mv)
