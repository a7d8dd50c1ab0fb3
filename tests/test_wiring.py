"""Node wiring from an extracted netlist"""

import pytest

from gabilo.wiring import WiringError, farads_to_ff, main, node_wiring, read_caps


def netlist(tmp_path, lines):
    path = tmp_path / "x.spice"
    path.write_text("* test\n.subckt ring_core p0 n0 vss\nX1 p0 bx_p0_3 sky130_fd_pr__cap_mim_m3_1 l=1.95 w=1.95\n"
                    + "\n".join(lines) + "\n.ends\n")
    return str(path)


# values and units

def test_units():
    assert farads_to_ff("1.5e-15") == pytest.approx(1.5)
    assert farads_to_ff("2.5f") == pytest.approx(2.5)
    assert farads_to_ff("0.004p") == pytest.approx(4.0)
    assert farads_to_ff("300a") == pytest.approx(0.3)
    assert farads_to_ff("3fF") == pytest.approx(3.0)


def test_negative_and_garbled_values_fail():
    for text in ("-1e-15", "1.2x", "f", ""):
        with pytest.raises(WiringError):
            farads_to_ff(text)


# sums and split

def test_known_split(tmp_path):
    caps = read_caps(netlist(tmp_path, ["C0 p0 vss 3e-15", "C1 plate_p0_3 p0 1.25f", "C2 p0 n0 0.5f",
                                         "C3 vdda p0 2e-16", "C4 p0 tp_p0 0.1f", "C5 n0 vss 7f"]))
    parts = node_wiring(caps, "p0")
    assert parts["vss"] == pytest.approx(3.0)
    assert parts["plates"] == pytest.approx(1.25)
    assert parts["nodes"] == pytest.approx(0.5)
    assert parts["vdda"] == pytest.approx(0.2)
    assert parts["other"] == pytest.approx(0.1)
    assert parts["total"] == pytest.approx(5.05)
    assert node_wiring(caps, "n0")["total"] == pytest.approx(7.5)


def test_plates_of_other_nodes_are_not_own(tmp_path):
    caps = read_caps(netlist(tmp_path, ["C0 p0 bx_p0_1 2f", "C1 p0 plate_p1_0 0.5f", "C2 p0 plate_p0_2 1f"]))
    parts = node_wiring(caps, "p0")
    assert parts["plates"] == pytest.approx(3.0)
    assert parts["other"] == pytest.approx(0.5)


def test_factor_of_two_and_repeated_pairs(tmp_path):
    one = node_wiring(read_caps(netlist(tmp_path, ["C0 p0 vss 1f"])), "p0")["vss"]
    two = node_wiring(read_caps(netlist(tmp_path, ["C0 p0 vss 1f", "C1 vss p0 1f"])), "p0")["vss"]
    assert two == pytest.approx(2 * one)


def test_order_of_terminals(tmp_path):
    first = node_wiring(read_caps(netlist(tmp_path, ["C0 p0 n0 1f", "C1 p0 vss 3f"])), "n0")
    second = node_wiring(read_caps(netlist(tmp_path, ["C0 n0 p0 1f", "C1 vss p0 3f"])), "n0")
    assert first == second
    assert first["nodes"] == pytest.approx(1.0) and first["vss"] == 0.0


# missing and broken input

def test_missing_file_fails(tmp_path):
    with pytest.raises(WiringError):
        read_caps(str(tmp_path / "none.spice"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(WiringError):
        read_caps(netlist(tmp_path, ["C0 p0 vss"]))
    with pytest.raises(WiringError):
        read_caps(netlist(tmp_path, ["C0 p0 vss 1f m=2"]))


def test_no_capacitor_fails(tmp_path):
    with pytest.raises(WiringError):
        read_caps(netlist(tmp_path, []))


def test_missing_node_fails(tmp_path):
    caps = read_caps(netlist(tmp_path, ["C0 p0 vss 1f"]))
    with pytest.raises(WiringError):
        node_wiring(caps, "n3")
    with pytest.raises(SystemExit) as stop:
        main(["wiring", netlist(tmp_path, ["C0 p0 vss 1f"])])
    assert "n0" in str(stop.value)
