#!/usr/bin/env python3
"""stress bench: largest in-band input at which every MOS of the core stays within the kit's ratings."""
import argparse
import dataclasses

import numpy as np

from compression import equivalent, resonator_impedance
from lna_bench import (ROOT, BenchError, centre_search, control, deck, environment, extracted, figure, inner,
                       read_wrdata, run, run_deck)
from lnameas.centre import find_centre
from lnameas.compression import emf_amplitude
from lnameas.netlist import instances, ports
from lnameas.stress import TERMINALS, largest_safe, largest_voltages, least_margin, step_windows

# SG13G2 Process Specification, sections 2.1 to 2.3: thin-oxide VGS at most 1.65 V at
# 125 C, which we hold every gate difference to, and BVDSS at least 2.0 V.
LIMITS_V = {"vgs": 1.65, "vgd": 1.65, "vgb": 1.65, "vds": 2.0}

# staircase timing, checked once on the waveform (doc/crossings.rst)
FIRST_S = 80e-9
HOLD_S = 40e-9
RAMP_S = 1e-9
WINDOW_S = 10e-9
STEPS_PER_PERIOD = 40

# The devices of lna_bias are not listed. Its nodes sit between the rails, so while each
# line into the core stays within 0.1 V of them no difference there exceeds VDD + 0.2 V.
BIAS_LINES = ("vg", "vcas", "vref", "vbp", "vgf", "vsink", "cmc_i")
BIAS_RAIL_V = 0.1

PASSIVES = {"cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil"}
MOS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclasses.dataclass
class State:
    levels_dbm: tuple
    lines: str
    vcas_v: tuple


# One tone at level L peaks as two tones of L - 6.02 dBm each. The powered-down state
# needs the en pin of lna_top, driven by the bench parameter en (1 enabled, 0 off).
STATES = {
    "enabled": State(tuple(float(level) for level in range(-20, 1)), "", (0.3, 1.5)),
    "powered_down": State(tuple(float(level) for level in range(-10, 13)), "alterparam en = 0", (-0.1, 0.1)),
}


def devices():
    """Every MOS of lna_core as (type, drain, gate, source, body), nets named as in the core's schematic."""
    table = {}
    for side, other in (("p", "n"), ("n", "p")):
        table[f"input_{side}"] = ("nmos", f"xinput.d_{side}", f"xinput.gate_{side}", f"s_{side}", "vss")
        table[f"cascode_{side}"] = ("nmos", f"x_{side}", "vcas", f"xinput.d_{side}", "vss")
        table[f"active_inductor_{side}"] = ("pmos", f"x_{side}", f"xload.ga_{side}", "vdd", "vdd")
        table[f"trim_{side}"] = ("pmos", f"x_{side}", "cmc_i", f"xload.st_{side}", "vdd")
        table[f"cross_{side}"] = ("pmos", f"x_{side}", f"x_{other}", "vdd", "vdd")
        table[f"follower_{side}"] = ("nmos", f"xfollower.x{side}.drain", f"xfollower.x{side}.gate", f"out_{side}",
                                     "vss")
        table[f"sink_{side}"] = ("nmos", f"out_{side}", f"fb_i_{side}", "vss", "vss")
    table["cmfb_tail"] = ("pmos", "xinput.tail", "vbp", "vdd", "vdd")
    table["cmfb_sense"] = ("pmos", "xinput.dm", "xinput.x_cm", "xinput.tail", "vdd")
    table["cmfb_reference"] = ("pmos", "cmc_o", "vref", "xinput.tail", "vdd")
    table["cmfb_mirror"] = ("nmos", "xinput.dm", "xinput.dm", "vss", "vss")
    table["cmfb_output"] = ("nmos", "cmc_o", "xinput.dm", "vss", "vss")
    for bit in range(5):
        cell = f"xbank.xbit{bit}."
        table[f"switch{bit}"] = ("nmos", cell + "sw_p", cell + "gate", cell + "sw_n", "vss")
        table[f"inverter{bit}_p"] = ("pmos", cell + "inv", f"b{bit}", "vdd", "vdd")
        table[f"inverter{bit}_n"] = ("nmos", cell + "inv", f"b{bit}", "vss", "vss")
        table[f"buffer{bit}_p"] = ("pmos", cell + "gate", cell + "inv", "vdd", "vdd")
        table[f"buffer{bit}_n"] = ("nmos", cell + "gate", cell + "inv", "vss", "vss")
    return table


