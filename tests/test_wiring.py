import pytest

from lnameas.netlist import NetlistError
from lnameas.wiring import farads, net_capacitance, read_capacitance


def test_capacitance_of_chosen_nets(cases):
    text = (cases / "wiring.spice").read_text()
    found = net_capacitance(text, ["x_p", "x_n", "cmc"])
    assert found == pytest.approx({"x_p": 13.0, "x_n": 3.25, "cmc": 4.0})


def test_one_subcircuit(cases):
    text = (cases / "wiring.spice").read_text() + ".subckt other x_p vss\nC0 x_p vss 1f\n.ends other\n"
    assert net_capacitance(text, ["x_p"], "lna_top") == pytest.approx({"x_p": 13.0})
    assert net_capacitance(text, ["x_p"], "other") == pytest.approx({"x_p": 1.0})
    with pytest.raises(NetlistError):
        net_capacitance(text, ["x_p"], "absent")


def test_either_node_order_counts(cases):
    text = (cases / "wiring.spice").read_text()
    swapped = text.replace("Cw1 vss x_p", "Cw1 x_p vss").replace("Cw0 x_p x_n", "Cw0 x_n x_p")
    assert net_capacitance(swapped, ["x_p", "x_n"]) == net_capacitance(text, ["x_p", "x_n"])


def test_scale_suffixes():
    assert farads("6.371e-17") == pytest.approx(6.371e-17)
    assert farads("0.75fF") == pytest.approx(0.75e-15)
    assert farads("500a") == pytest.approx(5e-16)
    assert farads("1.2p") == pytest.approx(1.2e-12)


def test_missing_net_fails(cases):
    with pytest.raises(NetlistError):
        net_capacitance((cases / "wiring.spice").read_text(), ["x_p", "vg"])


def test_garbled_netlist_fails(cases):
    text = (cases / "wiring.spice").read_text()
    with pytest.raises(NetlistError):
        net_capacitance(text.replace("Cw3 cmc x_n 0.75fF", "Cw3 cmc x_n"), ["x_p"])
    with pytest.raises(NetlistError):
        net_capacitance(text.replace("3.25f", "3.25 fF"), ["x_p"])
    with pytest.raises(NetlistError):
        net_capacitance(text.replace("1.0e-14", "ten"), ["x_p"])


def test_missing_or_empty_file_fails(cases, tmp_path):
    assert read_capacitance(cases / "wiring.spice", ["x_n"]) == pytest.approx({"x_n": 3.25})
    with pytest.raises(FileNotFoundError):
        read_capacitance(tmp_path / "absent.spice", ["x_p"])
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(NetlistError):
        read_capacitance(tmp_path / "empty.spice", ["x_p"])
