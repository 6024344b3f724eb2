"""Deck composition and the centre search shared by the command benches."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lnameas.raw import read_raw_ascii  # noqa: E402
from lnameas.runner import SimulationError, run_deck  # noqa: E402
from lnameas.wrdata import read_wrdata  # noqa: E402

CODES = range(32)
SEARCH_START_HZ = 2.38e9
SEARCH_STOP_HZ = 2.52e9
SEARCH_STEP_HZ = 0.25e6


class BenchError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def deck(env, title, body, source=True, resonator=True):
    """A whole-circuit deck around lna_top with the standard surroundings and, unless told not to, the resonator."""
    lines = [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/bench/env/lna_env.spice",
    ]
    # Cells that the configuration does not list (lna_bias in the drawn core's own run)
    # come from their schematics. The macro's own run brings lna_top whole and flat.
    if not flat_top(env):
        listed = env["netlist"].read_text().lower()
        for cell in ("lna_core", "lna_bias"):
            if f".subckt {cell} " not in listed:
                lines.append(f".include {ROOT}/cells/{cell}.spice")
        lines.append(f".include {ROOT}/cells/lna_top.spice")
    lines.append(f".include {ROOT}/bench/env/lna_tb.spice")
    if source:
        lines.append(f".include {ROOT}/bench/env/lna_source.spice")
    if resonator:
        lines.append("xbaw x_p x_n baw_module")
    lines.append("xdut g_p g_n s_p s_n x_p x_n out_p out_n b0 b1 b2 b3 b4 en ibias vdd 0 lna_top")
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def centre_search(env, folder=None):
    """Differential gain against the port voltage for every code, over the search band.

    Returns {code: (frequency, complex gain)}.
    """
    folder = pathlib.Path(folder or env["folder"]) / "search"
    points = int(round((SEARCH_STOP_HZ - SEARCH_START_HZ) / SEARCH_STEP_HZ)) + 1

    def bits(code):
        return [f"alter vcode{bit} dc = {env['vdd'] * ((code >> bit) & 1):.12g}" for bit in range(5)]

    # The operating points, not the AC points, set the cost here. Found from scratch, each
    # code took 300 to 500 Newton iterations of gmin stepping, so one operating point at the
    # middle code seeds every code as a nodeset, and a code converges in about 15. The code
    # bits are altered in place, because a reset re-reads the whole extracted netlist.
    start = folder / "start"
    body = ".option noopiter\n" + control("set filetype=ascii\n" + "\n".join(bits(len(CODES) // 2))
                                         + "\nop\nwrite op.raw all")
    run_deck(deck(env, "LNA operating point that seeds the centre search", body), start)
    plots = read_raw_ascii(start / "op.raw")
    if len(plots) != 1:
        raise BenchError(f"{start / 'op.raw'} holds {len(plots)} plots, not one operating point")
    (vectors,) = plots.values()
    nodesets = [f".nodeset {name}={float(value[0].real):.9g}" for name, value in vectors.items()
                if name.startswith("v(") and "#" not in name]
    if not nodesets:
        raise BenchError(f"{start / 'op.raw'} holds no node voltage")

    steps = []
    for code in CODES:
        steps += bits(code)
        steps += [f"ac lin {points} {SEARCH_START_HZ} {SEARCH_STOP_HZ}",
                  "let gain = (v(out_p)-v(out_n))/(v(port_p)-v(port_n))",
                  f"wrdata gain_{code}.txt gain",
                  "destroy all"]
    body = "\n".join(nodesets) + "\n" + control("save out_p out_n port_p port_n\n" + "\n".join(steps))
    run_deck(deck(env, "LNA centre search over the 32 codes", body), folder)
    responses = {}
    for code in CODES:
        data = read_wrdata(folder / f"gain_{code}.txt")
        responses[code] = (data["frequency"].real, data["gain"])
    return responses


def control(lines):
    """A control block that writes wrdata files with one scale column and vector names."""
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{lines.strip()}
.endc
"""


def run(main, name):
    """Run a bench's main and turn a failed simulation or measurement into exit status 1."""
    try:
        sys.exit(main())
    except (BenchError, SimulationError, ValueError, KeyError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def extracted(env):
    """True where the core comes as one flat extracted netlist, whose inner nets read xblock_net."""
    text = env["netlist"].read_text().lower()
    return ".subckt lna_core " in text and ".subckt lna_input " not in text


def flat_top(env):
    """True where the whole macro comes as one flat extracted lna_top, whose core nets read xcore_xblock_net."""
    text = env["netlist"].read_text().lower()
    return ".subckt lna_top " in text and ".subckt lna_core " not in text


def inner(env, path):
    """Bench name of a net inside the core, given as block.net (e.g. xfollower.xp.drain)."""
    if flat_top(env):
        return "xdut.xcore_" + path.replace(".", "_")
    return "xdut.xcore." + (path.replace(".", "_") if extracted(env) else path)


def device_size(cell, instance, keys=("w", "l")):
    """Sizes of an instance line in a cell's schematic, as written there."""
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == instance:
            size = dict(word.split("=", 1) for word in words if "=" in word)
            return tuple(size[key] for key in keys)
    raise BenchError(f"no instance {instance} in cells/{cell}.spice")


def resistor_copy(name, cell, instance, node):
    """Bench lines for a copy of a resistor from vdd to a node, held at that node's voltage.

    Devices of an extracted netlist have no names to probe, so a core resistor's current is
    read from this copy, which has the same size, corner and voltage. Its current is
    i(v{name}). A mismatch sample draws the copy apart from the original.
    """
    w, l = device_size(cell, instance)
    return (f"x{name} vdd {name}_b 0 rppd w={w} l={l}\n"
            f"v{name} {name}_b {name}_c 0\n"
            f"e{name} {name}_c 0 {node} 0 1\n")


def pmos_copy(name, cell, instance, gate, drain, source="vdd"):
    """Bench lines for a copy of a PMOS with its body on vdd, held at its terminal voltages.

    Its drain current is i(v{name}), and its own operating point is @n.x{name}.nsg13_lv_pmos.
    """
    w, l, fingers = device_size(cell, instance, ("w", "l", "ng"))
    lines = (f"x{name} {name}_d {name}_g {name}_s vdd sg13_lv_pmos w={w} l={l} ng={fingers}\n"
             f"v{name} {name}_d {name}_c 0\n"
             f"e{name} {name}_c 0 {drain} 0 1\n"
             f"e{name}_g {name}_g 0 {gate} 0 1\n")
    if source == "vdd":
        return lines.replace(f" {name}_s vdd ", " vdd vdd ")
    return lines + f"e{name}_s {name}_s 0 {source} 0 1\n"


def nmos_copy(name, cell, instance, gate, drain, source):
    """Bench lines for a copy of an NMOS with its body on ground, held at its terminal voltages.

    Its drain current is i(v{name}), and its own operating point is @n.x{name}.nsg13_lv_nmos.
    """
    w, l, fingers = device_size(cell, instance, ("w", "l", "ng"))
    return (f"x{name} {name}_d {name}_g {name}_s 0 sg13_lv_nmos w={w} l={l} ng={fingers}\n"
            f"v{name} {name}_c {name}_d 0\n"
            f"e{name} {name}_c 0 {drain} 0 1\n"
            f"e{name}_g {name}_g 0 {gate} 0 1\n"
            f"e{name}_s {name}_s 0 {source} 0 1\n")
