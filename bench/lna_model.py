"""Decks and runs of the Verilog-A model lna_baw between the bench's port plane and its outputs."""
import concurrent.futures
import math
import numbers
import pathlib
import re

import numpy as np

from lna_bench import ROOT, BenchError, control, read_wrdata, run_deck
from lnameas.linearity import TONE_SPACING_HZ, last_window_iip3, third_order_slope, tone_emf, tone_pair
from lnameas.noise import noise_figure_db
from lnameas.raw import read_raw_ascii

SOURCE = ROOT / "model" / "lna_baw.va"
OSDI = ROOT / "build" / "model" / "lna_baw.osdi"

PARAMETERS = ("r_in", "l_in", "c_in", "vn2", "gm", "k3", "r_load", "l_load", "c_load", "g_follower",
              "c_follower", "c_bank", "c_pad", "l_wire", "r_wire", "c0", "l1", "c1", "r1", "tc1", "tnom", "a_f")

LEVELS_DBM = (-35.0, -29.0)
STEPS_PER_PERIOD = 150

# At the default parameters the slowest differential mode is the passband itself (2449 MHz,
# loaded Q near 270, time constant 35 ns), so 400 ns of settling leaves the start-up
# transient about 100 dB down. Settled for 100 ns, 200 ns, 400 ns and 1.2 us, the model read
# an IIP3 of -8.70, -4.05, -3.517 and -3.514 dBm. A fitted model with a narrower passband
# needs settle_s raised in proportion.
SETTLE_S = 400e-9


