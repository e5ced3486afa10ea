"""Tests of the split of the macro and the slice by supply"""

from pathlib import Path

import pytest

from ishmarg import energy

CASES = Path(__file__).parent / "cases" / "energy"


def slice_lines():
    return energy.logical_lines((CASES / "slice.spice").read_text())


def supply_of(text, name):
    """Supply nets that the element name of a split netlist reaches."""
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    return {token for token in line.split() if token.startswith("VDD")}


def test_slice_devices_fall_in_their_groups():
    text, counts = energy.split_slice(slice_lines())
    print(text)
    assert text.splitlines()[0] == (".subckt ishmarg_sa_slice_parts RBL VREF TAP TAPB SE PREG DONE Q "
                                    "VDD_PRECHARGE VDD_STRONGARM VDD_OUTPUT VDD_SLICE VSS")
    assert supply_of(text, "X0") == supply_of(text, "X1") == {"VDD_PRECHARGE"}
    assert supply_of(text, "X2") == {"VDD_PRECHARGE"}
    assert supply_of(text, "X3") == set()
    for name in ("X4", "X5", "X6", "X7"):
        assert supply_of(text, name) == {"VDD_STRONGARM"}
    for name in ("X8", "X10"):
        assert supply_of(text, name) == {"VDD_OUTPUT"}
    assert supply_of(text, "C0") == {"VDD_SLICE"}
    assert counts == {"VDD_PRECHARGE": 3, "VDD_STRONGARM": 4, "VDD_OUTPUT": 2, "VDD_SLICE": 1}


def test_continued_device_keeps_its_parameters():
    text, _ = energy.split_slice(slice_lines())
    line = next(line for line in text.splitlines() if line.startswith("X7 "))
    assert line == "X7 VDD_STRONGARM outp outn VDD_STRONGARM sg13_lv_pmos w=2u l=0.2u"


def test_slice_without_reset_devices_fails():
    lines = [line for line in slice_lines() if not (line.startswith("X") and " SE " in line)]
    with pytest.raises(energy.EnergyError, match="gated by SE"):
        energy.split_slice(lines)


def test_slice_without_output_devices_fails():
    lines = [line for line in slice_lines() if not line.startswith(("X8", "X10"))]
    with pytest.raises(energy.EnergyError, match="VDD_OUTPUT"):
        energy.split_slice(lines)


def test_missing_slice_fails():
    with pytest.raises(energy.EnergyError, match="0 definitions"):
        energy.split_slice(energy.logical_lines("* nothing\n.subckt other A B\n.ends\n"))


def test_macro_blocks_take_their_supplies():
    text = energy.split_macro(energy.logical_lines((CASES / "macro.spice").read_text()))
    print(text)
    header = text.splitlines()[0].split()
    assert header[:5] == [".subckt", "ishmarg_macro_parts", "CLK", "RBL0", "Q0"]
    assert "VDD" not in header and header[-1] == "VSS"
    assert supply_of(text, "xctrl") == {"VDD_CONTROL"}
    assert supply_of(text, "xtimer") == {"VDD_TIMER"}
    slice_line = next(line for line in text.splitlines() if line.startswith("xsa0 "))
    assert slice_line.endswith("Q0 VDD_PRECHARGE VDD_STRONGARM VDD_OUTPUT VDD_SLICE VSS ishmarg_sa_slice_parts")


def test_unknown_block_fails():
    text = (CASES / "macro.spice").read_text().replace("ishmarg_ctrl", "ishmarg_other")
    with pytest.raises(energy.EnergyError, match="ishmarg_other"):
        energy.split_macro(energy.logical_lines(text))


def test_element_on_the_supply_outside_a_block_fails():
    text = (CASES / "macro.spice").read_text().replace("cVREF VREF VSS", "cVREF VREF VDD")
    with pytest.raises(energy.EnergyError, match="outside any block"):
        energy.split_macro(energy.logical_lines(text))


@pytest.mark.parametrize("parts, whole, expected", [([1.0, 2.0, 1.0], 4.0, 0.0), ([2.0, 2.2], 4.0, 5.0),
                                                    ([1.8, 2.0], 4.0, -5.0)])
def test_agreement(parts, whole, expected):
    assert energy.agreement_pct(parts, whole) == pytest.approx(expected)


def test_agreement_without_whole_energy_fails():
    with pytest.raises(energy.EnergyError):
        energy.agreement_pct([1.0], 0.0)
