"""The bench BAW module in ngspice: transient against AC, notch and drift."""
import pathlib
import re
import shutil

import pytest

from lnameas.runner import SimulationError, run_deck as run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_deck(deck, out):
    """The BVD decks hold no kit device, so they run in plain ngspice at its default 27 C."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the BAW checks cannot run")
    text = (CASES / deck).read_text().replace(".include bench/", f".include {ROOT}/bench/")
    try:
        return run_ngspice(text, out, spiceinit="set num_threads=1\n")
    except SimulationError as error:
        pytest.fail(f"{deck} stopped: {error}")


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pytest.fail(f"figure {match.group(1)} is not a number: {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"figures missing from the ngspice output: {', '.join(missing)}")
    return found


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    log = run_deck("bvd_tran.sp", tmp_path_factory.mktemp("bvd_tran"))
    return figures(log, ["peak_mhz", "ac_peak_db", "tran_peak_db", "peak_error_db",
                         "settle_db", "steps_per_period", "notch_mhz"])


@pytest.fixture(scope="module")
def drift(tmp_path_factory):
    log = run_deck("bvd_drift.sp", tmp_path_factory.mktemp("bvd_drift"))
    return figures(log, ["fs_mhz", "fp_mhz", "shift_cold_mhz", "shift_hot_mhz"])


def test_transient_peak_matches_ac(transient):
    assert transient["steps_per_period"] >= 150
    assert abs(transient["settle_db"]) <= 0.02, "the tone has not settled"
    assert abs(transient["peak_error_db"]) <= 0.2
    assert transient["tran_peak_db"] - transient["ac_peak_db"] == pytest.approx(
        transient["peak_error_db"], abs=1e-3)


def test_peak_above_series_resonance(transient):
    assert 2440 < transient["peak_mhz"] < 2480


def test_notch_with_bond_wires(transient):
    assert transient["notch_mhz"] == pytest.approx(2410.2, abs=0.5)


def test_resonances_at_27_c(drift):
    assert drift["fs_mhz"] == pytest.approx(2422.5, abs=0.2)
    assert drift["fp_mhz"] == pytest.approx(2476.4, abs=0.2)


def test_temperature_drift(drift):
    assert drift["shift_cold_mhz"] == pytest.approx(3.1, abs=0.1)
    assert drift["shift_hot_mhz"] == pytest.approx(-2.7, abs=0.1)


def test_figures_reject_garbled_value():
    with pytest.raises(pytest.fail.Exception):
        figures("notch_mhz = nan(garbled)\n", ["notch_mhz"])


def test_figures_reject_missing_value():
    with pytest.raises(pytest.fail.Exception):
        figures("peak_mhz = 2467.3\n", ["peak_mhz", "notch_mhz"])
