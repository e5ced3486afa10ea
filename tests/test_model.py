"""Error-budget model tests"""

import math

import numpy as np
import pytest

from ishmarg import model

SUPPLY = 1.2
WINDOW = 5e-9
CELL_CURRENT = 10e-6


def flat_current(current):
    """Read-current fit that gives current at every RBL voltage and at SUPPLY."""
    return {"k": current / (SUPPLY - 0.4), "vt": 0.4, "alpha": 1.0, "knee": 1e-6, "lam": 0.0}


def no_leakage():
    return {"i0": 1e-40, "eta": 0.0, "gamma": 0.0, "vthermal": 0.03}


def column_point(c_rbl=100e-15, c_vref=None, replica_scale=1.0, offset=0.0, sigma=0.0, noise=0.0):
    """One column whose read-0 swing is CELL_CURRENT x WINDOW / c_rbl, with VREF at half of it."""
    if c_vref is None:
        c_vref = 2 * model.REPLICA_ON * c_rbl
    drops = [0.0, 0.4, 0.8]
    return {
        "process": "tt", "temp": 27.0, "vdd": SUPPLY, "supply_min": 1.0, "supply_max": 1.4,
        "offset_systematic_mv": offset, "offset_sigma_mv": sigma, "noise_mv": noise,
        "column_margin_mv": 1.0, "run": "tests",
        "fits": {
            "read0": flat_current(CELL_CURRENT),
            "replica_on": flat_current(CELL_CURRENT * replica_scale),
            "leak0": no_leakage(), "read1": no_leakage(), "replica_off": no_leakage(), "replica1_on": no_leakage(),
        },
        "window": {"read1_s": WINDOW, "read0_s": WINDOW},
        "capacitance": {"drop_v": drops, "rbl_f": [c_rbl] * 3, "vref_f": [c_vref] * 3},
    }


