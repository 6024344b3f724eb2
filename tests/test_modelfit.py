import numpy as np
import pytest

from lnameas.modelfit import (FitError, Network, control_transfer, cubic_coefficient, input_noise, parallel_rlc,
                              series_rlc, transconductance)

FREQUENCY = np.linspace(2.35e9, 2.55e9, 21)
INPUT = Network(23.0, 8.1e-9, 0.52e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_series_network_is_recovered(order):
    fit = series_rlc(FREQUENCY[::order], INPUT.impedance(FREQUENCY[::order]))
    assert fit.resistance == pytest.approx(23.0, rel=1e-9)
    assert fit.inductance == pytest.approx(8.1e-9, rel=1e-9)
    assert fit.capacitance == pytest.approx(0.52e-12, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_parallel_network_is_recovered(order):
    load = Network(410.0, 2.9e-9, 1.31e-12)
    fit = parallel_rlc(FREQUENCY[::order], load.admittance(FREQUENCY[::order]))
    assert fit.resistance == pytest.approx(410.0, rel=1e-9)
    assert fit.inductance == pytest.approx(2.9e-9, rel=1e-9)
    assert fit.capacitance == pytest.approx(1.31e-12, rel=1e-9)


def test_network_without_positive_elements_raises():
    # a reactance that falls with frequency everywhere has no positive series L
    omega = 2 * np.pi * FREQUENCY
    with pytest.raises(FitError, match="no series"):
        series_rlc(FREQUENCY, 10 - 1j * omega * 1e-9)
    with pytest.raises(FitError, match="no parallel"):
        parallel_rlc(FREQUENCY, 1e-3 - 1j * omega * 1e-12)


@pytest.mark.parametrize("values", [
    (FREQUENCY[:2], INPUT.impedance(FREQUENCY[:2])),
    (FREQUENCY, INPUT.impedance(FREQUENCY)[:-1]),
    (FREQUENCY, np.where(FREQUENCY > 2.4e9, np.nan, 1.0)),
    (-FREQUENCY, INPUT.impedance(FREQUENCY)),
])
def test_garbled_samples_raise(values):
    with pytest.raises(FitError):
        series_rlc(*values)
    with pytest.raises(FitError):
        parallel_rlc(*values)


def test_transconductance_takes_half_the_differential_port_voltage():
    frequency = 2.45e9
    gm = 0.047
    control = 0.5 / (INPUT.impedance(frequency) * 2j * np.pi * frequency * INPUT.capacitance)
    # the short-circuit current's sign and phase do not matter, only its size
    for current in (gm * control, -1j * gm * control):
        assert transconductance(current, 1.0, INPUT, frequency) == pytest.approx(gm, rel=1e-12)
    assert transconductance(gm * control * 2, 2.0, INPUT, frequency) == pytest.approx(gm, rel=1e-12)
    with pytest.raises(FitError):
        transconductance(1e-3, 0.0, INPUT, frequency)
    with pytest.raises(FitError):
        transconductance(np.nan, 1.0, INPUT, frequency)


@pytest.mark.parametrize("k3", [-3.7, 2.2])
def test_cubic_from_compression_in_both_signs(k3):
    frequency = 2.45e9
    transfer = abs(control_transfer(INPUT, frequency))
    # G(A)/G0 - 1 = 3/4 k3 (|H| A/2)^2
    change = 0.75 * k3 * transfer ** 2 / 4
    assert cubic_coefficient(change, INPUT, frequency) == pytest.approx(k3, rel=1e-12)


def test_cubic_in_quadrature_keeps_its_full_size():
    frequency = 2.45e9
    transfer = abs(control_transfer(INPUT, frequency))
    # mostly imaginary, slightly compressive: sized by the magnitude, signed by the real part
    change = (-0.05 + 1j) * 0.75 * 4.0 * transfer ** 2 / 4
    assert cubic_coefficient(change, INPUT, frequency) == pytest.approx(-4.0 * abs(-0.05 + 1j), rel=1e-12)
    with pytest.raises(FitError):
        cubic_coefficient(0, INPUT, frequency)
    with pytest.raises(FitError):
        cubic_coefficient(complex(np.nan, 1), INPUT, frequency)


def test_input_noise_of_a_3_db_figure_equals_the_source():
    assert input_noise(10 * np.log10(2)) == pytest.approx(4 * 1.380649e-23 * 290 * 50, rel=1e-12)
    assert input_noise(10 * np.log10(3)) == pytest.approx(2 * 4 * 1.380649e-23 * 290 * 50, rel=1e-12)
    with pytest.raises(FitError):
        input_noise(np.nan)
    with pytest.raises(FitError):
        input_noise(-1.0)
