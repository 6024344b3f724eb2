import pytest

from lnameas.netlist import Instance, NetlistError, instances, ports


def test_instances_of_one_subcircuit(cases):
    text = (cases / "flat_core.spice").read_text()
    assert instances(text, "pair") == [
        Instance("x0", ("out", "in_p", "mid", "vss"), "sg13_lv_nmos"),
        Instance("x1", ("mid", "in_n", "out", "vss"), "sg13_lv_nmos"),
        Instance("x2", ("out", "vdd"), "cap_cmim"),
    ]
    assert instances(text, "OTHER") == [Instance("x0", ("a", "b", "vss", "vss"), "sg13_lv_pmos")]


def test_ports_with_continuation(cases):
    assert ports((cases / "flat_core.spice").read_text(), "pair") == ["in_p", "in_n", "out", "vdd", "vss"]


def test_missing_subcircuit_fails(cases):
    with pytest.raises(NetlistError):
        instances((cases / "flat_core.spice").read_text(), "absent")
    with pytest.raises(NetlistError):
        ports((cases / "flat_core.spice").read_text(), "absent")


def test_garbled_netlist_fails(cases):
    text = (cases / "flat_core.spice").read_text()
    with pytest.raises(NetlistError):
        instances(text.replace(".ends other", ""), "other")
    with pytest.raises(NetlistError):
        instances(text.replace("X2 out vdd cap_cmim", "X2 l=1u"), "pair")
    with pytest.raises(NetlistError):
        instances(text + text, "pair")
