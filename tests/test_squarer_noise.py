"""Known answers of the squarer step bench's ringing measurement, the squarer's first-stage noise
deck and the phase-noise floors."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, noise

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure_step.py"

spec = importlib.util.spec_from_file_location("measure_step", SCRIPT)
measure_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_step)

STEP_S = 5e-6
QUIET_V = 0.9
RING_HZ = 25e6


# synthetic waves: xin steps by 2 mV at STEP_S, clk_raw answers from its quiet level

def time_grid(start=4e-6, stop=6.5e-6, seed=3):
    steps = np.random.default_rng(seed).uniform(0.05e-9, 0.15e-9, int((stop - start) / 0.05e-9))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def xin_wave(time):
    return 0.45 + 2e-3 * np.clip((time - STEP_S) / 1e-9, 0, 1)


def first_peak_s(ratio):
    """The envelope's own slope moves each peak ahead of the sine's, by the same time every period."""
    omega = 2 * math.pi * RING_HZ
    return math.atan(omega / (RING_HZ * math.log(1 / ratio))) / omega


def damped_ring(time, first_v, ratio):
    """A sine of RING_HZ from the step, whose peaks of one sign fall by ratio a period."""
    after = np.maximum(time - STEP_S, 0)
    decay = RING_HZ * math.log(1 / ratio)
    omega = 2 * math.pi * RING_HZ
    peak_s = first_peak_s(ratio)
    scale = first_v / (math.exp(-decay * peak_s) * math.sin(omega * peak_s))
    return QUIET_V + scale * np.exp(-decay * after) * np.sin(omega * after)


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data)
    return path


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("ratio", [0.3, 0.05])
def test_damped_ring_gives_its_ratio(sign, ratio):
    time = time_grid()
    clock = damped_ring(time, sign * 0.29, ratio)
    figures = measure_step.ringing(time, xin_wave(time), clock)
    assert figures["step_first_peak_found"] == 1
    assert figures["step_first_peak_mv"] == pytest.approx(290, rel=0.01)
    assert figures["squarer_ringing_pct"] == pytest.approx(100 * ratio, rel=0.03)
    assert figures["step_second_peak_mv"] == pytest.approx(290 * ratio, rel=0.03)
    # xin passes half its step 0.5 ns into its 1 ns edge
    assert figures["step_first_peak_ns"] == pytest.approx(first_peak_s(ratio) * 1e9 - 0.5, abs=0.2)
    assert figures["step_quiet_v"] == pytest.approx(QUIET_V, abs=1e-9)


def test_overdamped_answer_has_no_second_peak():
    time = time_grid()
    after = np.maximum(time - STEP_S, 0)
    clock = QUIET_V - 0.9 * (np.exp(-after / 100e-9) - np.exp(-after / 20e-9))
    figures = measure_step.ringing(time, xin_wave(time), clock)
    assert figures["step_first_peak_found"] == 1
    assert figures["step_first_peak_mv"] == pytest.approx(900 * 0.535, rel=0.01)
    assert figures["squarer_ringing_pct"] == 0


def test_undershoot_without_return_counts_no_second_peak():
    # one swing past the quiet level and back towards it from below is no peak of the same sign
    time = time_grid()
    after = np.maximum(time - STEP_S, 0)
    clock = QUIET_V + 0.3 * np.sin(np.minimum(2 * np.pi * RING_HZ * after, 1.5 * np.pi)) \
        * np.exp(-after / 200e-9)
    assert measure_step.ringing(time, xin_wave(time), clock)["squarer_ringing_pct"] == 0


def test_main_prints_the_flag_and_the_ratio(tmp_path, capsys):
    time = time_grid()
    path = write_waves(tmp_path / "step_waves.txt", {"time": time, "xin": xin_wave(time),
                                                     "clk_raw": damped_ring(time, 0.4, 0.2)})
    assert measure_step.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["step_first_peak_found"] == "1"
    assert float(printed["squarer_ringing_pct"]) == pytest.approx(20, rel=0.03)


def test_missing_node_fails(tmp_path):
    time = time_grid()
    path = write_waves(tmp_path / "step_waves.txt", {"time": time, "xin": xin_wave(time)})
    assert measure_step.main([str(path)]) == 1


def test_garbled_row_fails(tmp_path):
    time = time_grid()
    path = write_waves(tmp_path / "step_waves.txt", {"time": time, "xin": xin_wave(time),
                                                     "clk_raw": damped_ring(time, 0.4, 0.2)})
    with open(path, "a") as stream:
        stream.write("4.1e-6 0.45 oops\n")
    assert measure_step.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert measure_step.main([str(tmp_path / "step_waves.txt")]) == 1


def test_no_step_or_no_answer_fails():
    time = time_grid()
    with pytest.raises(measure_step.WaveError):
        measure_step.ringing(time, np.full(time.size, 0.45), damped_ring(time, 0.3, 0.2))
    with pytest.raises(measure_step.WaveError):
        measure_step.ringing(time, xin_wave(time), np.full(time.size, QUIET_V))
