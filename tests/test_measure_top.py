"""Tests of the top bench's measurement script on synthetic waves."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure_top.py"

spec = importlib.util.spec_from_file_location("measure_top", SCRIPT)
measure_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_top)

VDD = 1.8
FREQUENCY = 16e6
PERIOD = 1 / FREQUENCY
# not a whole number of periods, so no cycle boundary sits on the window edges
STOP = 40.013e-6
START = STOP - 20e-6


# synthetic waves

def time_grid(stop=STOP, smallest=0.1e-9, largest=0.6e-9, seed=11):
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def ramp(time, start, stop, before, after):
    return np.interp(time, [start, stop], [before, after])


def clock(time, frequency=FREQUENCY, duty=0.5, edge=0.5e-9):
    phase = np.mod(time * frequency, 1.0) / frequency
    return VDD * np.clip(np.minimum(phase / edge, 1 + (duty / frequency - phase) / edge), 0, 1)


def waves(time, amplitude=0.44, mean=0.6, **overrides):
    sine = np.sin(2 * np.pi * FREQUENCY * time)
    result = {
        "time": time,
        "en": ramp(time, 100e-9, 101e-9, 0.0, VDD),
        "xin": mean + amplitude * sine,
        "xout": 0.8 - 1.04 * amplitude * sine,
        "clk_raw": clock(time),
        "clk_out": clock(time),
        "ready": ramp(time, 3e-6, 3.001e-6, 0.0, VDD),
        "isupply": np.full(time.size, 200e-6),
        "iamp": ramp(time, 5e-6, 10e-6, 300e-6, 150e-6),
    }
    result.update(overrides)
    return result


def whole_cycles(start=START, stop=STOP):
    """Index k of each whole cycle [k T, (k + 1) T] inside [start, stop]."""
    first = int(np.ceil(start * FREQUENCY))
    last = int(np.floor(stop * FREQUENCY)) - 1
    return np.arange(first, last + 1)


def write_waves(path, data, columns=measure_top.COLUMNS):
    table = np.column_stack([data[name] for name in columns])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(columns), comments="")
    return path


@pytest.fixture(scope="module")
def valid_text(tmp_path_factory):
    time = time_grid(largest=2e-9)
    path = write_waves(tmp_path_factory.mktemp("waves") / "top_waves.txt", waves(time))
    return path.read_text()


def run_main(path, capsys, vdd=VDD):
    code = measure_top.main([str(path), "--vdd", str(vdd)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    return figures


# clock

def test_clock_16mhz():
    figures = measure_top.measure(waves(time_grid()), VDD)
    edges = np.arange(np.ceil(START * FREQUENCY), np.floor(STOP * FREQUENCY) + 1)
    assert figures["clk_mhz"] == pytest.approx(16.0, abs=0.05)
    assert figures["clk_edges"] == edges.size


def test_clock_30_percent_duty():
    time = time_grid()
    figures = measure_top.measure(waves(time, clk_out=clock(time, duty=0.3)), VDD)
    assert figures["clk_mhz"] == pytest.approx(16.0, abs=0.05)


def test_clock_loaded_crystal_frequency():
    time = time_grid()
    figures = measure_top.measure(waves(time, clk_out=clock(time, frequency=16.11e6)), VDD)
    assert figures["clk_mhz"] == pytest.approx(16.11, abs=0.01)


def test_clock_dense_steps_while_high():
    # 0.05 ns steps while clk_out is high, 2 ns while low
    coarse = time_grid(largest=2e-9, smallest=1e-9)
    fine = np.arange(0, STOP, 0.05e-9)
    fine = fine[np.mod(fine * FREQUENCY, 1.0) < 0.5]
    time = np.unique(np.concatenate((coarse, fine)))
    figures = measure_top.measure(waves(time), VDD)
    assert figures["clk_mhz"] == pytest.approx(16.0, abs=0.05)


def test_clock_stopping_reads_zero():
    # five rising edges left in the window
    time = time_grid()
    stopped = np.where(time < START + 5 * PERIOD - 1e-9, clock(time), 0.0)
    figures = measure_top.measure(waves(time, clk_out=stopped), VDD)
    assert figures["clk_mhz"] == 0
    assert figures["clk_edges"] == 5


# XIN amplitude

@pytest.mark.parametrize("amplitude", [0.44, 0.25])
def test_amplitude_on_drifting_mean(amplitude):
    # The mean moves by 0.7 V over the run, more than the swing, so a fixed
    # threshold would lose cycles.
    time = time_grid()
    mean = 0.3 + 0.7 * time / STOP + 0.05 * np.sin(2 * np.pi * time / 7e-6)
    figures = measure_top.measure(waves(time, amplitude=amplitude, mean=mean), VDD)
    assert figures["xin_peak_mv"] == pytest.approx(amplitude * 1e3, abs=1.0)
    assert figures["xin_cycles"] == whole_cycles().size


def test_amplitude_with_coarse_steps():
    time = time_grid(smallest=1e-9, largest=2e-9)
    figures = measure_top.measure(waves(time), VDD)
    assert figures["xin_peak_mv"] == pytest.approx(440.0, abs=1.0)


def test_flat_xin_fails():
    time = time_grid()
    with pytest.raises(measure_top.WaveError, match="no whole XIN cycle"):
        measure_top.measure(waves(time, amplitude=0.0), VDD)


# envelope ripple and the railed rule

def ripple_waves(rising, final_iamp_fraction=0.5):
    time = time_grid()
    low, high = (0.98, 1.02) if rising else (1.02, 0.98)
    amplitude = 0.44 * ramp(time, START, STOP, low, high)
    iamp = ramp(time, 8e-6, 12e-6, 200e-6, 200e-6 * final_iamp_fraction)
    return waves(time, amplitude=amplitude, iamp=iamp)


def expected_ripple_pct(rising):
    # each cycle reads the envelope at its middle
    middles = (whole_cycles() + 0.5) * PERIOD
    low, high = (0.98, 1.02) if rising else (1.02, 0.98)
    amplitudes = np.interp(middles, [START, STOP], [low, high])
    return (amplitudes.max() - amplitudes.min()) / amplitudes.mean() * 100


@pytest.mark.parametrize("rising", [True, False])
def test_envelope_ripple_both_orders(rising):
    figures = measure_top.measure(ripple_waves(rising), VDD)
    assert figures["envelope_ripple_pct"] == pytest.approx(expected_ripple_pct(rising), abs=0.05)
    assert figures["envelope_ripple_pct"] == pytest.approx(4.0, abs=0.1)


def test_regulating_below_80_percent():
    figures = measure_top.measure(ripple_waves(True, final_iamp_fraction=0.79), VDD)
    assert figures["iamp_ratio_pct"] == pytest.approx(79.0, abs=0.1)
    assert figures["envelope_ripple_pct"] == pytest.approx(4.0, abs=0.1)


def test_railed_above_80_percent():
    figures = measure_top.measure(ripple_waves(True, final_iamp_fraction=0.81), VDD)
    assert figures["iamp_ratio_pct"] == pytest.approx(81.0, abs=0.1)
    assert figures["envelope_ripple_pct"] == 100


def test_startup_iamp_is_a_one_microsecond_mean():
    # 250 uA for 0.5 us reads as a 1-us mean of 175 uA, and 142 uA at the end
    # is 81% of that, so the loop is railed. Against the 250 uA sample it
    # would read 57% and pass.
    time = time_grid()
    iamp = np.where((time > 6e-6) & (time < 6.5e-6), 250e-6, 100e-6)
    iamp = np.where(time > 15e-6, 142e-6, iamp)
    figures = measure_top.measure(waves(time, iamp=iamp), VDD)
    assert figures["iamp_ratio_pct"] == pytest.approx(142 / 175 * 100, abs=0.2)
    assert figures["envelope_ripple_pct"] == 100


def test_startup_iamp_ignores_the_first_5_us():
    # A 600 uA precharge overshoot before 5 us must not count: against the
    # 300 uA that follows, 150 uA reads 50% and regulates. Taken from the
    # overshoot it would read 25%, and a railed 300 uA would pass as 50%.
    time = time_grid()
    iamp = np.where(time < 4e-6, 600e-6, np.where(time < 12e-6, 300e-6, 150e-6))
    figures = measure_top.measure(waves(time, iamp=iamp), VDD)
    assert figures["iamp_ratio_pct"] == pytest.approx(50.0, abs=0.2)
    railed = np.where(time < 4e-6, 600e-6, 300e-6)
    figures = measure_top.measure(waves(time, iamp=railed), VDD)
    assert figures["iamp_ratio_pct"] == pytest.approx(100.0, abs=0.2)
    assert figures["envelope_ripple_pct"] == 100


def test_negative_iamp_fails():
    time = time_grid()
    data = waves(time)
    with pytest.raises(measure_top.WaveError, match="iamp"):
        measure_top.measure(dict(data, iamp=-data["iamp"]), VDD)


# supply current

def test_run_current_time_weighted():
    # 1-us segments alternate between 200 uA, sampled every 0.05 ns, and
    # 100 uA, sampled every 1 ns. A plain mean of the samples reads about
    # 190 uA. The 400 uA before the window must not count.
    segment = np.floor((np.arange(0, STOP, 0.05e-9) - START) / 1e-6)
    fine = np.arange(0, STOP, 0.05e-9)[np.mod(segment, 2) == 0]
    time = np.unique(np.concatenate((np.arange(0, STOP, 1e-9), fine, [STOP])))
    high = np.mod(np.floor((time - START) / 1e-6), 2) == 0
    isupply = np.where(time < START, 400e-6, np.where(high, 200e-6, 100e-6))
    figures = measure_top.measure(waves(time, isupply=isupply), VDD)
    assert figures["run_ua"] == pytest.approx(150.0, abs=0.5)


def test_negative_supply_current_fails():
    time = time_grid()
    with pytest.raises(measure_top.WaveError, match="isupply"):
        measure_top.measure(waves(time, isupply=np.full(time.size, -200e-6)), VDD)


# ready trip

def growing_amplitude(time):
    return 0.1 + 0.4 * time / STOP


def test_ready_trip_amplitude():
    time = time_grid()
    rise = 10.02e-6
    ready = ramp(time, rise - 0.5e-9, rise + 0.5e-9, 0.0, VDD)
    figures = measure_top.measure(waves(time, amplitude=growing_amplitude(time), ready=ready), VDD)
    middle = (np.floor(rise * FREQUENCY) + 0.5) * PERIOD
    assert figures["ready_trip_mv"] == pytest.approx(growing_amplitude(middle) * 1e3, abs=0.5)
    assert figures["ready_rises"] == 1


def test_ready_first_rise_counts():
    time = time_grid()
    ready = np.where((time > 6.01e-6) & (time < 9.01e-6) | (time > 14.01e-6), VDD, 0.0)
    figures = measure_top.measure(waves(time, amplitude=growing_amplitude(time), ready=ready), VDD)
    middle = (np.floor(6.01e-6 * FREQUENCY) + 0.5) * PERIOD
    assert figures["ready_trip_mv"] == pytest.approx(growing_amplitude(middle) * 1e3, abs=0.5)
    assert figures["ready_rises"] == 2


def test_ready_falling_edge_is_no_trip():
    time = time_grid()
    ready = ramp(time, 10.02e-6, 10.021e-6, VDD, 0.0)
    figures = measure_top.measure(waves(time, amplitude=growing_amplitude(time), ready=ready), VDD)
    assert figures["ready_trip_mv"] == 0
    assert figures["ready_rises"] == 0


@pytest.mark.parametrize("enable, ready_rise", [(0.1e-6, 3.0e-6), (1.3e-6, 2.2e-6)])
def test_ready_after_en(enable, ready_rise):
    time = time_grid()
    data = waves(time, en=ramp(time, enable, enable + 1e-9, 0.0, VDD),
                 ready=ramp(time, ready_rise, ready_rise + 1e-9, 0.0, VDD))
    figures = measure_top.measure(data, VDD)
    assert figures["ready_after_en_us"] == pytest.approx((ready_rise - enable) * 1e6, abs=2e-3)


def test_ready_after_en_takes_the_first_rise():
    time = time_grid()
    ready = np.where((time > 6.01e-6) & (time < 9.01e-6) | (time > 14.01e-6), VDD, 0.0)
    figures = measure_top.measure(waves(time, ready=ready), VDD)
    assert figures["ready_after_en_us"] == pytest.approx(6.01 - 0.1005, abs=2e-3)


def test_no_ready_after_en_without_a_rise():
    time = time_grid()
    figures = measure_top.measure(waves(time, ready=np.zeros(time.size)), VDD)
    assert "ready_after_en_us" not in figures


@pytest.mark.parametrize("en", ["low", "falling"])
def test_en_that_never_rises_fails(en):
    time = time_grid()
    level = np.zeros(time.size) if en == "low" else ramp(time, 1e-6, 1.001e-6, VDD, 0.0)
    with pytest.raises(measure_top.WaveError, match="en never rises"):
        measure_top.measure(waves(time, en=level), VDD)


# wall clock of the run

def write_clock(folder, start, stop):
    (folder / "clock_start.txt").write_text(f"{start}\n")
    (folder / "clock_stop.txt").write_text(f"{stop}\n")


def test_clock_seconds(tmp_path):
    write_clock(tmp_path, "1798145852.250000000", "1798147052.750000000")
    assert measure_top.read_clock(tmp_path) == pytest.approx(1200.5, abs=1e-3)


def test_clock_swapped_fails(tmp_path):
    write_clock(tmp_path, "1798147052.75", "1798145852.25")
    with pytest.raises(measure_top.WaveError, match="before it starts"):
        measure_top.read_clock(tmp_path)


@pytest.mark.parametrize("stop", ["", "12:30", "1798147052.75 1798147053.75", "inf"])
def test_garbled_clock_fails(tmp_path, stop):
    write_clock(tmp_path, "1798145852.25", stop)
    with pytest.raises(measure_top.WaveError, match="clock_stop.txt"):
        measure_top.read_clock(tmp_path)


def test_clock_option(tmp_path, capsys, valid_text):
    path = tmp_path / "top_waves.txt"
    path.write_text(valid_text)
    code, out, err = run_main(path, capsys)
    assert code == 0, err
    assert "transistor_run_s" not in parse(out)

    code = measure_top.main([str(path), "--vdd", str(VDD), "--clock"])
    captured = capsys.readouterr()
    assert code != 0 and captured.out == ""
    assert "clock_start.txt: no such file" in captured.err

    write_clock(tmp_path, "100.0", "1300.0")
    code = measure_top.main([str(path), "--vdd", str(VDD), "--clock"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert parse(captured.out)["transistor_run_s"] == pytest.approx(1200.0)


# XOUT headroom

@pytest.mark.parametrize("dip_cycle", [352, 608])
def test_xout_minimum(dip_cycle):
    # A 250 mV dip at an XOUT trough inside the window, early or late, and a
    # deeper one before the window that must not count.
    time = time_grid()
    data = waves(time)
    dip_time = (dip_cycle + 0.25) * PERIOD
    xout = data["xout"] - 0.25 * np.exp(-((time - dip_time) / 5e-9) ** 2)
    xout = xout - 0.6 * np.exp(-((time - 160.25 * PERIOD) / 5e-9) ** 2)
    figures = measure_top.measure(dict(data, xout=xout), VDD)
    assert figures["xout_min_mv"] == pytest.approx((0.8 - 1.04 * 0.44 - 0.25) * 1e3, abs=1.0)
    assert figures["xout_min_mv"] == pytest.approx(xout[time >= START].min() * 1e3, abs=0.01)


def test_xout_crest_margin():
    # a 100 mV spike at an XOUT crest inside the window, and a higher one before it
    time = time_grid()
    data = waves(time)
    xout = data["xout"] + 0.1 * np.exp(-((time - 500.75 * PERIOD) / 5e-9) ** 2)
    xout = xout + 0.5 * np.exp(-((time - 160.75 * PERIOD) / 5e-9) ** 2)
    figures = measure_top.measure(dict(data, xout=xout), VDD)
    assert figures["xout_crest_margin_mv"] == pytest.approx((VDD - 0.8 - 1.04 * 0.44 - 0.1) * 1e3,
                                                           abs=1.0)


@pytest.mark.parametrize("dip_cycle", [352, 608])
def test_xin_minimum(dip_cycle):
    # XIN troughs at 0.6 - 0.44 V, one 150 mV deeper inside the window, a deeper one before it
    time = time_grid()
    data = waves(time)
    xin = data["xin"] - 0.15 * np.exp(-((time - (dip_cycle + 0.75) * PERIOD) / 5e-9) ** 2)
    xin = xin - 0.6 * np.exp(-((time - 160.75 * PERIOD) / 5e-9) ** 2)
    figures = measure_top.measure(dict(data, xin=xin), VDD)
    assert figures["xin_min_mv"] == pytest.approx((0.6 - 0.44 - 0.15) * 1e3, abs=1.0)


# envelope overshoot

def envelope_waves(bumps):
    """XIN at 0.4 V with Gaussian bumps of the envelope, (time, relative height) each."""
    time = time_grid(largest=1e-9)
    envelope = np.full(time.size, 0.4)
    for centre, height in bumps:
        envelope = envelope * (1 + height * np.exp(-((time - centre) / 0.5e-6) ** 2))
    return waves(time, amplitude=envelope)


@pytest.mark.parametrize("bumps", [[(7e-6, 0.06), (12e-6, 0.10)], [(7e-6, 0.10), (12e-6, 0.06)]])
def test_envelope_overshoot_largest_bump(bumps):
    figures = measure_top.measure(envelope_waves(bumps), VDD)
    assert figures["envelope_overshoot_pct"] == pytest.approx(10.0, abs=0.3)


def test_envelope_overshoot_ignores_the_first_5_us():
    figures = measure_top.measure(envelope_waves([(2e-6, 0.5), (8e-6, 0.04)]), VDD)
    assert figures["envelope_overshoot_pct"] == pytest.approx(4.0, abs=0.3)


def test_envelope_dip_is_no_overshoot():
    figures = measure_top.measure(envelope_waves([(8e-6, -0.2)]), VDD)
    assert figures["envelope_overshoot_pct"] == pytest.approx(0.0, abs=0.3)


# files and command line

def test_file_with_columns_in_any_order(tmp_path, capsys):
    time = time_grid(largest=2e-9)
    columns = ("iamp", "ready", "time", "xout", "clk_out", "en", "isupply", "xin", "clk_raw")
    code, out, err = run_main(write_waves(tmp_path / "top_waves.txt", waves(time), columns), capsys)
    assert code == 0, err
    figures = parse(out)
    assert figures["clk_mhz"] == pytest.approx(16.0, abs=0.05)
    assert figures["xin_peak_mv"] == pytest.approx(440.0, abs=1.0)
    assert figures["run_ua"] == pytest.approx(200.0, abs=0.5)


def test_command_line_reads_environment(tmp_path, valid_text):
    (tmp_path / "top_waves.txt").write_text(valid_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert set(figures) >= {"clk_mhz", "clk_edges", "xin_peak_mv", "xin_cycles",
                            "envelope_ripple_pct", "run_ua", "ready_trip_mv",
                            "ready_rises", "xout_min_mv"}
    assert figures["ready_rises"] == 1


def test_command_line_without_vdd_fails(tmp_path, valid_text):
    (tmp_path / "top_waves.txt").write_text(valid_text)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_VDD" in run.stderr


def garble(text, mutation):
    lines = text.splitlines()
    middle = len(lines) // 2
    if mutation == "short row":
        lines[middle] = " ".join(lines[middle].split()[:-1])
    elif mutation == "long row":
        lines[middle] += " 1.0"
    elif mutation == "word in a row":
        fields = lines[middle].split()
        fields[3] = "high"
        lines[middle] = " ".join(fields)
    elif mutation == "nan in a row":
        fields = lines[middle].split()
        fields[1] = "nan"
        lines[middle] = " ".join(fields)
    elif mutation == "comment row":
        lines[middle] = "# " + lines[middle]
    elif mutation == "missing column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif mutation == "duplicated column":
        lines[0] = lines[0].replace("xout", "xin")
    elif mutation == "no header":
        lines = lines[1:]
    elif mutation == "header only":
        lines = lines[:1]
    elif mutation == "time backwards":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif mutation == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("mutation", [
    "short row", "long row", "word in a row", "nan in a row", "comment row",
    "missing column", "duplicated column", "no header", "header only",
    "time backwards", "empty",
])
def test_garbled_file_fails(tmp_path, capsys, valid_text, mutation):
    path = tmp_path / "top_waves.txt"
    path.write_text(garble(valid_text, mutation))
    code, out, err = run_main(path, capsys)
    assert code != 0
    assert out == ""
    assert "measure_top:" in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run_main(tmp_path / "top_waves.txt", capsys)
    assert code != 0 and out == ""
    assert "no such file" in err


def test_short_run_fails(tmp_path, capsys):
    time = time_grid(stop=24e-6, largest=2e-9)
    code, out, err = run_main(write_waves(tmp_path / "top_waves.txt", waves(time)), capsys)
    assert code != 0 and out == ""
    assert "shorter than 25 us" in err


@pytest.mark.parametrize("vdd", ["0", "-1.8", "nan"])
def test_bad_vdd_fails(tmp_path, capsys, valid_text, vdd):
    path = tmp_path / "top_waves.txt"
    path.write_text(valid_text)
    code, out, _ = run_main(path, capsys, vdd=vdd)
    assert code != 0 and out == ""
