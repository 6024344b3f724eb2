"""Spectra of transients and two-tone IIP3."""
import dataclasses

import numpy as np

# main-lobe half width in bins
WINDOWS = {"rect": 0, "hann": 2, "blackmanharris": 4}

# two-tone spacing of the IIP3 rows
TONE_SPACING_HZ = 400e3


class SpectrumError(ValueError):
    pass


@dataclasses.dataclass
class Intercept:
    iip3_dbm: float
    first_dbm: float
    second_dbm: float
    im3_lower: float = 0.0
    im3_upper: float = 0.0


def window(name, points):
    phase = 2 * np.pi * np.arange(points) / points
    if name == "rect":
        return np.ones(points)
    if name == "hann":
        return 0.5 - 0.5 * np.cos(phase)
    if name == "blackmanharris":
        return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
                - 0.01168 * np.cos(3 * phase))
    raise SpectrumError(f"unknown window {name!r}, use one of {sorted(WINDOWS)}")


def spectrum(time, signal, window_name="blackmanharris", points=None):
    """One-sided spectrum of a transient, scaled so that the root-sum-square
    of the bins in a tone's main lobe is the tone's peak amplitude.

    A non-uniform time axis (ngspice's own steps) is resampled linearly onto
    points uniform samples over the same span. Coherent sampling, with every
    tone on a bin, removes leakage for any window.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 16:
        raise SpectrumError("time and signal must be 1-D arrays of one length, 16 points or more")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(signal)):
        raise SpectrumError("time must increase and the signal must be finite")
    points = len(time) if points is None else int(points)
    step = (time[-1] - time[0]) / (points - 1)
    uniform = time[0] + step * np.arange(points)
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0) or len(time) != points:
        signal = np.interp(uniform, time, signal)

    # the record is taken as one period, so the last sample is dropped
    samples = signal[:-1]
    weights = window(window_name, len(samples))
    bins = np.fft.rfft(samples * weights)
    scale = 2 / np.sqrt(len(samples) * np.sum(weights ** 2))
    frequency = np.fft.rfftfreq(len(samples), step)
    return frequency, np.abs(bins) * scale


def tone_amplitude(frequency, bins, tone_hz, window_name="blackmanharris"):
    """Peak amplitude of the tone at tone_hz from its main lobe."""
    half = WINDOWS[window_name]
    resolution = frequency[1] - frequency[0]
    centre = int(round(tone_hz / resolution))
    if centre - half < 1 or centre + half >= len(bins):
        raise SpectrumError(f"{tone_hz:g} Hz is too close to DC or Nyquist for this record")
    lobe = bins[centre - half:centre + half + 1]
    return float(np.sqrt(np.sum(lobe ** 2)))


def available_power_dbm(emf_amplitude, source_ohms=100.0):
    """Available power of a sine of peak EMF emf_amplitude from source_ohms."""
    return float(10 * np.log10(emf_amplitude ** 2 / (8 * source_ohms) / 1e-3))


def tone_emf(tone_dbm, source_ohms=100.0):
    """Peak EMF of one tone whose available power from source_ohms is tone_dbm."""
    if not np.isfinite(tone_dbm) or not (np.isfinite(source_ohms) and source_ohms > 0):
        raise SpectrumError("the tone level and the source resistance must be finite, the resistance positive")
    return float(np.sqrt(8 * source_ohms * 1e-3 * 10 ** (tone_dbm / 10)))


def tone_pair(centre_hz, spacing_hz=TONE_SPACING_HZ):
    """Two tones spacing_hz apart on a grid of spacing_hz, the pair's middle in the grid cell of centre_hz.

    Both tones are whole multiples of spacing_hz, so a window of 1/spacing_hz holds whole
    periods of each and of their third-order products.
    """
    if not (np.isfinite(centre_hz) and np.isfinite(spacing_hz) and 0 < spacing_hz < centre_hz):
        raise SpectrumError("centre and spacing must be finite, with 0 < spacing < centre")
    middle = (np.floor(centre_hz / spacing_hz) + 0.5) * spacing_hz
    return float(middle - spacing_hz / 2), float(middle + spacing_hz / 2)


def last_window_iip3(time, signal, first_hz, second_hz, tone_dbm, step_s):
    """Two-tone IIP3 from the last 1/|second_hz - first_hz| of a transient record.

    That window is one period of the tone pattern. It is resampled onto a uniform grid of
    step_s, so that the rectangular window leaks nothing.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise SpectrumError("time and signal must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) <= 0):
        raise SpectrumError("time must increase and time and signal must be finite")
    if not (np.isfinite(step_s) and step_s > 0) or first_hz == second_hz:
        raise SpectrumError("the step must be positive and the tones distinct")
    window = 1 / abs(second_hz - first_hz)
    # ngspice's first saved point can fall up to a step after the start that it was given
    if time[-1] - time[0] < window - step_s:
        raise SpectrumError(f"the record spans {time[-1] - time[0]:.4g} s, shorter than one window of {window:.4g} s")
    points = int(round(window / step_s))
    uniform = time[-1] - window + window * np.arange(points + 1) / points
    frequency, bins = spectrum(uniform, np.interp(uniform, time, signal), window_name="rect")
    return two_tone_iip3(frequency, bins, first_hz, second_hz, tone_dbm, window_name="rect")


def iip3_dbm(first, second, im3_first, im3_second, tone_dbm):
    """Input IP3 from output amplitudes at f1, f2, 2f1-f2 and 2f2-f1.

    tone_dbm is the available power of the source per tone. Each IM3 side
    is paired with the tone beside it, and the worse side is the answer.
    """
    values = np.array([first, second, im3_first, im3_second], dtype=float)
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise SpectrumError("tone amplitudes must be positive and finite")
    first_dbm = tone_dbm + 10 * np.log10(first / im3_first)
    second_dbm = tone_dbm + 10 * np.log10(second / im3_second)
    return Intercept(float(min(first_dbm, second_dbm)), float(first_dbm), float(second_dbm),
                     float(im3_first), float(im3_second))


def third_order_slope(low, high):
    """Slope in dB/dB of the larger third-order product between two Intercepts.

    low and high are (tone_dbm, Intercept) pairs at two input levels. A true
    third-order product rises 3 dB for each dB of input.
    """
    (low_dbm, low_intercept), (high_dbm, high_intercept) = low, high
    if not high_dbm > low_dbm:
        raise SpectrumError("the second level must be above the first")
    low_product = max(low_intercept.im3_lower, low_intercept.im3_upper)
    high_product = max(high_intercept.im3_lower, high_intercept.im3_upper)
    if low_product <= 0 or high_product <= 0:
        raise SpectrumError("third-order products must be positive")
    return float(20 * np.log10(high_product / low_product) / (high_dbm - low_dbm))


def two_tone_iip3(frequency, bins, first_hz, second_hz, tone_dbm, window_name="blackmanharris"):
    """Input IP3 from a spectrum made by spectrum() with the same window."""
    half = WINDOWS[window_name]
    resolution = frequency[1] - frequency[0]
    spacing = abs(second_hz - first_hz) / resolution
    if spacing < 2 * half + 1 - 1e-6:
        raise SpectrumError(f"tones {spacing:.1f} bins apart, the {window_name} lobes overlap; take a longer record")
    tones = (first_hz, second_hz, 2 * first_hz - second_hz, 2 * second_hz - first_hz)
    amplitudes = [tone_amplitude(frequency, bins, tone, window_name) for tone in tones]
    return iip3_dbm(*amplitudes, tone_dbm)
