# ==================================================================
# test_network.py  Extracted netlists and resistance to terminals
# ==================================================================
import pytest

from pangem import network
from pangem.network import NetworkError

from conftest import CASES

NETWORK = CASES / "network"
LADDER = NETWORK / "ladder.spice"
PAIR = NETWORK / "gate_pair"


def ladder():
    return network.read(LADDER, "ladder")


def spoiled(tmp_path, old, new):
    """The ladder with one piece of text replaced."""
    text = LADDER.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "ladder.spice"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def test_the_ladder_is_read_with_its_continuations():
    netlist = ladder()
    assert netlist.pins == ("d", "g", "h", "s", "vss")
    assert [device.name for device in netlist.transistors] == [f"X{index}" for index in range(6)]
    assert len(netlist.resistors) == 14
    assert netlist.resistors[7] == network.Resistor("Rw7", "h__b", "h__t2", 10.0)


def test_nodes_belong_to_their_pins():
    netlist = ladder()
    assert [netlist.net(node) for node in ("g", "g__t0", "s__0", "vss")] == ["g", "g", "s", "vss"]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetworkError, match="extracted netlist is missing"):
        network.read(tmp_path / "ladder.spice", "ladder")


def test_a_netlist_of_garbage_bytes_fails(tmp_path):
    path = tmp_path / "ladder.spice"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(NetworkError, match="unreadable extracted netlist"):
        network.read(path, "ladder")


def test_a_netlist_without_the_subcircuit_fails():
    with pytest.raises(NetworkError, match="no subcircuit gate_pair"):
        network.read(PAIR / "other_cell.spice", "gate_pair")


def test_a_subcircuit_without_its_end_fails(tmp_path):
    with pytest.raises(NetworkError, match="has no .ends"):
        network.read(spoiled(tmp_path, ".ends ladder\n", ""), "ladder")


def test_a_second_subcircuit_of_the_cell_fails(tmp_path):
    text = LADDER.read_text()
    path = tmp_path / "ladder.spice"
    path.write_text(text + text)
    with pytest.raises(NetworkError, match="second subcircuit ladder"):
        network.read(path, "ladder")


def test_other_subcircuits_are_skipped(tmp_path):
    path = tmp_path / "ladder.spice"
    path.write_text(".subckt other a b\nQ0 a b c npn\n.ends other\n" + LADDER.read_text())
    assert len(network.read(path, "ladder").resistors) == 14


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 g g__n0 2\n", "Rw0 g g__n0\n", "cannot read resistor line"),
    ("Rw0 g g__n0 2\n", "Rw0 g g__n0 2k\n", "cannot read the resistor value"),
    ("Cw0 g__n0 d__0 1.5e-15\n", "Cw0 g__n0 d__0 small\n", "cannot read the capacitor value"),
    ("X5 s__3 s__4 s__3 vss", "X5 s__3 s__4 s__3", "cannot read device line"),
    ("sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX3", "nokit_nfet w=1 l=0.15\nX3", "cannot read device line"),
    ("Rw12 d d__0 3\n", "Q0 d d__0 s npn\n", "cannot read line"),
    ("Rw12 d d__0 3\n", ".param r=3\n", "cannot read line"),
    (".ends ladder", ".ends other", "closes no subcircuit ladder"),
], ids=["resistor without value", "resistor value with suffix", "capacitor value", "device with three pins",
        "unknown model", "unknown element", "dot command", "end of another subcircuit"])
def test_a_line_that_cannot_be_read_fails(old, new, message, tmp_path):
    with pytest.raises(NetworkError, match=message):
        network.read(spoiled(tmp_path, old, new), "ladder")


def test_a_continuation_with_no_line_before_it_fails(tmp_path):
    path = tmp_path / "ladder.spice"
    path.write_text("+ 10\n" + LADDER.read_text())
    with pytest.raises(NetworkError, match="continuation with no line before it"):
        network.read(path, "ladder")


