#!/usr/bin/env python3
"""Write the datasheet's table of the centre code over temperature from an ac temperature sweep."""
import argparse
import pathlib
import re
import sys
import tomllib

BEGIN = ".. centre code table, written by tools/centre_table.py"
END = ".. end of centre code table"
FOLDER = re.compile(r"^(?P<corner>\w+)_temp_(?P<temp>-?\d+(\.\d+)?)$")
FIGURES = ("centre_code", "gain_db", "rejection_db")


class TableError(RuntimeError):
    pass


def read_run(log):
    """The centre figures that one ac run printed to its command log."""
    found = {}
    for line in log.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.strip() in FIGURES:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise TableError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    return found


def read_sweep(folder):
    """{(corner, temperature): figures} from the run folders of one ac bench."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder} is not a folder of runs")
    runs = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if not run.is_dir() or not match:
            continue
        runs[(match["corner"], float(match["temp"]))] = read_run(run / "command.log")
    if not runs:
        raise TableError(f"{folder} holds no run with a temperature in its name")
    return runs


def corner_label(corner, limits):
    for entry in limits.get("corner", []):
        if entry["name"] == corner:
            words = [entry["process"], f"{entry['vdd']:g} V"]
            if "res" in entry:
                words.append(f"{entry['res']} passives")
            return ", ".join(words)
    raise TableError(f"corner {corner} is not in the limits file")


def table(runs, limits):
    """An RST list-table, one row a temperature, code and gain under each corner."""
    order = [entry["name"] for entry in limits.get("corner", [])]
    unknown = {corner for corner, _ in runs} - set(order)
    if unknown:
        raise TableError(f"corner {', '.join(sorted(unknown))} is not in the limits file")
    corners = [name for name in order if any(corner == name for corner, _ in runs)]
    temperatures = sorted({temperature for _, temperature in runs})
    for corner in corners:
        for temperature in temperatures:
            if (corner, temperature) not in runs:
                raise TableError(f"no run at {corner} and {temperature:g} C")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Temperature"]
    lines += [f"     - {corner_label(corner, limits)}" for corner in corners]
    for temperature in temperatures:
        lines.append(f"   * - {temperature:g} C")
        for corner in corners:
            run = runs[(corner, temperature)]
            lines.append(f"     - code {int(run['centre_code'])}, {run['gain_db']:.1f} dB")
    return lines


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the document must hold the table's begin and end comments once each, in order")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n\n" + "\n".join(block) + "\n\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="spec/ac folder of a signoff sim run swept with --at temp=...")
    parser.add_argument("document", help="the document whose table is rewritten")
    parser.add_argument("--limits", default="signoff/baw_lna.limits.toml")
    parser.add_argument("--run", required=True, help="words naming the run, for the line above the table")
    args = parser.parse_args(argv)
    try:
        limits = tomllib.loads(pathlib.Path(args.limits).read_text())
        block = [f"Centre code and centre gain from {args.run}.", ""] + table(read_sweep(args.runs), limits)
        document = pathlib.Path(args.document)
        document.write_text(replace_block(document.read_text(), block))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"centre_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
