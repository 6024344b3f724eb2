import importlib.util
import pathlib

import numpy as np
import pytest

TOOL = pathlib.Path(__file__).resolve().parent.parent / "tools" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", TOOL)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)


def test_table_reader_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("l_um,vds\n0.13,0.6\n")
    with pytest.raises(pytest.fail.Exception):
        read_table(path)
    with pytest.raises(pytest.fail.Exception):
        read_table(tmp_path / "absent.csv")


def synthetic_rows():
    """gm/ID rises from 20 to 25 up to VGS 0.1, then falls by 20 per volt."""
    vgs = np.arange(0, 1.0001, 0.01)
    gm_id = np.where(vgs < 0.1, 20 + 50 * vgs, 25 - 20 * (vgs - 0.1))
    rows = np.zeros((len(vgs), len(gmid.COLUMNS)))
    rows[:, 0], rows[:, 1], rows[:, 2] = 0.13, 0.6, vgs
    rows[:, 3] = np.exp(10 * vgs)
    rows[:, 4] = gm_id
    rows[:, 5] = 1 + 10 * vgs
    rows[:, 7] = 20.0
    return rows


def test_lookup_takes_the_branch_above_the_peak():
    point = gmid.at_gm_id(synthetic_rows(), 0.13, 0.6, 22)
    # 25 - 20 (vgs - 0.1) = 22 at vgs 0.25, not 0.04 on the rising side
    assert point["vgs"] == pytest.approx(0.25, abs=1e-9)
    assert point["id"] == pytest.approx(np.exp(2.5), rel=1e-9)
    assert point["ft"] == pytest.approx(3.5, rel=0.01)
    assert point["gain"] == pytest.approx(20.0)


def test_lookup_outside_the_sweep():
    rows = synthetic_rows()
    assert gmid.at_gm_id(rows, 0.13, 0.6, 30) is None
    assert gmid.at_gm_id(rows, 0.13, 0.6, 4) is None


def test_deck_gives_every_device_its_junctions():
    deck = gmid.deck("sg13_lv_pmos", "slow_cold", "/run/header.spice", 1.08)
    devices = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(devices) == len(gmid.LENGTHS) * len(gmid.DRAIN_VOLTAGES)
    for line in devices:
        for key in ("as=", "ad=", "ps=", "pd="):
            assert key in line
    assert ".include /run/header.spice" in deck
    assert "dc vg 0 -1.0800" in deck


def read_table(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: make gmid writes it through signoff sim")
    rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if rows.shape[1] != len(gmid.COLUMNS):
        pytest.fail(f"{path} has {rows.shape[1]} columns, not {len(gmid.COLUMNS)}")
    return rows


def test_nmos_sweep_at_tt():
    rows = read_table(gmid.ROOT / "build" / "gmid" / "sg13_lv_nmos_tt.csv")
    point = gmid.at_gm_id(rows, 0.13, 0.6, 15)
    assert 3 < point["id"] < 10
    assert 0.4 < point["vgs"] < 0.6
    assert 5 < point["ft"] < 30
