#!/usr/bin/env python3
"""noise bench: centre search, then .noise at centre with the share of each device group."""
from lna_bench import (BenchError, centre_search, control, deck, environment, extracted, figure, read_wrdata, run,
                       run_deck)
from lnameas.centre import find_centre
from lnameas.noise import noise_factor, noise_figure_db
from lnameas.raw import read_raw_ascii

# device groups by instance path, first match wins
GROUPS = [
    ("coils", ("xenv.",)),
    ("input_pair", ("xinput.xmin_",)),
    ("cascodes", ("xinput.xmcas_",)),
    ("gate_bias", ("xinput.xrg_",)),
    ("cmfb", ("xinput.",)),
    ("active_inductor", ("xload.xmai_", "xload.xrai_")),
    ("load_resistor", ("xload.xrl_",)),
    ("trim", ("xload.xmtrim_", "xload.xrst_")),
    ("cross_coupled", ("xload.xmx_",)),
    ("bank", ("xbank.",)),
    ("resonator", ("xbaw.",)),
    ("follower", ("xfollower.",)),
    ("bias", ("xbias.",)),
]


def device_totals(vectors):
    """Output noise density of each device at the middle frequency, leaving out its per-source parts."""
    names = [name for name in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name[len("onoise_"):]: float(vectors[name][1]) for name in names
            if not any(name != other and name.startswith(other + "_") for other in names)}


def extracted_group(nets, model):
    """Group of a device of the flat extracted core, from its model and the nets it touches."""
    gate = nets[1] if len(nets) > 1 else ""
    if any(net.startswith("xbank_") for net in nets):
        return "bank"
    if any(net.startswith("xfollower_") or net in ("out_p", "out_n") for net in nets):
        return "follower"
    if model == "sg13_lv_nmos" and gate.startswith("xinput_gate_"):
        return "input_pair"
    if model == "sg13_lv_nmos" and gate == "vcas":
        return "cascodes"
    if model == "rhigh" and "vg" in nets:
        return "gate_bias"
    if any(net.startswith("xinput_") or net in ("cmc_o", "vref") for net in nets):
        return "cmfb"
    if any(net.startswith("xload_ga_") for net in nets):
        return "active_inductor"
    if "cmc_i" in nets or any(net.startswith("xload_st_") for net in nets):
        return "trim"
    if model == "sg13_lv_pmos" and gate in ("x_p", "x_n"):
        return "cross_coupled"
    if model == "rppd" and set(nets[:2]) in ({"vdd", "x_p"}, {"vdd", "x_n"}):
        return "load_resistor"
    return "core_other"


def extracted_groups(netlist):
    """Instance name (lower case) to group, for every device of the extracted lna_core."""
    groups = {}
    inside = False
    for line in netlist.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "lna_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            groups[words[0]] = extracted_group(positional[:-1], positional[-1])
    return groups


def group_of(device, core=None):
    """Group of a noise source; core maps the extracted core's instances to groups."""
    if core is not None and ".xcore." in device:
        instance = device.split(".xcore.", 1)[1].split(".")[0]
        if instance in core:
            return core[instance]
    for group, paths in GROUPS:
        if any(path in device for path in paths):
            return group
    return "other"


def simulate(env, code, frequency, folder):
    """.noise at one code around frequency; returns the NF in dB, the transfer and the noise vectors."""
    body = control(f"""
set filetype=ascii
alterparam code = {code}
reset
ac lin 3 {frequency - 1e6} {frequency + 1e6}
let h = v(out_p)-v(out_n)
wrdata transfer.txt h
destroy all
noise v(out_p,out_n) vsrc lin 3 {frequency - 1e6} {frequency + 1e6} 1
setplot noise1
write noise.raw all
""")
    run_deck(deck(env, "LNA noise at centre", body), folder)
    transfer = read_wrdata(folder / "transfer.txt")
    vectors = read_raw_ascii(folder / "noise.raw")["Noise Spectral Density Curves"]
    output_noise = vectors["onoise_spectrum"] ** 2
    nf_db = noise_figure_db(transfer["frequency"].real, output_noise, transfer["h"], frequency)
    return nf_db, transfer, vectors


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    frequency = centre.frequency_hz
    nf_db, transfer, vectors = simulate(env, centre.code, frequency, env["folder"] / "noise")
    total = float(vectors["onoise_spectrum"][1] ** 2)

    figure("nf_db", nf_db)
    figure("centre_mhz", frequency / 1e6)

    # each group's share of F - 1, so the shares add up to F - 1
    core = extracted_groups(env["netlist"].read_text()) if extracted(env) else None
    shares = {}
    for device, density in device_totals(vectors).items():
        group = group_of(device, core)
        shares[group] = shares.get(group, 0.0) + float(noise_factor(density ** 2, transfer["h"][1])) - 1
    for group, _ in GROUPS + [("core_other", ()), ("other", ())]:
        figure(f"f_{group}", shares.get(group, 0.0))
    if abs(sum(shares.values()) - (float(noise_factor(total, transfer["h"][1])) - 1)) > 1e-3 * max(1.0, sum(shares.values())):
        raise BenchError("device contributions do not add up to the total output noise")
    return 0


if __name__ == "__main__":
    run(main, "noise")
