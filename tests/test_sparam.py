import numpy as np
import pytest

from lnameas.sparam import (TouchstoneError, join_sweeps, least_k, mixed_mode, s11dd_db, s_matrix,
                            write_touchstone)
from lnameas.wrdata import read_wrdata

FREQUENCY = np.linspace(0.1e9, 10e9, 100)


def pads(transmission, frequency=FREQUENCY):
    """g_p to out_p and g_n to out_n through matched pads."""
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    for into, out in ((0, 2), (1, 3)):
        s[:, out, into] = s[:, into, out] = transmission
    return s


def floating_input(resistance, s):
    """A resistor between g_p and g_n, whose single-ended S does not see the outputs."""
    s = s.copy()
    s[:, 0, 0] = s[:, 1, 1] = resistance / (resistance + 100)
    s[:, 0, 1] = s[:, 1, 0] = 100 / (resistance + 100)
    return s


def rollett(s11, s22, s21, s12):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def test_matched_pads(tmp_path):
    network = mixed_mode(write_touchstone(tmp_path / "pads.s4p", FREQUENCY, pads(0.5)))
    np.testing.assert_allclose(network.s[:, 1, 0], 0.5, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 0, 0], 0, atol=1e-12)
    result = least_k(network)
    assert result.k_min == pytest.approx((1 + 0.5 ** 4) / (2 * 0.5 ** 2), rel=1e-9)


def test_differential_reflection_of_a_floating_resistor(tmp_path):
    # 200 ohm against the 100 ohm differential reference: S11dd = 1/3, -9.54 dB
    s = floating_input(200.0, pads(0.5))
    network = mixed_mode(write_touchstone(tmp_path / "mismatch.s4p", FREQUENCY, s))
    assert s11dd_db(network, 2.45e9) == pytest.approx(20 * np.log10(1 / 3), abs=1e-6)
    assert np.real(network.s[0, 0, 0]) == pytest.approx(1 / 3, abs=1e-9)


def test_port_order_is_pinned(tmp_path):
    right = floating_input(200.0, pads(0.5))
    # the same network with the file written as g_p, out_p, g_n, out_n
    order = [0, 2, 1, 3]
    wrong = right[:, order][:, :, order]
    good = mixed_mode(write_touchstone(tmp_path / "right.s4p", FREQUENCY, right))
    bad = mixed_mode(write_touchstone(tmp_path / "wrong.s4p", FREQUENCY, wrong))
    assert abs(s11dd_db(good, 2.45e9) - s11dd_db(bad, 2.45e9)) > 3
    assert abs(least_k(good).k_min - least_k(bad).k_min) > 0.1


@pytest.mark.parametrize("rising", [True, False])
def test_least_k_in_both_orders(tmp_path, rising):
    # transmission grows across the band one way or the other, so K is least at one end
    transmission = np.linspace(0.3, 0.7, len(FREQUENCY))
    if not rising:
        transmission = transmission[::-1]
    network = mixed_mode(write_touchstone(tmp_path / "sweep.s4p", FREQUENCY, pads(transmission)))
    result = least_k(network)
    assert result.k_min == pytest.approx(rollett(0, 0, 0.7, 0.7), rel=1e-9)
    assert result.frequency_hz == pytest.approx(FREQUENCY[-1] if rising else FREQUENCY[0])


def test_least_k_only_inside_the_band(tmp_path):
    frequency = np.linspace(0.05e9, 12e9, 240)
    transmission = np.where(frequency > 10e9, 0.9, 0.5)
    network = mixed_mode(write_touchstone(tmp_path / "wide.s4p", frequency, pads(transmission, frequency)))
    assert least_k(network).k_min == pytest.approx(rollett(0, 0, 0.5, 0.5), rel=1e-9)


def test_grid_must_cover_the_band(tmp_path):
    frequency = np.linspace(0.5e9, 10e9, 20)
    network = mixed_mode(write_touchstone(tmp_path / "short.s4p", frequency, pads(0.5, frequency)))
    with pytest.raises(TouchstoneError, match="does not cover"):
        least_k(network)


