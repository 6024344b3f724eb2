#!/usr/bin/env python3
"""stress bench: largest terminal voltages of the bank switches and the follower at the largest in-band test level."""
import numpy as np

from lna_bench import centre_search, control, deck, environment, figure, inner, read_wrdata, run, run_deck
from lnameas.centre import find_centre
from lnameas.linearity import available_power_dbm
from lnameas.stress import largest_voltages

# Two tones of -20 dBm (the specification's IIP3 figure) peak at twice one tone's
# amplitude, so one tone 6 dB above that level reaches the same envelope peak.
TEST_DBM = -20.0
TONE_DBM = TEST_DBM + 20 * np.log10(2)
SETTLE_S = 300e-9
WINDOW_S = 20e-9
STEPS_PER_PERIOD = 150



def groups(env):
    """Devices as drain, gate, source and body nets, by the names the netlist gives them."""
    return {
        "bank": {f"switch{bit}": (inner(env, f"xbank.xbit{bit}.sw_p"), inner(env, f"xbank.xbit{bit}.gate"),
                                  inner(env, f"xbank.xbit{bit}.sw_n"), "0") for bit in range(5)},
        "follower": {f"follower_{side}": (inner(env, f"xfollower.x{side}.drain"), inner(env, f"xfollower.x{side}.gate"),
                                          f"out_{side}", "0") for side in ("p", "n")},
        "sink": {f"sink_{side}": (f"out_{side}", f"xdut.fb_{side}", "0", "0") for side in ("p", "n")},
    }


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    frequency = centre.frequency_hz
    step = 1 / (frequency * STEPS_PER_PERIOD)
    emf = np.sqrt(8 * 100 * 10 ** (TONE_DBM / 10) * 1e-3)
    assert abs(available_power_dbm(emf) - TONE_DBM) < 1e-6

    devices = groups(env)
    nodes = sorted({node for group in devices.values() for terminals in group.values()
                    for node in terminals if node != "0"})
    columns = {node: f"n{index}" for index, node in enumerate(nodes)}
    lets = "\n".join(f"let {columns[node]} = v({node})" for node in nodes)
    body = ".option method=trap\n" + control(f"""
alterparam code = {centre.code}
alterparam tone = {emf}
alterparam ftone = {frequency}
reset
save {" ".join(nodes)}
tran {step} {SETTLE_S + WINDOW_S} {SETTLE_S} {step}
{lets}
wrdata nodes.txt {" ".join(columns[node] for node in nodes)}
""")
    folder = env["folder"] / "stress"
    run_deck(deck(env, "LNA device voltages at the largest in-band test level", body), folder)
    data = read_wrdata(folder / "nodes.txt")
    ground = np.zeros(len(data["time"]))

    def wave(node):
        return ground if node == "0" else data[columns[node]].real

    for group, members in devices.items():
        worst = largest_voltages({name: dict(zip(("drain", "gate", "source", "body"), map(wave, terminals)))
                                  for name, terminals in members.items()})
        for pair, (volts, _) in worst.items():
            figure(f"{group}_{pair}_max_v", volts)
    figure("centre_code", centre.code)
    return 0


if __name__ == "__main__":
    run(main, "stress")
