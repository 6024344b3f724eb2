#!/usr/bin/env python3
"""Two-tone IIP3 of the transistor circuit at centre, tones 400 kHz apart, at two levels 6 dB apart."""
import concurrent.futures

import numpy as np

from lna_bench import BenchError, centre_search, control, deck, environment, figure, read_wrdata, run, run_deck
from lnameas.centre import find_centre
from lnameas.linearity import available_power_dbm, spectrum, third_order_slope, two_tone_iip3

SPACING_HZ = 400e3
LEVELS_DBM = (-35.0, -29.0)
SETTLE_S = 300e-9
STEPS_PER_PERIOD = 150


def tones(centre_hz):
    """Tone pair on a 400 kHz grid around centre, so a 2.5 us window holds whole periods of each."""
    middle = (np.floor(centre_hz / SPACING_HZ) + 0.5) * SPACING_HZ
    return middle - SPACING_HZ / 2, middle + SPACING_HZ / 2


def tone_emf(tone_dbm):
    emf = np.sqrt(8 * 100 * 10 ** (tone_dbm / 10) * 1e-3)
    if abs(available_power_dbm(emf) - tone_dbm) > 1e-6:
        raise BenchError("tone EMF does not give the intended available power")
    return emf


def intercept(data, first, second, tone_dbm, step):
    """IIP3 from a wrdata record holding vout over at least one 2.5 us window."""
    window = 1 / SPACING_HZ
    time = data["time"].real
    # exactly one period of the tone pattern on a uniform grid, so the rectangular window leaks nothing
    points = int(round(window / step))
    uniform = time[-1] - window + window * np.arange(points + 1) / points
    frequency, bins = spectrum(uniform, np.interp(uniform, time, data["vout"].real), window_name="rect")
    return two_tone_iip3(frequency, bins, first, second, tone_dbm, window_name="rect")


def level_run(env, code, first, second, tone_dbm):
    emf = tone_emf(tone_dbm)
    step = 1 / (second * STEPS_PER_PERIOD)
    body = ".option method=trap\n" + control(f"""
alterparam code = {code}
alterparam tone = {emf}
alterparam ftone = {first}
alterparam tone2 = {emf}
alterparam ftone2 = {second}
reset
save out_p out_n
tran {step} {SETTLE_S + 1 / SPACING_HZ} {SETTLE_S} {step}
let vout = v(out_p)-v(out_n)
wrdata twotone.txt vout
""")
    folder = env["folder"] / f"twotone_{-tone_dbm:g}dbm"
    run_deck(deck(env, f"LNA two-tone transient at centre, {tone_dbm:g} dBm a tone", body), folder)
    return intercept(read_wrdata(folder / "twotone.txt"), first, second, tone_dbm, step)


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    first, second = tones(centre.frequency_hz)

    # the two levels are independent transients, one ngspice process each
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
        results = list(pool.map(lambda level: level_run(env, centre.code, first, second, level), LEVELS_DBM))

    low, high = results
    figure("iip3_transistor_dbm", low.iip3_dbm)
    figure("iip3_transistor_high_dbm", high.iip3_dbm)
    figure("im3_slope", third_order_slope((LEVELS_DBM[0], low), (LEVELS_DBM[1], high)))
    figure("centre_mhz", centre.frequency_hz / 1e6)
    return 0


if __name__ == "__main__":
    run(main, "twotone")
