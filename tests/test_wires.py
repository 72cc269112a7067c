import itertools
import os
import random
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from ossel.wires import (
    Network,
    NetlistError,
    NetworkError,
    Resistor,
    bypass_plate,
    parse_netlist,
    pick_cells,
    read_netlist,
    wire_figures,
)

WIRES = CASES / "wires"
TIGHT = 1e-9


def parallel(*ohms):
    return 1.0 / sum(1.0 / r for r in ohms)


# core.spice by hand
HUB_RETURN = parallel(0.1, 0.2 + 0.4 + 0.3)
EXPECTED = {
    "fingers1": 2,
    "fingers2": 3,
    "fingers3": 1,
    "fingers4": 2,
    "d1_ohm": 1.0 + parallel(2.0, 2.0),
    "d2_ohm": parallel(0.2, 0.3),
    "d3_ohm": 0.4 + parallel(0.6, 0.6 + 0.6),
    "d4_ohm": 0.9,
    "g1_ohm": 0.5 + parallel(0.6, 0.3),
    "g2_ohm": parallel(1.0, 3.0),
    "g3_ohm": 1.25,
    "g4_ohm": parallel(0.2, 0.6),
    # Cell 1 also returns through the open source of cell 2, by the link between them.
    "s1_ohm": parallel(1.0, 1.0, 1.0 + 3.0) + HUB_RETURN,
    "s2_ohm": parallel(3.0, 3.0, 3.0, 1.0 + 1.0) + HUB_RETURN,
    "s3_ohm": 0.5 + HUB_RETURN,
    "s4_ohm": parallel(2.0, 2.0) + HUB_RETURN,
    # The plate tied shorts its 0.4 ohm, so the hub returns by 0.1 ohm and by 0.2 + 0.3 ohm.
    "shared_ohm": parallel(0.1, 0.2 + 0.3) * 0.3 / (0.2 + 0.3),
}


def core_text():
    return (WIRES / "core.spice").read_text()


def variant(text, old, new):
    assert old in text
    return text.replace(old, new)


def element_lines(text):
    """The element lines of a one-subcircuit netlist, continuation lines joined to theirs."""
    lines = text.splitlines()
    assert lines[0].startswith(".subckt") and lines[-1].startswith(".ends")
    joined = []
    for line in lines[1:-1]:
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return lines[0], joined, lines[-1]


def check_figures(figures):
    assert set(figures) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=TIGHT, abs=0), name


# the solver on small networks

def ladder(*pairs):
    return [Resistor(f"R{number}", a, b, ohms) for number, (a, b, ohms) in enumerate(pairs)]


def test_series_and_parallel():
    network = Network(ladder(("p", "m", 1.0), ("m", "a", 2.0), ("m", "b", 3.0), ("a", "b", 5.0)))
    assert network.effective_resistance(["a"], ["p"]) == pytest.approx(1.0 + parallel(2.0, 3.0 + 5.0), rel=TIGHT)
    assert network.effective_resistance(["a", "b"], ["p"]) == pytest.approx(1.0 + parallel(2.0, 3.0), rel=TIGHT)
    assert network.effective_resistance(["p"], ["a", "b"]) == pytest.approx(1.0 + parallel(2.0, 3.0), rel=TIGHT)


def test_parallel_resistors_between_the_same_nodes():
    network = Network(ladder(("a", "b", 2.0), ("b", "a", 2.0), ("a", "b", 1.0)))
    assert network.effective_resistance(["a"], ["b"]) == pytest.approx(0.5, rel=TIGHT)


def test_unbalanced_bridge():
    bridge = ladder(("a", "c", 1.0), ("a", "d", 2.0), ("c", "b", 2.0), ("d", "b", 1.0), ("c", "d", 1.0))
    network = Network(bridge)
    assert network.effective_resistance(["a"], ["b"]) == pytest.approx(7.0 / 5.0, rel=TIGHT)
    assert network.effective_resistance(["b"], ["a"]) == pytest.approx(7.0 / 5.0, rel=TIGHT)
    for order in itertools.permutations(bridge):
        assert Network(order).effective_resistance(["a"], ["b"]) == Network(bridge).effective_resistance(["a"], ["b"])


def test_transfer_resistance_of_a_shared_segment():
    # Only the 0.3 ohm from the middle to the port carries the current and lies on the probe's path.
    network = Network(ladder(("a", "m", 2.0), ("m", "port", 0.3), ("m", "probe", 7.0), ("probe", "far", 1.0)))
    assert network.transfer_resistance(["a"], ["port"], ["probe"]) == pytest.approx(0.3, rel=TIGHT)
    assert network.transfer_resistance(["a"], ["port"], ["probe", "far"]) == pytest.approx(0.3, rel=TIGHT)


