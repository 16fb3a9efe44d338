"""Duty cycle D(A) of the squarer against XIN amplitude, read from its runs at the model's amplitudes."""

import numpy as np


def duty_at(amplitude_v, amplitudes_v, duties_pct):
    """D(A) by straight lines between the runs on either side of A. Outside the runs the
    squarer's edges were not simulated, so no duty is read there."""
    amplitudes = np.asarray(amplitudes_v, dtype=float)
    duties = np.asarray(duties_pct, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size < 2 or duties.shape != amplitudes.shape:
        raise ValueError("the duty curve needs two or more runs, each with an amplitude and a duty")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(duties))
            and np.isfinite(amplitude_v)):
        raise ValueError("the duty curve or its amplitude holds a non-finite value")
    if np.any(np.diff(amplitudes) <= 0):
        raise ValueError("the squarer runs' amplitudes do not rise")
    if not amplitudes[0] <= amplitude_v <= amplitudes[-1]:
        raise ValueError(f"{amplitude_v * 1e3:.0f} mV lies outside the squarer runs, "
                         f"{amplitudes[0] * 1e3:.0f} to {amplitudes[-1] * 1e3:.0f} mV")
    return float(np.interp(amplitude_v, amplitudes, duties))
