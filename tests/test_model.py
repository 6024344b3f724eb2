"""The Verilog-A model compiled by OpenVAF, against closed forms and the bench's own resonator network."""
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import lna_model  # noqa: E402
from lna_bench import BenchError  # noqa: E402
from lnameas.linearity import tone_emf, tone_pair  # noqa: E402
from lnameas.raw import RawError  # noqa: E402
from lnameas.runner import run_deck  # noqa: E402
from lnameas.wrdata import WrdataError, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = np.linspace(2.38e9, 2.52e9, 2801)

# every value away from its default, so a swapped or dropped parameter shows
DISTINCT = {
    "r_in": 42.0, "l_in": 7.1e-9, "c_in": 0.61e-12, "vn2": 2.3e-18, "gm": 14.5e-3, "k3": -7.0,
    "r_load": 640.0, "l_load": 23e-9, "c_load": 171e-15, "g_follower": 0.22e-3, "c_follower": 27e-15,
    "c_bank": 540e-15, "c_pad": 93e-15, "l_wire": 1.15e-9, "r_wire": 0.62, "c0": 0.43e-12,
    "l1": 236.5e-9, "c1": 18.3e-15, "r1": 4.1, "tc1": 45e-6, "tnom": 20.0, "a_f": 0.83,
}

# bench values of the pads, bond wires and resonator
BENCH_PARTS = {"c_pad": 100e-15, "l_wire": 1e-9, "r_wire": 0.51, "c0": 0.40e-12, "l1": 239.8e-9,
               "c1": 18.0e-15, "r1": 3.65, "tc1": 38e-6, "tnom": 27.0}

# a broad load and a damped resonator, so a two-tone settles within a few nanoseconds
BROAD = dict(DISTINCT, r_in=50.0, l_in=3e-9, c_in=1.406e-12, r_load=300.0, l_load=3e-9, c_load=1.0e-12,
             c_follower=20e-15, c_bank=200e-15, c_pad=100e-15, c0=10e-15, r1=10e3)


