#!/usr/bin/env python3
"""sparam bench: centre search, then .sp with four DC-blocked ports, S11dd and Rollett K."""
from lna_bench import (BenchError, centre_search, control, deck, environment, figure, inner, read_wrdata,
                       resistor_copy, run, run_deck)
from lnameas.centre import find_centre
from lnameas.sparam import least_k, mixed_mode, s11dd_db, s_matrix, write_touchstone

PORTS = """
* 50 ohm ports behind DC blocks, so the ports leave the bias alone
xblock1 port_p pn1 port_block
xblock2 port_n pn2 port_block
xblock3 out_p pn3 port_block
xblock4 out_n pn4 port_block
vport1 pn1 0 dc 0 ac 1 portnum 1 z0 50
vport2 pn2 0 dc 0 ac 1 portnum 2 z0 50
vport3 pn3 0 dc 0 ac 1 portnum 3 z0 50
vport4 pn4 0 dc 0 ac 1 portnum 4 z0 50
"""


def follower_current(env, code, body, name, source):
    """Follower current at the operating point, in uA, from a bench copy of its drain resistor."""
    body += resistor_copy("copy_r3", "lna_follower", "xr3", inner(env, "xfollower.xp.drain"))
    control = f"""
.control
set num_threads=1
alterparam code = {code}
reset
op
let rec = abs(i(vcopy_r3))*1e6
echo "follower_current = $&rec"
.endc
"""
    log = run_deck(deck(env, "LNA follower bias", body + control, source=source), env["folder"] / name)
    values = [line.split(" = ")[1] for line in log.splitlines() if line.startswith("follower_current = ")]
    if len(values) != 1:
        raise BenchError(f"{name}: follower current not printed once")
    return float(values[0])


def main():
    env = environment()
    centre = find_centre(centre_search(env))

    # the ports must leave the bias alone, so the follower current matches the bench without them
    with_ports = follower_current(env, centre.code, PORTS, "bias_ports", source=False)
    without_ports = follower_current(env, centre.code, "", "bias_source", source=True)
    figure("i_follower_ua", with_ports)
    figure("follower_bias_error_pct", 100 * abs(with_ports / without_ports - 1))

    frequency = centre.frequency_hz
    vectors = " ".join(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))
    body = PORTS + control(f"""
alterparam code = {centre.code}
reset
sp dec 50 0.1e9 10e9
wrdata wide.txt {vectors}
destroy all
sp lin 3 {frequency - 1e6} {frequency + 1e6}
wrdata centre.txt {vectors}
""")
    folder = env["folder"] / "sparam"
    run_deck(deck(env, "LNA S-parameters at centre", body, source=False), folder)

    wide = read_wrdata(folder / "wide.txt")
    wide_network = mixed_mode(write_touchstone(folder / "wide", wide["frequency"].real, s_matrix(wide)))
    narrow = read_wrdata(folder / "centre.txt")
    narrow_network = mixed_mode(write_touchstone(folder / "centre", narrow["frequency"].real, s_matrix(narrow)))

    figure("s11_db", s11dd_db(narrow_network, frequency))
    stability = least_k(wide_network)
    figure("k_min", stability.k_min)
    figure("k_min_ghz", stability.frequency_hz / 1e9)
    return 0


if __name__ == "__main__":
    run(main, "sparam")
