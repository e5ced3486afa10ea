"""Mismatch draw tests"""

from pathlib import Path

import pytest

from ishmarg import draw

CASES = Path(__file__).resolve().parent / "cases" / "draw"


def test_sample_number_follows_seed():
    assert draw.sample_number(7) == 70001
    assert draw.sample_number(12) == 120001
    assert draw.sample_number(0) == 1


def test_negative_seed_fails():
    with pytest.raises(draw.DrawError):
        draw.sample_number(-1)


def test_first_sample_of_the_seed_is_read():
    assert draw.draw_figure(CASES / "two_samples", "offset_mv", 7) == pytest.approx(2.0)


def test_other_figures_of_the_same_draw():
    assert draw.draw_figure(CASES / "two_samples", "trip_up_mv", 7) == pytest.approx(2.5)
    assert draw.draw_figure(CASES / "two_samples", "trip_down_mv", 7) == pytest.approx(1.5)


def test_seed_with_no_run_fails():
    with pytest.raises(draw.DrawError, match="0 runs"):
        draw.draw_figure(CASES / "two_samples", "offset_mv", 8)


@pytest.mark.parametrize("case", ["garbled", "no_figure", "empty"])
def test_bad_run_log_fails(case):
    with pytest.raises(draw.DrawError):
        draw.draw_figure(CASES / case, "offset_mv", 7)


def test_missing_folder_fails():
    with pytest.raises(draw.DrawError):
        draw.draw_figure(CASES / "absent", "offset_mv", 7)


def test_command_prints_the_figure(capsys):
    assert draw.main([str(CASES / "two_samples"), "offset_mv", "--seed", "7"]) == 0
    assert "offset_mv = 2.000" in capsys.readouterr().out


def test_command_fails_on_garbled_run(capsys):
    assert draw.main([str(CASES / "garbled"), "offset_mv", "--seed", "7"]) == 1
    assert "error" in capsys.readouterr().err
