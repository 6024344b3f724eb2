#!/usr/bin/env python3
"""touchstone bench: centre search, then the four-port S-parameters at the centre code as a Touchstone file."""
import os

from lna_bench import centre_search, control, deck, environment, figure, read_wrdata, run, run_deck
from lnameas.centre import find_centre
from lnameas.sparam import join_sweeps, least_k, mixed_mode, s11dd_db, s_matrix, write_touchstone
from sparam import PORTS

WIDE = "dec 50 0.1e9 10e9"
BAND = "lin 801 2.35e9 2.55e9"

# Reference planes and what the network holds, for the file's header.
NOTES = """\
 BAW-loaded 2.45 GHz LNA: lna_top with lna_core extracted from its layout and lna_bias as schematic
 corner {corner} ({process} devices, {vdd:g} V, {temp} C), tuning code {code} (centre {centre:.2f} MHz)
 vdd and the 50 uA ibias are ideal sources, en at VDD
 port 1 port_p, port 2 port_n: board side of the 5.3 nH gate coils, 50 ohm each (100 ohm differential)
 port 3 out_p, port 4 out_n: the output pins, 50 ohm each
 every port sits behind a 100 pF DC block, which is part of the network
 inside: gate coils 5.3 nH and degeneration coils 2.7 nH, Q 10 at 2.45 GHz, 100 fF pad on g_p and g_n
 inside: BAW resonator (BVD, C0 0.40 pF, fs 2422.5 MHz at 27 C) with 1 nH, 0.51 ohm bond wires and 100 fF pads
 inside: the 200 fF mixer load on out_p and out_n, and the code pins and en held through 10 kohm
 grid: 0.1 to 10 GHz at 50 points a decade, and 2.35 to 2.55 GHz at 0.25 MHz in its place there"""


def main():
    env = environment()
    centre = find_centre(centre_search(env))

    vectors = " ".join(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))
    body = PORTS + control(f"""
alterparam code = {centre.code}
reset
sp {WIDE}
wrdata wide.txt {vectors}
destroy all
sp {BAND}
wrdata band.txt {vectors}
""")
    folder = env["folder"] / "touchstone"
    run_deck(deck(env, "LNA four-port S-parameters at the centre code", body, source=False), folder)

    wide = read_wrdata(folder / "wide.txt")
    band = read_wrdata(folder / "band.txt")
    frequency, s = join_sweeps((wide["frequency"].real, s_matrix(wide)), (band["frequency"].real, s_matrix(band)))
    corner = os.environ["SIGNOFF_CORNER"]
    notes = NOTES.format(corner=corner, process=os.environ["SIGNOFF_PROCESS"], vdd=env["vdd"],
                         temp=os.environ["SIGNOFF_TEMP"], code=centre.code, centre=centre.frequency_hz / 1e6)
    path = write_touchstone(env["folder"] / f"baw_lna_{corner}_code{centre.code}", frequency, s, comments=notes)

    # read back from the file, so these match the sparam bench only if the file is right
    network = mixed_mode(path)
    figure("centre_code", centre.code)
    figure("centre_mhz", centre.frequency_hz / 1e6)
    figure("points", len(frequency))
    figure("s11_db", s11dd_db(network, centre.frequency_hz))
    figure("k_min", least_k(network).k_min)
    return 0


if __name__ == "__main__":
    run(main, "touchstone")
