from pathlib import Path

import pytest

from welsh.netlist import NetlistError, subcircuit
from welsh.ngspice import SimulationError
from welsh.supply import balanced, deck, drops, pieces, readings, same_layout

CASES = Path(__file__).parent / "cases"


def elements(case):
    return subcircuit((CASES / case).read_text(), "welsh_core")[1]


def measured(log):
    found = elements("supply_rc.spice")
    nodes = pieces(found)
    state, volts = readings((CASES / log).read_text(), len(nodes["vdd"]) + len(nodes["vss"]))
    return state, drops(nodes, state, volts, found)


def test_pieces_of_each_supply():
    assert pieces(elements("supply_rc.spice")) == {"vdd": ["VDD__a", "VDD__b"], "vss": ["VSS__a", "VSS__b"]}


def test_capacitance_only_netlist_fails():
    # Its one resistor is on OAP, so the supplies still have none.
    with pytest.raises(NetlistError, match="no wire resistance on VDD"):
        pieces(elements("supply_c.spice"))


def test_vss_rise_worse():
    state, (high, low) = measured("supply_vss_worse.txt")
    assert state["idd"] == pytest.approx(0.894877e-3)
    assert high.volts == pytest.approx(0.025)
    assert high.node == "VDD__b"
    assert [device.name for device in high.devices] == ["X1"]
    assert low.volts == pytest.approx(0.030)
    assert low.node == "VSS__a"
    assert [device.name for device in low.devices] == ["X2"]
    assert max(high.volts, low.volts) == pytest.approx(0.030)


def test_vdd_drop_worse():
    _, (high, low) = measured("supply_vdd_worse.txt")
    assert high.volts == pytest.approx(0.040)
    assert high.node == "VDD__a"
    assert low.volts == pytest.approx(0.030)
    assert max(high.volts, low.volts) == pytest.approx(0.040)


def test_transient_fallback_fails():
    with pytest.raises(SimulationError, match="transient fallback"):
        measured("supply_transient.txt")


def test_missing_piece_fails():
    with pytest.raises(SimulationError, match="no reading for 1 of 4"):
        measured("supply_missing.txt")


def test_garbled_reading_fails():
    with pytest.raises(SimulationError, match="piece 1"):
        measured("supply_garbled.txt")


def test_started_core_fails():
    state, _ = measured("supply_started.txt")
    with pytest.raises(SimulationError, match="hold balance"):
        balanced(state)


def test_deck_probes_every_piece_in_hold():
    text = deck("header.spice", "cells.spice", ["VDD__a", "VSS__b"])
    assert "let piece0 = v(xcore.vdd__a)" in text
    assert "let piece1 = v(xcore.vss__b)" in text
    assert "vp2 p2 0 {vdd}" in text and "vp1 p1 0 0" in text and "vp1e p1e 0 0" in text


def test_resistance_extraction_of_the_same_layout():
    same_layout(CASES / "supply_c.spice", CASES / "supply_rc.spice", "welsh_core")


@pytest.mark.parametrize("case", ["supply_other_size.spice", "supply_one_device_less.spice"])
def test_extraction_of_another_layout_fails(case):
    with pytest.raises(NetlistError, match="not an extraction of the layout"):
        same_layout(CASES / "supply_c.spice", CASES / case, "welsh_core")
    with pytest.raises(NetlistError, match="not an extraction of the layout"):
        same_layout(CASES / case, CASES / "supply_rc.spice", "welsh_core")
