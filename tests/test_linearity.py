import numpy as np
import pytest

from lnameas.linearity import (Intercept, SpectrumError, available_power_dbm, iip3_dbm, last_window_iip3,
                               spectrum, third_order_slope, tone_amplitude, tone_emf, tone_pair, two_tone_iip3)

RATE = 1e6
POINTS = 1 << 14
RESOLUTION = RATE / POINTS


def record(tones, duration_points=POINTS):
    """Time axis of a coherent record: the last sample closes the period."""
    time = np.arange(duration_points + 1) / RATE
    return time, sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                     for frequency, amplitude, phase in tones)


@pytest.mark.parametrize("window", ["rect", "hann", "blackmanharris"])
def test_tone_amplitudes(window):
    first, second = 1000 * RESOLUTION, 1020 * RESOLUTION
    time, signal = record([(first, 0.3, 0.4), (second, 0.002, 1.1)])
    frequency, bins = spectrum(time, signal, window)
    assert tone_amplitude(frequency, bins, first, window) == pytest.approx(0.3, rel=1e-6)
    assert tone_amplitude(frequency, bins, second, window) == pytest.approx(0.002, rel=1e-4)


def test_off_bin_tone_with_blackman_harris():
    tone = 1000.37 * RESOLUTION
    time, signal = record([(tone, 1.0, 0.0)])
    frequency, bins = spectrum(time, signal, "blackmanharris")
    assert tone_amplitude(frequency, bins, tone) == pytest.approx(1.0, abs=0.002)


def test_non_uniform_time_is_resampled():
    # about 160 samples a period, as in the RF transients
    tone = 100 * RESOLUTION
    uniform, _ = record([])
    rng = np.random.default_rng(5)
    jitter = uniform + rng.uniform(-0.3, 0.3, len(uniform)) / RATE
    jitter[0], jitter[-1] = uniform[0], uniform[-1]
    signal = np.cos(2 * np.pi * tone * jitter)
    frequency, bins = spectrum(jitter, signal, "hann", points=len(uniform))
    assert tone_amplitude(frequency, bins, tone, "hann") == pytest.approx(1.0, rel=1e-3)


def cubic_iip3(a1, a3, first, second, amplitude):
    time, x = record([(first, amplitude, 0.0), (second, amplitude, 0.7)])
    y = a1 * x + a3 * x ** 3
    frequency, bins = spectrum(time, y)
    # x is the port voltage of a matched 100 ohm source, so the EMF is twice its amplitude
    return two_tone_iip3(frequency, bins, first, second, available_power_dbm(2 * amplitude))


@pytest.mark.parametrize("a3", [-2.0, 0.5])
def test_cubic_matches_closed_form_in_both_tone_orders(a3):
    a1 = 10.0
    intercept = np.sqrt(4 / 3 * abs(a1 / a3))
    expected = available_power_dbm(2 * intercept)
    first, second = 2000 * RESOLUTION, 2020 * RESOLUTION
    for pair in ((first, second), (second, first)):
        result = cubic_iip3(a1, a3, *pair, amplitude=0.05 * intercept)
        assert result.iip3_dbm == pytest.approx(expected, abs=0.2)
        assert result.first_dbm == pytest.approx(result.second_dbm, abs=0.01)


