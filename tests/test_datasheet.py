"""Datasheet generator tests"""

import shutil
from pathlib import Path

import pytest

from ishmarg import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
RUN_TEXT = "tests, known run"
EXTRA_TEXT = "tests, extra runs"
PLOT_LIMIT_BYTES = 100_000


def arguments(output, runs=None, texts=None, **changes):
    """Command line of a datasheet from the test cases, with some options changed."""
    options = {
        "slice": CASES / "slice_run", "standby": CASES / "standby", "waves": CASES / "read",
        "parameters": CASES / "model_parameters.toml", "config": CASES / "ishmarg.toml",
        "slice-config": CASES / "slice.toml", "pending": CASES / "pending",
    }
    options.update({key.replace("_", "-"): value for key, value in changes.items()})
    line = [str(folder) for folder in (runs or [CASES / "run"])]
    for text in texts or [RUN_TEXT]:
        line += ["--run", text]
    line += ["--extra-run", EXTRA_TEXT, "--output", str(output)]
    for key, value in options.items():
        line += [f"--{key}", str(value)]
    return line


def generate(tmp_path, capsys, **changes):
    """Run the generator and return its exit status, page and error output."""
    output = tmp_path / "doc" / "datasheet.md"
    status = datasheet.main(arguments(output, **changes))
    captured = capsys.readouterr()
    page = output.read_text() if output.exists() else ""
    return status, page, captured.err


def run_with(tmp_path, name, text, run="run"):
    """A copy of a known run (the macro's unless run names another) with one file replaced."""
    folder = tmp_path / run
    shutil.copytree(CASES / run, folder)
    (folder / name).write_text(text)
    return folder


def table_line(page, *cells):
    line = "| " + " | ".join(cells) + " |"
    return line in page.splitlines()


def measurement(value, corner="tt"):
    return datasheet.Measurement("row", corner, (corner, 1.2, 27.0, ()), None, None, value, "mV", "schematic",
                                 RUN_TEXT)


def row_of(figure):
    return datasheet.Row("row", figure, "Row", "mV", None, None, ["tt"], {}, None, None, False)


def row(minimum=None, maximum=None):
    return datasheet.Row("row", "bench.figure", "Row", "mV", minimum, maximum, ["tt"], {}, None, None, False)


