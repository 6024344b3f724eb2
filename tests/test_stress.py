import numpy as np
import pytest

from lnameas.stress import StressError, largest_safe, largest_voltages, least_margin, step_windows

TIME = np.linspace(0, 1e-9, 101)
LIMITS = {"vgs": 1.65, "vgd": 1.65, "vgb": 1.65, "vds": 2.0}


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


@pytest.mark.parametrize("order", [("gate", "drain"), ("drain", "gate")])
def test_least_margin_holds_each_pair_to_its_own_limit(order):
    # 1.60 V gate to body leaves 50 mV, 1.90 V drain to source leaves 100 mV
    group = {"gate": device(0.0, 1.6, 0.0, body=0.0), "drain": device(1.9, 0.95, 0.0)}
    worst = least_margin({name: group[name] for name in order}, LIMITS)
    assert (worst.device, worst.volts, worst.limit_v) == ("gate", pytest.approx(1.6), 1.65)
    assert worst.margin_v == pytest.approx(0.05)


def test_least_margin_over_the_limit_is_negative():
    worst = least_margin({"switch": device(1.32, 0.0, 1.32, body=0.0) | {"drain": 1.32 + 0.4 * np.sin(1e10 * TIME)}},
                         LIMITS)
    assert worst.pair == "vgd"
    assert worst.margin_v == pytest.approx(1.65 - 1.72, abs=2e-3)


def test_least_margin_needs_every_limit():
    with pytest.raises(StressError):
        least_margin({"switch": device(1.0, 0.0, 1.0)}, {"vgs": 1.65, "vgd": 1.65, "vds": 2.0})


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
    broken["gate"] = TIME[:50]
    with pytest.raises(ValueError):
        largest_voltages({"switch": broken})
    with pytest.raises(ValueError):
        largest_voltages({})


def test_windows_of_a_staircase():
    time = np.linspace(0, 100e-9, 1001)
    windows = step_windows(time, [40e-9, 70e-9, 100e-9], 10e-9)
    assert [time[window][[0, -1]] * 1e9 for window in windows] == [
        pytest.approx([30, 40]), pytest.approx([60, 70]), pytest.approx([90, 100])]


def test_step_beyond_the_record_is_not_reached():
    time = np.linspace(0, 80e-9, 801)
    windows = step_windows(time, [40e-9, 70e-9, 100e-9], 10e-9)
    assert windows[0] is not None and windows[1] is not None
    assert windows[2] is None


def test_garbled_record_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(StressError):
        step_windows(time[::-1], [40e-9], 10e-9)
    with pytest.raises(StressError):
        step_windows(np.where(time > 50e-9, np.nan, time), [40e-9], 10e-9)
    with pytest.raises(StressError):
        step_windows(time, [40e-9, 45e-9], 10e-9)


def test_largest_safe_level():
    levels = [-20, -19, -18, -17]
    assert largest_safe(levels, [0.2, 0.1, 0.01, -0.02]) == (2, 3)
    assert largest_safe(levels, [0.2, 0.1, 0.05, 0.01]) == (3, None)
    assert largest_safe(levels, [-0.1, 0.1, 0.05, 0.01]) == (None, 0)


def test_failure_below_a_passing_step_sets_the_level():
    assert largest_safe([-20, -19, -18, -17], [0.2, -0.01, 0.03, 0.02]) == (0, 1)


def test_unreached_step_is_no_pass():
    assert largest_safe([-20, -19, -18, -17], [0.2, 0.1, None, None]) == (1, None)


def test_largest_safe_rejects_garbled_input():
    with pytest.raises(StressError):
        largest_safe([-20, -19], [0.1])
    with pytest.raises(StressError):
        largest_safe([-19, -20], [0.1, 0.1])
    with pytest.raises(StressError):
        largest_safe([-20, -19], [0.1, float("nan")])
