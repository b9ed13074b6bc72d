import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "layout"))

import netlist  # noqa: E402

CASES = HERE / "cases"


def fails(name, *words):
    path = CASES / name
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read(path)
    message = str(caught.value)
    for word in (str(path), *words):
        assert word in message, message
    return message


def test_good_netlist_sizes():
    circuit = netlist.read(CASES / "layout_good.spice")
    assert circuit.name == "pair_probe"
    assert circuit.ports == ("INP", "INN", "OUT", "VDD", "VSS")
    assert list(circuit.devices) == ["M1", "M2", "M3", "R1", "C1"]
    pair = circuit.devices["M2"]
    assert (pair.kind, pair.nets) == ("pmos", ("OUT", "INN", "TAIL", "VDD"))
    assert (pair.width, pair.length, pair.fingers) == (160.0, 2.0, 16)
    small = circuit.devices["M3"]
    assert (small.kind, small.width, small.length, small.fingers) == ("nmos", 0.8, 0.5, 1)
    resistor = circuit.devices["R1"]
    assert (resistor.kind, resistor.nets, resistor.width, resistor.length, resistor.bends) == ("resistor", ("OUT", "NZ", "VSS"), 1.0, 15.5, 0)
    capacitor = circuit.devices["C1"]
    assert (capacitor.kind, capacitor.nets, capacitor.width, capacitor.length) == ("capacitor", ("N1", "NZ"), 17.5, 17.5)


def test_named_cell_is_found():
    assert netlist.read(CASES / "layout_good.spice", "pair_probe").devices


def test_missing_file_fails():
    path = CASES / "no_such_netlist.spice"
    with pytest.raises(netlist.NetlistError, match="no such netlist") as caught:
        netlist.read(path)
    assert str(path) in str(caught.value)


def test_garbled_line_fails():
    fails("layout_garbled.spice", ":3:", "garbled line")


def test_missing_width_fails():
    fails("layout_no_width.spice", ":3:", "M2", "no w")


def test_unknown_model_fails():
    fails("layout_unknown_model.spice", ":2:", "unknown model sg13_lv_nmos")


def test_missing_subckt_fails():
    fails("layout_no_subckt.spice", ":2:", "outside any .subckt")


def test_missing_named_subckt_fails():
    with pytest.raises(netlist.NetlistError, match="no .subckt other"):
        netlist.read(CASES / "layout_good.spice", "other")


def test_unreadable_value_fails():
    fails("layout_bad_value.spice", ":2:", "l=two")
