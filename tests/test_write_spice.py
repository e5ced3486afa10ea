"""Control logic netlist writer tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "synth" / "write_spice.py"
CASES = Path(__file__).resolve().parent / "cases" / "write_spice"

specification = importlib.util.spec_from_file_location("write_spice", SCRIPT)
write_spice = importlib.util.module_from_spec(specification)
specification.loader.exec_module(write_spice)


def netlist(instances, wires=()):
    """Return a netlist with every port of the interface, as OpenROAD writes it."""
    names = write_spice.PORTS
    outputs = set(["WLE_RD", "WLE_WR", "PRE_N", "RDF"] + write_spice.bus("RA", 4)
                  + write_spice.bus("WD", 16))
    lines = [f"module ishmarg_ctrl ({', '.join(names)});"]
    for name in names:
        lines.append(f" {'output' if name in outputs else 'input'} {name};")
    lines += [f" wire {wire};" for wire in wires]
    lines += [f" {instance}" for instance in instances]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run(tmp_path, text, models=True):
    source = tmp_path / "routed.v"
    source.write_text(text)
    output = tmp_path / "ctrl.spice"
    command = [sys.executable, str(SCRIPT), str(source), str(CASES / "cells.spice"), str(output)]
    if models:
        command += ["--models", str(CASES / "cells.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output


def test_outputs_are_read_from_the_models():
    outputs = write_spice.read_outputs(CASES / "cells.v")
    assert outputs == {"sg13g2_buf_2": {"X"}, "sg13g2_dfrbp_1": {"Q", "Q_N"}}


def test_connected_cells_are_written_in_pin_order(tmp_path):
    result, output = run(tmp_path, netlist(["sg13g2_buf_2 drive (.A(CE), .X(RDF));"]))
    assert result.returncode == 0, result.stderr
    assert "Xdrive RDF CE VDD VSS sg13g2_buf_2" in output.read_text()


def test_open_output_gets_a_node_of_its_own(tmp_path):
    text = netlist(["sg13g2_buf_2 clkload0 (.A(CLK));",
                    "sg13g2_dfrbp_1 flop (.CLK(CLK), .D(CE), .Q(RDF), .Q_N(), .RESET_B(RST_N));"])
    result, output = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    spice = output.read_text()
    assert "Xclkload0 clkload0_X_open CLK VDD VSS sg13g2_buf_2" in spice
    assert "Xflop CLK CE RDF flop_Q_N_open RST_N VDD VSS sg13g2_dfrbp_1" in spice


def test_open_output_without_models_fails(tmp_path):
    result, output = run(tmp_path, netlist(["sg13g2_buf_2 clkload0 (.A(CLK));"]), models=False)
    assert result.returncode != 0
    assert "pin X is missing" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("instance", ["sg13g2_buf_2 floating (.A(), .X(RDF));",
                                      "sg13g2_buf_2 floating (.X(RDF));"])
def test_open_input_fails(tmp_path, instance):
    result, output = run(tmp_path, netlist([instance]))
    assert result.returncode != 0
    assert "pin A" in result.stderr
    assert not output.exists()


def test_open_node_that_is_already_a_net_fails(tmp_path):
    text = netlist(["sg13g2_buf_2 clkload0 (.A(CLK));", "sg13g2_buf_2 other (.A(CE), .X(clkload0_X_open));"],
                   wires=["clkload0_X_open"])
    result, output = run(tmp_path, text)
    assert result.returncode != 0
    assert "already a net" in result.stderr
