#!/usr/bin/env python3
"""Write the README's table of results at every corner from a signoff run's spec/values.csv."""
import argparse
import csv
import pathlib
import sys
import tomllib

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
BEGIN = "<!-- results table, written by tools/results_table.py -->"
END = "<!-- end of results table -->"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def rows_of(configuration):
    data = tomllib.loads(configuration.read_text())
    rows = []
    for name in data.get("include", []) if isinstance(data.get("include"), list) else [data.get("include")]:
        if name:
            rows += tomllib.loads(pathlib.Path(name).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def read_values(values_path):
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" sample ")[0]
            values.setdefault((record["row"], corner), []).append((float(record["value"]), record["netlist"]))
    return values


def table(values_paths, configurations, run_name):
    """The table of every row of the configurations, each read from its own values file."""
    if isinstance(values_paths, (str, pathlib.Path)):
        values_paths, configurations = [values_paths], [configurations]
    lines = [BEGIN, "",
             f"Figures of {run_name}; a mismatch row shows its worst of 30 samples, and the last column"
             " names the netlist that each figure was simulated on.",
             "", "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for values_path, configuration in zip(values_paths, configurations):
        values = read_values(values_path)
        for row in rows_of(pathlib.Path(configuration)):
            cells = []
            netlists = set()
            for corner in CORNERS:
                found = values.get((row["name"], corner))
                if not found:
                    cells.append("")
                    continue
                numbers = [value for value, _ in found]
                netlists.update(netlist for _, netlist in found)
                worst = min(numbers) if "min" in row else max(numbers)
                cells.append(f"{worst:.1f}" if abs(worst) >= 1000 else f"{worst:.4g}")
            if not any(cells):
                cells = ["not built"] + [""] * (len(CORNERS) - 1)
            lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                         + f" | {', '.join(sorted(netlists))} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", nargs="+", default=["build/signoff/baw_lna/spec/values.csv",
                                                         "build/signoff/lna_core/spec/values.csv"])
    parser.add_argument("--config", nargs="+", default=["signoff/baw_lna.toml", "signoff/lna_core.toml"])
    parser.add_argument("--run", default="`signoff run` on signoff/baw_lna.toml and signoff/lna_core.toml")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()

    if len(args.values) != len(args.config):
        print("give one values file for each configuration", file=sys.stderr)
        return 1
    text = table(args.values, args.config, args.run)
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
