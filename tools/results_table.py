#!/usr/bin/env python3
"""Write the README's table of results at every corner from signoff runs' spec/values.csv."""
import argparse
import csv
import pathlib
import sys
import tomllib

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
BEGIN = "<!-- results table, written by tools/results_table.py -->"
END = "<!-- end of results table -->"
COLUMNS = ("row", "where", "value", "netlist")
WORDS = {"lna_top": "macro"}
CONFIGS = ["baw_lna", "lna_core", "lna_bias", "lna_top"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def margin(row, value):
    """How far a value lies inside its row's limits, so the worst value has the least."""
    room = []
    if "min" in row:
        room.append(value - row["min"])
    if "max" in row:
        room.append(row["max"] - value)
    return min(room)


def included(configuration):
    data = tomllib.loads(configuration.read_text())
    names = data.get("include", [])
    names = names if isinstance(names, list) else [names]
    return data, [tomllib.loads(pathlib.Path(name).read_text()) for name in names if name]


def rows_of(configuration):
    data, includes = included(configuration)
    return [row for part in includes for row in part.get("spec", [])] + data.get("spec", [])


def benches_of(configuration):
    data, includes = included(configuration)
    return {bench["name"] for part in includes + [data] for bench in part.get("bench", [])}


def cells_of(configuration):
    """Listed cells, each with whether the configuration gives it a layout."""
    data, includes = included(configuration)
    library = {}
    for part in includes + [data]:
        library.update(part.get("library", {}))
    drawn = {cell["name"] for part in includes + [data] for cell in part.get("cell", []) if "layout" in cell}
    return [(name, "layout" in library or name in drawn) for name in library.get("cells", [])]


def netlist_words(cells, signoff_word, model=False):
    """The netlist of a figure in the project's words, from signoff's word and the listed cells.

    signoff calls a run "layout" when every listed cell is extracted, "configured" when each
    cell is simulated as the configuration gives it, and "schematic" otherwise, also when
    extracted and schematic cells are mixed.
    """
    if signoff_word not in ("layout", "schematic", "configured"):
        raise ValueError(f"unknown netlist {signoff_word!r}")
    if not cells:
        raise ValueError("the configuration lists no cells")
    names = [(WORDS.get(name, name.removeprefix("lna_")), signoff_word == "layout" or drawn) for name, drawn in cells]
    extracted = [name for name, drawn in names if drawn]
    schematic = [name for name, drawn in names if not drawn]
    parts = []
    if extracted:
        parts.append("extracted " + " and ".join(extracted))
    if schematic:
        parts.append(" and ".join(schematic) + (" schematic" if len(schematic) == 1 else " schematics"))
    words = ", ".join(parts)
    return f"model fitted on {words}" if model else words


def read_values(values_path):
    values = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise ValueError(f"{values_path}: header must name {', '.join(COLUMNS)}")
        for number, record in enumerate(reader, start=2):
            if any(record.get(column) is None for column in COLUMNS):
                raise ValueError(f"{values_path}:{number}: short line")
            corner = record["where"].split(" sample ")[0]
            values.setdefault((record["row"], corner), []).append(
                (float(record["value"]), record["netlist"], record["where"]))
    return values


def merged_values(values_paths):
    """Values of several runs of one configuration, so a row found in two runs keeps both."""
    values = {}
    for path in values_paths:
        for key, found in read_values(path).items():
            values.setdefault(key, []).extend(found)
    return values


def runs_of(values_paths, configurations):
    """Pair configurations with their values files: one configuration for all of them, or one each."""
    if len(configurations) == 1:
        return [(configurations[0], list(values_paths))]
    if len(configurations) == len(values_paths):
        return [(configuration, [path]) for configuration, path in zip(configurations, values_paths)]
    raise ValueError("give one configuration for all the values files, or one for each")


def table(values_paths, configurations, run_name, corners=CORNERS):
    """The table of every row of the configurations.

    values_paths pairs with configurations, and each entry is a values file or a list of them
    from runs of that configuration.
    """
    if isinstance(values_paths, (str, pathlib.Path)):
        values_paths, configurations = [values_paths], [configurations]
    runs = []
    for paths, configuration in zip(values_paths, configurations):
        paths = [paths] if isinstance(paths, (str, pathlib.Path)) else paths
        runs.append((pathlib.Path(configuration), merged_values(paths)))

    samples = max((sum(" sample " in where for _, _, where in found) for _, values in runs
                   for found in values.values()), default=0)
    intro = f"Figures of {run_name}"
    if samples > 1:
        intro += f"; a mismatch row shows its worst of {samples} samples"
    intro += (", and the last column names the netlist that each figure was simulated on"
              " (a model row's figure comes from the Verilog-A model fitted on that netlist).")
    lines = [BEGIN, "", intro,
             "", "| Row | Limit | Unit | " + " | ".join(corners) + " | Netlist |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]

    for configuration, values in runs:
        benches = benches_of(configuration)
        listed = cells_of(configuration)
        for row in rows_of(configuration):
            cells = []
            netlists = set()
            for corner in corners:
                found = values.get((row["name"], corner))
                if not found:
                    cells.append("")
                    continue
                numbers = [value for value, _, _ in found]
                model = row["figure"].startswith("model.")
                netlists.update(netlist_words(listed, netlist, model) for _, netlist, _ in found)
                worst = min(numbers, key=lambda value: margin(row, value))
                cells.append(f"{worst:.1f}" if abs(worst) >= 1000 else f"{worst:.4g}")
            if not any(cells):
                # a row whose bench exists but was left out of these runs
                built = row["figure"].split(".")[0] in benches
                cells = ["not run" if built else "not built"] + [""] * (len(corners) - 1)
            lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                         + f" | {', '.join(sorted(netlists))} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", nargs="+", default=[f"build/signoff/{name}/spec/values.csv" for name in CONFIGS])
    parser.add_argument("--config", nargs="+", default=[f"signoff/{name}.toml" for name in CONFIGS])
    parser.add_argument("--run", default="`signoff run` on " + ", ".join(f"signoff/{name}.toml" for name in CONFIGS))
    parser.add_argument("--corners", default=",".join(CORNERS), help="columns, comma-separated")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--print", action="store_true", help="print the table instead of writing the README")
    args = parser.parse_args()

    try:
        runs = runs_of(args.values, args.config)
        text = table([paths for _, paths in runs], [configuration for configuration, _ in runs], args.run,
                     [corner for corner in args.corners.split(",") if corner])
    except (OSError, ValueError, KeyError) as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    if args.print:
        print(text.removeprefix(BEGIN + "\n\n").removesuffix("\n\n" + END))
        return 0

    readme = pathlib.Path(args.readme)
    content = readme.read_text()
    if BEGIN in content and END in content:
        head, rest = content.split(BEGIN, 1)
        content = head + text + rest.split(END, 1)[1]
    elif "RESULTS-TABLE" in content:
        content = content.replace("RESULTS-TABLE", text)
    else:
        print("README has no results table markers", file=sys.stderr)
        return 1
    readme.write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
