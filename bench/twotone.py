#!/usr/bin/env python3
"""Two-tone IIP3 of the transistor circuit at centre, tones 400 kHz apart, at two levels 6 dB apart."""
import concurrent.futures

from lna_bench import centre_search, control, deck, environment, figure, read_wrdata, run, run_deck
from lnameas.centre import find_centre
from lnameas.linearity import TONE_SPACING_HZ, last_window_iip3, third_order_slope, tone_emf, tone_pair

LEVELS_DBM = (-35.0, -29.0)
SETTLE_S = 300e-9
STEPS_PER_PERIOD = 150


# tools/model_sweep.py places its tones with this
def tones(centre_hz):
    return tone_pair(centre_hz, TONE_SPACING_HZ)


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
tran {step} {SETTLE_S + 1 / TONE_SPACING_HZ} {SETTLE_S} {step}
let vout = v(out_p)-v(out_n)
wrdata twotone.txt vout
""")
    folder = env["folder"] / f"twotone_{-tone_dbm:g}dbm"
    run_deck(deck(env, f"LNA two-tone transient at centre, {tone_dbm:g} dBm a tone", body), folder)
    record = read_wrdata(folder / "twotone.txt")
    return last_window_iip3(record["time"].real, record["vout"].real, first, second, tone_dbm, step)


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
