#!/usr/bin/env python3
"""noise bench: centre search, then .noise at centre with the share of each device group."""
from lna_bench import BenchError, centre_search, control, deck, environment, figure, read_wrdata, run, run_deck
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


def group_of(device):
    for group, paths in GROUPS:
        if any(path in device for path in paths):
            return group
    return "other"


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    frequency = centre.frequency_hz

    body = control(f"""
set filetype=ascii
alterparam code = {centre.code}
reset
ac lin 3 {frequency - 1e6} {frequency + 1e6}
let h = v(out_p)-v(out_n)
wrdata transfer.txt h
destroy all
noise v(out_p,out_n) vsrc lin 3 {frequency - 1e6} {frequency + 1e6} 1
setplot noise1
write noise.raw all
""")
    folder = env["folder"] / "noise"
    run_deck(deck(env, "LNA noise at centre", body), folder)
    transfer = read_wrdata(folder / "transfer.txt")
    vectors = read_raw_ascii(folder / "noise.raw")["Noise Spectral Density Curves"]
    output_noise = vectors["onoise_spectrum"] ** 2
    total = float(output_noise[1])

    figure("nf_db", noise_figure_db(transfer["frequency"].real, output_noise, transfer["h"], frequency))
    figure("centre_mhz", frequency / 1e6)

    # each group's share of F - 1, so the shares add up to F - 1
    shares = {}
    for device, density in device_totals(vectors).items():
        group = group_of(device)
        shares[group] = shares.get(group, 0.0) + float(noise_factor(density ** 2, transfer["h"][1])) - 1
    for group, _ in GROUPS + [("other", ())]:
        figure(f"f_{group}", shares.get(group, 0.0))
    if abs(sum(shares.values()) - (float(noise_factor(total, transfer["h"][1])) - 1)) > 1e-3 * max(1.0, sum(shares.values())):
        raise BenchError("device contributions do not add up to the total output noise")
    return 0


if __name__ == "__main__":
    run(main, "noise")
