"""The specification's make commands, dry run"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(*arguments):
    """Return the exit status and output of make -n with these arguments."""
    result = subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def signoff_line(output, bench):
    lines = [line for line in output.splitlines() if line.startswith("signoff sim") and f" {bench} " in line]
    assert len(lines) == 1, output
    return lines[0]


def test_read_pattern_runs_the_process_at_the_point_given():
    status, output = dry_run("read-pattern", "CORNER=ss", "VDD=1.08", "TEMP=-40")
    assert status == 0, output
    line = signoff_line(output, "patterns")
    assert "--corner ss_cold --at vdd=1.08 --at temp=-40" in line
    assert "25 minutes" in output
    assert "build/sim/patterns/spec/patterns" in output


def test_read_pattern_takes_each_process():
    for process, corner in [("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"), ("sf", "sf_cold"), ("fs", "fs_hot")]:
        status, output = dry_run("read-pattern", f"CORNER={process}", "VDD=1.2", "TEMP=27")
        assert status == 0, output
        assert f"--corner {corner} --at vdd=1.2 --at temp=27" in signoff_line(output, "patterns")


def test_unknown_process_stops_with_a_plain_message():
    status, output = dry_run("read-pattern", "CORNER=nokit", "VDD=1.08", "TEMP=-40")
    assert status != 0
    assert "there is no process 'nokit'" in output


def test_corner_name_is_not_a_process():
    status, output = dry_run("read-pattern", "CORNER=ss_cold")
    assert status != 0
    assert "there is no process 'ss_cold'" in output


def test_sa_offset_draws_the_seed():
    status, output = dry_run("sa-offset", "SEED=7")
    assert status == 0, output
    line = signoff_line(output, "sa_offset")
    assert "signoff/ishmarg_sa_slice.toml" in line
    assert "--seed 7" in line
    assert "ishmarg.draw" in output and "--seed 7" in output.splitlines()[-1]


def test_pex_read_leaves_supply_to_the_corner():
    status, output = dry_run("pex-read", "CORNER=ff", "TEMP=105")
    assert status == 0, output
    line = signoff_line(output, "read_margin")
    assert "--corner ff_hot --at temp=105" in line
    assert "vdd=" not in line


def test_layout_target_runs_the_script():
    status, output = dry_run("--always-make", "layout")
    assert status == 0, output
    assert "layout/ishmarg_sa_slice.tcl" in output
    assert "doc/ishmarg_sa_slice.png" in output


def test_logic_runs_the_bench_without_a_corner():
    status, output = dry_run("--always-make", "logic", "CORNER=ss", "VDD=1.08")
    assert status == 0, output
    line = signoff_line(output, "logic")
    assert line == "signoff sim signoff/ishmarg.toml logic --out build/sim/logic"
    assert "synth/ishmarg_ctrl.ys" in output.split(line)[0]


def test_model_runs_every_corner_and_gathers_the_fits():
    status, output = dry_run("model")
    assert status == 0, output
    runs = [line for line in output.splitlines() if "signoff sim" in line and " model " in line]
    assert len(runs) == 7, output
    assert all(line.startswith("ISHMARG_MODEL_SUPPLY_RANGE=1 signoff sim") for line in runs), output
    for point in ["--corner tt --at vdd=1.2 --at temp=27", "--corner ss_cold --at vdd=1.08 --at temp=-40",
                  "--corner ff_hot --at vdd=1.32 --at temp=105", "--corner sf_cold --at vdd=1.08 --at temp=-40",
                  "--corner fs_hot --at vdd=1.08 --at temp=105", "--corner ss_cold --at vdd=1.08 --at temp=105",
                  "--corner ff_hot --at vdd=1.32 --at temp=-40"]:
        assert any(point in line and "-j 1" in line for line in runs), point
    assert "ishmarg.model collect" in output
    assert "--expect 7" in output


def test_budget_reads_the_committed_parameters():
    status, output = dry_run("budget")
    assert status == 0, output
    assert "ishmarg.model budget" in output
def test_flow_target_runs_the_script_into_build():
    status, output = dry_run("flow")
    assert status == 0, output
    assert "flow/run.sh build/flow" in output.splitlines()


def test_routed_netlist_is_written_by_the_same_generator():
    status, output = dry_run("--always-make", "build/ctrl/ishmarg_ctrl_routed.spice")
    assert status == 0, output
    lines = output.splitlines()
    assert "flow/run.sh build/flow" in lines
    writer = [line for line in lines if "synth/write_spice.py" in line]
    assert len(writer) == 1 and "build/flow/ishmarg_ctrl_routed.v" in writer[0]
    assert lines.index("flow/run.sh build/flow") < lines.index(writer[0])


def test_benches_get_the_synthesised_netlist():
    status, output = dry_run("--always-make", "build/ctrl/ishmarg_ctrl.spice")
    assert status == 0, output
    writer = [line for line in output.splitlines() if "synth/write_spice.py" in line]
    assert len(writer) == 1 and "build/ctrl/ishmarg_ctrl.v" in writer[0]


def test_datasheet_makes_its_extra_runs_before_the_page():
    status, output = dry_run("datasheet", "DATASHEET_RUN=whole .ci/run of commit abc1234")
    assert status == 0, output
    standby = signoff_line(output, "standby")
    assert "--corner ff_hot,fs_hot -j 2 --out build/datasheet/standby" in standby
    read = signoff_line(output, "read_margin")
    assert "--corner ss_cold --at vdd=1.08 --at temp=-40" in read
    assert "--out build/datasheet/read_ssc" in output
    start = output.index("ishmarg.datasheet")
    assert output.index(standby) < start and output.index(read) < start
    page = output[start:]
    assert '--run "whole .ci/run of commit abc1234"' in page
    assert "build/signoff/ishmarg --slice build/signoff/ishmarg_sa_slice" in page
    assert "--standby build/datasheet/standby --waves build/datasheet/read_ssc" in page
    assert "--output doc/datasheet.md" in page


def test_datasheet_asks_for_the_run_it_names():
    result = subprocess.run(["make", "--no-print-directory", "datasheet-run", "DATASHEET_RUN="], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "name the sign-off run" in result.stderr
