import pathlib
import sys

import numpy as np
import pytest

from lnameas.compression import (WEAK_LIMIT, CompressionError, compression_point, cubic_fit, emf_amplitude,
                                 first_crossing, fundamental, intercept_dbm, least_margin, real_cubic_fit,
                                 weak_levels)
from lnameas.linearity import available_power_dbm

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import compression as bench  # noqa: E402

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
LEVELS_DBM = np.array([-40.0, -30.0, -27.0, -24.0, -21.0, -18.0, -15.0, -12.0])


def uneven_record(periods, steps, seed=3, start=0.0):
    """Time axis with about `steps` points a period, jittered the way ngspice places its own steps."""
    rng = np.random.default_rng(seed)
    count = periods * steps
    base = start + PERIOD * np.arange(count + 1) / steps
    jitter = base + rng.uniform(-0.3, 0.3, count + 1) * PERIOD / steps
    jitter[0], jitter[-1] = base[0], base[-1]
    return jitter


def cubic_gains(c, g0=2.0 - 3.0j, levels_dbm=LEVELS_DBM):
    emf = np.array([emf_amplitude(level) for level in levels_dbm])
    return emf, g0 * (1 + c * emf ** 2)


# complex fundamental

def test_fundamental_of_a_sine_with_known_amplitude_and_phase():
    time = uneven_record(periods=6, steps=400, start=0.3e-9)
    phase = np.radians(40.0)
    signal = 0.37 * np.cos(2 * np.pi * FREQUENCY * time + phase) + 0.05 * np.cos(6 * np.pi * FREQUENCY * time) + 0.2
    tone = fundamental(time, signal, FREQUENCY)
    assert abs(tone) == pytest.approx(0.37, rel=1e-4)
    assert np.degrees(np.angle(tone)) == pytest.approx(40.0, abs=0.02)


def test_sine_source_reads_minus_ninety_degrees():
    time = uneven_record(periods=4, steps=150)
    tone = fundamental(time, 0.1 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)
    assert abs(tone) == pytest.approx(0.1, rel=1e-3)
    assert np.degrees(np.angle(tone)) == pytest.approx(-90.0, abs=0.05)


def test_fundamental_takes_whole_periods_at_the_end():
    # a record of 5.4 periods whose first 1.2 periods hold a different tone
    time = np.linspace(0, 5.4 * PERIOD, 5000)
    signal = np.where(time < 1.2 * PERIOD, 2.0, 1.0) * np.cos(2 * np.pi * FREQUENCY * time)
    assert abs(fundamental(time, signal, FREQUENCY, periods=4)) == pytest.approx(1.0, rel=1e-4)
    assert abs(fundamental(time, signal, FREQUENCY)) > 1.05


def test_gain_ratio_cancels_the_sampling():
    time = uneven_record(periods=8, steps=40)
    drive = 0.2 * np.sin(2 * np.pi * FREQUENCY * time)
    output = 1.5 * np.sin(2 * np.pi * FREQUENCY * time + np.radians(120))
    gain = fundamental(time, output, FREQUENCY) / fundamental(time, drive, FREQUENCY)
    assert abs(gain) == pytest.approx(7.5, rel=2e-3)
    assert np.degrees(np.angle(gain)) == pytest.approx(120.0, abs=0.1)


@pytest.mark.parametrize("mangle", ["nan", "short", "unequal", "backwards", "too_many_periods"])
def test_fundamental_refuses_bad_records(mangle):
    time = np.linspace(0, 3 * PERIOD, 300)
    signal = np.cos(2 * np.pi * FREQUENCY * time)
    periods = None
    if mangle == "nan":
        signal[40] = np.nan
    elif mangle == "short":
        time, signal = time[:2], signal[:2]
    elif mangle == "unequal":
        signal = signal[:-1]
    elif mangle == "backwards":
        time = time[::-1]
    else:
        periods = 4
    with pytest.raises(CompressionError):
        fundamental(time, signal, FREQUENCY, periods)


# cubic fits

def test_emf_amplitude_inverts_available_power():
    for level in (-40.0, -4.0, 3.0):
        assert available_power_dbm(emf_amplitude(level)) == pytest.approx(level, abs=1e-9)
    # 0 dBm from 100 ohm is 0.894 V peak
    assert emf_amplitude(0.0) == pytest.approx(np.sqrt(0.8), rel=1e-12)


@pytest.mark.parametrize("c", [-3.0, 3.0, -3.0j, 2.0 * np.exp(1j * np.radians(100))])
def test_complex_fit_returns_c_and_its_sign(c):
    emf, gains = cubic_gains(c)
    fit = cubic_fit(emf, gains)
    assert fit.c == pytest.approx(c, rel=1e-6)
    assert fit.g0 == pytest.approx(2.0 - 3.0j, rel=1e-9)
    assert fit.iip3_dbm == pytest.approx(available_power_dbm(1 / np.sqrt(abs(c))), abs=1e-6)