# Known answers
def test_column_without_leakage_or_offset():
    # 10 uA for 5 ns on 100 fF is 500 mV; VREF falls 250 mV, so 250 mV is left either side
    terms = model.budget(column_point(), SUPPLY)
    assert terms["swing0_mv"] == pytest.approx(500.0, rel=1e-4)
    assert terms["reference_mv"] == pytest.approx(250.0, rel=1e-4)
    assert terms["leak1_mv"] == pytest.approx(0.0, abs=1e-6)
    assert terms["reference_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert terms["margin_mv"] == pytest.approx(250.0, rel=1e-4)


def test_doubled_capacitance_halves_margin():
    single = model.budget(column_point(c_rbl=100e-15), SUPPLY)["margin_mv"]
    double = model.budget(column_point(c_rbl=200e-15), SUPPLY)["margin_mv"]
    assert double == pytest.approx(single / 2, rel=1e-4)


def test_offset_and_sigma_terms_subtract():
    # 250 mV less 3 mV less 6 x sqrt(5^2 + 1^2) = 216.41 mV
    terms = model.budget(column_point(offset=-3.0, sigma=5.0, noise=1.0), SUPPLY)
    assert terms["margin_mv"] == pytest.approx(250.0 - 3.0 - 6 * math.hypot(5.0, 1.0), rel=1e-4)


@pytest.mark.parametrize("scale, worst_side", [(1.2, "0"), (0.8, "1")])
def test_reference_error_takes_the_worse_side_in_both_orders(scale, worst_side):
    # A replica 20% strong leaves 200 mV for a 0; 20% weak leaves 200 mV for a 1
    terms = model.budget(column_point(replica_scale=scale), SUPPLY)
    reference = 250.0 * scale
    expected = 500.0 - reference if worst_side == "0" else reference
    assert terms["dv_mv"] == pytest.approx(expected, rel=1e-4)
    assert terms["reference_error_mv"] == pytest.approx(50.0, rel=1e-3)


def test_leakage_lowers_the_one_level():
    point = column_point()
    # 15 cells of 100 nA for 5 ns on 100 fF take 75 mV from a read of 1
    point["fits"]["leak0"] = {"i0": 100e-9, "eta": 0.0, "gamma": 0.0, "vthermal": 1e-3}
    terms = model.budget(point, SUPPLY)
    assert terms["leak1_mv"] == pytest.approx(75.0, rel=1e-3)
    assert terms["dv_mv"] == pytest.approx(terms["reference_mv"] - 75.0, rel=1e-3)


# Failure probability
@pytest.mark.parametrize("sigmas, tail", [(3.0, 1.3499e-3), (6.0, 9.8659e-10), (1.0, 0.15866)])
def test_failure_probability_is_the_gaussian_tail(sigmas, tail):
    assert model.failure_probability(sigmas * 5.0, 0.0, 5.0, 0.0) == pytest.approx(tail, rel=1e-3)


def test_failure_probability_pays_systematic_offset_and_noise():
    # 33 mV less 3 mV is 30 mV, six sigmas of a 3-4-5 root sum of squares
    assert model.failure_probability(33.0, -3.0, 3.0, 4.0) == pytest.approx(9.8659e-10, rel=1e-3)


def test_macro_probability_counts_every_bit():
    assert model.macro_failure_probability(1e-6) == pytest.approx(1 - (1 - 1e-6) ** 256, rel=1e-9)
    assert model.macro_failure_probability(1e-20) == pytest.approx(256e-20, rel=1e-9)


def test_no_sigma_gives_a_certain_answer():
    assert model.failure_probability(10.0, 0.0, 0.0, 0.0) == 0.0
    assert model.failure_probability(-1.0, 0.0, 0.0, 0.0) == 1.0


# Block fits
def test_discharge_of_a_constant_current():
    drop = model.drop_after(5e-9, 1.2, [100e-15, 100e-15], lambda v: 10e-6, [0.0, 0.8], 0.3)
    assert drop == pytest.approx(0.5, rel=1e-6)


def test_discharge_past_the_capacitance_table_fails():
    with pytest.raises(model.ModelError):
        model.drop_after(20e-9, 1.2, [100e-15, 100e-15], lambda v: 10e-6, [0.0, 0.8], 0.3)


def test_capacitance_from_a_known_ramp():
    time = np.linspace(0, 40e-9, 2001)
    node = 1.2 - 2e-6 * time / 150e-15
    table = model.capacitance_table(time, node, 1.2, 2e-6, lambda v: 0.0 * v, 1e-9, [0.0, 0.1, 0.5])
    assert table == pytest.approx([150e-15] * 3, rel=1e-3)


def test_capacitance_adds_leakage_to_the_probe():
    # 1 uA of leakage beside 2 uA of probe: the node falls at 3 uA over C
    time = np.linspace(0, 40e-9, 2001)
    node = 1.2 - 3e-6 * time / 150e-15
    table = model.capacitance_table(time, node, 1.2, 2e-6, lambda v: 1e-6 + 0.0 * v, 1e-9, [0.1, 0.5])
    assert table == pytest.approx([150e-15] * 2, rel=1e-3)


def test_read_current_fit_recovers_known_parameters():
    truth = {"k": 2e-5, "vt": 0.45, "alpha": 1.6, "knee": 0.6, "lam": 0.05}
    rbl = np.tile(np.linspace(0, 1.4, 141), 26)
    supply = np.repeat(np.linspace(0.9, 1.4, 26), 141)
    fit = model.fit_read_current(rbl, supply, model.read_current(rbl, supply, truth))
    assert fit["max_error_pct"] < 0.01
    assert fit["vt"] == pytest.approx(0.45, abs=1e-3)


def test_leakage_fit_recovers_known_parameters():
    truth = {"i0": 1e-10, "eta": 0.3, "gamma": 0.1, "vthermal": 0.03}
    rbl = np.tile(np.linspace(0, 1.4, 141), 26)
    supply = np.repeat(np.linspace(0.9, 1.4, 26), 141)
    fit = model.fit_leakage(rbl, supply, model.leakage_current(rbl, supply, truth))
    assert fit["max_log_error"] < 1e-3
    assert fit["eta"] == pytest.approx(0.3, rel=1e-2)


# Parameter file
def write_points(path, points):
    path.write_text("\n".join(model.toml_table(f"point.{name}", point) for name, point in points.items()))


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": column_point()})
    point = model.select_point(model.load_parameters(path), "tt", 27.0)
    assert model.budget(point, SUPPLY)["margin_mv"] == pytest.approx(250.0, rel=1e-4)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.toml")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.toml"
    path.write_text("[point.tt_27C\nprocess = tt\n")
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_parameter_file_without_points_fails(tmp_path):
    path = tmp_path / "parameters.toml"
    path.write_text("# nothing fitted\n")
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


@pytest.mark.parametrize("group, key", [("fits", "read0"), ("window", "read1_s"), ("capacitance", "vref_f")])
def test_parameter_file_missing_a_term_fails(tmp_path, group, key):
    point = column_point()
    del point[group][key]
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": point})
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_parameter_file_with_text_for_a_number_fails(tmp_path):
    point = column_point()
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": point})
    path.write_text(path.read_text().replace("noise_mv = 0.0", 'noise_mv = "small"'))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_unfitted_temperature_is_an_error_not_an_extrapolation():
    with pytest.raises(model.ModelError, match="no fit for tt at 105 C"):
        model.select_point({"tt_27C": column_point()}, "tt", 105.0)


def test_unfitted_process_is_an_error():
    with pytest.raises(model.ModelError):
        model.select_point({"tt_27C": column_point()}, "ss", 27.0)


@pytest.mark.parametrize("supply", [0.85, 1.5])
def test_supply_outside_the_fit_is_an_error(supply):
    with pytest.raises(model.ModelError, match="outside the fitted supply range"):
        model.budget(column_point(), supply)


# Command line
def test_margin_command_prints_every_term(tmp_path, capsys):
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": column_point(sigma=5.0)})
    assert model.main(["margin", "--vdd", "1.2", "--corner", "tt", "--temp", "27", "--parameters", str(path)]) == 0
    out = capsys.readouterr().out
    for _, label in model.TERMS:
        assert label in out
    assert "failure probability, whole-macro read" in out


def test_margin_command_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main(["margin", "--vdd", "1.2", "--corner", "tt", "--temp", "27",
                       "--parameters", str(tmp_path / "absent.toml")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["bench"]) == 2
    assert "run this through signoff" in capsys.readouterr().err


def test_collect_fails_on_a_folder_without_fits(tmp_path, capsys):
    assert model.main(["collect", str(tmp_path), "--output", str(tmp_path / "out.toml"), "--run", "tests"]) == 1
    assert not (tmp_path / "out.toml").exists()