def test_transfer_resistance_with_a_return_through_the_probe():
    # The probe is on a second return path: it carries current, and its potential divides the hub's.
    network = Network(ladder(("a", "hub", 1.0), ("hub", "port", 0.1), ("hub", "probe", 0.2),
                             ("probe", "port", 0.3)))
    hub = parallel(0.1, 0.5)
    assert network.transfer_resistance(["a"], ["port"], ["probe"]) == pytest.approx(hub * 0.3 / 0.5, rel=TIGHT)
    assert network.effective_resistance(["a"], ["port"]) == pytest.approx(1.0 + hub, rel=TIGHT)


def test_other_components_are_left_out():
    network = Network(ladder(("a", "b", 4.0), ("x", "y", 1.0), ("y", "z", 1.0)))
    assert network.effective_resistance(["a"], ["b"]) == pytest.approx(4.0, rel=TIGHT)


def test_a_set_with_no_path_fails():
    network = Network(ladder(("a", "b", 4.0), ("x", "y", 1.0)))
    with pytest.raises(NetworkError, match="no path"):
        network.effective_resistance(["x"], ["b"])
    with pytest.raises(NetworkError, match="no path"):
        network.effective_resistance(["a", "x"], ["b"])
    with pytest.raises(NetworkError, match="on no wire resistor"):
        network.effective_resistance(["q"], ["b"])
    with pytest.raises(NetworkError, match="no path"):
        network.transfer_resistance(["a"], ["b"], ["y"])


def test_sets_that_share_a_node_fail():
    network = Network(ladder(("a", "b", 4.0), ("b", "c", 1.0)))
    with pytest.raises(NetworkError, match="share the node b"):
        network.effective_resistance(["a", "b"], ["b"])


def test_no_resistors_fails():
    with pytest.raises(NetworkError, match="no wire resistors"):
        Network([])


# the netlist's figures

def test_core_by_hand():
    check_figures(wire_figures(read_netlist(WIRES / "core.spice")))


def test_core_reordered_file():
    check_figures(wire_figures(read_netlist(WIRES / "core_reordered.spice")))


def test_core_in_both_orders_and_shuffled():
    head, elements, tail = element_lines(core_text())
    reference = wire_figures(parse_netlist(core_text()))
    shuffles = [list(reversed(elements))]
    shuffler = random.Random(5)
    for _ in range(10):
        shuffled = list(elements)
        shuffler.shuffle(shuffled)
        shuffles.append(shuffled)
    for order in shuffles:
        figures = wire_figures(parse_netlist("\n".join([head] + order + [tail])))
        assert figures == reference


def test_cells_in_any_order():
    netlist = read_netlist(WIRES / "core.spice")
    reference = wire_figures(netlist)
    for numbers in itertools.permutations((1, 2, 3, 4)):
        assert wire_figures(netlist, numbers) == reference


def test_cells_and_plate():
    netlist = read_netlist(WIRES / "core.spice")
    cells = {cell.number: cell for cell in pick_cells(netlist)}
    assert cells[1].fingers == ("X11", "X12")
    assert cells[1].drains == {"D1__a", "D1__b"}
    assert cells[1].sources == {"VSS__s1a", "VSS__s1b"}
    assert cells[4].drains == {"D4__a"}
    assert cells[2].gates == {"G2__a", "G2__b", "G2__c"}
    names, plate = bypass_plate(netlist)
    assert names == ("X91", "X92")
    assert plate == {"VSS__p1", "VSS__p2"}


def test_grounded_resistors_stay_out():
    netlist = read_netlist(WIRES / "core.spice")
    assert sorted(r.name for r in netlist.grounded) == ["Rfloat0", "Rfloat1"]
    assert all("0" not in (r.a, r.b) for r in netlist.resistors)


# netlists that must fail

def test_garbled_value_fails():
    with pytest.raises(NetlistError, match=r"Rw21 has the value '1,25'"):
        read_netlist(WIRES / "garbled.spice")


def test_truncated_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        read_netlist(WIRES / "truncated.spice")


def test_every_cut_of_the_netlist_fails():
    text = core_text()
    end = text.index(".ends") + len(".ends")
    for cut in range(end):
        with pytest.raises(NetlistError):
            wire_figures(parse_netlist(text[:cut]))


def test_no_subckt_fails():
    head, elements, tail = element_lines(core_text())
    with pytest.raises(NetlistError, match="no .subckt"):
        parse_netlist("\n".join(elements))


def test_line_not_understood_fails():
    with pytest.raises(NetlistError, match="not understood"):
        parse_netlist(variant(core_text(), "Rw5 D2", "%Rw5 D2"))
    with pytest.raises(NetlistError, match="needs two nodes and a value"):
        parse_netlist(variant(core_text(), "Rw5 D2 D2__a 0.2", "Rw5 D2 D2__a"))
    with pytest.raises(NetlistError, match="follows the parameters"):
        parse_netlist(variant(core_text(), "Rw5 D2 D2__a 0.2", "Rw5 D2 D2__a 0.2 w=1u 3"))


@pytest.mark.parametrize("value", ["0", "-0.2", "0.0e0", "-1k"])
def test_resistance_not_positive_fails(value):
    with pytest.raises(NetlistError, match="positive resistance"):
        parse_netlist(variant(core_text(), "Rw5 D2 D2__a 0.2", f"Rw5 D2 D2__a {value}"))