def test_intercept_of_a_known_cubic():
    # y = a1 x + a3 x^3 with a1 = 10, a3 = -4 V^-2: c = -0.3, intercept EMF 1.826 V, 6.2 dBm
    c = 0.75 * -4.0 / 10.0
    assert intercept_dbm(c) == pytest.approx(10 * np.log10((1 / 0.3) / 800 / 1e-3), abs=1e-9)
    assert intercept_dbm(c) == pytest.approx(6.198, abs=1e-3)
    assert intercept_dbm(-c) == intercept_dbm(c)


def test_gain_only_fit_reads_too_good_when_c_is_at_ninety_degrees():
    c = 3.0j
    emf, gains = cubic_gains(c)
    fit = cubic_fit(emf, gains)
    gain_only = real_cubic_fit(emf, gains)
    assert np.degrees(np.angle(fit.c)) == pytest.approx(90.0, abs=1e-6)
    assert list(gain_only.levels) == list(fit.levels)
    assert gain_only.iip3_dbm - fit.iip3_dbm > 6.0
    # magnitude barely moves, so the gain-only cubic is small and positive
    assert 0 < gain_only.c < 0.2 * abs(c)


def test_gain_only_fit_agrees_for_a_real_cubic():
    emf, gains = cubic_gains(-3.0)
    assert real_cubic_fit(emf, gains).c == pytest.approx(-3.0, rel=0.02)


def test_fit_stops_at_the_limit_in_either_order():
    emf, gains = cubic_gains(-3.0)
    chosen = weak_levels(emf, gains)
    change = np.abs(gains / gains[0] - 1)
    assert np.all(change[chosen] <= WEAK_LIMIT)
    assert len(chosen) >= 4
    assert len(chosen) < len(emf)
    shuffled = np.array([5, 0, 7, 2, 6, 1, 3, 4])
    again = weak_levels(emf[shuffled], gains[shuffled])
    assert sorted(emf[shuffled][again]) == sorted(emf[chosen])
    assert cubic_fit(emf[::-1], gains[::-1]).c == pytest.approx(-3.0, rel=1e-6)


def test_fit_ignores_strong_levels_beyond_the_limit():
    emf, gains = cubic_gains(-3.0)
    # the top levels bend away hard, as past compression
    gains = gains * np.where(emf > 0.07, 0.5, 1.0)
    assert cubic_fit(emf, gains).c == pytest.approx(-3.0, rel=1e-6)


@pytest.mark.parametrize("mangle", ["nan", "two_levels", "unequal", "no_change", "repeated"])
def test_fit_refuses_bad_input(mangle):
    emf, gains = cubic_gains(-3.0)
    if mangle == "nan":
        gains[3] = np.nan
    elif mangle == "two_levels":
        emf, gains = emf[:2], gains[:2]
    elif mangle == "unequal":
        gains = gains[:-1]
    elif mangle == "no_change":
        # every change below the numerical floor
        gains = np.full(len(emf), 2.0 - 3.0j) * (1 + 1e-5 * np.arange(len(emf)))
    else:
        emf[2] = emf[1]
    with pytest.raises(CompressionError):
        cubic_fit(emf, gains)
    with pytest.raises(CompressionError):
        real_cubic_fit(emf, gains)


def test_fit_needs_two_levels_beyond_the_floor():
    # with c = -3, -37 dBm moves 0.00048 and -15 dBm lies beyond the limit
    emf, gains = cubic_gains(-3.0, levels_dbm=np.array([-40.0, -37.0, -25.0, -15.0]))
    with pytest.raises(CompressionError):
        cubic_fit(emf, gains)
    emf, gains = cubic_gains(-3.0, levels_dbm=np.array([-40.0, -30.0, -25.0, -15.0]))
    assert cubic_fit(emf, gains).c == pytest.approx(-3.0, rel=1e-6)


# 1 dB compression and triode crossings

def test_known_compression_point_in_either_order():
    # a real cubic compresses 1 dB where 1 + c A^2 = 10^(-1/20)
    c = -3.0
    expected = available_power_dbm(np.sqrt((1 - 10 ** (-1 / 20)) / abs(c)))
    levels = np.arange(-30.0, -5.0, 4.0)
    emf = np.array([emf_amplitude(level) for level in levels])
    gains = (1 - 2j) * (1 + c * emf ** 2)
    power = 10 ** (levels / 10)
    # in power the drop is nearly straight, so 4 dB steps read within 0.05 dB
    assert 10 * np.log10(compression_point(power, gains)) == pytest.approx(expected, abs=0.05)
    assert 10 * np.log10(compression_point(power[::-1], gains[::-1])) == pytest.approx(expected, abs=0.05)
    # in EMF amplitude squared it is the same answer
    assert compression_point(emf ** 2, gains) == pytest.approx(emf_amplitude(expected) ** 2, rel=0.02)