def test_available_power():
    # 1 V peak EMF into a matched 100 ohm load: 1.25 mW
    assert available_power_dbm(1.0) == pytest.approx(10 * np.log10(1.25), abs=1e-9)
    assert available_power_dbm(1.0, source_ohms=50) == pytest.approx(10 * np.log10(2.5), abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_side_in_both_orders(swap):
    # lower IM3 40 dB under its tone, upper 50 dB: IIP3 -10 + 20 and -10 + 25
    sides = [(1.0, 0.01), (1.0, 0.00316227766)]
    if swap:
        sides = sides[::-1]
    (first, im3_first), (second, im3_second) = sides
    result = iip3_dbm(first, second, im3_first, im3_second, -10.0)
    assert result.iip3_dbm == pytest.approx(10.0, abs=1e-6)
    assert sorted([result.first_dbm, result.second_dbm]) == [pytest.approx(10.0), pytest.approx(15.0)]


def test_worse_side_from_spectrum_in_both_orders():
    first, second = 2000 * RESOLUTION, 2020 * RESOLUTION
    lower, upper = 2 * first - second, 2 * second - first
    time, y = record([(first, 1.0, 0), (second, 1.0, 0), (lower, 0.01, 0), (upper, 0.001, 0)])
    frequency, bins = spectrum(time, y)
    for pair in ((first, second), (second, first)):
        assert two_tone_iip3(frequency, bins, *pair, 0.0).iip3_dbm == pytest.approx(20.0, abs=0.01)


def test_close_tones_raise():
    time, y = record([(1000 * RESOLUTION, 1.0, 0)])
    frequency, bins = spectrum(time, y)
    with pytest.raises(SpectrumError, match="lobes overlap"):
        two_tone_iip3(frequency, bins, 1000 * RESOLUTION, 1005 * RESOLUTION, 0.0)


@pytest.mark.parametrize("values", [(1, 1, 0, 1e-3), (1, 1, np.nan, 1e-3), (-1, 1, 1e-3, 1e-3)])
def test_bad_amplitudes_raise(values):
    with pytest.raises(SpectrumError, match="positive and finite"):
        iip3_dbm(*values, 0.0)


def test_bad_record_raises():
    with pytest.raises(SpectrumError, match="time must increase"):
        spectrum(np.zeros(32), np.zeros(32))
    with pytest.raises(SpectrumError, match="unknown window"):
        spectrum(np.arange(32.0), np.zeros(32), "kaiser")
    with pytest.raises(SpectrumError, match="one length"):
        spectrum(np.arange(32.0), np.zeros(31))


def test_cubic_products_rise_three_to_one():
    first, second = 2000 * RESOLUTION, 2020 * RESOLUTION
    low = cubic_iip3(10.0, -2.0, first, second, amplitude=0.01)
    high = cubic_iip3(10.0, -2.0, first, second, amplitude=0.02)
    low_dbm = available_power_dbm(0.02)
    high_dbm = available_power_dbm(0.04)
    assert third_order_slope((low_dbm, low), (high_dbm, high)) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_slope_follows_the_larger_product(swap):
    # the larger product rises 12 dB for 6 dB of input; the smaller one is ignored
    low_sides, high_sides = (1e-3, 1e-5), (3.981e-3, 1e-4)
    if swap:
        low_sides, high_sides = low_sides[::-1], high_sides[::-1]
    low = Intercept(0.0, 0.0, 0.0, *low_sides)
    high = Intercept(0.0, 0.0, 0.0, *high_sides)
    assert third_order_slope((-30.0, low), (-24.0, high)) == pytest.approx(2.0, abs=1e-3)


def test_slope_needs_rising_levels_and_products():
    low = Intercept(0.0, 0.0, 0.0, 1e-3, 1e-3)
    with pytest.raises(SpectrumError, match="above the first"):
        third_order_slope((-24.0, low), (-30.0, low))
    with pytest.raises(SpectrumError, match="positive"):
        third_order_slope((-30.0, low), (-24.0, Intercept(0.0, 0.0, 0.0)))


def test_tone_emf():
    # -35 dBm available from 100 ohm is 0.316 uW, so the peak EMF is sqrt(8 R P)
    assert tone_emf(-35.0) == pytest.approx(np.sqrt(8 * 100 * 10 ** -6.5), rel=1e-9)
    assert tone_emf(-35.0) == pytest.approx(0.0159054, rel=1e-5)
    assert available_power_dbm(tone_emf(-29.0)) == pytest.approx(-29.0, abs=1e-9)
    assert tone_emf(0.0, source_ohms=50) == pytest.approx(np.sqrt(0.4), rel=1e-9)


@pytest.mark.parametrize("level, ohms", [(np.nan, 100.0), (-35.0, 0.0), (-35.0, -100.0)])
def test_tone_emf_rejects_garbled_input(level, ohms):
    with pytest.raises(SpectrumError):
        tone_emf(level, ohms)


def test_tone_pair_on_the_spacing_grid():
    first, second = tone_pair(2449.9e6)
    assert (first, second) == (pytest.approx(2449.6e6), pytest.approx(2450.0e6))
    first, second = tone_pair(2450.0e6, 1e6)
    assert (first, second) == (pytest.approx(2450e6), pytest.approx(2451e6))
    for centre in (2434.83e6, 2449.6039e6, 2459.9e6):
        first, second = tone_pair(centre)
        assert second - first == pytest.approx(400e3)
        assert first <= centre < second
        assert first / 400e3 == pytest.approx(round(first / 400e3), abs=1e-6)


@pytest.mark.parametrize("centre, spacing", [(np.nan, 400e3), (2.45e9, 0.0), (2.45e9, -400e3), (1e5, 400e3)])
def test_tone_pair_rejects_garbled_input(centre, spacing):
    with pytest.raises(SpectrumError):
        tone_pair(centre, spacing)


def transient(tones, spacing, step, windows=1.5, seed=3):
    """A record of the given tones on ngspice-like uneven steps, with a start-up before its last window."""
    rng = np.random.default_rng(seed)
    time = np.arange(int(windows / spacing / step) + 1) * step
    time[1:-1] += rng.uniform(-0.1, 0.1, len(time) - 2) * step
    signal = sum(amplitude * np.cos(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in tones)
    start = time < (windows - 1) / spacing
    signal[start] *= np.linspace(0, 1, np.count_nonzero(start))
    return time, signal


def test_last_window_cubic_matches_closed_form():
    a1, a3 = 10.0, -2.0
    amplitude = 0.05 * np.sqrt(4 / 3 * abs(a1 / a3))
    spacing, first, second = 1e3, 100e3, 101e3
    step = 1 / (second * 150)
    time, x = transient([(first, amplitude, 0.0), (second, amplitude, 0.7)], spacing, step)
    expected = available_power_dbm(2 * np.sqrt(4 / 3 * abs(a1 / a3)))
    level = available_power_dbm(2 * amplitude)
    for pair in ((first, second), (second, first)):
        result = last_window_iip3(time, a1 * x + a3 * x ** 3, *pair, level, step)
        assert result.iip3_dbm == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("swap", [False, True])
def test_last_window_takes_the_worse_side(swap):
    spacing, first, second = 1e3, 100e3, 101e3
    lower, upper = 2 * first - second, 2 * second - first
    products = [(lower, 0.01, 0.3), (upper, 0.001, 1.2)]
    if swap:
        products = [(lower, 0.001, 0.3), (upper, 0.01, 1.2)]
    step = 1 / (upper * 150)
    time, signal = transient([(first, 1.0, 0.0), (second, 1.0, 0.5), *products], spacing, step)
    # the larger product is 40 dB under its tone, so IIP3 is 20 dB over the tone level
    result = last_window_iip3(time, signal, first, second, -10.0, step)
    assert result.iip3_dbm == pytest.approx(10.0, abs=0.02)
    assert max(result.first_dbm, result.second_dbm) == pytest.approx(20.0, abs=0.02)


def test_last_window_rejects_short_or_garbled_records():
    spacing, first, second = 1e3, 100e3, 101e3
    step = 1 / (second * 40)
    time, signal = transient([(first, 1.0, 0.0), (second, 1.0, 0.0)], spacing, step, windows=0.9)
    with pytest.raises(SpectrumError, match="shorter than one window"):
        last_window_iip3(time, signal, first, second, -10.0, step)
    time, signal = transient([(first, 1.0, 0.0), (second, 1.0, 0.0)], spacing, step)
    garbled = signal.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(SpectrumError, match="finite"):
        last_window_iip3(time, garbled, first, second, -10.0, step)
    with pytest.raises(SpectrumError, match="increase"):
        last_window_iip3(time[::-1], signal, first, second, -10.0, step)
    with pytest.raises(SpectrumError, match="one length"):
        last_window_iip3(time, signal[:-1], first, second, -10.0, step)
