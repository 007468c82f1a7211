from pathlib import Path

import pytest

from measure import prescaler, waves

CASES = Path(__file__).parent / "cases"


def test_wires_come_from_the_prescaler_only():
    lines = prescaler.wires((CASES / "prescaler_extracted.spice").read_text())
    assert lines == ["cw0 clk qb2 6.8824e-16", "cw1 qb1 x1 2.03653e-15"]


def test_a_schematic_gives_no_wires():
    text = Path("spice/prescaler.spice").read_text()
    assert prescaler.wires(text) == []


def test_a_netlist_without_the_prescaler_fails():
    with pytest.raises(waves.MeasureError):
        prescaler.wires(".subckt counter_first vdd vss\nCw0 a vss 1f\n.ends\n")


def test_a_garbled_capacitor_fails():
    with pytest.raises(waves.MeasureError):
        prescaler.wires(".subckt prescaler vdd vss clk mc q\nCw0 a vss\n.ends\n")
