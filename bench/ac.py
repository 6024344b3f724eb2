#!/usr/bin/env python3
"""ac bench: centre search over the 32 codes, then gain, rejection and tuning."""
import numpy as np

from lna_bench import (centre_search, control, deck, environment, figure, inner, nmos_copy, pmos_copy,
                       read_wrdata, resistor_copy, run, run_deck)
from lnameas.bias import farthest_from_zero
from lnameas.centre import find_centre

# Devices have no names in an extracted netlist, so the currents of the core and of the
# CM reference replica are read from bench copies held at the same terminal voltages, or
# from the bench's own coils.
COPY = "@n.xcopy_trim.nsg13_lv_pmos"
INPUT_COPY = "@n.xcopy_input.nsg13_lv_nmos"
REPLICA = "abs(i(vcopy_reference))"


def copies(env):
    return (pmos_copy("copy_reference", "lna_bias", "xmai_r", "xdut.vref", "xdut.vref")
            + pmos_copy("copy_ai", "lna_load", "xmai_p", "x_p", "x_p")
            + pmos_copy("copy_ai_n", "lna_load", "xmai_n", "x_n", "x_n")
            + resistor_copy("copy_trim_source", "lna_load", "xrst_p", inner(env, "xload.st_p"))
            + pmos_copy("copy_trim", "lna_load", "xmtrim_p", "xdut.cmc", "x_p", inner(env, "xload.st_p"))
            + resistor_copy("copy_r3", "lna_follower", "xr3", inner(env, "xfollower.xp.drain"))
            + nmos_copy("copy_input", "lna_input", "xmin_p", inner(env, "xinput.gate_p"),
                        inner(env, "xinput.d_p"), "s_p"))


# operating-point records as ngspice expressions
RECORDS = {
    "i_input_ua": "abs(l.xenv.xls_p.lcoil#branch)*1e6",
    "i_ai_ua": "abs(i(vcopy_ai))*1e6",
    # the CM reference replica is a sixth of the active inductor
    "i_ai_set_ua": f"6*{REPLICA}*1e6",
    "i_ai_p_error_pct": f"100*(abs(i(vcopy_ai))/(6*{REPLICA})-1)",
    "i_ai_n_error_pct": f"100*(abs(i(vcopy_ai_n))/(6*{REPLICA})-1)",
    "i_trim_ua": "abs(i(vcopy_trim_source))*1e6",
    "trim_vsd_margin_v": f"abs({COPY}[vds])-abs({COPY}[vdss])",
    "i_follower_ua": "abs(i(vcopy_r3))*1e6",
    "input_vds_margin_v": f"{INPUT_COPY}[vds]-{INPUT_COPY}[vdss]",
}


def records(env, code, centre_hz):
    """Operating point and load impedance at the centre code, for the record."""
    folder = env["folder"] / "centre"
    prints = "\n".join(f'let rec = {expression}\necho "{name} = $&rec"'
                       for name, expression in RECORDS.items())
    body = copies(env) + """
.param zdrive=0
ixl_p 0 x_p dc 0 ac {zdrive}
ixl_n 0 x_n dc 0 ac {-zdrive}
""" + control(f"""
alterparam code = {code}
reset
op
{prints}
let rec = v(xdut.cmc)
echo "cmc_v = $&rec"
let rec = (v(x_p)+v(x_n))/2
echo "x_cm_v = $&rec"
destroy all
alter @vsrc[acmag] = 0
alterparam zdrive = 1
reset
ac lin 1 {centre_hz} {centre_hz}
let zload = (v(x_p)-v(x_n))/2
wrdata zload.txt zload
""")
    log = run_deck(deck(env, "LNA operating point and load at centre", body), folder)
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in list(RECORDS) + ["cmc_v", "x_cm_v"]:
            print(line.strip())
            found[name.strip()] = value
    # Under mismatch the two sides differ, so the row takes the worse one.
    figure("i_ai_error_pct", farthest_from_zero([found["i_ai_p_error_pct"], found["i_ai_n_error_pct"]]))
    zload = read_wrdata(folder / "zload.txt")["zload"][0]
    figure("z_load_ohm", abs(zload))


def main():
    env = environment()
    responses = centre_search(env)
    centre = find_centre(responses)

    figure("gain_db", centre.gain_db)
    figure("rejection_db", centre.rejection_db)
    figure("tuning_mhz", centre.tuning_hz / 1e6)
    figure("tune_low_mhz", centre.low_hz / 1e6)
    figure("tune_high_mhz", centre.high_hz / 1e6)
    figure("centre_mhz", centre.frequency_hz / 1e6)
    figure("centre_code", centre.code)

    # notch of the wired resonator, below the passband
    frequency, gain = responses[centre.code]
    below = frequency < centre.frequency_hz
    figure("notch_mhz", frequency[below][np.argmin(np.abs(gain[below]))] / 1e6)

    records(env, centre.code, centre.frequency_hz)
    return 0


if __name__ == "__main__":
    run(main, "ac")
