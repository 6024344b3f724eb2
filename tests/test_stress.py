import numpy as np
import pytest

from lnameas.stress import largest_voltages

TIME = np.linspace(0, 1e-9, 101)


def device(drain, gate, source, body=0.0):
    return {"drain": drain + 0 * TIME, "gate": gate + 0 * TIME, "source": source + 0 * TIME, "body": body + 0 * TIME}


def test_off_switch_with_swing():
    swing = 0.2 * np.sin(2 * np.pi * 2.45e9 * TIME)
    switch = {"drain": 1.2 + swing, "gate": 0 * TIME, "source": 1.2 - swing, "body": 0 * TIME}
    worst = largest_voltages({"switch": switch})
    assert worst["vgd"][0] == pytest.approx(1.2 + 0.2, abs=2e-3)
    assert worst["vgs"][0] == pytest.approx(1.2 + 0.2, abs=2e-3)
    assert worst["vds"][0] == pytest.approx(0.4, abs=4e-3)
    assert worst["vgb"][0] == pytest.approx(0.0)


def test_negative_difference_counts_by_magnitude():
    worst = largest_voltages({"follower": device(drain=0.3, gate=0.9, source=0.35)})
    assert worst["vgd"][0] == pytest.approx(0.6)
    assert worst["vds"][0] == pytest.approx(0.05)
    assert worst["vgs"][0] == pytest.approx(0.55)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_device_in_either_order(order):
    group = {"small": device(0.5, 0.9, 0.0), "large": device(1.1, 1.3, 0.0)}
    worst = largest_voltages({name: group[name] for name in order})
    assert worst["vgs"] == (pytest.approx(1.3), "large")
    assert worst["vds"] == (pytest.approx(1.1), "large")


def test_missing_terminal_fails():
    broken = device(1.0, 1.0, 0.0)
    del broken["body"]
    with pytest.raises(ValueError):
        largest_voltages({"switch": broken})


def test_garbled_waveform_fails():
    broken = device(1.0, 1.0, 0.0)
    broken["gate"] = np.full_like(TIME, np.nan)
    with pytest.raises(ValueError):
        largest_voltages({"switch": broken})
    with pytest.raises(ValueError):
        largest_voltages({})
