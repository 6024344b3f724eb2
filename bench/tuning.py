#!/usr/bin/env python3
"""tuning bench: centre search, then the gain of every code and its peak, as data files for the datasheet."""
import csv

from lna_bench import centre_search, environment, figure, run
from lnameas.centre import find_centre
from lnameas.gain import db


def main():
    env = environment()
    responses = centre_search(env)
    centre = find_centre(responses)
    codes = sorted(responses)

    # gain of every code on the search grid
    frequency = responses[codes[0]][0]
    with open(env["folder"] / "gain_by_code.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_mhz"] + [f"code_{code}_db" for code in codes])
        levels = [db(responses[code][1]) for code in codes]
        for index, hertz in enumerate(frequency):
            writer.writerow([f"{hertz / 1e6:.4f}"] + [f"{level[index]:.4f}" for level in levels])

    # peak of every code
    with open(env["folder"] / "centre_by_code.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "centre_mhz", "gain_db"])
        for code, (peak_hz, peak_db) in sorted(centre.peaks.items()):
            writer.writerow([code, f"{peak_hz / 1e6:.4f}", f"{peak_db:.4f}"])

    figure("centre_code", centre.code)
    figure("centre_mhz", centre.frequency_hz / 1e6)
    figure("gain_db", centre.gain_db)
    figure("tune_low_mhz", centre.low_hz / 1e6)
    figure("tune_high_mhz", centre.high_hz / 1e6)
    figure("step_mhz", centre.tuning_hz / 1e6 / (len(codes) - 1))
    return 0


if __name__ == "__main__":
    run(main, "tuning")
