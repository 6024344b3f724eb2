#!/usr/bin/env python3
"""tran bench: centre search, then the whole circuit in a transient with a tone at centre."""
import numpy as np

from lna_bench import centre_search, control, deck, environment, figure, read_wrdata, run, run_deck
from lnameas.centre import find_centre
from lnameas.gain import db
from lnameas.linearity import spectrum, tone_amplitude

TONE_EMF_V = 2.83e-3          # -50 dBm available from 100 ohm

# The envelope settles with a time constant of 42 to 49 ns over the corners, 0.003 dB short
# of its final gain at 300 ns at tt and slow_hot.
SETTLE_S = 300e-9
WINDOW_S = 20e-9

# The trapezoidal rule at a fixed step h answers a tone at f as the circuit would at
# f*tan(pi*f*h)/(pi*f*h). The tone is set below the centre by that factor, so at 10 steps a
# period the circuit sees it at the centre, as in the wakeup bench. This holds only while
# every step is h, and a large trtol keeps the step control from shortening any.
STEPS_PER_PERIOD = 10


def tone_gain(time, vout, vport, frequency):
    """Gain at the tone from the output and port spectra of one stretch of whole periods."""
    out_freq, out_bins = spectrum(time, vout)
    port_freq, port_bins = spectrum(time, vport)
    return tone_amplitude(out_freq, out_bins, frequency) / tone_amplitude(port_freq, port_bins, frequency)


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    frequency = centre.frequency_hz
    factor = np.pi / STEPS_PER_PERIOD
    tone_hz = frequency * factor / np.tan(factor)
    step = 1 / (tone_hz * STEPS_PER_PERIOD)

    # KLU is about a fifth faster here than the default solver
    body = ".option method=trap trtol=1000 klu\n" + control(f"""
alterparam code = {centre.code}
alterparam tone = {TONE_EMF_V}
alterparam ftone = {tone_hz}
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
    periods = int(np.floor((time[-1] - SETTLE_S) * tone_hz))
    start = time[-1] - periods / tone_hz
    keep = time >= start
    gain = tone_gain(time[keep], vout[keep], vport[keep], tone_hz)
    middle = time[-1] - (periods // 2) / tone_hz
    first = keep & (time <= middle)
    second = time >= middle
    change = db(tone_gain(time[second], vout[second], vport[second], tone_hz)
                / tone_gain(time[first], vout[first], vport[first], tone_hz))

    figure("gain_db", db(gain))
    figure("ac_gain_db", centre.gain_db)
    figure("tran_ac_error_db", abs(db(gain) - centre.gain_db))
    figure("envelope_change_db", change)
    figure("centre_mhz", frequency / 1e6)
    return 0


if __name__ == "__main__":
    run(main, "tran")