@pytest.fixture(scope="module")
def spiceinit(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH, so the model cannot be compiled")
    osdi = tmp_path_factory.mktemp("osdi") / "lna_baw.osdi"
    done = subprocess.run(["openvaf", "--target_cpu", "generic", str(lna_model.SOURCE), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        pytest.fail(f"openvaf failed on {lna_model.SOURCE.name}:\n{done.stdout}{done.stderr}")
    return lna_model.standalone_spiceinit(osdi)


def temperature_header(folder, celsius):
    header = pathlib.Path(folder) / "header.spice"
    header.write_text(f".temp {celsius}\n")
    return header


def side_network(parameters, frequency, celsius=27.0):
    """Control node, input and load node of one side: (Zc, Zin, Yx)."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z_c = 1 / (s * p["c_in"])
    z_in = p["r_in"] + s * p["l_in"] + z_c
    l1 = p["l1"] * (1 + p["tc1"] * (celsius - p["tnom"]))
    z_bvd = 1 / (s * p["c0"] + 1 / (p["r1"] + s * l1 + 1 / (s * p["c1"])))
    # in the differential mode the resonator's middle is a virtual ground, so each side sees half of it
    y_x = (1 / p["r_load"] + 1 / (s * p["l_load"]) + p["g_follower"]
           + s * (p["c_load"] + p["c_follower"] + p["c_bank"] + p["c_pad"])
           + 1 / (p["r_wire"] + s * p["l_wire"] + z_bvd / 2))
    return z_c, z_in, y_x


def closed_gain(parameters, frequency, celsius=27.0):
    z_c, z_in, y_x = side_network(parameters, frequency, celsius)
    return -parameters["a_f"] * parameters["gm"] * (z_c / z_in) / y_x


def closed_iip3(parameters, first, second, tone_dbm):
    """IIP3 of the pure cubic at two tones, with the tones' own compression or expansion."""
    emf = tone_emf(tone_dbm) / 2

    def control(frequency):
        z_c, z_in, _ = side_network(parameters, frequency)
        return abs(z_c / (50 + z_in)) * emf

    def load(frequency):
        return abs(parameters["a_f"] * parameters["gm"] / side_network(parameters, frequency)[2])

    k3 = parameters["k3"]
    a1, a2 = control(first), control(second)
    lower, upper = 2 * first - second, 2 * second - first
    tone1 = load(first) * a1 * abs(1 + 0.75 * k3 * (a1 ** 2 + 2 * a2 ** 2))
    tone2 = load(second) * a2 * abs(1 + 0.75 * k3 * (a2 ** 2 + 2 * a1 ** 2))
    product_lower = load(lower) * 0.75 * abs(k3) * a1 ** 2 * a2
    product_upper = load(upper) * 0.75 * abs(k3) * a2 ** 2 * a1
    return min(tone_dbm + 10 * np.log10(tone1 / product_lower), tone_dbm + 10 * np.log10(tone2 / product_upper))


def notch(frequency, response):
    """Least gain below the passband peak."""
    level = np.abs(response)
    below = frequency < frequency[np.argmax(level)]
    return frequency[below][np.argmin(level[below])]


def bench_network(parameters, folder, header, spiceinit):
    """Gain of the model's parts as plain elements, with the bench's baw_module in place of the model's own."""
    p = parameters
    sides = []
    for side in ("p", "n"):
        sides.append(f"""
rin_{side} port_{side} a_{side} {p['r_in']:.12g}
lin_{side} a_{side} c_{side} {p['l_in']:.12g}
cin_{side} c_{side} 0 {p['c_in']:.12g}
gm_{side} x_{side} 0 c_{side} 0 {p['gm']:.12g}
rload_{side} x_{side} 0 {p['r_load']:.12g}
lload_{side} x_{side} 0 {p['l_load']:.12g}
cload_{side} x_{side} 0 {p['c_load']:.12g}
rfollower_{side} x_{side} 0 {1 / p['g_follower']:.12g}
cfollower_{side} x_{side} 0 {p['c_follower']:.12g}
cbank_{side} x_{side} 0 {p['c_bank']:.12g}
efollower_{side} out_{side} 0 x_{side} 0 {p['a_f']:.12g}""")
    deck = f"""Bench network of the model's parts
.include {header}
.include {ROOT}/bench/env/lna_env.spice
.include {ROOT}/bench/env/lna_source.spice
{"".join(sides)}
xbaw x_p x_n baw_module
xmixer out_p out_n mixer_load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {len(BAND)} {BAND[0]:.12g} {BAND[-1]:.12g}
let gain = (v(out_p)-v(out_n))/(v(port_p)-v(port_n))
wrdata gain.txt gain
.endc
.end
"""
    folder = pathlib.Path(folder)
    run_deck(deck, folder, spiceinit=spiceinit)
    return read_wrdata(folder / "gain.txt")["gain"]


def test_defaults_are_the_bench_values():
    defaults = lna_model.default_parameters()
    for name, value in BENCH_PARTS.items():
        assert defaults[name] == pytest.approx(value, rel=1e-12), name


def test_bare_model_card_uses_the_same_defaults(tmp_path, spiceinit):
    defaults = lna_model.default_parameters()
    frequencies = np.array([2.40e9, 2.45e9, 2.50e9])
    written = lna_model.gain(defaults, frequencies, tmp_path, spiceinit=spiceinit)
    bare = lna_model.deck(defaults, "LNA model with a bare card", "").replace(
        lna_model.model_card(defaults), ".model lna lna_baw")
    bare = bare.replace(".end\n", """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 2.40e9 2.50e9
let gain = (v(out_p)-v(out_n))/(v(port_p)-v(port_n))
wrdata bare.txt gain
.endc
.end
""")
    run_deck(bare, tmp_path / "bare", spiceinit=spiceinit)
    assert read_wrdata(tmp_path / "bare" / "bare.txt")["gain"] == pytest.approx(written, rel=1e-9)


@pytest.mark.parametrize("frequencies", [
    np.linspace(2.38e9, 2.52e9, 29),
    np.array([2.38e9, 2.4102e9, 2.433e9, 2.4499e9, 2.471e9, 2.52e9]),
], ids=["grid", "list"])
def test_gain_matches_closed_form(tmp_path, spiceinit, frequencies):
    model = lna_model.gain(DISTINCT, frequencies, tmp_path, spiceinit=spiceinit)
    expected = closed_gain(DISTINCT, frequencies)
    assert np.max(np.abs(20 * np.log10(np.abs(model / expected)))) <= 0.01
    assert np.max(np.abs(np.angle(model / expected, deg=True))) <= 0.1


@pytest.mark.parametrize("celsius", [27, 85])
def test_resonator_matches_bench_network(tmp_path, spiceinit, celsius):
    header = temperature_header(tmp_path, celsius)
    parameters = lna_model.default_parameters()
    model = lna_model.gain(parameters, BAND, tmp_path / "model", header=header, spiceinit=spiceinit)
    bench = bench_network(parameters, tmp_path / "bench", header, spiceinit)
    assert np.max(np.abs(20 * np.log10(np.abs(model / bench)))) <= 0.05
    assert abs(notch(BAND, model) - notch(BAND, bench)) <= 0.1e6


def test_resonator_drifts_with_temperature(tmp_path, spiceinit):
    parameters = lna_model.default_parameters()
    cold = lna_model.gain(parameters, BAND, tmp_path / "cold", header=temperature_header(tmp_path, 27),
                          spiceinit=spiceinit)
    hot = lna_model.gain(parameters, BAND, tmp_path / "hot", header=temperature_header(tmp_path, 85),
                         spiceinit=spiceinit)
    # 38 ppm/K on L1 moves the notch down by about 2.6 MHz over 58 K
    assert notch(BAND, hot) - notch(BAND, cold) == pytest.approx(-2.6e6, abs=0.3e6)


@pytest.mark.parametrize("celsius", [27, 85])
def test_noise_figure_from_input_noise(tmp_path, spiceinit, celsius):
    header = temperature_header(tmp_path, celsius)
    nf = lna_model.noise_figure(DISTINCT, 2.45e9, tmp_path, header=header, spiceinit=spiceinit)
    expected = 10 * np.log10(1 + DISTINCT["vn2"] / (4 * BOLTZMANN * 290 * 50))
    assert nf == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("k3", [-100.0, 100.0])
def test_two_tone_of_a_known_cubic(tmp_path, spiceinit, k3):
    parameters = dict(BROAD, k3=k3)
    # 60 steps a period read within 0.06 dB of the closed form here, 150 within 0.01 dB
    low, high, slope = lna_model.two_tone(parameters, 2.45e9, tmp_path, spiceinit=spiceinit,
                                          settle_s=20e-9, steps_per_period=60)
    first, second = tone_pair(2.45e9)
    for level, result in zip(lna_model.LEVELS_DBM, (low, high)):
        assert result.iip3_dbm == pytest.approx(closed_iip3(parameters, first, second, level), abs=0.3)
    assert slope == pytest.approx(3, abs=0.1)


@pytest.mark.parametrize("change", [
    {"drop": "gm"},
    {"add": "gain_db"},
    {"set": ("k3", float("nan"))},
    {"set": ("r_load", "500")},
], ids=["missing", "unknown", "not_finite", "not_a_number"])
def test_bad_parameters_raise(tmp_path, change):
    parameters = lna_model.default_parameters()
    if "drop" in change:
        del parameters[change["drop"]]
    if "add" in change:
        parameters[change["add"]] = 1.0
    if "set" in change:
        name, value = change["set"]
        parameters[name] = value
    with pytest.raises(BenchError):
        lna_model.gain(parameters, [2.45e9], tmp_path)
    with pytest.raises(BenchError):
        lna_model.two_tone(parameters, 2.45e9, tmp_path)
    assert not any(tmp_path.iterdir()), "a deck was run with bad parameters"


def fake_run(writes):
    """A stand-in for run_deck that writes the given files into the run folder and runs nothing."""
    def run(deck, folder, name="run.sp", spiceinit=None, env=None, may_fail=()):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for file, text in writes.items():
            (folder / file).write_text(text)
        return ""
    return run


GOOD_TRANSFER = "frequency h h\n2.449e9 1 0\n2.45e9 1 0\n2.451e9 1 0\n"


@pytest.mark.parametrize("runner, writes, error", [
    ("gain", {}, FileNotFoundError),
    ("gain", {"gain_0.txt": "frequency gain gain\n2.45e9 0.5 garbled\n"}, WrdataError),
    ("gain", {"gain_0.txt": "frequency gain gain\n2.46e9 0.5 0.1\n"}, BenchError),
    ("noise", {}, FileNotFoundError),
    ("noise", {"transfer.txt": GOOD_TRANSFER}, FileNotFoundError),
    ("noise", {"transfer.txt": GOOD_TRANSFER, "noise.raw": "Title: x\nPlotname: y\n"}, RawError),
    ("two_tone", {}, FileNotFoundError),
    ("two_tone", {"twotone.txt": "time vout\n0 1\n1e-9\n"}, WrdataError),
])
def test_bad_output_files_raise(tmp_path, monkeypatch, runner, writes, error):
    monkeypatch.setattr(lna_model, "run_deck", fake_run(writes))
    parameters = lna_model.default_parameters()
    with pytest.raises(error):
        if runner == "gain":
            lna_model.gain(parameters, [2.45e9], tmp_path)
        elif runner == "noise":
            lna_model.noise_figure(parameters, 2.45e9, tmp_path)
        else:
            lna_model.two_tone(parameters, 2.45e9, tmp_path)
