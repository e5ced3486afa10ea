"""Control logic testbench runner tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ishmarg import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "logic"
FAULT = ROOT / "tests" / "faults" / "wd_reset_missing.patch"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MARKER = "end of ishmarg_ctrl_tb"


def bench_output(*lines):
    return "\n".join(lines) + "\n"


def figures(text):
    return [FIGURE.match(line).groups() for line in text.splitlines() if FIGURE.match(line)]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Synthesise the control logic into a folder of the test's own."""
    folder = tmp_path_factory.mktemp("ctrl")
    script = (ROOT / "synth" / "ishmarg_ctrl.ys").read_text()
    script = script.replace("$PDK_ROOT", str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))))
    script = script.replace("build/ctrl/ishmarg_ctrl.v", str(folder / "ishmarg_ctrl.v"))
    (folder / "ishmarg_ctrl.ys").write_text(script)
    result = subprocess.run(["yosys", "-q", "-s", str(folder / "ishmarg_ctrl.ys")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "ishmarg_ctrl.v"


def run_main(capsys, *arguments):
    status = logic.main(list(map(str, arguments)))
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out, captured.err


# Parsing the testbench output

def test_figure_read_from_a_finished_run():
    text = bench_output("cycle 600 of 600: 261 reads, 216 writes, 123 idle, 0 mismatches so far",
                        "failures = 0", MARKER)
    assert logic.read_figure(text, "failures", MARKER, "case") == 0


def test_figure_counts_mismatches():
    text = bench_output("mismatch at 12.1 ns, cycle 0 (read), after rising edge: RDF is 0, expected 1",
                        "failures = 17", MARKER, "$finish called at 6005100 (1ps)")
    assert logic.read_figure(text, "failures", MARKER, "case") == 17


def test_reset_figure_read():
    text = bench_output("13 reset cases, 2 outputs X or Z", "unknown_outputs = 14", "end of ishmarg_ctrl_reset_tb")
    assert logic.read_figure(text, "unknown_outputs", "end of ishmarg_ctrl_reset_tb", "case") == 14


@pytest.mark.parametrize("line", ["failures = -1", "failures = 1.5", "failures = x", "failures = ",
                                  "failures=0", "failures = 0 0", "failures: 0"])
def test_garbled_figure_is_refused(line):
    with pytest.raises(logic.LogicError, match="not 'failures = N'"):
        logic.read_figure(bench_output(line, MARKER), "failures", MARKER, "case")


def test_missing_figure_is_refused():
    with pytest.raises(logic.LogicError, match="printed no 'failures = N'"):
        logic.read_figure(bench_output("cycle 600 of 600", MARKER), "failures", MARKER, "case")


def test_empty_output_is_refused():
    with pytest.raises(logic.LogicError, match="printed no"):
        logic.read_figure("", "failures", MARKER, "case")


def test_figure_printed_twice_is_refused():
    with pytest.raises(logic.LogicError, match="2 times"):
        logic.read_figure(bench_output("failures = 0", "failures = 0", MARKER), "failures", MARKER, "case")


def test_run_that_stopped_before_its_end_is_refused():
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.read_figure(bench_output("failures = 0"), "failures", MARKER, "case")


def test_figure_after_the_end_marker_is_refused():
    with pytest.raises(logic.LogicError, match="after"):
        logic.read_figure(bench_output(MARKER, "failures = 0"), "failures", MARKER, "case")


# Runs of the real testbenches

def models():
    return [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / logic.MODEL_DIR / name for name in logic.MODEL_FILES]


def test_rtl_passes_both_testbenches(tmp_path):
    bench = logic.Testbench(logic.BENCH_DIR / "ishmarg_ctrl_tb.sv", "failures")
    reset = logic.Testbench(logic.BENCH_DIR / "ishmarg_ctrl_reset_tb.sv", "unknown_outputs")
    assert logic.run(bench, "rtl", logic.RTL, [], models(), tmp_path) == 0
    assert logic.run(reset, "rtl", logic.RTL, [], models(), tmp_path) == 0


def test_planted_fault_is_seen_by_the_reset_test(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    reset = logic.Testbench(logic.BENCH_DIR / "ishmarg_ctrl_reset_tb.sv", "unknown_outputs")
    assert logic.run(reset, "rtl", tmp_path / "rtl" / "ishmarg_ctrl.sv", [], models(), tmp_path) > 0


def test_whole_run_prints_the_two_figures_last(capsys, tmp_path, netlist):
    status, output, _ = run_main(capsys, "--netlist", netlist, "--work", tmp_path)
    assert status == 0
    assert figures(output) == [("failures", "0"), ("unknown_outputs", "0")]
    assert output.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert "summed below" in output


# Runs that must fail

def assert_failed(status, output, error, message):
    assert status not in (0, None)
    assert figures(output) == []
    assert re.search(message, error), error


def test_missing_netlist_fails(capsys, tmp_path):
    status, output, error = run_main(capsys, "--netlist", tmp_path / "ishmarg_ctrl.v", "--work", tmp_path)
    assert_failed(status, output, error, r"ishmarg_ctrl\.v does not exist")


def test_missing_kit_models_fail(capsys, tmp_path, monkeypatch, netlist):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, output, error = run_main(capsys, "--netlist", netlist, "--work", tmp_path)
    assert_failed(status, output, error, r"nokit/.*sg13g2_stdcell\.v does not exist")


@pytest.mark.parametrize("case, message", [
    ("compile_error", "iverilog exited with status"),
    ("stopped", "did not reach its end"),
    ("no_figure", "printed no 'failures = N'"),
    ("garbled_figure", "not 'failures = N'"),
    ("fatal", "vvp exited with status"),
])
def test_broken_testbench_fails(capsys, tmp_path, netlist, case, message):
    status, output, error = run_main(capsys, "--testbench", CASES / case / "ishmarg_ctrl_tb.sv",
                                     "--netlist", netlist, "--work", tmp_path)
    assert_failed(status, output, error, message)


def test_endless_testbench_fails(capsys, tmp_path, monkeypatch, netlist):
    monkeypatch.setattr(logic, "STEP_SECONDS", 2)
    status, output, error = run_main(capsys, "--testbench", CASES / "endless" / "ishmarg_ctrl_tb.sv",
                                     "--netlist", netlist, "--work", tmp_path)
    assert_failed(status, output, error, "ran past 2 s")
