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


CELLS = """
[library]
cells = ["lna_core", "lna_bias"]

[[cell]]
name = "lna_core"
layout = "core.gds"
"""


def write(tmp_path, records, netlist="schematic"):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n' + CELLS)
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
    write(tmp_path, [("gain", "tt", 18.0), ("noise_figure", "tt", 6.0)])
    text = results_table.table(tmp_path / "values.csv", tmp_path / "config.toml", "run")
    assert cells(text, "gain")[-1] == "extracted core, bias schematic"


def test_netlist_words():
    mixed = [("lna_core", True), ("lna_bias", False)]
    assert results_table.netlist_words(mixed, "schematic") == "extracted core, bias schematic"
    assert results_table.netlist_words(mixed, "layout") == "extracted core and bias"
    assert results_table.netlist_words([("lna_core", False), ("lna_bias", False)], "schematic") == \
        "core and bias schematics"
    assert results_table.netlist_words([("lna_core", True)], "layout") == "extracted core"
    assert results_table.netlist_words([("lna_top", True)], "layout") == "extracted macro"
    drawn = [("lna_core", True), ("lna_bias", True)]
    assert results_table.netlist_words(drawn, "configured") == "extracted core and bias"
    assert results_table.netlist_words(mixed, "configured") == "extracted core, bias schematic"
    assert results_table.netlist_words(mixed, "schematic", model=True) == \
        "model fitted on extracted core, bias schematic"


@pytest.mark.parametrize("word", ["extracted", "", "Schematic"])
def test_unknown_netlist_word_fails(word):
    with pytest.raises(ValueError):
        results_table.netlist_words([("lna_core", True)], word)


def test_configuration_without_cells_fails(tmp_path):
    write(tmp_path, [("gain", "tt", 18.0)])
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    with pytest.raises(ValueError):
        results_table.table(tmp_path / "values.csv", tmp_path / "config.toml", "run")


def test_model_row_names_the_model(tmp_path):
    write(tmp_path, [("iip3", "tt", -1.9)])
    config = tmp_path / "config.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname = "iip3"\nfigure = "model.iip3_dbm"\nmin = -20\n')
    text = results_table.table(tmp_path / "values.csv", config, "run")
    assert cells(text, "iip3")[-1] == "model fitted on extracted core, bias schematic"


def test_second_configuration_adds_its_rows(tmp_path):
    write(tmp_path, [("gain", "tt", 18.0)])
    second = tmp_path / "second"
    second.mkdir()
    (second / "limits.toml").write_text('[[spec]]\nname = "core_gain"\nfigure = "ac.gain_db"\nmin = 15\n')
    (second / "config.toml").write_text(f'include = "{second / "limits.toml"}"\n'
                                        '[library]\ncells = ["lna_core"]\nlayout = "core.gds"\n')
    (second / "values.csv").write_text("row,where,value,unit,netlist\ncore_gain,slow_hot,16.5,dB,layout\n")
    text = results_table.table([tmp_path / "values.csv", second / "values.csv"],
                               [tmp_path / "config.toml", second / "config.toml"], "run")
    assert cells(text, "core_gain")[3:8] == ["", "", "16.5", "", "extracted core"]
    assert cells(text, "gain")[3] == "18"


def one_bench_run(folder, records):
    folder.mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in records]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "values.csv"


def test_runs_of_one_configuration_make_one_table(tmp_path):
    write(tmp_path, [])
    ac = one_bench_run(tmp_path / "ac", [("gain", "tt", 17.62)])
    noise = one_bench_run(tmp_path / "noise", [("noise_figure", "tt", 4.918)])
    text = results_table.table([[ac, noise]], [tmp_path / "config.toml"], "run", corners=["tt"])
    assert "| Row | Limit | Unit | tt | Netlist |" in text
    assert cells(text, "gain") == ["gain", "≥ 15", "dB", "17.62", "extracted core, bias schematic"]
    assert cells(text, "noise_figure") == ["noise_figure", "≤ 7.5", "dB", "4.918", "extracted core, bias schematic"]
    assert "mismatch" not in text


@pytest.mark.parametrize("swap", [False, True])
def test_row_in_two_runs_keeps_its_worst_in_either_order(tmp_path, swap):
    write(tmp_path, [])
    first = one_bench_run(tmp_path / "first", [("gain", "tt", 16.0), ("noise_figure", "tt", 6.9)])
    second = one_bench_run(tmp_path / "second", [("gain", "tt", 17.5), ("noise_figure", "tt", 6.5)])
    runs = [second, first] if swap else [first, second]
    text = results_table.table([runs], [tmp_path / "config.toml"], "run", corners=["tt"])
    assert cells(text, "gain")[3] == "16"
    assert cells(text, "noise_figure")[3] == "6.9"


def test_row_without_values_is_not_run_or_not_built(tmp_path):
    write(tmp_path, [("gain", "tt", 17.6)])
    config = tmp_path / "config.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "noise"\ncommand = "python3 noise.py"\n'
                      '\n[[spec]]\nname = "iip3"\nfigure = "model.iip3_dbm"\nmin = -20\nunit = "dBm"\n')
    text = results_table.table(tmp_path / "values.csv", config, "run")
    assert cells(text, "noise_figure")[3] == "not run"
    assert cells(text, "iip3")[3] == "not built"
    assert cells(text, "gain")[3] == "17.6"


def test_configurations_pair_with_values_files():
    assert results_table.runs_of(["a", "b", "c"], ["x"]) == [("x", ["a", "b", "c"])]
    assert results_table.runs_of(["a", "b"], ["x", "y"]) == [("x", ["a"]), ("y", ["b"])]
    with pytest.raises(ValueError):
        results_table.runs_of(["a", "b", "c"], ["x", "y"])


def test_one_missing_run_fails(tmp_path):
    write(tmp_path, [("gain", "tt", 17.6)])
    with pytest.raises(FileNotFoundError):
        results_table.table([[tmp_path / "values.csv", tmp_path / "absent" / "values.csv"]],
                            [tmp_path / "config.toml"], "run")


@pytest.mark.parametrize("content", ["", "name,value\ngain,17.6\n", "row,where,value,unit,netlist\ngain,tt\n"])
def test_garbled_values_file_fails(tmp_path, content):
    write(tmp_path, [])
    (tmp_path / "values.csv").write_text(content)
    with pytest.raises(ValueError):
        results_table.table(tmp_path / "values.csv", tmp_path / "config.toml", "run")


def test_mismatch_samples_are_counted(tmp_path):
    write(tmp_path, [("gain", f"tt sample {index}", 17 + index / 10) for index in range(1, 4)])
    text = results_table.table(tmp_path / "values.csv", tmp_path / "config.toml", "run")
    assert "worst of 3 samples" in text
    assert cells(text, "gain")[3] == "17.1"


@pytest.mark.parametrize("order", [[-12.0, 4.0, 13.5], [13.5, 4.0, -12.0]])
def test_row_with_two_limits_keeps_the_value_nearest_either(tmp_path, order):
    write(tmp_path, [("match", f"tt sample {index + 1}", value) for index, value in enumerate(order)])
    config = tmp_path / "config.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname = "match"\nfigure = "ac.match_pct"\n'
                      'min = -15\nmax = 15\nunit = "%"\n')
    text = results_table.table(tmp_path / "values.csv", config, "run")
    assert cells(text, "match")[3] == "13.5"
