#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at one corner, run by signoff sim as a command bench."""
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lnameas.runner import run_deck  # noqa: E402
from lnameas.wrdata import read_wrdata  # noqa: E402

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.2, 0.5, 1.0)
DRAIN_VOLTAGES = (0.6, 0.3)
TARGETS = (8, 10, 12, 15, 18, 20, 22)
VGS_STEP = 0.005

# ID/W at a given gm/ID rises with finger width (about 15 % from 1 to 5 um
# fingers at L 0.13), so rescale for fingers far from 2 um.
FINGER_UM = 2.0
FINGERS = 10
WIDTH_UM = FINGER_UM * FINGERS
AREA_UM2 = (FINGERS + 1) / 2 * FINGER_UM * 0.34
PERIMETER_UM = (FINGERS + 1) * (FINGER_UM + 0.68)

# The PSP operating point gives cgg without overlap, so the gate capacitance
# for fT is cgg + cgsol + cgdol (the model's own fug uses the same sum).
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "vth")

COLUMNS = ("l_um", "vds", "vgs", "id_per_um_ua", "gm_id", "ft_ghz", "gds_per_um", "gm_gds",
           "gm_per_um_us", "cgate_per_um_ff", "cjd_per_um_ff", "vth")


def instance(l_um, vds):
    return f"x{int(round(l_um * 1000))}_{int(round(vds * 10))}"


def deck(device, corner, header, vdd):
    """The sweep deck; header is the model file that signoff writes for the corner."""
    pmos = device.endswith("pmos")
    sign = -1 if pmos else 1
    lines = [f"gm/ID sweep of {device} at {corner}", f".include {header}"]
    lines.append("vg g 0 0")
    for vds in DRAIN_VOLTAGES:
        lines.append(f"vd{int(round(vds * 10))} d{int(round(vds * 10))} 0 {sign * vds}")
    for l_um in LENGTHS:
        for vds in DRAIN_VOLTAGES:
            lines.append(f"{instance(l_um, vds)} d{int(round(vds * 10))} g 0 0 {device}"
                         f" w={WIDTH_UM}u l={l_um}u ng={FINGERS}"
                         f" as={AREA_UM2:.4f}p ad={AREA_UM2:.4f}p ps={PERIMETER_UM:.4f}u pd={PERIMETER_UM:.4f}u")

    vectors = [f"@n.{instance(l_um, vds)}.n{device}[{quantity}]"
               for l_um in LENGTHS for vds in DRAIN_VOLTAGES for quantity in QUANTITIES]
    stop = sign * vdd
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vg 0 {stop:.4f} {sign * VGS_STEP}",
              "wrdata sweep.txt " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, corner, header, vdd, work):
    folder = work / f"{device}_{corner}"
    run_deck(deck(device, corner, header, vdd), folder)
    return read_wrdata(folder / "sweep.txt")


def table(device, data):
    """Rows of the CSV, voltages as magnitudes so PMOS reads as VSG and VSD."""
    vgs = np.abs(data["v-sweep"])
    rows = []
    for l_um in LENGTHS:
        for vds in DRAIN_VOLTAGES:
            name = f"@n.{instance(l_um, vds)}.n{device}"
            q = {quantity: data[f"{name}[{quantity}]"] for quantity in QUANTITIES}
            ids = np.abs(q["ids"])
            gm = np.abs(q["gm"])
            gds = np.abs(q["gds"])
            cgate = q["cgg"] + q["cgsol"] + q["cgdol"]
            for index in range(len(vgs)):
                if ids[index] <= 0 or gds[index] <= 0 or cgate[index] <= 0:
                    continue
                rows.append((l_um, vds, vgs[index], ids[index] / WIDTH_UM * 1e6, gm[index] / ids[index],
                             gm[index] / (2 * math.pi * cgate[index]) / 1e9, gds[index] / WIDTH_UM * 1e6,
                             gm[index] / gds[index], gm[index] / WIDTH_UM * 1e6, cgate[index] / WIDTH_UM * 1e15,
                             q["cjd"][index] / WIDTH_UM * 1e15, abs(q["vth"][index])))
    return np.array(rows)


def write_csv(path, rows):
    with open(path, "w") as out:
        out.write(",".join(COLUMNS) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.6g}" for value in row) + "\n")


def at_gm_id(rows, l_um, vds, target):
    """ID/W, VGS, fT and gm/gds where gm/ID first falls through target above its peak."""
    select = (rows[:, 0] == l_um) & (rows[:, 1] == vds)
    part = rows[select]
    part = part[np.argsort(part[:, 2])]
    peak = int(np.argmax(part[:, 4]))
    below = np.nonzero(part[peak:, 4] < target)[0]
    if part[peak, 4] < target or len(below) == 0:
        return None
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (part[lower, 4] - target) / (part[lower, 4] - part[upper, 4])

    def between(column, logarithmic):
        first, second = part[lower, column], part[upper, column]
        if logarithmic:
            return float(first * (second / first) ** fraction)
        return float(first + (second - first) * fraction)

    return {"id": between(3, True), "vgs": between(2, False), "ft": between(5, True), "gain": between(7, True)}


def summary(results, corner, condition):
    lines = [f"gm/ID tables of the sg13_lv devices, W {WIDTH_UM:g} um as {FINGERS} fingers of {FINGER_UM:g} um,"
             " source and bulk together.",
             "PMOS voltages are magnitudes (VSG, VSD). fT = gm / (2 pi (cgg + cgsol + cgdol)) from the PSP"
             " operating point.",
             f"Junctions: as = ad = {AREA_UM2:.3f} um2, ps = pd = {PERIMETER_UM:.2f} um on the {WIDTH_UM:g} um device.",
             "CSV units: id_per_um_ua uA/um, gds_per_um and gm_per_um_us uS/um, cgate_per_um_ff (cgg with"
             " overlaps) and cjd_per_um_ff fF/um, ft_ghz GHz.",
             ""]
    for vds in DRAIN_VOLTAGES:
        for device in DEVICES:
            lines.append(f"{device}  {corner} ({condition})  Vds {vds} V")
            lines.append(f"  {'L um':>5} {'gm/ID':>5} {'ID/W uA/um':>11} {'VGS V':>6} {'fT GHz':>7} {'gm/gds':>7}")
            rows = results[device]
            for l_um in LENGTHS:
                for target in TARGETS:
                    point = at_gm_id(rows, l_um, vds, target)
                    if point is None:
                        lines.append(f"  {l_um:5.2f} {target:5d}  not reached in the sweep")
                        continue
                    lines.append(f"  {l_um:5.2f} {target:5d} {point['id']:11.3g} {point['vgs']:6.3f}"
                                 f" {point['ft']:7.2f} {point['gain']:7.1f}")
            lines.append("")
    return "\n".join(lines)


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print("gmid: not run by signoff sim: " + ", ".join(missing) + " unset", file=sys.stderr)
        return 1
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    condition = f"{os.environ['SIGNOFF_PROCESS']}, {vdd:g} V, {os.environ['SIGNOFF_TEMP']} C"
    out = ROOT / "build" / "gmid"
    out.mkdir(parents=True, exist_ok=True)

    results = {}
    for device in DEVICES:
        results[device] = table(device, simulate(device, corner, os.environ["SIGNOFF_HEADER"], vdd,
                                                 pathlib.Path(os.environ["SIGNOFF_DIR"])))
        write_csv(out / f"{device}_{corner}.csv", results[device])
    (out / f"summary_{corner}.txt").write_text(summary(results, corner, condition))
    print(f"rows = {sum(len(rows) for rows in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
