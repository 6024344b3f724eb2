"""Parameter fits of the LNA's behavioural model from small-signal and compression runs."""
import dataclasses

import numpy as np


class FitError(ValueError):
    pass


@dataclasses.dataclass
class Network:
    resistance: float
    inductance: float
    capacitance: float

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return self.resistance + 1j * omega * self.inductance + 1 / (1j * omega * self.capacitance)

    def admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 1 / self.resistance + 1j * omega * self.capacitance + 1 / (1j * omega * self.inductance)


def _checked(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise FitError("frequency and values must be 1-D arrays of one length")
    if len(frequency) < 3:
        raise FitError("a fit of three elements needs three frequencies or more")
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise FitError("frequencies must be positive and every value finite")
    if np.ptp(frequency) <= 0:
        raise FitError("the frequencies must not all be equal")
    return 2 * np.pi * frequency, values


def _reactive(omega, reactance):
    # reactance = omega*a - b/omega, least squares in (a, b)
    columns = np.column_stack([omega, -1 / omega])
    scale = np.abs(columns).max(axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, reactance, rcond=None)
    return solution / scale


def series_rlc(frequency, impedance):
    """Series R, L, C whose impedance fits the samples best: R is the mean real part, L and 1/C a least-squares fit of the imaginary part."""
    omega, impedance = _checked(frequency, impedance)
    inductance, elastance = _reactive(omega, impedance.imag)
    if inductance <= 0 or elastance <= 0:
        raise FitError(f"no series R, L, C fits (L {inductance:g} H, 1/C {elastance:g} 1/F)")
    return Network(float(np.mean(impedance.real)), float(inductance), float(1 / elastance))


def parallel_rlc(frequency, admittance):
    """Parallel R, L, C whose admittance fits the samples best: G is the mean real part, C and 1/L a least-squares fit of the susceptance."""
    omega, admittance = _checked(frequency, admittance)
    capacitance, reciprocal = _reactive(omega, admittance.imag)
    conductance = float(np.mean(admittance.real))
    if capacitance <= 0 or reciprocal <= 0 or conductance <= 0:
        raise FitError(f"no parallel R, L, C fits (G {conductance:g} S, C {capacitance:g} F, 1/L {reciprocal:g} 1/H)")
    return Network(1 / conductance, float(1 / reciprocal), float(capacitance))


def transconductance(short_circuit, port_voltage, network, frequency):
    """Per-side gm of the model from the differential short-circuit current at the load nodes.

    The port voltage is differential, so a side sees half of it across its input network, and the
    control voltage is the part across that network's capacitor.
    """
    if port_voltage == 0 or not np.isfinite(short_circuit) or not np.isfinite(port_voltage):
        raise FitError("short-circuit current and port voltage must be finite, the port voltage non-zero")
    omega = 2 * np.pi * frequency
    control = (port_voltage / 2) / (network.impedance(frequency) * 1j * omega * network.capacitance)
    return float(abs(short_circuit / control))


def control_transfer(network, frequency, source_ohms=50.0):
    """Control voltage per volt of a side's source EMF, with that side's source resistance."""
    omega = 2 * np.pi * frequency
    return complex(1 / ((source_ohms + network.impedance(frequency)) * 1j * omega * network.capacitance))


def cubic_coefficient(change, network, frequency, source_ohms=50.0):
    """k3 of the model's transconductor from the complex compression coefficient c.

    c is G(A)/G0 - 1 per square volt of the differential source EMF amplitude A. A side's control
    voltage is |H| A/2, and a cubic k3 moves its fundamental by 3/4 k3 of its square, so
    |k3| = 16/3 |c| / |H|^2. The magnitude of the complex change sizes it, because the circuit's
    error is far from in phase with its output; the sign follows the real part.
    """
    change = complex(change)
    if change == 0 or not np.isfinite(change):
        raise FitError("the compression coefficient must be finite and non-zero")
    transfer = abs(control_transfer(network, frequency, source_ohms))
    size = 16 / 3 * abs(change) / transfer ** 2
    return float(-size if change.real < 0 else size)


def input_noise(noise_figure_db, source_ohms=50.0, temperature=290.0):
    """Input-referred white noise density per side, V^2/Hz, for a noise figure against source_ohms per side."""
    if not np.isfinite(noise_figure_db) or noise_figure_db < 0:
        raise FitError("noise figure must be finite and not negative")
    return float((10 ** (noise_figure_db / 10) - 1) * 4 * 1.380649e-23 * temperature * source_ohms)