def test_ngspice_sp_case(run_case, tmp_path):
    folder = run_case("sparam_pads.sp")
    data = read_wrdata(folder / "sparam_pads.txt")
    network = mixed_mode(write_touchstone(tmp_path / "lna.s4p", data["frequency"], s_matrix(data)))
    # 200 ohm across the 100 ohm differential pad input reads 66.7 ohm, so S11dd = -0.2,
    # Sdd21 = 0.8 x 0.5, and S22dd sees that reflection through the pad twice
    np.testing.assert_allclose(network.s[:, 0, 0], -0.2, atol=1e-6)
    assert s11dd_db(network, 2.45e9) == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    np.testing.assert_allclose(network.s[:, 1, 0], 0.4, atol=1e-6)
    np.testing.assert_allclose(network.s[:, 0, 1], 0.4, atol=1e-6)
    np.testing.assert_allclose(network.s[:, 1, 1], -0.05, atol=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="Touchstone file not found"):
        mixed_mode(tmp_path / "absent.s4p")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.s4p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.2 oops\n")
    with pytest.raises(TouchstoneError, match="not a readable Touchstone file"):
        mixed_mode(path)


def test_two_port_file_is_refused(tmp_path):
    path = tmp_path / "two.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0 0 1 0 1 0 0 0\n2e9 0 0 1 0 1 0 0 0\n")
    with pytest.raises(TouchstoneError, match="2 ports, expected 4"):
        mixed_mode(path)


def test_missing_sp_vector():
    with pytest.raises(TouchstoneError, match="S_4_4"):
        s_matrix({f"S_{row}_{column}": np.zeros(2) for row in range(1, 5) for column in range(1, 5)
                  if (row, column) != (4, 4)})


def test_touchstone_comments_lead_the_file(tmp_path):
    path = write_touchstone(tmp_path / "noted.s4p", FREQUENCY, pads(0.5), comments="ports at the pads\nblocks in")
    lines = path.read_text().splitlines()
    assert lines[:2] == ["!ports at the pads", "!blocks in"]
    network = mixed_mode(path)
    np.testing.assert_allclose(network.s[:, 1, 0], 0.5, atol=1e-12)


def test_touchstone_refuses_a_grid_out_of_order(tmp_path):
    with pytest.raises(TouchstoneError):
        write_touchstone(tmp_path / "shuffled.s4p", FREQUENCY[::-1], pads(0.5))


def sweep(frequency, value):
    return frequency, np.full((len(frequency), 4, 4), value, dtype=complex)


@pytest.mark.parametrize("band", [(0.1e9, 0.3e9), (2.35e9, 2.55e9), (9.8e9, 10e9)])
def test_fine_sweep_replaces_the_coarse_one_over_its_span(band):
    coarse = sweep(FREQUENCY, 0.25)
    fine_hz = np.linspace(*band, 41)
    frequency, s = join_sweeps(coarse, sweep(fine_hz, 0.75))
    assert np.all(np.diff(frequency) > 0)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    np.testing.assert_array_equal(frequency[inside], fine_hz)
    assert np.all(s[inside] == 0.75) and np.all(s[~inside] == 0.25)
    assert len(frequency) == 41 + np.count_nonzero((FREQUENCY < band[0]) | (FREQUENCY > band[1]))


@pytest.mark.parametrize("bad", ["order", "shape", "ports"])
def test_garbled_sweeps_are_refused(bad):
    coarse = sweep(FREQUENCY, 0.25)
    fine_hz = np.linspace(2.35e9, 2.55e9, 41)
    fine = {"order": sweep(fine_hz[::-1], 0.75),
            "shape": (fine_hz, np.zeros((40, 4, 4))),
            "ports": (fine_hz, np.zeros((41, 2, 2)))}[bad]
    with pytest.raises(TouchstoneError):
        join_sweeps(coarse, fine)
