#!/usr/bin/env python3
"""lemxtalclock model bench: samples the amplifier and regulator, fits them, and predicts the amplitude,
time to clock, duty and phase-noise floor."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

# The script's own folder would shadow the model package with this file, so the project's root
# takes its place on the path.
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

from model import active, bench, duty, envelope, noise, samples  # noqa: E402
from model.bench import BenchError  # noqa: E402

# crystal
RM_OHM = 40.0
FULL_Q = 50000
LOW_Q = 1000
FS_HZ = 16e6

# time to clock, and the restart bench's crystal, still ringing when en rises
START_AMPLITUDE_V = 1e-3
RESTART_AMPLITUDE_V = 0.1
READY_AMPLITUDE_V = 0.2
SYNC_CYCLES = 2
COUNT_CYCLES = 2048
ENVELOPE_STEPS = 4000
TABLE_POINTS = 1000

# sampling: at most 40 a corner, two at a time
INITIAL_SAMPLES = 16
TOTAL_SAMPLES = 40
BATCH = 2

# Inputs are learnt and fitted on [0, 1], the XIN amplitude in units of AMPLITUDE_SCALE_V. A
# sample asks for an amplitude through the drive current and reports the amplitude it reached,
# which is what the learning and the fits both take.
INPUT_NAMES = ("amplitude", "vdd", "temp", "nshift", "pshift")
AMPLITUDE_V = (0.01, 0.6)
AMPLITUDE_SCALE_V = 0.6
VDD_SPAN = 0.05
TEMP_SPAN_C = 10.0
SHIFT_SPAN_V = 0.02

# drive current for an asked amplitude, from the nearest sample run so far, or this ratio (about
# 1 / (omega * 23 pF) in the linear region) before the first; clipped to the range that gave 10
# to 600 mV at every corner
DRIVE_PER_VOLT = 3.5e-3
DRIVE_A = (40e-6, 2.1e-3)

# Rneg change between the last two microseconds of a sample, counted as unsettled. Above the
# set point the law has cut the current to a few percent and the vbp kick keeps Rneg moving.
UNSETTLED_OHM = 1.0


def physical(unit, vdd, temp):
    amplitude, supply, temperature, nshift, pshift = unit
    return {
        "amplitude_v": amplitude * AMPLITUDE_SCALE_V,
        "vdd": vdd * (1 + VDD_SPAN * (2 * supply - 1)),
        "temp": temp + TEMP_SPAN_C * (2 * temperature - 1),
        "nshift": SHIFT_SPAN_V * (2 * nshift - 1),
        "pshift": SHIFT_SPAN_V * (2 * pshift - 1),
    }


def motional_inductance(q):
    return q * RM_OHM / (2 * math.pi * FS_HZ)


class Sampler:
    """The function that model.active.learn calls: one ngspice run a row, two at a time. It
    returns the inputs reached, with the measured amplitude in place of the asked one, and Rneg
    and the supply current."""

    def __init__(self, folder, header, netlist, amplifier, vdd, temp):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.amplifier = amplifier
        self.vdd = vdd
        self.temp = temp
        self.records = []

    def drive_for(self, row):
        """Drive current for the row's amplitude, scaled from the nearest sample's."""
        ratio = DRIVE_PER_VOLT
        if self.records:
            reached = np.array([unit for unit, _ in self.records])
            nearest = int(np.argmin(np.linalg.norm(reached - row, axis=1)))
            figures = self.records[nearest][1]
            ratio = figures["drive_a"] / figures["xin_amplitude_v"]
        amplitude = physical(row, self.vdd, self.temp)["amplitude_v"]
        return min(max(amplitude * ratio, DRIVE_A[0]), DRIVE_A[1])

    def __call__(self, rows):
        rows = np.atleast_2d(rows)
        runs = []
        for row in rows:
            index = len(self.records) + len(runs)
            point = physical(row, self.vdd, self.temp)
            point["drive_a"] = self.drive_for(row)
            deck = bench.sample_deck(f"{index:02d}", self.header, self.netlist, self.amplifier,
                                     point)
            runs.append((bench.Run(self.folder / f"sample_{index:02d}", deck), point["drive_a"]))
        bench.run_all([run for run, _ in runs])
        reached, outputs = [], []
        for row, (run, drive_a) in zip(rows, runs):
            figures = bench.measure_sample(run.table(["xin", "pins", "drive", "isupply"]))
            figures["drive_a"] = drive_a
            unit = np.array(row, dtype=float)
            unit[0] = figures["xin_amplitude_v"] / AMPLITUDE_SCALE_V
            self.records.append((unit, figures))
            reached.append(unit)
            outputs.append([figures["rneg_ohm"], figures["supply_a"]])
        return np.array(reached), np.array(outputs)

    def record(self, row):
        for unit, figures in self.records:
            if np.allclose(unit, row, rtol=0, atol=1e-12):
                return figures
        raise BenchError("learn returned an input that was never simulated")


def main():
    started = time.perf_counter()
    folder = Path(bench.environment("SIGNOFF_DIR"))
    header = bench.environment("SIGNOFF_HEADER")
    netlist_path = bench.environment("SIGNOFF_NETLIST")
    vdd = bench.supply_volts()
    temp = float(bench.environment("SIGNOFF_TEMP"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    runs = folder / "runs"

    amplifier = folder / "amplifier_model.spice"
    amplifier.write_text(bench.shifted_amplifier(Path(netlist_path).read_text()))

    # samples, picked by the paper's criteria on the fits' own inputs and outputs
    sampler = Sampler(runs, header, netlist_path, amplifier, vdd, temp)
    bounds = [(AMPLITUDE_V[0] / AMPLITUDE_SCALE_V, AMPLITUDE_V[1] / AMPLITUDE_SCALE_V)] + \
        [(0.0, 1.0)] * (len(INPUT_NAMES) - 1)
    # The Latin hypercube's lowest amplitude is moved to the bottom of the range, so that the
    # small-signal Rn is a sample and not the fit's reach past its last one.
    initial = active.latin_hypercube(bounds, INITIAL_SAMPLES, seed)
    initial[np.argmin(initial[:, 0]), 0] = bounds[0][0]
    inputs, outputs, (rneg_fit, supply_fit) = active.learn(
        sampler, bounds, initial, TOTAL_SAMPLES, seed=seed, batch=BATCH)
    records = [sampler.record(row) for row in inputs]
    amplitudes = np.array([figures["xin_amplitude_v"] for figures in records])
    rneg, supply = outputs[:, 0], outputs[:, 1]
    drift = np.array([figures["drift_ohm"] for figures in records])

    physical_rows = np.array([[point[key] for key in ("amplitude_v", "vdd", "temp", "nshift", "pshift")]
                              for point in (physical(row, vdd, temp) for row in inputs)])
    samples.save(folder / "samples.csv", ["xin_amplitude_v", "vdd_v", "temp_c", "nshift_v", "pshift_v"],
                 physical_rows, ["rneg_ohm", "supply_a", "drive_a"],
                 np.column_stack([rneg, supply, [figures["drive_a"] for figures in records]]))
    fitted_s = time.perf_counter() - started

    # Below the smallest sample the amplifier is linear, so Rneg is held at its value there
    # rather than extrapolated.
    low, high = amplitudes.min(), amplitudes.max()

    def nominal(amplitude):
        return np.array([[min(max(amplitude, low), high) / AMPLITUDE_SCALE_V, 0.5, 0.5, 0.5, 0.5]])

    # Rneg is tabulated once against log amplitude. One call of the fit takes about 3 ms, and
    # the envelope solutions below need some 40,000 values.
    began = time.perf_counter()
    table_log = np.linspace(math.log(low), math.log(high), TABLE_POINTS)
    table_rneg = rneg_fit.predict(np.vstack([nominal(math.exp(value)) for value in table_log]))
    table_s = time.perf_counter() - began

    def rneg_of_amplitude(amplitude):
        return float(np.interp(math.log(min(max(amplitude, low), high)), table_log, table_rneg))

    if not rneg_of_amplitude(low) > RM_OHM > rneg_of_amplitude(high):
        raise BenchError(f"the fitted Rneg does not cross {RM_OHM:g} ohm between "
                         f"{low * 1e3:.0f} and {high * 1e3:.0f} mV")
    # Rm is the same at both Q, so the envelope settles at one root; Lm sets only how fast.
    # Each Q's envelope is also solved from 1 mV over about six times its growth time.
    steady = envelope.steady_amplitude(rneg_of_amplitude, RM_OHM, low, high)
    if steady <= READY_AMPLITUDE_V:
        raise BenchError(f"the model settles at {steady * 1e3:.0f} mV, below the ready trip")
    solved = {}
    for q in (LOW_Q, FULL_Q):
        lm = motional_inductance(q)
        growth = envelope.time_to_amplitude(rneg_of_amplitude, RM_OHM, lm, START_AMPLITUDE_V,
                                            READY_AMPLITUDE_V)
        solved[q] = envelope.solve(rneg_of_amplitude, RM_OHM, lm, START_AMPLITUDE_V,
                                   6 * growth, ENVELOPE_STEPS)

    # transistor run beside the bias settling and the noise runs
    kick_v = bench.KICK_V_PER_V * steady
    core = bench.Run(runs / "core", bench.core_deck(ROOT, header, netlist_path, vdd, temp, kick_v))
    startup = bench.Run(runs / "startup", bench.startup_deck(ROOT, header, netlist_path, vdd, temp))
    first_stage = folder / "squarer_first.spice"
    first_stage.write_text(bench.first_stage_squarer(Path(netlist_path).read_text()))
    squarer_noise = bench.Run(runs / "squarer_noise",
                              bench.squarer_noise_deck(header, netlist_path, first_stage, vdd, temp))
    squarer_duty = bench.Run(runs / "duty", bench.duty_deck(header, netlist_path, vdd, temp))
    bench.run_all([core, squarer_duty, startup, squarer_noise])
    transistor = bench.measure_core(core.table(["xin", "isupply", "iamp"]))

    # The additive noise is taken with the amplifier at the core run's running current.
    core_noise = bench.Run(runs / "core_noise",
                           bench.core_noise_deck(ROOT, header, netlist_path, vdd, temp,
                                                 transistor["amplifier_a"]))
    bench.run_all([core_noise])

    settle_s = bench.measure_startup(startup.table(["iamp"]))
    lm_full = motional_inductance(FULL_Q)
    growth_s = envelope.time_to_amplitude(rneg_of_amplitude, RM_OHM, lm_full, START_AMPLITUDE_V,
                                          READY_AMPLITUDE_V)
    time_to_clock_s = envelope.time_to_clock(
        rneg_of_amplitude, RM_OHM, lm_full, a_start=START_AMPLITUDE_V, a_ready=READY_AMPLITUDE_V,
        bias_settle_s=settle_s, sync_cycles=SYNC_CYCLES, count=COUNT_CYCLES, f_hz=FS_HZ)
    error_pct = abs(steady - transistor["amplitude_v"]) / transistor["amplitude_v"] * 100

    # The restart case, timed for the datasheet against the transistor run's own wall time,
    # the Rneg table included. Ready is taken at the trip itself, without the detector's few
    # microseconds.
    began = time.perf_counter()
    restart_s = settle_s + envelope.time_to_amplitude(rneg_of_amplitude, RM_OHM, lm_full,
                                                      RESTART_AMPLITUDE_V, READY_AMPLITUDE_V)
    predict_s = table_s + time.perf_counter() - began

    # full-Q start-up envelope from en, for the datasheet
    envelope_time, envelope_amplitude = solved[FULL_Q]
    samples.save(folder / "envelope_full_q.csv", ["time_ms"], (settle_s + envelope_time) * 1e3,
                 ["xin_mv"], envelope_amplitude * 1e3)

    # Duty, read from the squarer runs at the steady amplitude and at the amplitude when the
    # qualifier releases clk_out. The envelope's time starts after the bias settling.
    duty_amplitudes, duties = bench.measure_duty(squarer_duty.table(bench.duty_columns()), vdd)
    release_s = time_to_clock_s - settle_s
    release_v = envelope.amplitude_at(release_s, envelope_time, envelope_amplitude)
    samples.save(folder / "duty_amplitude.csv", ["xin_mv"], duty_amplitudes * 1e3,
                 ["duty_pct"], duties)

    # Phase-noise floor, an estimate: additive noise at xin 1 MHz from the carrier at the running
    # bias and the squarer's sampled noise, both small-signal, carried through the model's
    # amplitude (the squarer's deck names what it leaves out). The floor counts both edges of
    # clk_out, and the rising-edge figure one.
    xin_noise = core_noise.printed(["xin_noise_v2", "amplifier_ua", "noise_vref_v"])
    squarer = squarer_noise.printed(["first_gain", "first_output_v2"])
    sigma_v2 = noise.sampled_variance(squarer["first_output_v2"], squarer["first_gain"])
    floors = {}
    for edges in (2, 1):
        additive, sampled = noise.phase_noise(bench.NOISE_OFFSET_HZ, xin_noise["xin_noise_v2"],
                                              sigma_v2, steady, FS_HZ, FULL_Q, edges=edges)
        floors[edges] = float(additive + sampled)

    figures = {
        "time_to_clock_ms": time_to_clock_s * 1e3,
        "amplitude_error_pct": error_pct,
        "model_amplitude_mv": steady * 1e3,
        "model_envelope_low_q_mv": solved[LOW_Q][1][-1] * 1e3,
        "model_envelope_full_q_mv": solved[FULL_Q][1][-1] * 1e3,
        "restart_ready_us": restart_s * 1e6,
        "restart_predict_ms": predict_s * 1e3,
        "model_fitted_s": fitted_s,
        "transistor_amplitude_mv": transistor["amplitude_v"] * 1e3,
        "transistor_peak_mv": transistor["peak_v"] * 1e3,
        "transistor_drift_pct": transistor["drift_pct"],
        "transistor_mhz": transistor["frequency_hz"] / 1e6,
        "transistor_supply_ua": transistor["supply_a"] * 1e6,
        # amplifier, regulator and powerdown alone, as sampled
        "model_blocks_ua": float(supply_fit.predict(nominal(steady))[0]) * 1e6,
        "bias_settle_us": settle_s * 1e6,
        "growth_ms": growth_s * 1e3,
        "rneg_small_signal_ohm": rneg_of_amplitude(low),
        "rneg_fit_rms_ohm": float(np.sqrt(np.mean((rneg_fit.predict(inputs) - rneg) ** 2))),
        "sample_drift_ohm": float(np.max(np.abs(drift[amplitudes <= steady]))),
        "unsettled_samples": int(np.sum(np.abs(drift) > UNSETTLED_OHM)),
        "sample_amplitude_min_mv": low * 1e3,
        "sample_amplitude_max_mv": high * 1e3,
        # phase noise, small-signal estimates
        "phase_noise_floor_dbc": 10 * math.log10(floors[2]),
        "phase_noise_rising_dbc": 10 * math.log10(floors[1]),
        "model_duty_pct": duty.duty_at(steady, duty_amplitudes, duties),
        "model_duty_release_pct": duty.duty_at(release_v, duty_amplitudes, duties),
        "model_release_mv": release_v * 1e3,
        "duty_run_low_pct": float(duties.min()),
        "duty_run_high_pct": float(duties.max()),
        "xin_noise_nv": math.sqrt(xin_noise["xin_noise_v2"]) * 1e9,
        "squarer_sigma_uv": math.sqrt(sigma_v2) * 1e6,
        "squarer_first_gain": squarer["first_gain"],
        "transistor_amplifier_ua": transistor["amplifier_a"] * 1e6,
        "noise_bias_ua": xin_noise["amplifier_ua"],
        "noise_vref_mv": xin_noise["noise_vref_v"] * 1e3,
        "samples": len(records),
        "ngspice_runs": len(sampler.records) + 5,
    }
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, samples.SampleFileError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