def check_coverage(netlist_text, table):
    """Every MOS of the extracted core matches a listed device, and every listed device is drawn."""
    def key(kind, drain, gate, source, body):
        return kind, gate, body, frozenset((drain, source))

    listed = {key(MOS[kind], *(net.replace(".", "_") for net in nets)): name
              for name, (kind, *nets) in table.items()}
    found = set()
    for instance in instances(netlist_text, "lna_core"):
        if instance.model in PASSIVES:
            continue
        if instance.model not in MOS.values() or len(instance.nodes) != 4:
            raise BenchError(f"lna_core holds {instance.name} of model {instance.model}, which the bench does not read")
        drain, gate, source, body = instance.nodes
        match = key(instance.model, drain, gate, source, body)
        if match not in listed:
            raise BenchError(f"{instance.name} ({', '.join(instance.nodes)}) of lna_core is in no listed device")
        found.add(match)
    missing = sorted(name for match, name in listed.items() if match not in found)
    if missing:
        raise BenchError(f"listed devices not in the extracted core: {', '.join(missing)}")


def bench_nets(env, text):
    """Bench node of every core net: core ports through lna_top and the deck's xdut line, the rest by inner()."""
    core_ports = ports(env["netlist"].read_text(), "lna_core")
    top_text = (ROOT / "cells" / "lna_top.spice").read_text()
    top_ports = ports(top_text, "lna_top")
    cores = [instance for instance in instances(top_text, "lna_top") if instance.model == "lna_core"]
    duts = [line.split() for line in text.splitlines() if line.lower().startswith("xdut ")]
    if len(cores) != 1 or len(cores[0].nodes) != len(core_ports):
        raise BenchError("lna_top must hold one lna_core with every port connected")
    if len(duts) != 1 or duts[0][-1].lower() != "lna_top" or len(duts[0]) != len(top_ports) + 2:
        raise BenchError("the deck must hold one xdut of lna_top with every port connected")
    top = dict(zip(top_ports, duts[0][1:-1]))

    def name(net):
        if "." in net:
            return inner(env, net)
        if net not in core_ports:
            raise BenchError(f"{net} is no port of lna_core")
        outer = cores[0].nodes[core_ports.index(net)]
        return top[outer] if outer in top else f"xdut.{outer}"
    return name


def staircase(levels_dbm):
    """PWL of the tone's EMF amplitude and the end time of each step."""
    ends = FIRST_S + HOLD_S * np.arange(len(levels_dbm))
    amplitudes = [emf_amplitude(level) for level in levels_dbm]
    points = [(0.0, amplitudes[0])]
    for index in range(1, len(levels_dbm)):
        start = ends[index - 1]
        points += [(start, amplitudes[index - 1]), (start + RAMP_S, amplitudes[index])]
    points.append((ends[-1], amplitudes[-1]))
    return " ".join(f"{time:.6e} {volts:.6e}" for time, volts in points), ends


def source_lines(frequency_hz, pwl):
    """Balanced source of lna_source.spice with the staircase's amplitude."""
    return f"""venvelope envelope 0 pwl({pwl})
bstair sd 0 v = v(envelope)*sin({2 * np.pi * frequency_hz:.12e}*time)
esrc_p src_p 0 sd 0 0.5
esrc_n src_n 0 sd 0 -0.5
xsource src_p src_n port_p port_n rf_source
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--state", choices=sorted(STATES), default="enabled")
    state = STATES[parser.parse_args().state]
    env = environment()
    if not extracted(env):
        raise BenchError("the device list is checked against the extracted core, and this netlist is a schematic")
    table = devices()
    check_coverage(env["netlist"].read_text(), table)

    centre = find_centre(centre_search(env))
    frequency = centre.frequency_hz
    folder = env["folder"] / "stress"
    network = equivalent(resonator_impedance(env, frequency, folder / "resonator"), frequency)
    pwl, ends = staircase(state.levels_dbm)
    step = 1 / (frequency * STEPS_PER_PERIOD)

    name = bench_nets(env, deck(env, "", ""))
    terminals = {device: [name(net) for net in nets] for device, (_, *nets) in table.items()}
    bias = [name(line) for line in BIAS_LINES]
    nodes = sorted(({node for nets in terminals.values() for node in nets} | set(bias)) - {"0"})
    columns = {node: f"n{index}" for index, node in enumerate(nodes)}
    lets = "\n".join(f"let {columns[node]} = v({node})" for node in nodes)
    body = ".option method=trap\n" + network + source_lines(frequency, pwl) + control(f"""
