#!/usr/bin/env python3
"""model bench: the Verilog-A model's parameters from transistor runs at this corner, then its IIP3, gain and NF."""
import numpy as np

import lna_model
import noise
from compression import compression
from lna_bench import (ROOT, SEARCH_START_HZ, SEARCH_STEP_HZ, SEARCH_STOP_HZ, BenchError, centre_search, control,
                       deck, environment, figure, read_wrdata, run, run_deck)
from lnameas.centre import find_centre, peak
from lnameas.modelfit import cubic_coefficient, input_noise, parallel_rlc, series_rlc, transconductance

FIT_START_HZ = 2.35e9
FIT_STOP_HZ = 2.55e9
FIT_POINTS = 41
SHORT_OHMS = 1e-3

# operating point that the block decks copy
BIAS = {
    "x_cm_v": "(v(x_p)+v(x_n))/2",
    "vgf_v": "v(xdut.vgf)",
    "vsink_v": "v(xdut.vsink)",
}


def core_small_signal(env, code, folder):
    """Two AC runs of the core with the resonator left out, at one code.

    With the load nodes shorted to each other the source drives the input, which gives the input
    impedance and the short-circuit current. With the source off and a current into the load nodes,
    the load node's own impedance and the follower's gain are read.
    """
    grid = f"ac lin {FIT_POINTS} {FIT_START_HZ} {FIT_STOP_HZ}"
    prints = "\n".join(f'let rec = {expression}\necho "{name} = $&rec"' for name, expression in BIAS.items())
    body = f"""
.param zdrive=0 rshort=1e12
rshort x_p x_n {{rshort}}
ixl_p 0 x_p dc 0 ac {{zdrive}}
ixl_n 0 x_n dc 0 ac {{-zdrive}}
""" + control(f"""
alterparam code = {code}
alterparam rshort = {SHORT_OHMS}
reset
op
{prints}
{grid}
let ishort = (v(x_p)-v(x_n))/{SHORT_OHMS}
let vport = v(port_p)-v(port_n)
let zin = v(port_p)/((v(src_p)-v(port_p))/50)
wrdata drive.txt ishort vport zin
destroy all
alter @vsrc[acmag] = 0
alterparam zdrive = 1
alterparam rshort = 1e12
reset
{grid}
let zx = v(x_p)
let follower = (v(out_p)-v(out_n))/(v(x_p)-v(x_n))
wrdata load.txt zx follower
""")
    log = run_deck(deck(env, "LNA core without its resonator, input and load node", body, resonator=False), folder)
    bias = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in BIAS:
            bias[name.strip()] = float(value)
    if sorted(bias) != sorted(BIAS):
        raise BenchError(f"operating point incomplete: {sorted(bias)}")
    return read_wrdata(folder / "drive.txt"), read_wrdata(folder / "load.txt"), bias


def block_admittance(env, title, cell, instance, bias, frequency, folder):
    """Per-side admittance of one block's schematic at its load-node pins, driven in antiphase at frequency."""
    body = f"""{title}
.include {env['header']}
.include {ROOT}/bench/env/lna_env.spice
.include {ROOT}/cells/{cell}.spice
vdd vdd 0 {{vdd}}
vxp x_p 0 dc {bias['x_cm_v']} ac 0.5
vxn x_n 0 dc {bias['x_cm_v']} ac -0.5
{instance}
""" + control(f"""
ac lin 1 {frequency} {frequency}
let y = -i(vxp)/0.5
wrdata admittance.txt y
""") + ".end\n"
    run_deck(body, folder)
    return complex(read_wrdata(folder / "admittance.txt")["y"][0])


def follower_admittance(env, bias, frequency, folder):
    instance = f"""vgf vgf 0 {bias['vgf_v']}
vsink vsink 0 {bias['vsink_v']}
xfollower x_p x_n out_p out_n vgf vsink fb_p fb_p fb_n fb_n vdd 0 lna_follower
xmixer out_p out_n mixer_load"""
    return block_admittance(env, "Follower input admittance at centre", "lna_follower", instance, bias,
                            frequency, folder)


def bank_admittance(env, code, bias, frequency, folder):
    bits = [(code >> bit) & 1 for bit in range(5)]
    instance = "\n".join(f"vcode{bit} c{bit} 0 {{vdd*{value}}}\nxbit{bit} c{bit} b{bit} code_bit"
                         for bit, value in enumerate(bits))
    instance += "\nxbank x_p x_n b0 b1 b2 b3 b4 vdd 0 lna_bank"
    return block_admittance(env, f"Bank admittance at code {code}", "lna_bank", instance, bias, frequency, folder)


