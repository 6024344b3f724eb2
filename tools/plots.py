#!/usr/bin/env python3
"""Datasheet plots from the data files that the datasheet benches leave in their run folders."""
import argparse
import csv
import io
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
TARGET_MHZ = 2450.0
IMAGE_OFFSET_MHZ = 21.4
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(ValueError):
    pass


def read_columns(path):
    """Columns of a bench's CSV file as float arrays, by header name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"data file not found: {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise PlotError(f"{path}: fewer than two data lines")
    header, body = rows[0], rows[1:]
    if any(len(row) != len(header) for row in body):
        raise PlotError(f"{path}: a line does not match the header's {len(header)} columns")
    try:
        table = np.array(body, dtype=float)
    except ValueError:
        raise PlotError(f"{path}: not a number in the data") from None
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: non-finite value in the data")
    return {name: table[:, index] for index, name in enumerate(header)}


def gain_by_code(run, png):
    """Gain from the port to the output against frequency, one curve a code, from tuning at one corner."""
    columns = read_columns(pathlib.Path(run) / "gain_by_code.csv")
    frequency = columns.pop("frequency_mhz")
    codes = sorted(int(name.split("_")[1]) for name in columns)
    centre = read_columns(pathlib.Path(run) / "centre_by_code.csv")
    nearest = int(centre["code"][np.argmin(np.abs(centre["centre_mhz"] - TARGET_MHZ))])

    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.get_cmap("viridis")
    for code in codes:
        axes.plot(frequency, columns[f"code_{code}_db"], color=colours(code / max(codes)), linewidth=0.7)
    axes.plot(frequency, columns[f"code_{nearest}_db"], color="black", linewidth=1.2, label=f"centre, code {nearest}")
    axes.axvline(TARGET_MHZ, color="grey", linestyle="--", linewidth=0.8, label=f"{TARGET_MHZ:g} MHz")
    axes.axvline(TARGET_MHZ - IMAGE_OFFSET_MHZ, color="grey", linestyle=":", linewidth=0.8, label="its image")
    scale = figure.colorbar(plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(min(codes), max(codes))), ax=axes)
    scale.set_label("code")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-35, 25)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain, port to output (dB)")
    axes.legend(loc="lower right", fontsize="small")
    axes.grid(alpha=0.3)
    save(figure, png)


def centre_by_code(run, png):
    """Centre frequency and peak gain against code, one line a corner, from tuning at the four corners."""
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.25))
    for corner in CORNERS:
        columns = read_columns(pathlib.Path(run) / corner / "centre_by_code.csv")
        upper.plot(columns["code"], columns["centre_mhz"], marker=".", markersize=3, linewidth=0.9, label=corner)
        lower.plot(columns["code"], columns["gain_db"], marker=".", markersize=3, linewidth=0.9, label=corner)
    upper.axhline(TARGET_MHZ, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("peak frequency (MHz)")
    lower.set_ylabel("gain at the peak (dB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 31)
    upper.legend(fontsize="small", ncol=2)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, png)


def nf_curve(run, png):
    """Noise figure against frequency around centre, from noise_curve at one corner."""
    columns = read_columns(pathlib.Path(run) / "nf_curve.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(columns["frequency_mhz"], columns["nf_db"], color="tab:blue", label="NF, centre code")
    axes.axvline(TARGET_MHZ, color="grey", linestyle="--", linewidth=0.8, label=f"{TARGET_MHZ:g} MHz")
    axes.legend(loc="upper right", fontsize="small")
    axes.set_xlim(columns["frequency_mhz"][0], columns["frequency_mhz"][-1])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(alpha=0.3)
    save(figure, png)


def model_linearity(run, png):
    """The model's output tone and third-order product against input level, from tools/model_sweep.py."""
    columns = read_columns(pathlib.Path(run) / "model_sweep.csv")
    level, tone, product = columns["level_dbm"], columns["fundamental_dbv"], columns["im3_dbv"]
    # slope-1 and slope-3 lines through the lowest level meet at the intercept
    intercept = level[0] + (tone[0] - product[0]) / 2
    reach = np.array([level[0], intercept + 5])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(level, tone, marker="o", markersize=3, color="tab:blue", label="tone")
    axes.plot(level, product, marker="o", markersize=3, color="tab:red", label="third-order product")
    axes.plot(reach, tone[0] + (reach - level[0]), color="tab:blue", linestyle=":", linewidth=0.8)
    axes.plot(reach, product[0] + 3 * (reach - level[0]), color="tab:red", linestyle=":", linewidth=0.8)
    axes.axvline(intercept, color="grey", linestyle="--", linewidth=0.8, label=f"IIP3 {intercept:.1f} dBm")
    axes.set_xlabel("available power per tone (dBm)")
    axes.set_ylabel("differential output, peak (dBV)")
    axes.legend(loc="lower right", fontsize="small")
    axes.grid(alpha=0.3)
    save(figure, png)


def save(figure, png):
    figure.tight_layout()
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)

    # a 256-colour palette keeps the committed pictures near a third of their RGB size
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(png, optimize=True)


PLOTS = {
    "gain_by_code": gain_by_code,
    "centre_by_code": centre_by_code,
    "nf_curve": nf_curve,
    "model_linearity": model_linearity,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("run", help="the bench's run folder (spec/BENCH/CORNER, or spec/BENCH for every corner)")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        PLOTS[args.plot](args.run, args.png)
    except (OSError, PlotError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
