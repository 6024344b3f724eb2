"""Four-port S-parameters, mixed mode and stability through scikit-rf."""
import dataclasses
import pathlib

import numpy as np
import skrf

# port order of the Touchstone file
PORTS = ("g_p", "g_n", "out_p", "out_n")
Z0 = 50.0


class TouchstoneError(ValueError):
    pass


@dataclasses.dataclass
class Stability:
    k_min: float
    frequency_hz: float


def s_matrix(data, ports=4):
    """(N, ports, ports) array from the S_i_j vectors that ngspice's sp analysis writes."""
    try:
        columns = [[np.asarray(data[f"S_{row}_{column}"], dtype=complex) for column in range(1, ports + 1)]
                   for row in range(1, ports + 1)]
    except KeyError as missing:
        raise TouchstoneError(f"vector {missing.args[0]} missing from the sp results") from None
    return np.moveaxis(np.array(columns), 2, 0)


def write_touchstone(path, frequency_hz, s, comments=None):
    """Write a 4-port file, ports g_p, g_n, out_p, out_n, 50 ohm each, with comments as ! lines at the top."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(frequency_hz), 4, 4):
        raise TouchstoneError(f"S must be (N, 4, 4) for {len(frequency_hz)} frequencies, got {s.shape}")
    if np.any(np.diff(frequency_hz) <= 0):
        raise TouchstoneError("frequency grid is not increasing")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency_hz, unit="Hz"), s=s, z0=Z0,
                           name=pathlib.Path(path).stem, comments=comments)
    path = pathlib.Path(path).with_suffix(".s4p")
    network.write_touchstone(str(path.with_suffix("")), form="ri")
    return path


def join_sweeps(coarse, fine):
    """One grid from two (frequency, S) sweeps, the fine one in place of the coarse one over its span."""
    (coarse_hz, coarse_s), (fine_hz, fine_s) = [(np.asarray(hz, dtype=float), np.asarray(s, dtype=complex))
                                                for hz, s in (coarse, fine)]
    for hz, s in ((coarse_hz, coarse_s), (fine_hz, fine_s)):
        if hz.ndim != 1 or len(hz) == 0 or s.shape[:1] != hz.shape:
            raise TouchstoneError("each sweep needs one S matrix for each of its frequencies")
        if np.any(np.diff(hz) <= 0):
            raise TouchstoneError("frequency grid is not increasing")
    if coarse_s.shape[1:] != fine_s.shape[1:]:
        raise TouchstoneError(f"sweeps of {coarse_s.shape[1:]} and {fine_s.shape[1:]} ports")
    outside = (coarse_hz < fine_hz[0]) | (coarse_hz > fine_hz[-1])
    frequency = np.concatenate([coarse_hz[outside], fine_hz])
    order = np.argsort(frequency, kind="stable")
    return frequency[order], np.concatenate([coarse_s[outside], fine_s])[order]


def mixed_mode(path):
    """Mixed-mode network from a 4-port file: ports d_in, d_out, c_in, c_out, 100 ohm differential."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Touchstone file not found: {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 4:
        raise TouchstoneError(f"{path}: {network.nports} ports, expected 4")
    if not np.allclose(network.z0, Z0):
        raise TouchstoneError(f"{path}: reference impedance is not {Z0:g} ohm on every port")
    network.se2gmm(p=2)
    return network


def differential(network):
    """The differential two-port (Sdd) of a mixed-mode network."""
    return skrf.Network(frequency=network.frequency, s=network.s[:, :2, :2], z0=network.z0[:, :2])


def s11dd_db(network, at_hz):
    """|S11dd| in dB at at_hz, linear in dB between grid points."""
    frequency = network.frequency.f
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise TouchstoneError(f"{at_hz:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    level = 20 * np.log10(np.abs(network.s[:, 0, 0]))
    return float(np.interp(at_hz, frequency, level))


def least_k(network, start_hz=0.1e9, stop_hz=10e9):
    """Least Rollett K of the differential two-port over start_hz to stop_hz, and where."""
    frequency = network.frequency.f
    if frequency[0] > start_hz * (1 + 1e-9) or frequency[-1] < stop_hz * (1 - 1e-9):
        raise TouchstoneError(f"grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                              f"{start_hz:g} to {stop_hz:g} Hz")
    inside = (frequency >= start_hz * (1 - 1e-9)) & (frequency <= stop_hz * (1 + 1e-9))
    k = differential(network).stability[inside]
    if not np.all(np.isfinite(k)):
        raise TouchstoneError("Rollett K is not finite (no transmission at some frequency)")
    lowest = int(np.argmin(k))
    return Stability(float(k[lowest]), float(frequency[inside][lowest]))