@pytest.mark.parametrize("value", ["abc", "0.2ohm", "1e", "--1", "nan"])
def test_resistance_not_a_number_fails(value):
    with pytest.raises(NetlistError, match="not a number"):
        parse_netlist(variant(core_text(), "Rw5 D2 D2__a 0.2", f"Rw5 D2 D2__a {value}"))


def test_scaled_values():
    text = variant(core_text(), "Rw13 D4 D4__a 0.9", "Rw13 D4 D4__a 900m")
    assert wire_figures(parse_netlist(text))["d4_ohm"] == pytest.approx(0.9, rel=TIGHT)
    text = variant(core_text(), "Rw13 D4 D4__a 0.9", "Rw13 D4 D4__a 0.0009k")
    assert wire_figures(parse_netlist(text))["d4_ohm"] == pytest.approx(0.9, rel=TIGHT)


def test_cell_with_no_fingers_fails():
    text = "\n".join(line for line in core_text().splitlines() if not line.startswith(("X41", "X42")))
    with pytest.raises(NetlistError, match="cell 4 has no fingers"):
        wire_figures(parse_netlist(text))


def test_finger_off_its_drain_net_fails():
    text = variant(core_text(), "X31 D3__a G3__a", "X31 D2__a G3__a")
    with pytest.raises(NetlistError, match="X31 of cell 3"):
        wire_figures(parse_netlist(text))


def test_no_bypass_capacitor_fails():
    text = variant(core_text(), "X91 xgate_gt__t1 VSS__p1", "X91 xgate_gt__t1 D1__a")
    text = variant(text, "X92 xgate_gt VSS__p2", "X92 xgate_gt D1__b")
    with pytest.raises(NetlistError, match="no cap_cmim between xgate_gt and VSS"):
        wire_figures(parse_netlist(text))


def test_missing_port_fails():
    text = variant(core_text(), " G3 G4 VSS\n", " G4 VSS\n")
    with pytest.raises(NetlistError, match="no port G3"):
        wire_figures(parse_netlist(text))


def test_drain_piece_on_no_resistor_fails():
    with pytest.raises(NetworkError, match="drains of cell 3: node D3__a is on no wire resistor"):
        wire_figures(read_netlist(WIRES / "lost_drain.spice"))


def test_source_in_a_wire_island_fails():
    # The other sources of cell 2 reach VSS, and tying them must not hide the open one.
    with pytest.raises(NetworkError, match="sources of cell 2: node VSS__s2a has no path"):
        wire_figures(read_netlist(WIRES / "source_island.spice"))


def test_plate_off_the_port_fails():
    text = variant(core_text(), "Rw37 VSS__p2 VSS 0.3", "Rw37 VSS__p2 VSS__p3 0.3")
    text = variant(text, "Rw35 VSS__hub VSS__p1 0.2", "Rw35 VSS__p3 VSS__p1 0.2")
    with pytest.raises(NetworkError, match="bypass plate: node VSS__p1 has no path"):
        wire_figures(parse_netlist(text))


def test_capacitance_only_fails():
    with pytest.raises(NetworkError, match="no wire resistors"):
        wire_figures(read_netlist(WIRES / "capacitance_only.spice"))


# the bench

def as_core(text):
    """The netlist under the name of the core, which the bench reads."""
    return variant(variant(text, ".subckt core ", ".subckt ossel_core "), ".ends core", ".ends ossel_core")


def run_bench(tmp_path, netlist):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "resistance.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_bench_prints_the_figures(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(as_core(core_text()))
    process = run_bench(tmp_path, netlist)
    assert process.returncode == 0, process.stderr
    printed = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert set(printed) == set(EXPECTED) | {"cpu_seconds"}
    for name, value in EXPECTED.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("case, says", [
    ("garbled.spice", "not a number"),
    ("source_island.spice", "has no path"),
    ("capacitance_only.spice", "no wire resistors"),
])
def test_bench_fails(tmp_path, case, says):
    netlist = tmp_path / case
    netlist.write_text(as_core((WIRES / case).read_text()))
    process = run_bench(tmp_path, netlist)
    assert process.returncode != 0
    assert says in process.stderr
    assert "_ohm" not in process.stdout


@pytest.mark.parametrize("case, says", [
    ("truncated.spice", "no .ends"),
    ("missing.spice", "No such file"),
    ("core.spice", "no subcircuit ossel_core"),
])
def test_bench_fails_on_a_netlist_it_cannot_read(tmp_path, case, says):
    netlist = WIRES / case
    process = run_bench(tmp_path, netlist)
    assert process.returncode != 0
    assert says in process.stderr
    assert "_ohm" not in process.stdout


def test_bench_without_a_netlist_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    process = subprocess.run([sys.executable, str(ROOT / "bench" / "resistance.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert process.returncode != 0
    assert "SIGNOFF_NETLIST" in process.stderr
