"""The whole macro's sleep current, from synthetic runs whose answer is known."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure_sleep import sleep_figures  # noqa: E402
from model.bench import BenchError  # noqa: E402

VDD = 1.98


def run(fall=8e-6, stop=34e-6, supply_sleep=0.2e-6, vref_sleep=-3e-9, logic_sleep=40e-9, rise=0.1e-6):
    """en high from rise to fall, and currents that step down at the fall."""
    time = np.arange(0, stop, 1e-9)
    en = np.where((time > rise) & (time < fall), VDD, 0.0)
    awake = time < fall
    return {
        "time": time, "en": en,
        "isupply": np.where(awake, 150e-6, supply_sleep),
        "ivref": np.where(awake, 1e-9, vref_sleep),
        "ilogic": np.where(awake, 5e-6, logic_sleep),
    }


def test_known_sleep():
    figures = sleep_figures(run(), VDD)
    assert figures["en_fall_us"] == pytest.approx(8.0, abs=0.001)
    assert figures["sleep_vdd_na"] == pytest.approx(200.0, rel=1e-6)
    assert figures["sleep_vref_na"] == pytest.approx(3.0, rel=1e-6)
    assert figures["logic_sleep_na"] == pytest.approx(40.0, rel=1e-6)
    assert figures["macro_sleep_ua"] == pytest.approx(0.203, rel=1e-6)


def test_vref_either_sign_adds():
    figures = sleep_figures(run(vref_sleep=3e-9), VDD)
    assert figures["sleep_vref_na"] == pytest.approx(3.0, rel=1e-6)
    assert figures["macro_sleep_ua"] == pytest.approx(0.203, rel=1e-6)


def test_window_follows_the_fall():
    # A later fall moves the window with it, and a current that has not settled by then shows.
    table = run(fall=4e-6, stop=30e-6)
    table["isupply"] = np.where(table["time"] < 25e-6, table["isupply"], 1e-6)
    figures = sleep_figures(table, VDD)
    assert figures["en_fall_us"] == pytest.approx(4.0, abs=0.001)
    assert figures["sleep_vdd_na"] == pytest.approx(200.0 * 0.2 + 1000.0 * 0.8, rel=1e-3)


@pytest.mark.parametrize("change", ["never_falls", "short", "rises_twice", "falls_first"])
def test_bad_runs_fail(change):
    table = run()
    if change == "never_falls":
        table = run(fall=40e-6)
    elif change == "short":
        table = run(stop=32.9e-6)
    elif change == "rises_twice":
        table["en"] = np.where((table["time"] > 9e-6) & (table["time"] < 10e-6), VDD, table["en"])
    elif change == "falls_first":
        table["en"] = np.where(table["time"] < 8e-6, VDD - table["en"], table["en"])
    with pytest.raises(BenchError):
        sleep_figures(table, VDD)


def test_garbled_columns_fail():
    table = run()
    table["isupply"] = table["isupply"][:-1]
    with pytest.raises(BenchError):
        sleep_figures(table, VDD)
    table = run()
    table["ilogic"][100] = np.nan
    with pytest.raises(BenchError):
        sleep_figures(table, VDD)
    table = run()
    del table["ivref"]
    with pytest.raises(BenchError):
        sleep_figures(table, VDD)