# Known tables
def test_known_table_gives_known_rows(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    assert table_line(page, "Read margin, worst-leakage column", "at least 30 mV", "ss_cold, 1.08 V, -40 C",
                      "62.49 mV", "schematic, ishmarg_sa_slice extracted", RUN_TEXT)
    assert table_line(page, "Sense-amplifier input offset sigma, untrimmed, extracted slice", "at most 5 mV",
                      "tt, 1.2 V, 27 C, sigma of 40 samples", "2.902 mV", "extracted layout", RUN_TEXT)
    assert table_line(page, "ishmarg_sa_slice", "703.65 um2", RUN_TEXT)


def test_known_low_offset_draw_is_named_beside_its_figure(tmp_path, capsys):
    values = (CASES / "slice_run" / "spec" / "values.csv").read_text().replace("2.9018", "3.9041")
    folder = run_with(tmp_path, "spec/values.csv", values, run="slice_run")
    status, page, error = generate(tmp_path, capsys, slice=folder)
    assert status == 0, error
    earlier, run = datasheet.LOW_OFFSET_DRAWS["3.904 mV"]
    assert table_line(page, "Sense-amplifier input offset sigma, untrimmed, extracted slice", "at most 5 mV",
                      "tt, 1.2 V, 27 C, sigma of 40 samples", "3.904 mV, a low draw", "extracted layout", RUN_TEXT)
    assert page.count(f"the same circuit gave {earlier} with its devices in their previous order ({run})") == 1


def test_other_offset_figure_is_not_called_a_low_draw(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    assert "low draw" not in page


def test_netlist_names_the_drawn_cell_that_a_bench_holds(tmp_path):
    config = datasheet.load_config(CASES / "ishmarg.toml")
    assert config.holding["access"] == ["ishmarg_sa_slice"]
    assert config.holding["timing"] == ["ishmarg_sa_slice"]
    assert config.holding["read_margin"] == ["ishmarg_sa_slice"]
    assert config.holding["hold_snm"] == []
    hold = datasheet.Row("hold", "hold_snm.mean_mv", "Hold", "mV", None, None, ["tt"], {}, None, None, False)
    assert datasheet.netlist_text(measurement(400.0), hold, config) == "schematic"


def test_netlist_of_an_unknown_bench_fails(tmp_path):
    config = datasheet.load_config(CASES / "ishmarg.toml")
    with pytest.raises(datasheet.DatasheetError, match="bench nobench"):
        datasheet.netlist_text(measurement(1.0), row_of("nobench.figure"), config)


def test_missing_deck_fails(tmp_path):
    bench = {"name": "hold_snm", "deck": "benches/no_such_deck.sp"}
    with pytest.raises(datasheet.DatasheetError, match="no_such_deck"):
        datasheet.drawn_in_bench(bench, ["ishmarg_sa_slice"], tmp_path / "ishmarg.toml")


def test_first_lines_name_the_command_and_the_run(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    opening = "\n".join(page.splitlines()[:3])
    assert "Generated by `make datasheet`" in opening
    assert RUN_TEXT in opening and EXTRA_TEXT in opening


def test_missed_figure_shows_its_limit(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    assert table_line(page, "Clock-to-data read access", "at most 6 ns", "ss_cold, 1.08 V, -40 C",
                      "6.529 ns, missed (limit at most 6 ns)", "schematic, ishmarg_sa_slice extracted", RUN_TEXT)
    assert table_line(page, "Read", "17.98 pJ, missed (limit at most 4 pJ)", "at most 4 pJ", "tt, 1.2 V, 27 C",
                      RUN_TEXT)


def test_pending_row_is_not_measured(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    assert table_line(page, "Model read margin against the extracted column", "at most 15 %", "not measured", "",
                      "listed as pending")


def test_timing_comes_from_the_rows_and_the_deck(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    assert "| Setup of A, CE, WE and D before CLK rises | 1.0 ns |" in page
    assert "| Hold of A, CE, WE and D after CLK rises | 0.3 ns |" in page
    assert "| Longest CLK high time of a read | 12 ns |" in page


def test_energy_standby_and_area(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    assert table_line(page, "Write", "5.01 pJ", "none", "tt, 1.2 V, 27 C", RUN_TEXT)
    assert table_line(page, "ff_hot, 1.32 V, 105 C", "12,560 nA", "none", EXTRA_TEXT)
    assert table_line(page, "tt, 1.2 V, 27 C", "122.8 nA", "at most 300 nA", RUN_TEXT)
    assert "No run reports the area of the whole macro" in page


def test_goal_from_the_report(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    assert table_line(page, "`spec.hold_snm_mean_tt - 6 * spec.hold_snm_sigma_tt`", "at least 100", "367.2",
                      RUN_TEXT)


def test_figure_at_another_point_is_left_out(tmp_path, capsys):
    output = tmp_path / "doc" / "datasheet.md"
    assert datasheet.main(arguments(output)) == 0
    out = capsys.readouterr().out
    assert "left out hold_snm_mean_tt at tt temp=105 vdd=1.08, mean of 2 samples" in out
    assert "415.9" not in output.read_text()


def test_model_section_follows_the_budget(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    points = datasheet.model.load_parameters(CASES / "model_parameters.toml")
    typical = datasheet.model.budget(points["tt_27C"], 1.2)["margin_mv"]
    slow = datasheet.model.budget(points["ss_m40C"], 1.2)["margin_mv"]
    assert table_line(page, "1.20 V", f"{typical:.1f} mV", f"{slow:.1f} mV")
    # The slow point is fitted from 1.0 V only, and the typical one leaves its nodes 4 mV down at 0.9 V
    assert table_line(page, "0.90 V", "not restored", "outside the fit")
    slow = datasheet.model.budget(points["ss_m40C"], 1.08)["margin_mv"]
    assert table_line(page, "1.08 V", "not restored", f"{slow:.1f} mV")
    assert "from the error-budget model" in page


def test_read_waveform_gives_the_bit_and_the_difference(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys)
    assert status == 0, error
    assert "It reads a 0" in page
    assert "145.0 mV between the sampled input nodes" in page


def test_plots_are_small_pngs(tmp_path, capsys):
    status, _, error = generate(tmp_path, capsys)
    assert status == 0, error
    for name in (datasheet.MARGIN_PLOT, datasheet.READ_PLOT):
        path = tmp_path / "doc" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < PLOT_LIMIT_BYTES


# Worst figure
@pytest.mark.parametrize("limits, values, worst", [
    ({"minimum": 30}, (61.86, 121.11), 61.86),
    ({"maximum": 6}, (5.9, 6.529), 6.529),
    ({"minimum": 1, "maximum": 1}, (1.0, 2.0), 2.0),
    ({"minimum": 1, "maximum": 1}, (1.0, 0.0), 0.0),
])
def test_worst_is_the_same_in_both_orders(limits, values, worst):
    limit = row(**limits)
    first, second = measurement(values[0]), measurement(values[1])
    assert datasheet.worst([first, second], limit).value == worst
    assert datasheet.worst([second, first], limit).value == worst


def test_row_without_limits_has_no_worst():
    assert datasheet.worst([measurement(1.0), measurement(2.0)], row()) is None


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_runs_in_both_orders(tmp_path, capsys, order):
    runs = [CASES / "run", CASES / "rerun"]
    texts = [RUN_TEXT, "tests, second run"]
    if order:
        runs, texts = runs[::-1], texts[::-1]
    output = tmp_path / "doc" / "datasheet.md"
    assert datasheet.main(arguments(output, runs=runs, texts=texts)) == 0, capsys.readouterr().err
    page = output.read_text()
    assert table_line(page, "Read margin, worst-leakage column", "at least 30 mV", "55 mV", "ss_cold, 1.08 V, -40 C",
                      "met")
    assert table_line(page, "Clock-to-data read access", "at most 6 ns", "6.529 ns", "ss_cold, 1.08 V, -40 C",
                      "missed (limit at most 6 ns), listed as pending")
    assert table_line(page, "SE pulses in the measured read of 1", "exactly 1", "2", "tt, 1.2 V, 27 C",
                      "missed (limit exactly 1)")


# Inputs that give no datasheet
def test_missing_run_folder_fails(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys, runs=[tmp_path / "absent"])
    assert status == 1 and not page
    assert "does not exist" in error


def test_missing_table_fails(tmp_path, capsys):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    (folder / "spec" / "values.csv").unlink()
    status, page, error = generate(tmp_path, capsys, runs=[folder])
    assert status == 1 and not page
    assert "values.csv does not exist" in error


def test_empty_table_fails(tmp_path, capsys):
    folder = run_with(tmp_path, "spec/values.csv", "")
    status, page, error = generate(tmp_path, capsys, runs=[folder])
    assert status == 1 and not page
    assert "is empty" in error


@pytest.mark.parametrize("case, message", [
    ("values_bad_header.csv", "the header is"),
    ("values_text_value.csv", "not a number"),
    ("values_unknown_row.csv", "is no row of"),
    ("values_short_line.csv", "4 fields, not 5"),
    ("values_wrong_unit.csv", "is in V"),
    ("values_unknown_corner.csv", "names no corner"),
])
def test_garbled_table_fails(tmp_path, capsys, case, message):
    folder = run_with(tmp_path, "spec/values.csv", (CASES / case).read_text())
    status, page, error = generate(tmp_path, capsys, runs=[folder])
    assert status == 1 and not page
    assert message in error


def test_row_without_a_figure_and_not_pending_fails(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys, pending=CASES / "pending_none")
    assert status == 1 and not page
    assert "model_agreement" in error and "pending list does not list them" in error


def test_garbled_report_fails(tmp_path, capsys):
    folder = run_with(tmp_path, "report.json", (CASES / "report_garbled.json").read_text())
    status, page, error = generate(tmp_path, capsys, runs=[folder])
    assert status == 1 and not page
    assert "report.json" in error


def test_report_without_a_goal_fails(tmp_path, capsys):
    folder = run_with(tmp_path, "report.json", (CASES / "report_without_goal.json").read_text())
    status, page, error = generate(tmp_path, capsys, runs=[folder])
    assert status == 1 and not page
    assert "hold_snm_6sigma_tt" in error


def test_run_without_write_energy_fails(tmp_path, capsys):
    folder = run_with(tmp_path, "spec/energy/tt/run.log", "read_pj = 17.9777\n")
    status, page, error = generate(tmp_path, capsys, runs=[folder])
    assert status == 1 and not page
    assert "write_pj" in error


def test_missing_parameter_file_fails(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys, parameters=tmp_path / "absent.toml")
    assert status == 1 and not page
    assert "cannot read" in error


def test_garbled_parameter_file_fails(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys, parameters=CASES / "model_parameters_garbled.toml")
    assert status == 1 and not page
    assert "model parameters" in error


def test_standby_run_without_a_hot_corner_fails(tmp_path, capsys):
    folder = tmp_path / "standby"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "standby_one_corner.csv", folder / "spec" / "values.csv")
    status, page, error = generate(tmp_path, capsys, standby=folder)
    assert status == 1 and not page
    assert "fs_hot" in error


def test_missing_waveform_run_fails(tmp_path, capsys):
    status, page, error = generate(tmp_path, capsys, waves=tmp_path / "absent")
    assert status == 1 and not page
    assert "does not exist" in error


def test_truncated_waveforms_fail(tmp_path, capsys):
    folder = tmp_path / "read" / "spec" / "read_margin" / "ss_cold"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "window_truncated.txt", folder / "window.txt")
    status, page, error = generate(tmp_path, capsys, waves=tmp_path / "read")
    assert status == 1 and not page
    assert "window.txt" in error


def test_deck_without_high_time_fails(tmp_path, capsys):
    config = tmp_path / "ishmarg.toml"
    config.write_text((CASES / "ishmarg.toml").read_text().replace("long_high.sp", "long_high_without_time.sp"))
    status, page, error = generate(tmp_path, capsys, config=config)
    assert status == 1 and not page
    assert "no .param high_time" in error


def test_run_texts_must_match_the_folders(tmp_path, capsys):
    output = tmp_path / "doc" / "datasheet.md"
    line = arguments(output, runs=[CASES / "run", CASES / "rerun"], texts=["one", "two", "three"])
    assert datasheet.main(line) == 1
    assert "one --run text" in capsys.readouterr().err


def test_write_energy_of_a_command_bench(tmp_path, capsys):
    folder = run_with(tmp_path, "spec/energy/tt/run.log", "read_pj = 17.9777\n")
    (folder / "spec/energy/tt/command.log").write_text("read_pj = 5.8025\nwrite_pj = 3.5753\n")
    status, page, error = generate(tmp_path, capsys, runs=[folder])
    assert status == 0, error
    assert "3.575" in page or "3.58" in page


def test_command_bench_without_write_energy_fails(tmp_path, capsys):
    folder = run_with(tmp_path, "spec/energy/tt/command.log", "read_pj = 5.8025\n")
    status, page, error = generate(tmp_path, capsys, runs=[folder])
    assert status == 1 and not page
    assert "write_pj" in error
