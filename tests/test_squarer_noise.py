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


# the phase-noise floors

def test_floors_of_both_edges_and_of_the_rising_edge():
    # 1e-17 V^2/Hz on 0.4 V is -162.04 dBc/Hz. 2e-7 V^2 sampled at 16 MHz is -134.08 dBc/Hz over
    # both edges and 3.01 dB more, -131.07, over the rising edges alone.
    both = noise.phase_noise(1e6, 1e-17, 2e-7, 0.4, 16e6, 50000)
    rising = noise.phase_noise(1e6, 1e-17, 2e-7, 0.4, 16e6, 50000, edges=1)
    assert 10 * math.log10(both[1]) == pytest.approx(-134.08, abs=0.01)
    assert 10 * math.log10(rising[1]) == pytest.approx(-131.07, abs=0.01)
    assert rising[0] == both[0]
    assert 10 * math.log10(both[0] + both[1]) == pytest.approx(-134.077, abs=0.002)
    assert 10 * math.log10(rising[0] + rising[1]) == pytest.approx(-131.068, abs=0.002)
    with pytest.raises(ValueError):
        noise.phase_noise(1e6, 1e-17, 2e-7, 0.4, 16e6, 50000, edges=4)


# the first-stage copy of the squarer

SQUARER = """* extracted
.subckt squarer xin clk_raw vdd_sw vss
X0 out1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
X1 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 clk_raw out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends squarer
.subckt other a b
.ends
"""


def test_first_stage_copy_brings_out2_out():
    text = bench.first_stage_squarer(SQUARER)
    lines = text.splitlines()
    assert ".subckt squarer_first xin clk_raw vdd_sw vss out2" in lines
    assert "X0 out1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert sum(line.startswith("X") for line in lines) == 3
    assert lines[-1] == ".ends" and "other" not in text


def test_first_stage_copy_needs_the_squarer_and_its_nets():
    with pytest.raises(bench.BenchError):
        bench.first_stage_squarer(SQUARER.replace("subckt squarer ", "subckt squarer2 "))
    with pytest.raises(bench.BenchError):
        bench.first_stage_squarer(SQUARER.replace("out2", "stage2"))


# the noise decks on ideal circuits whose answers are known

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def run(folder, deck, names):
    ngspice = bench.Run(folder, deck)
    bench.run_all([ngspice])
    return ngspice.printed(names)


def integral(function, low=1e5, high=1e11, points=200001):
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    return np.trapezoid(function(frequency), frequency)


def test_squarer_noise_deck_known_answer(tmp_path):
    # out1 follows xin ten times through 1 kOhm onto 1 pF
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    first = tmp_path / "first.spice"
    first.write_text(".subckt squarer_first xin clk_raw vdd_sw vss out2\n"
                     "e1 middle vss xin vss 10\nr1 middle out1 1k\nc1 out1 vss 1p\n"
                     "rclk clk_raw vss 1k\nrout2 out2 vss 1k\n.ends\n")
    figures = run(tmp_path / "run", bench.squarer_noise_deck(header, header, first, 1.8, 27),
                  ["first_gain", "first_output_v2"])
    assert figures["first_gain"] == pytest.approx(10 / math.hypot(1, 2 * math.pi * 16e6 * 1e-9),
                                                  rel=1e-4)

    def output(frequency):
        source = 1 / (1 + (2 * math.pi * frequency * 50 * 23e-12) ** 2)
        stage = 1 / (1 + (2 * math.pi * frequency * 1e3 * 1e-12) ** 2)
        return 4 * BOLTZMANN * KELVIN * (50 * 100 * source * stage + 1e3 * stage)

    assert figures["first_output_v2"] == pytest.approx(integral(output), rel=0.02)


def write_core(root, amplifier_law):
    (root / "cells").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "cells" / "xtal_core.spice").write_text(
        ".subckt xtal_core xin xout en vref clk_raw ready arm vdd_logic clk_out clk_ok vdd vss vss_amplifier\n"
        f"{amplifier_law}\n"
        "rin xin vss 10k\nrout xout vss 10k\nrclk clk_raw vss 1k\nrready ready vss 1k\n.ends\n")
    (root / "benches" / "crystal.spice").write_text(
        ".subckt crystal xin xout q=1000\nc0 xin xout 7p\n.ends\n")
    header = root / "header.spice"
    header.write_text("* no kit\n")
    return header


def pin_noise(frequency):
    """xin's noise density from the two 10 kOhm pin resistors, each pin at 22 pF, with 7 pF
    between the pins."""
    omega = 2 * math.pi * frequency
    pin = 1 / 10e3 + 1j * omega * 22e-12
    shunt = 1j * omega * 7e-12
    impedance = np.linalg.inv(np.array([[pin + shunt, -shunt], [-shunt, pin + shunt]]))
    return 4 * BOLTZMANN * KELVIN / 10e3 * (abs(impedance[0, 0]) ** 2 + abs(impedance[0, 1]) ** 2)


def test_core_noise_deck_finds_the_running_bias(tmp_path):
    # the amplifier's current follows vref at 1 mS, so 94 uA sits at 94 mV
    header = write_core(tmp_path, "gamplifier vdd vss_amplifier vref vss 1m")
    figures = run(tmp_path / "run", bench.core_noise_deck(tmp_path, header, header, 1.8, 27, 94e-6),
                  ["noise_vref_v", "amplifier_ua", "xin_noise_v2"])
    assert figures["noise_vref_v"] == pytest.approx(0.094, abs=1e-5)
    assert figures["amplifier_ua"] == pytest.approx(94, rel=1e-4)
    assert figures["xin_noise_v2"] == pytest.approx(pin_noise(17e6), rel=1e-3)


def test_core_noise_deck_fails_without_its_bias(tmp_path):
    # at most 0.3 mA on the sweep, so 1 mA is never reached
    header = write_core(tmp_path, "gamplifier vdd vss_amplifier vref vss 1m")
    with pytest.raises(bench.BenchError):
        run(tmp_path / "run", bench.core_noise_deck(tmp_path, header, header, 1.8, 27, 1e-3),
            ["noise_vref_v"])
