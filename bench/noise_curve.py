#!/usr/bin/env python3
"""noise_curve bench: centre search, then NF from .noise over the passband, as a data file for the datasheet."""
import csv

import numpy as np

from lna_bench import BenchError, centre_search, control, deck, environment, figure, read_wrdata, run, run_deck
from lnameas.centre import find_centre
from lnameas.noise import noise_factor, noise_figure_db
from lnameas.raw import read_raw_ascii

SPAN_HZ = 15e6
STEP_HZ = 0.5e6


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    start = centre.frequency_hz - SPAN_HZ
    stop = centre.frequency_hz + SPAN_HZ
    points = int(round((stop - start) / STEP_HZ)) + 1

    body = control(f"""
set filetype=ascii
alterparam code = {centre.code}
reset
ac lin {points} {start} {stop}
let h = v(out_p)-v(out_n)
wrdata transfer.txt h
destroy all
noise v(out_p,out_n) vsrc lin {points} {start} {stop}
setplot noise1
write noise.raw onoise_spectrum
""")
    folder = env["folder"] / "noise_curve"
    run_deck(deck(env, "LNA noise figure over the passband", body), folder)
    transfer = read_wrdata(folder / "transfer.txt")
    vectors = read_raw_ascii(folder / "noise.raw")["Noise Spectral Density Curves"]
    frequency = transfer["frequency"].real
    if not np.allclose(np.real(vectors["frequency"]), frequency, rtol=1e-9):
        raise BenchError("noise and transfer grids differ")
    output_noise = np.real(vectors["onoise_spectrum"]) ** 2
    level = 10 * np.log10(noise_factor(output_noise, transfer["h"]))

    with open(env["folder"] / "nf_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_mhz", "nf_db"])
        for hertz, nf in zip(frequency, level):
            writer.writerow([f"{hertz / 1e6:.4f}", f"{nf:.4f}"])

    figure("centre_code", centre.code)
    figure("centre_mhz", centre.frequency_hz / 1e6)
    figure("nf_db", noise_figure_db(frequency, output_noise, transfer["h"], centre.frequency_hz))
    lowest = int(np.argmin(level))
    figure("nf_min_db", level[lowest])
    figure("nf_min_mhz", frequency[lowest] / 1e6)
    return 0


if __name__ == "__main__":
    run(main, "noise_curve")
