"""Crossings table tests"""

from pathlib import Path

import pytest

from ishmarg import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
COLUMNS = [("read_margin", "margin_mv"), ("read_margin", "dv_mv"), ("timing", "errors")]


def test_point_from_folder_name():
    assert crossings.parse_point("ss_cold_temp_105.0_vdd_1.08") == ("ss_cold", 1.08, 105.0)
    assert crossings.parse_point("tt_temp_-40_vdd_1.32") == ("tt", 1.32, -40.0)


@pytest.mark.parametrize("name", ["tt_hot", "ss_cold_vdd_1.08_temp_105", "tt_temp_x_vdd_1.2", ""])
def test_folder_without_point_fails(name):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_point(name)


def test_figures_of_each_point():
    points = crossings.collect([CASES / "sweep"], COLUMNS)
    assert points[("ss_cold", 1.08, 105.0)] == {"read_margin.margin_mv": 33.70, "read_margin.dv_mv": 64.37,
                                               "timing.errors": 0}
    assert points[("tt", 1.32, -40.0)]["timing.errors"] == 2
    assert points[("tt", 1.32, -40.0)]["read_margin.margin_mv"] == pytest.approx(118.2)


@pytest.mark.parametrize("margin_mv, expected", [
    (29.9, "misses 30 mV"),
    (-6.4, "misses 30 mV"),
    (30.0, "within 10 mV of 30 mV"),
    (39.9, "within 10 mV of 30 mV"),
    (40.0, ""),
    (118.2, ""),
])
def test_remark_marks_misses_and_near_misses(margin_mv, expected):
    assert crossings.remark(margin_mv) == expected


def test_table_marks_the_near_miss_and_names_the_run():
    points = crossings.collect([CASES / "sweep"], COLUMNS)
    page = crossings.table(points, COLUMNS, "read_margin.margin_mv", "make crossings")
    lines = page.splitlines()
    assert "`make crossings`" in page
    row = next(line for line in lines if line.startswith("| ss_cold | 1.08 | 105 |"))
    assert row.endswith("| within 10 mV of 30 mV |")
    assert "33.7" in row and "64.37" in row


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError, match="margin_mv"):
        crossings.collect([CASES / "missing"], [("read_margin", "margin_mv")])


def test_missing_bench_fails():
    with pytest.raises(crossings.CrossingError, match="no run"):
        crossings.collect([CASES / "missing"], [("timing", "errors")])


def test_bad_folder_name_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.collect([CASES / "badname"], [("read_margin", "margin_mv")])


def test_command_writes_the_page(tmp_path):
    output = tmp_path / "crossings.md"
    status = crossings.main([str(CASES / "sweep"), "--figure", "read_margin.margin_mv", "--figure", "timing.errors",
                             "--run", "make crossings", "--output", str(output)])
    assert status == 0
    assert "| tt | 1.32 | -40 | 118.2 | 2 |" in output.read_text()


def test_command_fails_without_figure(tmp_path):
    output = tmp_path / "crossings.md"
    status = crossings.main([str(CASES / "missing"), "--figure", "read_margin.margin_mv", "--run", "x",
                             "--output", str(output)])
    assert status == 1
    assert not output.exists()


def test_stopped_run_is_listed_with_its_error():
    points = crossings.collect([CASES / "stopped"], COLUMNS)
    row = points[("ss_cold", 0.9, 27.0)]
    assert row["read_margin.stopped"] == "read_margin failed with status 1."
    assert row["timing.errors"] == 0
    page = crossings.table(points, COLUMNS, "read_margin.margin_mv", "make crossings")
    line = next(line for line in page.splitlines() if line.startswith("| ss_cold | 0.9 | 27 |"))
    assert line == "| ss_cold | 0.9 | 27 | stopped | stopped | 0 | read_margin stopped: read_margin failed with status 1. |"


def test_stopped_lists_each_error_once():
    assert crossings.stopped("margin: x\nerror: first:\nerror: second\nerror: second\n") == "first. second."
    assert crossings.stopped("margin_mv = 3\n") == ""
