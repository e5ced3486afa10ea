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
    supplies = [1.0, 1.4]
    return {
        "process": "tt", "temp": 27.0, "vdd": SUPPLY, "supply_min": 1.0, "supply_max": 1.4,
        "offset_systematic_mv": offset, "offset_sigma_mv": sigma, "noise_mv": noise,
        "column_margin_mv": 1.0, "run": "tests",
        "fit_supply_v": supplies,
        "fits": {
            "read0": flat_current(CELL_CURRENT),
            "replica_on": flat_current(CELL_CURRENT * replica_scale),
            "leak0": no_leakage(), "read1": no_leakage(), "replica_off": no_leakage(), "replica1_on": no_leakage(),
        },
        "window": {"read1_s": [WINDOW] * 2, "read0_s": [WINDOW] * 2},
        "capacitance": {"drop_v": drops, "rbl_f": [[c_rbl] * 3] * 2, "vref_f": [[c_vref] * 3] * 2},
        "lag": {"rbl_s": [[0.0] * 3] * 2, "vref_s": [[0.0] * 3] * 2},
        "kick": {"read1_mv": 0.0, "read0_mv": 0.0},
        "restore": {"swing_mv": [500.0] * 2, "rbl_mv": [0.0] * 2, "input_mv": [0.0] * 2},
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


# Supply fit, lag and kick
def test_window_is_interpolated_between_fitted_supplies():
    # 4 ns at 1.0 V and 6 ns at 1.4 V give 5 ns at 1.2 V, so the known 500 mV swing
    point = column_point()
    point["window"] = {"read1_s": [4e-9, 6e-9], "read0_s": [4e-9, 6e-9]}
    terms = model.budget(point, SUPPLY)
    assert terms["swing0_mv"] == pytest.approx(500.0, rel=1e-4)
    assert terms["margin_mv"] == pytest.approx(250.0, rel=1e-4)


def test_capacitance_is_interpolated_between_fitted_supplies():
    # 100 fF at 1.0 V and 300 fF at 1.4 V give 200 fF at 1.2 V, so half the swing
    point = column_point()
    point["capacitance"]["rbl_f"] = [[100e-15] * 3, [300e-15] * 3]
    point["capacitance"]["vref_f"] = [[1400e-15] * 3, [4200e-15] * 3]
    assert model.budget(point, SUPPLY)["swing0_mv"] == pytest.approx(250.0, rel=1e-4)


def test_own_supply_uses_its_own_fit():
    point = column_point()
    point["fit_supply_v"] = [1.0, 1.2, 1.4]
    point["window"] = {"read1_s": [1e-9, WINDOW, 9e-9], "read0_s": [1e-9, WINDOW, 9e-9]}
    point["capacitance"]["rbl_f"] = [[100e-15] * 3] * 3
    point["capacitance"]["vref_f"] = [[1400e-15] * 3] * 3
    point["lag"] = {"rbl_s": [[0.0] * 3] * 3, "vref_s": [[0.0] * 3] * 3}
    point["restore"] = {"swing_mv": [500.0] * 3, "rbl_mv": [0.0] * 3, "input_mv": [0.0] * 3}
    assert model.budget(point, SUPPLY)["swing0_mv"] == pytest.approx(500.0, rel=1e-4)


def test_lag_takes_the_slope_times_the_delay():
    # RBL falls 100 mV/ns in a read of 0 and the input trails it by 10 ps: 1 mV lost there, none for a 1
    point = column_point()
    point["lag"]["rbl_s"] = [[10e-12] * 3] * 2
    terms = model.budget(point, SUPPLY)
    assert terms["lag_mv"] == pytest.approx(1.0, rel=1e-3)
    assert terms["node_dv_mv"] == pytest.approx(250.0, rel=1e-4)
    assert terms["dv_mv"] == pytest.approx(249.0, rel=1e-4)


def test_vref_lag_costs_the_read_of_one():
    # VREF falls 50 mV/ns and its input trails it by 40 ps: 2 mV lost for a 1, 2 mV gained for a 0
    point = column_point()
    point["lag"]["vref_s"] = [[40e-12] * 3] * 2
    terms = model.budget(point, SUPPLY)
    assert terms["lag_mv"] == pytest.approx(2.0, rel=1e-3)
    assert terms["dv_mv"] == pytest.approx(248.0, rel=1e-4)


def test_kick_takes_the_worse_read():
    point = column_point()
    point["kick"] = {"read1_mv": 3.0, "read0_mv": 1.0}
    terms = model.budget(point, SUPPLY)
    assert terms["kick_mv"] == pytest.approx(3.0)
    assert terms["dv_mv"] == pytest.approx(247.0, rel=1e-4)
    assert terms["margin_mv"] == pytest.approx(247.0, rel=1e-4)


def test_lag_table_of_a_known_ramp():
    time = np.linspace(0, 40e-9, 4001)
    node = 1.2 - 0.05e9 * time
    follower = node + 20e-12 * 0.05e9
    table = model.lag_table(time, node, follower, 1e-9, 1.2, [0.0, 0.1, 0.4])
    assert table == pytest.approx([20e-12] * 3, rel=1e-6)


def test_lag_table_follows_the_level():
    # The delay grows from 10 ps at 0.1 V down to 50 ps at 0.5 V down; drops above 0.1 V take the settled 10 ps
    time = np.linspace(0, 40e-9, 8001)
    node = 1.2 - 0.05e9 * time
    delay = 10e-12 + 100e-12 * np.clip(1.2 - node - 0.1, 0, None)
    table = model.lag_table(time, node, node + delay * 0.05e9, 0.0, 1.2, [0.0, 0.1, 0.5])
    assert table == pytest.approx([10e-12, 10e-12, 50e-12], rel=1e-2)


def test_lag_table_of_a_node_that_does_not_fall_fails():
    time = np.linspace(0, 40e-9, 4001)
    node = np.full_like(time, 1.2)
    with pytest.raises(model.ModelError, match="too few samples"):
        model.lag_table(time, node, node, 1e-9, 1.2, [0.0, 0.1])


def test_lag_is_read_at_the_node_level():
    # RBL ends a read of 0 500 mV down, where its table gives 10 ps, against 90 ps at the top
    point = column_point()
    point["lag"]["rbl_s"] = [[90e-12, 10e-12, 10e-12]] * 2
    point["capacitance"]["drop_v"] = [0.0, 0.5, 0.8]
    assert model.budget(point, SUPPLY)["lag_mv"] == pytest.approx(1.0, rel=1e-3)


def write_column_waves(path, tap_fall=45.5e-9, sense=46e-9):
    """RBL 60 mV over VREF for a 1, VREF 60 mV over RBL for a 0; inputs 2 mV behind, then kicked 1 mV."""
    time = np.linspace(40e-9, 70e-9, 3001)
    second = time - 20e-9
    tap = np.where((time < tap_fall) | ((time > 50e-9) & (time < tap_fall + 20e-9)), 1.2, 0.0)
    rbl = np.where(time < 55e-9, 1.0, 0.88)
    vref = np.full_like(time, 0.94)
    kicked = tap_fall + 0.2e-9
    inp = np.where(time < 55e-9, 1.0 - 0.002 * (time < kicked) - 0.003 * (time >= kicked),
                   0.88 + 0.002 * (second < kicked) + 0.003 * (second >= kicked))
    inn = vref.copy()
    columns = [time, np.full_like(time, 1.2), tap, rbl, vref, inp, inn]
    lines = ["time " + " ".join(model.COLUMN_COLUMNS)]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return {"read1": sense, "read0": sense + 20e-9}


# SE 50 ps before TAP falls takes the read's own isolation, not the one of the read before
@pytest.mark.parametrize("timing, kick, dv", [({}, 0.001, 0.057),
                                               ({"tap_fall": 45.5e-9, "sense": 45.45e-9}, 0.0, 0.058)],
                         ids=["se_after_isolation", "se_ahead_of_isolation"])
def test_column_terms_split_lag_and_kick(tmp_path, timing, kick, dv):
    path = tmp_path / "window.txt"
    terms = model.column_terms(path, write_column_waves(path, **timing))
    for side in ("read1", "read0"):
        assert terms[side]["node_dv"] == pytest.approx(0.06, abs=1e-6)
        assert terms[side]["lag"] == pytest.approx(0.002, abs=1e-6)
        assert terms[side]["kick"] == pytest.approx(kick, abs=1e-6)
        assert terms[side]["dv"] == pytest.approx(dv, abs=1e-6)


def test_column_terms_without_isolation_fail(tmp_path):
    path = tmp_path / "window.txt"
    sense = write_column_waves(path)
    with pytest.raises(model.ModelError, match="no isolation"):
        model.column_terms(path, {"read1": 41e-9, "read0": sense["read0"]})


def test_column_terms_of_a_truncated_file_fail(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text("time v(vdd)\n0 1.2\n")
    with pytest.raises(Exception):
        model.column_terms(path, {"read1": 46e-9, "read0": 66e-9})


def test_supply_header_sets_the_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param offset_sigma_mv=5.0\n")
    written = model.supply_header(header, 0.9, tmp_path / "supply_0.90V")
    text = written.read_text()
    assert ".param vdd=0.9\n" in text and "vdd=1.2" not in text and ".temp 27" in text


def test_supply_header_without_a_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(model.ModelError, match="param vdd"):
        model.supply_header(header, 0.9, tmp_path / "out")


@pytest.mark.parametrize("change", ["short_window", "short_table", "falling_supplies", "range_not_the_ends",
                                    "short_restore"])
def test_supply_fit_out_of_shape_fails(tmp_path, change):
    point = column_point()
    if change == "short_window":
        point["window"]["read0_s"] = [WINDOW]
    elif change == "short_table":
        point["capacitance"]["rbl_f"] = [[100e-15] * 3]
    elif change == "short_restore":
        point["restore"]["input_mv"] = [0.0]
    elif change == "falling_supplies":
        point["fit_supply_v"] = [1.4, 1.0]
    else:
        point["supply_min"] = 0.9
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": point})
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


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


def test_capacitance_of_a_node_that_starts_a_little_down():
    # Precharge left the node 25 mV down: the drop of 0 takes C from where the node starts
    time = np.linspace(0, 40e-9, 2001)
    node = 1.175 - 2e-6 * time / 150e-15
    table = model.capacitance_table(time, node, 1.2, 2e-6, lambda v: 0.0 * v, 0.0, [0.0, 0.1, 0.5])
    assert table == pytest.approx([150e-15] * 3, rel=1e-3)


def test_capacitance_of_a_node_that_starts_far_down_fails():
    time = np.linspace(0, 40e-9, 2001)
    node = 1.1 - 2e-6 * time / 150e-15
    with pytest.raises(model.ModelError, match="no samples near a drop of 0.00 V"):
        model.capacitance_table(time, node, 1.2, 2e-6, lambda v: 0.0 * v, 0.0, [0.0, 0.1, 0.5])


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


@pytest.mark.parametrize("group, key", [("fits", "read0"), ("window", "read1_s"), ("capacitance", "vref_f"),
                                        ("lag", "rbl_s"), ("kick", "read0_mv"), ("restore", "rbl_mv"),
                                        ("restore", "input_mv")])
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


# Restore deficit
def test_restore_deficit_within_the_bound_gives_a_budget():
    point = column_point()
    point["restore"]["input_mv"] = [model.RESTORE_BOUND_MV] * 2
    terms = model.budget(point, SUPPLY)
    assert terms["restore_mv"] == pytest.approx(model.RESTORE_BOUND_MV)
    assert terms["margin_mv"] == pytest.approx(250.0, rel=1e-4)


def test_restore_deficit_is_interpolated_and_refused_above_the_bound():
    # 10 mV at 1.0 V and none at 1.4 V: 5 mV at 1.2 V and exactly 2 mV at 1.32 V
    point = column_point()
    point["restore"]["input_mv"] = [10.0, 0.0]
    with pytest.raises(model.ModelError, match="5.00 mV below the supply"):
        model.budget(point, SUPPLY)
    assert model.budget(point, 1.32)["restore_mv"] == pytest.approx(2.0, rel=1e-6)


def test_restore_deficit_takes_the_larger_node():
    point = column_point()
    point["restore"]["rbl_mv"] = [1.0, 1.0]
    point["restore"]["input_mv"] = [0.5, 0.5]
    assert model.budget(point, SUPPLY)["restore_mv"] == pytest.approx(1.0)
    point["restore"]["rbl_mv"] = [3.0, 3.0]
    with pytest.raises(model.ModelError, match="3.00 mV"):
        model.budget(point, SUPPLY)


# Command line
def test_margin_command_prints_every_term(tmp_path, capsys):
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": column_point(sigma=5.0)})
    assert model.main(["margin", "--vdd", "1.2", "--corner", "tt", "--temp", "27", "--parameters", str(path)]) == 0
    out = capsys.readouterr().out
    for _, label in model.TERMS:
        assert label in out
    assert "failure probability, whole-macro read" in out


@pytest.mark.parametrize("command", [["margin", "--vdd", "0.9"], ["sweep", "--start", "0.9", "--stop", "1.3"],
                                     ["sweep", "--start", "1.2", "--stop", "1.5"]])
def test_commands_refuse_a_supply_outside_the_fit(tmp_path, capsys, command):
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": column_point()})
    assert model.main([*command, "--corner", "tt", "--temp", "27", "--parameters", str(path)]) == 1
    assert "outside the fitted supply range 1 to 1.4 V" in capsys.readouterr().err


def test_margin_command_prints_the_fitted_supplies_and_the_kick(tmp_path, capsys):
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": column_point()})
    assert model.main(["margin", "--vdd", "1.1", "--corner", "tt", "--temp", "27", "--parameters", str(path)]) == 0
    out = capsys.readouterr().out
    assert "fitted at 1, 1.4 V" in out
    assert "less isolation kick" in out and "less input-node lag" in out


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


@pytest.mark.parametrize("command", [["margin", "--vdd", "1.0"], ["sweep", "--start", "1.0", "--stop", "1.4"]])
def test_commands_refuse_an_unrestored_supply(tmp_path, capsys, command):
    # 40 mV left at 1.0 V falls to 2 mV only at 1.38 V
    point = column_point()
    point["restore"]["input_mv"] = [40.0, 0.0]
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": point})
    assert model.main([*command, "--corner", "tt", "--temp", "27", "--parameters", str(path)]) == 1
    err = capsys.readouterr().err
    assert "at 1 V a read of 0 leaves RBL or its input node 40.00 mV below the supply" in err
    assert f"{model.RESTORE_BOUND_MV:g} mV restore deficit" in err


def test_margin_command_prints_the_restore_deficit(tmp_path, capsys):
    point = column_point()
    point["restore"]["rbl_mv"] = [1.5, 0.5]
    path = tmp_path / "parameters.toml"
    write_points(path, {"tt_27C": point})
    assert model.main(["margin", "--vdd", "1.2", "--corner", "tt", "--temp", "27", "--parameters", str(path)]) == 0
    assert "restore deficit after a read of 0: 1.00 mV" in capsys.readouterr().out
