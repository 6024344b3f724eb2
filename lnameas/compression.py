"""Single-tone compression: complex fundamental, cubic fits, 1 dB point and saturation crossings."""
import dataclasses

import numpy as np

from .linearity import available_power_dbm

# Weakly nonlinear levels: the lowest level, then each level above it while its complex gain
# stays within WEAK_LIMIT of the lowest level's (0.01 is 0.09 dB if it were all magnitude).
# The limit is tight because on the extracted core at tt the change over A^2 stays within
# 7 % up to a change of 0.01 but has grown by a third at 0.03, so a wider range would size c
# partly from the fifth-order term. At least two levels must move by more than
# NUMERICAL_FLOOR (0.004 dB), or c would be sized from the transient's own error. Two
# settings of step and settling differ by about 2e-5 at -33 dBm.
WEAK_LIMIT = 0.01
NUMERICAL_FLOOR = 5e-4
SOURCE_OHMS = 100.0


class CompressionError(ValueError):
    pass


@dataclasses.dataclass
class CubicFit:
    g0: complex
    c: complex
    iip3_dbm: float
    levels: np.ndarray


@dataclasses.dataclass
class RealCubicFit:
    g0: float
    c: float
    iip3_dbm: float
    levels: np.ndarray


def emf_amplitude(level_dbm, source_ohms=SOURCE_OHMS):
    """Peak EMF whose available power from source_ohms is level_dbm."""
    return float(np.sqrt(8 * source_ohms * 1e-3 * 10 ** (level_dbm / 10)))


