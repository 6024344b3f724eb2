import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import centre_table  # noqa: E402

LIMITS = {"corner": [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
    {"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs"},
]}


def sweep(tmp_path, runs):
    for (corner, temperature), (code, gain) in runs.items():
        folder = tmp_path / f"{corner}_temp_{temperature:.1f}"
        folder.mkdir()
        (folder / "command.log").write_text(
            f"gain_db = {gain}\nrejection_db = 20.5\ncentre_mhz = 2450.1\ncentre_code = {code}\n")
    return tmp_path


def test_codes_land_under_their_corner_and_temperature(tmp_path):
    runs = sweep(tmp_path, {("slow_hot", -40): (12, 17.6), ("slow_hot", 85): (4, 17.9),
                            ("tt", -40): (13, 17.5), ("tt", 85): (4, 17.56)})
    lines = centre_table.table(centre_table.read_sweep(runs), LIMITS)
    text = "\n".join(lines)
    assert "     - tt, 1.2 V\n     - ss, 1.08 V, wcs passives" in text
    cold = lines.index("   * - -40 C")
    assert lines[cold + 1:cold + 3] == ["     - code 13, 17.5 dB", "     - code 12, 17.6 dB"]
    hot = lines.index("   * - 85 C")
    assert lines[hot + 1:hot + 3] == ["     - code 4, 17.6 dB", "     - code 4, 17.9 dB"]


def test_a_missing_run_fails(tmp_path):
    runs = sweep(tmp_path, {("tt", -40): (13, 17.5), ("tt", 85): (4, 17.56), ("slow_hot", 85): (4, 17.9)})
    with pytest.raises(centre_table.TableError, match="slow_hot and -40"):
        centre_table.table(centre_table.read_sweep(runs), LIMITS)


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(centre_table.TableError):
        centre_table.read_sweep(tmp_path / "nothing")
    with pytest.raises(centre_table.TableError):
        centre_table.read_sweep(tmp_path)
    folder = tmp_path / "tt_temp_27.0"
    folder.mkdir()
    (folder / "command.log").write_text("gain_db = 17.5\nrejection_db = 20\n")
    with pytest.raises(centre_table.TableError, match="centre_code"):
        centre_table.read_sweep(tmp_path)
    (folder / "command.log").write_text("gain_db = 17.5\nrejection_db = 20\ncentre_code = eight\n")
    with pytest.raises(centre_table.TableError, match="not a number"):
        centre_table.read_sweep(tmp_path)


def test_unknown_corner_fails(tmp_path):
    runs = sweep(tmp_path, {("fast_hot_low", 27): (8, 17.5)})
    with pytest.raises(centre_table.TableError, match="not in the limits"):
        centre_table.table(centre_table.read_sweep(runs), LIMITS)


def test_block_is_replaced_once(tmp_path):
    document = f"Intro\n\n{centre_table.BEGIN}\n\nold table\n\n{centre_table.END}\n\nAfter\n"
    text = centre_table.replace_block(document, ["new table"])
    assert "old table" not in text and "new table" in text and text.endswith("After\n")
    with pytest.raises(centre_table.TableError):
        centre_table.replace_block("no markers here", ["new table"])
