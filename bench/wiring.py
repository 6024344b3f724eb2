#!/usr/bin/env python3
"""wiring bench: capacitance on the load nodes and on the CMFB line in the macro's flat extraction."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lnameas.netlist import NetlistError  # noqa: E402
from lnameas.wiring import read_capacitance  # noqa: E402

NETS = ("x_p", "x_n", "cmc")


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise NetlistError("not run by signoff: SIGNOFF_NETLIST unset")
    found = read_capacitance(netlist, NETS, "lna_top")
    for net in NETS:
        print(f"{net}_ff = {found[net]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"wiring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