def fundamental(time, signal, frequency_hz, periods=None):
    """Complex amplitude X of the tone at frequency_hz, so that signal ~ Re(X exp(j w t)).

    The window is the last whole number of periods of the record (or the last `periods`).
    The samples are joined by straight lines, as ngspice's own steps are, and that
    piecewise-linear signal is projected exactly, so uneven steps need no resampling.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise CompressionError("time and signal must be 1-D arrays of one length, three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise CompressionError("time or signal holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise CompressionError("time must increase")
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise CompressionError("frequency must be positive and finite")

    whole = int(np.floor((time[-1] - time[0]) * frequency_hz * (1 + 1e-9)))
    if periods is None:
        periods = whole
    if periods < 1 or periods > whole:
        raise CompressionError(f"the record holds {whole} whole periods, {periods} asked for")
    start = time[-1] - periods / frequency_hz

    # window edge between samples
    inside = time > start
    edge = np.interp(start, time, signal)
    t = np.concatenate(([start], time[inside]))
    x = np.concatenate(([edge], signal[inside]))

    omega = 2 * np.pi * frequency_hz
    step = np.diff(t)
    slope = np.diff(x) / step
    # e^{-j w h} - 1 and the first moment over each segment, written to keep precision at small w h
    half = -omega * step / 2
    ramp = 2j * np.sin(half) * np.exp(1j * half)
    a = -1j * omega
    zeroth = ramp / a
    first = (step * (ramp + 1) - zeroth) / a
    integral = np.sum(np.exp(a * t[:-1]) * (x[:-1] * zeroth + slope * first))
    return complex(2 * integral / (periods / frequency_hz))


def _levels_and_gains(levels, gains, minimum=2):
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise CompressionError("levels and gains must be 1-D arrays of one length")
    if len(levels) < minimum:
        raise CompressionError(f"{len(levels)} levels, {minimum} or more needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise CompressionError("levels or gains hold a value that is not finite")
    order = np.argsort(levels, kind="stable")
    if np.any(np.diff(levels[order]) <= 0):
        raise CompressionError("two levels are equal")
    return levels, gains, order


def weak_levels(amplitudes, gains, limit=WEAK_LIMIT, floor=NUMERICAL_FLOOR):
    """Indices, lowest first, of the levels where the circuit is weakly nonlinear."""
    amplitudes, gains, order = _levels_and_gains(amplitudes, gains, minimum=3)
    if np.any(amplitudes <= 0) or np.any(gains == 0):
        raise CompressionError("amplitudes must be positive and gains non-zero")
    change = np.abs(gains[order] / gains[order[0]] - 1)
    count = 1
    while count < len(order) and change[count] <= limit:
        count += 1
    chosen = order[:count]
    moved = int(np.sum(change[:count] > floor))
    if moved < 2:
        raise CompressionError(f"{count} levels within {limit:g} of the lowest level's gain, {moved} of them "
                               f"beyond the floor {floor:g}; two are needed")
    return chosen


def intercept_dbm(c, source_ohms=SOURCE_OHMS):
    """Available power of the EMF 1/sqrt(|c|), the source-referred third-order intercept."""
    if not (np.isfinite(c) and c != 0):
        raise CompressionError("the cubic coefficient is zero or not finite")
    return available_power_dbm(1 / np.sqrt(abs(c)), source_ohms)


def cubic_fit(amplitudes, gains, limit=WEAK_LIMIT, floor=NUMERICAL_FLOOR):
    """Complex G0 and c of G(A) = G0 (1 + c A^2) over the weakly nonlinear levels.

    For y = a1 x + a3 x^3 driven by A cos(w t), G(A) = a1 + (3/4) a3 A^2, so c = (3/4) a3/a1.
    """
    chosen = weak_levels(amplitudes, gains, limit, floor)
    amplitude = np.asarray(amplitudes, dtype=float)[chosen]
    gain = np.asarray(gains, dtype=complex)[chosen]
    basis = np.column_stack([np.ones(len(amplitude)), amplitude ** 2])
    (g0, slope), *_ = np.linalg.lstsq(basis.astype(complex), gain, rcond=None)
    c = complex(slope / g0)
    return CubicFit(complex(g0), c, intercept_dbm(c), chosen)


def real_cubic_fit(amplitudes, gains, limit=WEAK_LIMIT, floor=NUMERICAL_FLOOR):
    """The same fit on |G| alone, over the same levels: |G(A)| = g0 (1 + c A^2), c real.

    It cannot see a change of phase, so where the cubic term stands near 90 degrees from
    the fundamental it reads the intercept far too high.
    """
    chosen = weak_levels(amplitudes, gains, limit, floor)
    amplitude = np.asarray(amplitudes, dtype=float)[chosen]
    magnitude = np.abs(np.asarray(gains)[chosen])
    basis = np.column_stack([np.ones(len(amplitude)), amplitude ** 2])
    (g0, slope), *_ = np.linalg.lstsq(basis, magnitude, rcond=None)
    c = float(slope / g0)
    return RealCubicFit(float(g0), c, intercept_dbm(c), chosen)


def first_crossing(levels, values, threshold=0.0):
    """Level at which values first fall to threshold, going up in level, interpolated linearly.

    The lowest level must lie above threshold, and some level at or below it.
    """
    levels, values, order = _levels_and_gains(levels, values)
    values = np.asarray(values, dtype=float)[order] - threshold
    levels = levels[order]
    if values[0] <= 0:
        raise CompressionError("already at or below the threshold at the lowest level")
    below = np.nonzero(values <= 0)[0]
    if len(below) == 0:
        raise CompressionError("no crossing within the sweep")
    index = below[0]
    fraction = values[index - 1] / (values[index - 1] - values[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def compression_point(levels, gains, drop_db=1.0):
    """Level at which |gain| has first fallen drop_db below its value at the lowest level.

    The drop in dB is interpolated linearly in `levels`, so pass the measure of level that
    the drop follows most nearly in proportion (input power for a whole amplifier, say).
    """
    levels, gains, order = _levels_and_gains(levels, gains)
    if np.any(gains == 0):
        raise CompressionError("a gain is zero")
    level_db = 20 * np.log10(np.abs(gains))
    return first_crossing(levels, level_db - level_db[order[0]] + drop_db)


def least_margin(*devices):
    """Least margin at each level over every device and instant.

    Each device is a sequence with one margin waveform per level, the levels in one order.
    """
    if not devices:
        raise CompressionError("no margin records")
    counts = {len(device) for device in devices}
    if len(counts) != 1 or counts == {0}:
        raise CompressionError("margin records are empty or hold unequal numbers of levels")
    least = []
    for records in zip(*devices):
        waves = [np.asarray(record, dtype=float) for record in records]
        if any(wave.size == 0 for wave in waves):
            raise CompressionError("an empty margin record")
        if not all(np.all(np.isfinite(wave)) for wave in waves):
            raise CompressionError("a margin record holds a value that is not finite")
        least.append(min(float(np.min(wave)) for wave in waves))
    return np.array(least)