def test_compression_point_is_the_first_fall_not_the_last():
    levels = np.array([-30.0, -20.0, -10.0, 0.0, 10.0])
    # 1.5 dB down at -10 dBm, back up at 0 dBm, down again at 10 dBm
    gains = 10 ** (np.array([0.0, -0.5, -1.5, -0.2, -3.0]) / 20)
    assert compression_point(levels, gains) == pytest.approx(-15.0, abs=1e-9)
    assert compression_point(levels[[3, 0, 4, 2, 1]], gains[[3, 0, 4, 2, 1]]) == pytest.approx(-15.0, abs=1e-9)


def test_known_triode_crossing():
    # margin 0.3 V less 2 V/V of amplitude, zero at 0.15 V
    amplitude = np.array([0.01, 0.05, 0.1, 0.2, 0.3])
    margin = 0.3 - 2 * amplitude
    assert first_crossing(amplitude, margin) == pytest.approx(0.15, abs=1e-12)
    assert first_crossing(amplitude[::-1], margin[::-1]) == pytest.approx(0.15, abs=1e-12)


def test_least_margin_picks_the_worse_device_in_either_order():
    first = [np.array([0.30, 0.25]), np.array([0.20, -0.05]), np.array([0.10, 0.02])]
    second = [np.array([0.28, 0.31]), np.array([0.12, 0.18]), np.array([-0.20, 0.05])]
    expected = [0.25, -0.05, -0.20]
    assert least_margin(first, second) == pytest.approx(expected)
    assert least_margin(second, first) == pytest.approx(expected)


@pytest.mark.parametrize("margin", [[0.3, 0.2, 0.1], [-0.1, 0.2, -0.3], [0.3, np.nan, -0.1]])
def test_crossing_refuses_no_crossing_or_garbled_input(margin):
    with pytest.raises(CompressionError):
        first_crossing([0.01, 0.1, 0.2], margin)


def test_crossing_refuses_too_few_or_unequal_levels():
    with pytest.raises(CompressionError):
        first_crossing([0.1], [-0.1])
    with pytest.raises(CompressionError):
        first_crossing([0.1, 0.2, 0.3], [0.2, -0.1])
    with pytest.raises(CompressionError):
        compression_point([-20.0], [1.0])


def test_least_margin_refuses_unequal_or_garbled_records():
    with pytest.raises(CompressionError):
        least_margin([np.array([0.1])], [np.array([0.1]), np.array([0.2])])
    with pytest.raises(CompressionError):
        least_margin([np.array([0.1, np.nan])])
    with pytest.raises(CompressionError):
        least_margin([np.array([])])
    with pytest.raises(CompressionError):
        least_margin()


# resonator at centre and its equivalent


def wired_bvd(frequency_hz, temperature_c):
    """Bond wires and BVD between the pads, in closed form from the bench values."""
    s = 2j * np.pi * frequency_hz
    l1 = 239.8e-9 * (1 + 38e-6 * (temperature_c - 27))
    motional = 3.65 + s * l1 + 1 / (s * 18.0e-15)
    return 2 * (0.51 + s * 1e-9) + 1 / (s * 0.40e-12 + 1 / motional)


@pytest.fixture
def header(tmp_path):
    def write(temperature_c):
        path = tmp_path / f"header_{temperature_c}.spice"
        path.write_text(f"* corner\n.temp {temperature_c}\n")
        return {"header": path}

    return write


@pytest.mark.parametrize("temperature_c", [27, 85])
@pytest.mark.parametrize("frequency_hz", [2.40e9, 2.45e9])
def test_resonator_impedance_against_closed_form(tmp_path, header, temperature_c, frequency_hz):
    impedance = bench.resonator_impedance(header(temperature_c), frequency_hz, tmp_path / "run")
    assert impedance == pytest.approx(wired_bvd(frequency_hz, temperature_c), rel=1e-6)


def test_resonator_drifts_with_temperature(tmp_path, header):
    # near centre the reactance moves by tens of ohms between -40 and 85 C
    cold = bench.resonator_impedance(header(-40), 2.45e9, tmp_path / "cold")
    hot = bench.resonator_impedance(header(85), 2.45e9, tmp_path / "hot")
    assert abs(hot - cold) == pytest.approx(abs(wired_bvd(2.45e9, 85) - wired_bvd(2.45e9, -40)), rel=1e-4)
    assert abs(hot - cold) > 10


