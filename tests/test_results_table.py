"""The README table takes each row's worst value at each corner."""
import importlib.util
import pathlib

import pytest

TOOL = pathlib.Path(__file__).resolve().parent.parent / "tools" / "results_table.py"
spec = importlib.util.spec_from_file_location("results_table", TOOL)
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 15
unit = "dB"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 7.5
unit = "dB"
"""


def write(tmp_path, records, netlist="schematic"):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,{netlist}" for row, where, value in records]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")


def cells(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("order", [[17.5, 16.0], [16.0, 17.5]])
def test_worst_sample_in_either_order(tmp_path, order):
    write(tmp_path, [("gain", f"tt sample {index + 1}", value) for index, value in enumerate(order)]
          + [("noise_figure", "tt", 6.0), ("noise_figure", "slow_hot", 7.2)])
    text = results_table.table(tmp_path / "values.csv", tmp_path / "config.toml", "run")
    assert cells(text, "gain")[3] == "16"
    assert cells(text, "noise_figure")[3:7] == ["6", "", "7.2", ""]


def test_max_row_takes_the_largest(tmp_path):
    write(tmp_path, [("noise_figure", "tt sample 1", 6.5), ("noise_figure", "tt sample 2", 6.9),
                     ("gain", "tt", 18.0)])
    text = results_table.table(tmp_path / "values.csv", tmp_path / "config.toml", "run")
    assert cells(text, "noise_figure")[3] == "6.9"


def test_missing_values_file_fails(tmp_path):
    write(tmp_path, [])
    with pytest.raises(FileNotFoundError):
        results_table.table(tmp_path / "absent.csv", tmp_path / "config.toml", "run")


def test_garbled_value_fails(tmp_path):
    write(tmp_path, [("gain", "tt", "nonsense")])
    with pytest.raises(ValueError):
        results_table.table(tmp_path / "values.csv", tmp_path / "config.toml", "run")


def test_netlist_column_names_the_source(tmp_path):
    write(tmp_path, [("gain", "tt", 18.0), ("noise_figure", "tt", 6.0)], netlist="extracted")
    text = results_table.table(tmp_path / "values.csv", tmp_path / "config.toml", "run")
    assert cells(text, "gain")[-1] == "extracted"


def test_second_configuration_adds_its_rows(tmp_path):
    write(tmp_path, [("gain", "tt", 18.0)])
    second = tmp_path / "second"
    second.mkdir()
    (second / "limits.toml").write_text('[[spec]]\nname = "core_gain"\nfigure = "ac.gain_db"\nmin = 15\n')
    (second / "config.toml").write_text(f'include = "{second / "limits.toml"}"\n')
    (second / "values.csv").write_text("row,where,value,unit,netlist\ncore_gain,slow_hot,16.5,dB,extracted\n")
    text = results_table.table([tmp_path / "values.csv", second / "values.csv"],
                               [tmp_path / "config.toml", second / "config.toml"], "run")
    assert cells(text, "core_gain")[3:8] == ["", "", "16.5", "", "extracted"]
    assert cells(text, "gain")[3] == "18"