@pytest.mark.parametrize("value", ["0", "-2", "inf", "nan", "-0.0"])
def test_a_resistor_that_is_no_finite_positive_value_fails(value, tmp_path):
    with pytest.raises(NetworkError, match="no finite positive value"):
        network.read(spoiled(tmp_path, "Rw0 g g__n0 2\n", f"Rw0 g g__n0 {value}\n"), "ladder")


@pytest.mark.parametrize("value, ohm", [("1e-12", 20.0), ("0.99e-6", 20.0), ("1.01e-6", 20.00000101),
                                        ("1e-5", 20.00001)])
def test_a_resistor_just_above_zero_is_taken(value, ohm, tmp_path):
    # Under 1 uohm the feed is merged as a short, above it the matrix must keep its digits.
    netlist = network.read(spoiled(tmp_path, "Rw0 g g__n0 2\n", f"Rw0 g g__n0 {value}\n"), "ladder")
    assert network.terminal_resistance(netlist, "g", "gate") == pytest.approx(ohm, rel=1e-9)


# ------------------------------------------------------------------
# Resistance by hand
# ------------------------------------------------------------------

@pytest.mark.parametrize("net, role, ohm", [("g", "gate", 22.0), ("h", "gate", 7.0), ("s", "source", 10.0),
                                            ("d", "drain", 1.5)])
def test_the_ladder_by_hand(net, role, ohm):
    assert network.terminal_resistance(ladder(), net, role) == pytest.approx(ohm, rel=1e-9)


def test_the_gate_terminals_of_one_device():
    netlist = ladder()
    assert sorted(network.terminals(netlist, "g", "gate", ends=("s", "d"))) == ["g__t0", "g__t1"]
    assert network.terminals(netlist, "g", "gate", ends=("d", "vss")) == []


def test_shorted_dummies_are_left_out_of_the_source():
    netlist = ladder()
    assert set(network.terminals(netlist, "s", "source")) == {"s__0"}
    with_dummy = network.resistance(netlist, "s", ["s__0", "s__3"])
    assert with_dummy == pytest.approx(4 + 1 / (1 / 6 + 1 / 1), rel=1e-9)


def test_the_source_of_the_fingers_of_one_gate():
    netlist = ladder()
    assert network.terminals(netlist, "d", "drain", gate_net="g") == ["d__0", "d__1"]
    assert network.terminal_resistance(netlist, "s", "source", gate_net="h") == pytest.approx(10.0, rel=1e-9)


def test_a_terminal_on_the_pin_node_gives_zero():
    netlist = network.read(PAIR / "port_terminal.spice", "gate_pair")
    assert network.terminal_resistance(netlist, "gb", "gate") == 0.0


@pytest.mark.parametrize("role", ["bulk", "Gate"])
def test_an_unknown_role_is_refused(role):
    with pytest.raises(ValueError, match="role must be one of"):
        network.terminals(ladder(), "g", role)


# ------------------------------------------------------------------
# Networks that cannot be solved
# ------------------------------------------------------------------

def test_a_terminal_no_resistor_reaches_fails():
    netlist = network.read(PAIR / "unreached.spice", "gate_pair")
    with pytest.raises(NetworkError, match="1 of 2 terminals on ga are not connected to ga, the first ga__t1"):
        network.terminal_resistance(netlist, "ga", "gate")


def test_a_net_with_terminals_and_no_resistor_fails():
    netlist = network.read(PAIR / "no_resistor.spice", "gate_pair")
    with pytest.raises(NetworkError, match="net gb has no resistor"):
        network.terminal_resistance(netlist, "gb", "gate")


def test_a_gate_net_with_no_terminal_fails():
    netlist = network.read(PAIR / "no_gate.spice", "gate_pair")
    with pytest.raises(NetworkError, match="no gate terminal on gb"):
        network.terminal_resistance(netlist, "gb", "gate")


def test_a_net_that_is_no_pin_fails():
    with pytest.raises(NetworkError, match="gx is no pin of ladder"):
        network.terminal_resistance(ladder(), "gx", "gate")


def test_a_resistor_between_two_nets_fails():
    netlist = network.read(PAIR / "shorted.spice", "gate_pair")
    with pytest.raises(NetworkError, match="resistor Rw6 joins"):
        network.terminal_resistance(netlist, "ga", "gate")