def equivalent_impedance(network, frequency_hz):
    """Series R and L or C between the load nodes, read back from the equivalent's lines."""
    values = {line.split()[0]: float(line.split()[3]) for line in network.splitlines()
              if line.split()[0] in ("rseries", "lseries", "cseries")}
    s = 2j * np.pi * frequency_hz
    reactive = s * values["lseries"] if "lseries" in values else 1 / (s * values["cseries"])
    return values["rseries"] + reactive


@pytest.mark.parametrize("impedance", [16.0 + 197.0j, 40.0 - 300.0j])
def test_equivalent_matches_the_impedance(impedance):
    network = bench.equivalent(impedance, 2.45e9)
    assert equivalent_impedance(network, 2.45e9) == pytest.approx(impedance, rel=1e-7)
    assert ("lseries" in network) == (impedance.imag > 0)
    assert network.count("cpad_") == 2


def test_equivalent_refuses_a_resistance_that_is_not_positive():
    with pytest.raises(bench.BenchError):
        bench.equivalent(-1.0 + 100j, 2.45e9)


# weak-only sweep of the bench, with stand-in level runs


def stand_in(monkeypatch, c, fifth=0.0):
    """Replace the bench's simulations by a known circuit; returns the list of levels run."""
    run = []

    def level_run(env, code, centre_hz, network, level_dbm, folder, settle_s, periods, steps_per_period):
        run.append(level_dbm)
        emf = emf_amplitude(level_dbm)
        gain = (2.0 - 3.0j) * (1 + c * emf ** 2 + fifth * emf ** 4)
        margin = np.full(8, 0.3 - emf)
        tones = {"vout": gain * emf, "vemf": complex(emf), "vx": 0.5 * gain * emf}
        return tones, {name: margin for name in bench.MARGINS}

    monkeypatch.setattr(bench, "level_run", level_run)
    monkeypatch.setattr(bench, "resonator_impedance", lambda env, frequency_hz, folder: 20.0 + 100.0j)
    monkeypatch.setattr(bench, "ac_gain", lambda env, code, centre_hz, network, folder: 2.0 - 3.0j)
    monkeypatch.setattr(bench, "pad_lines", lambda: ["cpad_p x_p 0 100f", "cpad_n x_n 0 100f"])
    return run


@pytest.mark.parametrize("c", [-0.6 + 0.4j, 0.5 - 0.5j])
def test_weak_only_sweep_gives_the_cubic_of_the_whole_sweep(monkeypatch, tmp_path, c):
    run = stand_in(monkeypatch, c, fifth=-0.3)
    whole = bench.compression({}, 8, FREQUENCY, tmp_path / "whole")
    whole_levels = list(run)
    run.clear()
    weak = bench.compression({}, 8, FREQUENCY, tmp_path / "weak", weak_only=True)

    assert weak.c == whole.c
    assert weak.cubic_iip3_dbm == whole.cubic_iip3_dbm
    assert list(weak.fit_levels_dbm) == list(whole.fit_levels_dbm)
    # the sweep ends at the first level past the weak range, or the one after it
    beyond = sorted(whole_levels).index(max(whole.fit_levels_dbm)) + 1
    assert sorted(run) in (sorted(whole_levels)[:beyond + 1], sorted(whole_levels)[:beyond + 2])
    assert len(run) < len(whole_levels)


def test_weak_only_sweep_runs_a_likely_last_level_alone(monkeypatch, tmp_path):
    # c = 0.5/V^2 moves the gain by 0.005 at -19 dBm and 0.013 at -15 dBm
    run = stand_in(monkeypatch, 0.5)
    result = bench.compression({}, 8, FREQUENCY, tmp_path / "weak", weak_only=True)
    assert sorted(run) == [-40.0, -33.0, -29.0, -26.0, -23.0, -19.0, -15.0]
    assert result.fit_levels_dbm[-1] == -19.0


def test_weak_only_sweep_of_a_starved_circuit_adds_levels_below(monkeypatch, tmp_path):
    # compressing at -33 dBm already, as the follower does with the sink fault
    run = stand_in(monkeypatch, -60.0)
    result = bench.compression({}, 8, FREQUENCY, tmp_path / "weak", weak_only=True)
    assert sorted(run) == [-55.0, -50.0, -45.0, -40.0, -33.0]
    assert result.fit_levels_dbm[0] == -55.0
    assert abs(result.c + 60.0) < 0.5


def test_weak_only_sweep_fails_where_no_level_is_weak(monkeypatch, tmp_path):
    stand_in(monkeypatch, -2e4)
    with pytest.raises(CompressionError):
        bench.compression({}, 8, FREQUENCY, tmp_path / "weak", weak_only=True)