def default_parameters():
    """The defaults written in the Verilog-A source, by name."""
    found = dict(re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", SOURCE.read_text()))
    if set(found) != set(PARAMETERS):
        raise BenchError(f"{SOURCE.name} declares {sorted(found)}, not the parameters {sorted(PARAMETERS)}")
    return {name: float(found[name]) for name in PARAMETERS}


def standalone_spiceinit(osdi=OSDI):
    """Start-up file for runs outside signoff, which load the compiled model themselves."""
    return f"set num_threads=1\nosdi '{pathlib.Path(osdi).resolve()}'\n"


def model_card(parameters):
    problems = []
    unknown = sorted(set(parameters) - set(PARAMETERS))
    missing = [name for name in PARAMETERS if name not in parameters]
    if unknown:
        problems.append("unknown " + ", ".join(unknown))
    if missing:
        problems.append("missing " + ", ".join(missing))
    if problems:
        raise BenchError("model parameters: " + "; ".join(problems))

    values = []
    for name in PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise BenchError(f"model parameter {name} = {value!r} is not a finite number")
        values.append(f"+ {name}={float(value):.12g}")
    return ".model lna lna_baw\n" + "\n".join(values)


def deck(parameters, title, body, header=None):
    """The balanced bench source, one lna_baw from the port plane to the outputs, and the mixer load."""
    lines = [
        title,
        f".include {header}" if header else ".temp 27",
        f".include {ROOT}/bench/env/lna_env.spice",
        f".include {ROOT}/bench/env/lna_source.spice",
        "nlna port_p port_n out_p out_n lna",
        model_card(parameters),
        "xmixer out_p out_n mixer_load",
        body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gain(parameters, frequencies, folder, header=None, spiceinit=None):
    """Complex differential gain from the port plane to the outputs at each frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) == 0 or np.any(frequencies <= 0):
        raise BenchError("gain needs a list of positive frequencies")
    steps = np.diff(frequencies)

    # one sweep for an even grid, else one point a run
    if len(frequencies) > 1 and np.all(steps > 0) and np.allclose(steps, steps[0], rtol=1e-9, atol=0):
        sweeps = [(len(frequencies), frequencies[0], frequencies[-1])]
    else:
        sweeps = [(1, frequency, frequency) for frequency in frequencies]
    lines = ["save out_p out_n port_p port_n"]
    for index, (points, start, stop) in enumerate(sweeps):
        lines += [f"ac lin {points} {start:.12g} {stop:.12g}",
                  "let gain = (v(out_p)-v(out_n))/(v(port_p)-v(port_n))",
                  f"wrdata gain_{index}.txt gain",
                  "destroy all"]

    folder = pathlib.Path(folder) / "gain"
    run_deck(deck(parameters, "LNA model gain", control("\n".join(lines)), header), folder,
             spiceinit=spiceinit)
    found, response = [], []
    for index in range(len(sweeps)):
        data = read_wrdata(folder / f"gain_{index}.txt")
        found.append(data["frequency"].real)
        response.append(data["gain"])
    found, response = np.concatenate(found), np.concatenate(response)
    if found.shape != frequencies.shape or not np.allclose(found, frequencies, rtol=1e-9, atol=0):
        raise BenchError("ngspice returned other frequencies than those asked for")
    if not np.iscomplexobj(response):
        raise BenchError("gain came back real, not complex")
    return response


def noise_figure(parameters, frequency, folder, header=None, spiceinit=None):
    """NF at frequency in dB, from .noise with the transfer taken from the source EMF."""
    low, high = frequency - 1e6, frequency + 1e6
    body = control(f"""
set filetype=ascii
ac lin 3 {low:.12g} {high:.12g}
let h = v(out_p)-v(out_n)
wrdata transfer.txt h
destroy all
noise v(out_p,out_n) vsrc lin 3 {low:.12g} {high:.12g} 1
setplot noise1
write noise.raw onoise_spectrum
""")
    folder = pathlib.Path(folder) / "noise"
    run_deck(deck(parameters, "LNA model noise", body, header), folder, spiceinit=spiceinit)
    transfer = read_wrdata(folder / "transfer.txt")
    plots = read_raw_ascii(folder / "noise.raw")
    if "Noise Spectral Density Curves" not in plots:
        raise BenchError(f"{folder / 'noise.raw'} holds no noise spectrum")
    output_noise = plots["Noise Spectral Density Curves"]["onoise_spectrum"] ** 2
    return noise_figure_db(transfer["frequency"].real, output_noise, transfer["h"], frequency)


def level_run(parameters, first, second, tone_dbm, folder, header, spiceinit, settle_s, steps_per_period):
    emf = tone_emf(tone_dbm)
    step = 1 / (second * steps_per_period)
    body = ".option method=trap\n" + control(f"""
alterparam tone = {emf:.12g}
alterparam ftone = {first:.12g}
alterparam tone2 = {emf:.12g}
alterparam ftone2 = {second:.12g}
reset
save out_p out_n
tran {step:.12g} {settle_s + 1 / TONE_SPACING_HZ:.12g} {settle_s:.12g} {step:.12g}
let vout = v(out_p)-v(out_n)
wrdata twotone.txt vout
""")
    folder = pathlib.Path(folder) / f"twotone_{-tone_dbm:g}dbm"
    run_deck(deck(parameters, f"LNA model two-tone transient, {tone_dbm:g} dBm a tone", body, header), folder,
             spiceinit=spiceinit)
    record = read_wrdata(folder / "twotone.txt")
    return last_window_iip3(record["time"].real, record["vout"].real, first, second, tone_dbm, step)


def two_tone(parameters, centre_hz, folder, header=None, spiceinit=None, levels_dbm=LEVELS_DBM,
             settle_s=SETTLE_S, steps_per_period=STEPS_PER_PERIOD):
    """Two-tone IIP3 around centre_hz at two levels; returns both Intercepts and the IM3 slope."""
    model_card(parameters)
    first, second = tone_pair(centre_hz)
    low_dbm, high_dbm = levels_dbm

    # the two levels are independent transients, one ngspice process each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda level: level_run(parameters, first, second, level, folder, header, spiceinit,
                                                     settle_s, steps_per_period), (low_dbm, high_dbm))
    return low, high, third_order_slope((low_dbm, low), (high_dbm, high))