alterparam code = {centre.code}
{state.lines}
reset
save {" ".join(nodes)}
tran {step} {ends[-1]} 0 {step}
{lets}
wrdata nodes.txt {" ".join(columns[node] for node in nodes)}
""")
    run_deck(deck(env, "LNA device voltages over a staircase of in-band levels", body, source=False,
                  resonator=False), folder)

    data = read_wrdata(folder / "nodes.txt")
    time = data["time"].real
    waves = {node: data[columns[node]].real for node in nodes}
    waves["0"] = np.zeros(len(time))
    # The state is read on the first step, before the large levels pull the bias lines about.
    low, high = state.vcas_v
    first = step_windows(time, ends, WINDOW_S)[0]
    if first is None:
        raise BenchError("the transient did not reach the end of the first step")
    vcas = waves[name("vcas")][first]
    if not (low < vcas.min() and vcas.max() < high):
        raise BenchError(f"vcas spans {vcas.min():.3f} to {vcas.max():.3f} V on the first step, outside {low} to "
                         f"{high} V for this state")

    def cut(window):
        return {device: dict(zip(TERMINALS, (waves[node][window] for node in nets)))
                for device, nets in terminals.items()}

    # The drift compares the worst device's voltage with the window before, to show that
    # each step has settled.
    worst, margins, drifts, rails = [], [], [], []
    for window, before in zip(step_windows(time, ends, WINDOW_S), step_windows(time, ends - WINDOW_S, WINDOW_S)):
        if window is None:
            worst.append(None)
            margins.append(None)
            drifts.append(None)
            rails.append(None)
            continue
        found = least_margin(cut(window), LIMITS_V)
        worst.append(found)
        margins.append(found.margin_v)
        earlier = largest_voltages({found.device: cut(before)[found.device]})[found.pair][0]
        drifts.append(abs(found.volts - earlier))
        rails.append(min(min(waves[line][window].min(), env["vdd"] - waves[line][window].max()) for line in bias))

    # Above the first step at which a bias line leaves the rails by more than BIAS_RAIL_V the
    # bias cell's devices would have to be read, so the staircase counts as not reached there.
    beyond = next((index for index, rail in enumerate(rails) if rail is not None and rail < -BIAS_RAIL_V), None)
    if beyond is not None:
        margins = margins[:beyond] + [None] * (len(margins) - beyond)
    safe, above = largest_safe(state.levels_dbm, margins)
    if safe is None:
        if beyond == 0:
            raise BenchError("a bias line leaves the rails already at the first step")
        raise BenchError(f"the lowest level, {state.levels_dbm[0]:g} dBm, already exceeds the rating "
                         f"({worst[0].device} {worst[0].pair} {worst[0].volts:.3f} V)")
    last = safe if above is None else above

    figure("centre_code", centre.code)
    figure("centre_mhz", frequency / 1e6)
    figure("safe_dbm", state.levels_dbm[safe])
    figure(f"safe_{worst[safe].device}_{worst[safe].pair}_v", worst[safe].volts)
    figure("safe_margin_v", worst[safe].margin_v)
    if above is None:
        figure("next_reached", 0)
        if beyond is not None:
            figure("rail_limited_dbm", state.levels_dbm[beyond])
    else:
        figure("next_reached", 1)
        figure("next_dbm", state.levels_dbm[above])
        figure(f"next_{worst[above].device}_{worst[above].pair}_v", worst[above].volts)
        figure("next_margin_v", worst[above].margin_v)
    figure("drift_v", max(drifts[:last + 1]))
    figure("bias_rail_v", min(rails[:last + 1]))
    return 0


if __name__ == "__main__":
    run(main, "stress")