def parameters(env, centre, folder):
    """The model's parameters at the centre code, from the transistor runs, with the runs' own figures."""
    frequency = centre.frequency_hz
    omega = 2 * np.pi * frequency
    drive, load, bias = core_small_signal(env, centre.code, folder / "core")
    grid = drive["frequency"].real

    network = series_rlc(grid, drive["zin"])
    at = int(np.argmin(np.abs(grid - frequency)))
    if abs(grid[at] - frequency) > 0.5 * (grid[1] - grid[0]):
        raise BenchError("centre lies outside the fit grid")
    # the short-circuit current and port voltage at centre, linear between grid points
    short_circuit = np.interp(frequency, grid, drive["ishort"].real) + 1j * np.interp(frequency, grid, drive["ishort"].imag)
    port = np.interp(frequency, grid, drive["vport"].real) + 1j * np.interp(frequency, grid, drive["vport"].imag)
    gm = transconductance(short_circuit, port, network, frequency)

    total = parallel_rlc(load["frequency"].real, 1 / load["zx"])
    follower = follower_admittance(env, bias, frequency, folder / "follower")
    bank = bank_admittance(env, centre.code, bias, frequency, folder / "bank")
    shunt_conductance = 1 / total.resistance - follower.real
    shunt_capacitance = total.capacitance - follower.imag / omega - bank.imag / omega
    if shunt_conductance <= 0 or shunt_capacitance <= 0:
        raise BenchError(f"load node less follower and bank leaves G {shunt_conductance:g} S, C {shunt_capacitance:g} F")
    gain = np.interp(frequency, grid, np.abs(load["follower"]))

    return network, {
        "r_in": network.resistance, "l_in": network.inductance, "c_in": network.capacitance,
        "gm": gm,
        "r_load": 1 / shunt_conductance, "l_load": total.inductance, "c_load": shunt_capacitance,
        "g_follower": follower.real, "c_follower": follower.imag / omega,
        "c_bank": bank.imag / omega,
        "a_f": float(gain),
    }


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    frequency = centre.frequency_hz
    folder = env["folder"] / "model"

    # parameters from the transistor runs at this corner
    network, fitted = parameters(env, centre, folder)
    nf_db, _, _ = noise.simulate(env, centre.code, frequency, folder / "noise")
    squeeze = compression(env, centre.code, frequency, folder / "compression", weak_only=True)
    values = lna_model.default_parameters()
    values.update(fitted)
    values["vn2"] = input_noise(nf_db)
    values["k3"] = cubic_coefficient(squeeze.c, network, frequency)
    (env["folder"] / "model_parameters.txt").write_text(
        "".join(f"{name} = {values[name]:.6g}\n" for name in lna_model.PARAMETERS))

    # the model at the same corner, its header giving the temperature
    grid = np.arange(SEARCH_START_HZ, SEARCH_STOP_HZ + SEARCH_STEP_HZ / 2, SEARCH_STEP_HZ)
    response = lna_model.gain(values, grid, folder / "run", header=env["header"])
    found = peak(grid, response)
    if found is None:
        raise BenchError("the model's gain has no peak inside the search band")
    model_centre_hz, model_gain_db = found
    nf_model_db = lna_model.noise_figure(values, frequency, folder / "run", header=env["header"])
    low, high, slope = lna_model.two_tone(values, frequency, folder / "run", header=env["header"])

    figure("iip3_dbm", low.iip3_dbm)
    figure("iip3_high_dbm", high.iip3_dbm)
    figure("im3_slope", slope)
    figure("gain_error_db", abs(model_gain_db - centre.gain_db))
    figure("model_gain_db", model_gain_db)
    figure("gain_db", centre.gain_db)
    figure("model_centre_mhz", model_centre_hz / 1e6)
    figure("centre_mhz", frequency / 1e6)
    figure("nf_model_db", nf_model_db)
    figure("nf_db", nf_db)
    figure("cubic_iip3_dbm", squeeze.cubic_iip3_dbm)
    figure("real_cubic_iip3_dbm", squeeze.real_cubic_iip3_dbm)
    return 0


if __name__ == "__main__":
    run(main, "model")
