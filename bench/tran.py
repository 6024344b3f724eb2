#!/usr/bin/env python3
"""tran bench: centre search, then the whole circuit in a transient with a tone at centre."""
import numpy as np

from lna_bench import centre_search, control, deck, environment, figure, read_wrdata, run, run_deck
from lnameas.centre import find_centre
from lnameas.gain import db
from lnameas.linearity import spectrum, tone_amplitude

TONE_EMF_V = 2.83e-3          # -50 dBm available from 100 ohm

# The envelope settles with a time constant of 42 to 49 ns over the corners, 0.05 dB short
# of its final gain at 200 ns at tt. At N steps a period the trapezoidal rule shows the
# tone the circuit's response at about f (1 + (pi/N)^2 / 3), 0.08 to 0.11 dB low at 120
# steps. Together they leave 0.12 to 0.17 dB against AC, inside the 0.3 dB of the
# tran_ac_agreement row.
SETTLE_S = 200e-9
WINDOW_S = 20e-9
STEPS_PER_PERIOD = 120


def tone_gain(time, vout, vport, frequency):
    """Gain at the tone from the output and port spectra of one stretch of whole periods."""
    out_freq, out_bins = spectrum(time, vout)
    port_freq, port_bins = spectrum(time, vport)
    return tone_amplitude(out_freq, out_bins, frequency) / tone_amplitude(port_freq, port_bins, frequency)


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    frequency = centre.frequency_hz
    step = 1 / (frequency * STEPS_PER_PERIOD)

    # KLU is about a fifth faster here than the default solver
    body = ".option method=trap klu\n" + control(f"""
alterparam code = {centre.code}
alterparam tone = {TONE_EMF_V}
alterparam ftone = {frequency}
reset
save out_p out_n port_p port_n
tran {step} {SETTLE_S + WINDOW_S} 0 {step}
let vout = v(out_p)-v(out_n)
let vport = v(port_p)-v(port_n)
wrdata tone.txt vout vport
""")
    folder = env["folder"] / "tran"
    run_deck(deck(env, "LNA whole-circuit transient, tone at centre", body), folder)
    data = read_wrdata(folder / "tone.txt")
    time = data["time"].real
    vout, vport = data["vout"].real, data["vport"].real

    # a whole number of periods in the window, and each half of it for the envelope
    periods = int(np.floor((time[-1] - SETTLE_S) * frequency))
    start = time[-1] - periods / frequency
    keep = time >= start
    gain = tone_gain(time[keep], vout[keep], vport[keep], frequency)
    middle = time[-1] - (periods // 2) / frequency
    first = keep & (time <= middle)
    second = time >= middle
    change = db(tone_gain(time[second], vout[second], vport[second], frequency)
                / tone_gain(time[first], vout[first], vport[first], frequency))

    figure("gain_db", db(gain))
    figure("ac_gain_db", centre.gain_db)
    figure("tran_ac_error_db", abs(db(gain) - centre.gain_db))
    figure("envelope_change_db", change)
    figure("centre_mhz", frequency / 1e6)
    return 0


if __name__ == "__main__":
    run(main, "tran")
