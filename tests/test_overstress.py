import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import overstress  # noqa: E402
from overstress import OverstressError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "overstress"
NODES = ["a", "b", "vdd", "0"]


def devices():
    return overstress.mosfets(overstress.subcircuits((CASES / "small.spice").read_text()), "top", "xdut", NODES)


# netlist

def test_devices_through_the_hierarchy():
    found = {name: rest for name, *rest in devices()}
    assert found == {
        "xdut.x1": ["thick", "xdut.n1", "a", "0", "0"],
        "xdut.xinner.x1": ["thin", "xdut.xinner.out", "b", "xdut.n1", "vdd"],
        "xdut.xinner.x2": ["thin", "0", "0", "0", "0"],
    }


def test_unknown_model_fails():
    cells = overstress.subcircuits((CASES / "unknown_model.spice").read_text())
    with pytest.raises(OverstressError):
        overstress.mosfets(cells, "top", "xdut", NODES)


def test_missing_cell_or_wrong_ports_fail():
    cells = overstress.subcircuits((CASES / "small.spice").read_text())
    with pytest.raises(OverstressError):
        overstress.mosfets(cells, "cusp_receiver", "xdut", NODES)
    with pytest.raises(OverstressError):
        overstress.mosfets(cells, "top", "xdut", NODES[:3])


# operating point

def test_raw_known_answer():
    voltages = overstress.read_raw(CASES / "op_known.txt")
    assert voltages == {"a": 6.0, "b": 1.5, "vdd": 3.3, "xdut.n1": 1.0, "xdut.xinner.out": 0.5, "0": 0.0}


@pytest.mark.parametrize("name", ["op_garbled.txt", "absent.txt"])
def test_raw_garbled_or_missing_fails(name):
    with pytest.raises(OverstressError):
        overstress.read_raw(CASES / name)


def test_missing_node_fails():
    with pytest.raises(OverstressError):
        overstress.stresses(devices(), overstress.read_raw(CASES / "op_missing_node.txt"))


# ratings

def test_stresses_known_answer():
    found = {name: (gate, drain_source) for name, _, gate, drain_source in
             overstress.stresses(devices(), overstress.read_raw(CASES / "op_known.txt"))}
    assert found["xdut.x1"] == pytest.approx((6.0, 1.0))
    # thin pfet: gate 1.5 against bulk 3.3, drain 0.5 against source 1.0
    assert found["xdut.xinner.x1"] == pytest.approx((1.8, 0.5))
    assert [name for name, *_ in overstress.violations(overstress.stresses(
        devices(), overstress.read_raw(CASES / "op_known.txt")))] == ["xdut.x1"]


@pytest.mark.parametrize("gate, count", [(5.4, 0), (5.6, 1), (-5.6, 1)])
def test_thick_gate_limit(gate, count):
    voltages = {"a": gate, "b": 1.5, "vdd": 3.3, "xdut.n1": 0.0, "xdut.xinner.out": 0.0, "0": 0.0}
    assert len(overstress.violations(overstress.stresses(devices(), voltages))) == count


@pytest.mark.parametrize("drain, count", [(10.4, 0), (10.6, 1)])
def test_thick_drain_source_limit(drain, count):
    # the gate halfway, and the thin pair held quiet at the drain's potential
    voltages = {"a": drain / 2, "b": drain, "vdd": drain, "xdut.n1": drain, "xdut.xinner.out": drain, "0": 0.0}
    assert len(overstress.violations(overstress.stresses(devices(), voltages))) == count


@pytest.mark.parametrize("bulk, count", [(3.4, 0), (3.6, 1)])
def test_thin_limit_in_either_direction(bulk, count):
    voltages = {"a": 0.0, "b": 1.5, "vdd": bulk, "xdut.n1": 1.5, "xdut.xinner.out": 1.5, "0": 0.0}
    assert len(overstress.violations(overstress.stresses(devices(), voltages))) == count


def test_drain_and_source_swapped_read_the_same():
    forward = [("m1", "thick", "d", "g", "s", "b")]
    reverse = [("m1", "thick", "s", "g", "d", "b")]
    voltages = {"d": 7.0, "g": 1.0, "s": -2.0, "b": 0.0}
    assert overstress.stresses(forward, voltages) == overstress.stresses(reverse, voltages)
    assert overstress.stresses(forward, voltages)[0][2:] == pytest.approx((6.0, 9.0))


def test_worst_in_either_order():
    rows = [("m1", "thick", 3.0, 9.0), ("m2", "thick", 4.5, 1.0), ("m3", "thin", 1.9, 0.2)]
    for order in (rows, rows[::-1]):
        assert overstress.worst(order, "thick", 2) == 4.5
        assert overstress.worst(order, "thick", 3) == 9.0
        assert overstress.worst(order, "thin", 2) == 1.9
