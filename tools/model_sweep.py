#!/usr/bin/env python3
"""Two-tone output of the fitted model over the input level, from a model bench run's parameters, at 27 C."""
import argparse
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import lna_model  # noqa: E402
from lna_bench import BenchError  # noqa: E402
from lnameas.linearity import SpectrumError  # noqa: E402
from lnameas.runner import SimulationError  # noqa: E402
from twotone import tones  # noqa: E402

LEVELS_DBM = np.arange(-45.0, -19.0, 5.0)


def read_parameters(path):
    """name = value lines, as the model bench writes them."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        name, equals, value = line.partition(" = ")
        if not equals:
            raise BenchError(f"{path}:{number}: not a 'name = value' line")
        values[name.strip()] = float(value)
    lna_model.model_card(values)
    return values


def printed(log, name):
    """The one value that a bench printed under name."""
    found = [line.split(" = ", 1)[1] for line in pathlib.Path(log).read_text().splitlines()
             if line.startswith(f"{name} = ")]
    if len(found) != 1:
        raise BenchError(f"{log}: {name} printed {len(found)} times, not once")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder at tt (holds model_parameters.txt)")
    parser.add_argument("folder", help="where the sweep's runs and model_sweep.csv go")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        values = read_parameters(pathlib.Path(args.run) / "model_parameters.txt")
        centre_mhz = printed(pathlib.Path(args.run) / "command.log", "centre_mhz")
        spiceinit = lna_model.standalone_spiceinit()
        first, second = tones(centre_mhz * 1e6)
        rows = []
        for level in LEVELS_DBM:
            result = lna_model.level_run(values, first, second, level, folder, None, spiceinit,
                                         lna_model.SETTLE_S, lna_model.STEPS_PER_PERIOD)
            # tone amplitude back from the intercept of the lower side
            tone = result.im3_lower * 10 ** ((result.first_dbm - level) / 10)
            rows.append((level, 20 * np.log10(tone), 20 * np.log10(max(result.im3_lower, result.im3_upper))))
    except (OSError, ValueError, BenchError, SimulationError, SpectrumError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    with open(folder / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_dbm", "fundamental_dbv", "im3_dbv"])
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
