"""Known answers for the figures that the datasheet's plot script computes, and its refusals."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots" / "datasheet.py"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(datasheet, "PLOTS", tmp_path / "plots")
    (tmp_path / "plots").mkdir()
    return tmp_path / "runs"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# computed figures

def test_crossing_time_known():
    # 1 mV growing tenfold a millisecond reaches 200 mV at log10(200) ms
    time = np.linspace(0, 4, 4001)
    amplitude = np.minimum(10 ** time, 400)
    assert datasheet.crossing_time(time, amplitude, 200) == pytest.approx(math.log10(200), abs=1e-3)


def test_crossing_time_never_reached():
    with pytest.raises(datasheet.PlotError):
        datasheet.crossing_time(np.arange(5.0), np.full(5, 150.0), 200)


def test_peak_known():
    current = np.geomspace(20, 2000, 11)
    rneg = 400 - 50 * np.log(current / 700) ** 2
    at, largest = datasheet.peak(current, rneg)
    assert at == pytest.approx(700, rel=1e-9)
    assert largest == pytest.approx(400, rel=1e-9)


def test_peak_at_the_end_is_refused():
    current = np.geomspace(20, 2000, 11)
    with pytest.raises(datasheet.PlotError):
        datasheet.peak(current, current)


def test_log_interpolate_known():
    assert datasheet.log_interpolate(np.array([100.0, 1000.0]), np.array([0.0, 10.0]),
                                     math.sqrt(1e5)) == pytest.approx(5.0)
    with pytest.raises(datasheet.PlotError):
        datasheet.log_interpolate(np.array([100.0, 1000.0]), np.array([0.0, 10.0]), 2000)


def test_phase_noise_known():
    # 1e-17 V^2/Hz on 0.4 V is -162.04 dBc/Hz, and 2e-7 V^2 sampled at 16 MHz is -134.08 dBc/Hz
    offset = np.array([1e6, 160.0])
    additive, sampled, total = datasheet.phase_noise_dbc(offset, np.full(2, 1e-17), 2e-7, 0.4)
    assert additive[0] == pytest.approx(10 * math.log10(1e-17 / 0.16), abs=1e-3)
    assert additive[0] == pytest.approx(-162.04, abs=0.01)
    assert sampled[0] == pytest.approx(-134.08, abs=0.01)
    assert total[0] == pytest.approx(10 * math.log10(1e-17 / 0.16 + 2e-7 / (2 * 0.16 * 16e6)), abs=1e-6)
    # Leeson's factor doubles the additive part at the 160 Hz half bandwidth
    assert additive[1] - additive[0] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_crystal_region_known():
    offset = np.geomspace(1e3, 1e7, 81)
    floor = 2e-18
    density = np.where(offset < 5e3, 10 * floor, floor)
    crystal, found = datasheet.crystal_region(offset, density)
    assert found == pytest.approx(floor)
    assert np.array_equal(crystal, offset < 5e3)
    clean, _ = datasheet.crystal_region(offset, np.full(offset.shape, floor))
    assert not clean.any()


# inputs

def sweep_deck(tmp_path, points="100 200 300"):
    return write(tmp_path / "deck.sp", f"title\n.control\nforeach peak {points}\n  echo\nend\n.endc\n")


def test_sweep_in_deck_order(tmp_path):
    log = write(tmp_path / "run.log", "duty_pct_300mv = 49.9\nother = 1\nduty_pct_100mv = 50.2\n"
                "duty_pct_200mv = 50.0\n")
    data = datasheet.sweep(log, sweep_deck(tmp_path), ["duty_pct_{}mv"])
    assert np.array_equal(data["duty_pct_{}mv"], [50.2, 50.0, 49.9])


def test_sweep_missing_point_fails(tmp_path):
    log = write(tmp_path / "run.log", "duty_pct_100mv = 50.2\nduty_pct_300mv = 49.9\n")
    with pytest.raises(datasheet.PlotError, match="duty_pct_200mv"):
        datasheet.sweep(log, sweep_deck(tmp_path), ["duty_pct_{}mv"])


def test_sweep_garbled_value_fails(tmp_path):
    log = write(tmp_path / "run.log", "duty_pct_100mv = 50.2\nduty_pct_200mv = 5o.0\n"
                "duty_pct_300mv = 49.9\n")
    with pytest.raises(datasheet.PlotError):
        datasheet.sweep(log, sweep_deck(tmp_path), ["duty_pct_{}mv"])


def test_sweep_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.PlotError, match="missing"):
        datasheet.sweep(tmp_path / "run.log", sweep_deck(tmp_path), ["duty_pct_{}mv"])


def test_read_columns_known(tmp_path):
    table = datasheet.read_columns(write(tmp_path / "envelope.csv", "in:time_ms,out:xin_mv\n0,1\n2,30\n"),
                                   ["time_ms", "xin_mv"])
    assert list(table["time_ms"]) == [0, 2]
    assert list(table["xin_mv"]) == [1, 30]


@pytest.mark.parametrize("text", ["in:time_ms,out:xin_mv\n0,1\n1,2o\n", "in:time,out:xin\n0,1\n1,2\n",
                                  "in:time_ms,out:xin_mv\n0,1\n1\n",
                                  "in:time_ms,out:xin_mv\n0,1\n1,nan\n",
                                  "in:time_ms,out:xin_mv\n0,1\n", "time_ms,xin_mv\n0,1\n1,2\n", ""])
def test_read_columns_garbled_fails(tmp_path, text):
    with pytest.raises(datasheet.PlotError):
        datasheet.read_columns(write(tmp_path / "envelope.csv", text), ["time_ms", "xin_mv"])


def test_duty_with_missing_edges_fails(runs):
    points = datasheet.sweep_points(ROOT / "benches" / "squarer_sweep.sp")
    lines = []
    for number, point in enumerate(points):
        lines += [f"xin_peak_mv_{point}mv = {point}", f"duty_pct_{point}mv = 50",
                  f"duty_edges_{point}mv = {39 if number == 2 else 41}"]
    write(datasheet.run_folder("squarer_sweep", "tt_27") / "run.log", "\n".join(lines) + "\n")
    with pytest.raises(datasheet.PlotError, match="edges"):
        datasheet.duty_data()


def duty_files(runs, model_log):
    points = datasheet.sweep_points(ROOT / "benches" / "squarer_sweep.sp")
    lines = []
    for point in points:
        lines += [f"xin_peak_mv_{point}mv = {point}", f"duty_pct_{point}mv = {50 - int(point) / 1000}",
                  f"duty_edges_{point}mv = 41"]
    write(datasheet.run_folder("squarer_sweep", "tt_27") / "run.log", "\n".join(lines) + "\n")
    folder = datasheet.run_folder("model", "tt")
    write(folder / "duty_amplitude.csv", "in:xin_mv,out:duty_pct\n100,50.2\n300,49.9\n600,49.8\n")
    write(folder / "command.log", model_log)


def test_duty_reads_the_sweep_and_the_model(runs):
    duty_files(runs, "model_amplitude_mv = 396\nmodel_duty_pct = 49.95\nmodel_release_mv = 267\n"
               "model_duty_release_pct = 49.99\n")
    xin_mv, duty, model_mv, model_duty, points = datasheet.duty_data()
    assert list(model_mv) == [100, 300, 600]
    assert list(model_duty) == [50.2, 49.9, 49.8]
    assert duty[0] == pytest.approx(50 - xin_mv[0] / 1000)
    assert points == {"steady": (396, 49.95), "release": (267, 49.99)}


def test_duty_without_the_model_figures_fails(runs):
    duty_files(runs, "model_amplitude_mv = 396\nmodel_duty_pct = 49.95\n")
    with pytest.raises(datasheet.PlotError, match="model_release_mv"):
        datasheet.duty_data()


def envelope_files(runs, settle_us, growth_ms):
    time = np.linspace(0, 3, 3001)
    amplitude = np.minimum(10 ** time, 400)
    folder = datasheet.run_folder("model", "tt")
    write(folder / "envelope_full_q.csv",
          "in:time_ms,out:xin_mv\n" + "".join(f"{t:.6g},{a:.6g}\n" for t, a in zip(time, amplitude)))
    write(folder / "command.log", f"time_to_clock_ms = 2.43\nbias_settle_us = {settle_us}\n"
          f"growth_ms = {growth_ms}\n")


def test_envelope_known(runs):
    envelope_files(runs, 1.0, math.log10(200) - 1e-3)
    _, _, ready_ms, clock_ms = datasheet.envelope_data()
    assert ready_ms == pytest.approx(math.log10(200), abs=1e-3)
    assert clock_ms == 2.43


def test_envelope_disagreeing_with_its_figures_fails(runs):
    envelope_files(runs, 1.0, 2 * math.log10(200))
    with pytest.raises(datasheet.PlotError, match="printed figures"):
        datasheet.envelope_data()


def test_missing_runs_write_no_plot(runs):
    envelope_files(runs, 1.0, math.log10(200) - 1e-3)
    with pytest.raises(datasheet.PlotError, match="missing"):
        datasheet.main([])
    assert not list(datasheet.PLOTS.iterdir())
