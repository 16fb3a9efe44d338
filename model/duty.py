"""Duty cycle D(A) of the squarer against XIN amplitude, read from its runs at the model's amplitudes."""

from model import curve


def duty_at(amplitude_v, amplitudes_v, duties_pct):
    """D(A) by straight lines between the runs on either side of A. Outside the runs the
    squarer's edges were not simulated, so no duty is read there."""
    return curve.read(amplitude_v, amplitudes_v, duties_pct, "the squarer runs", "mV", 1e3)
