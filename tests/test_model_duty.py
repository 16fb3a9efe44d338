"""Known answers of the model's duty reading and of the envelope's amplitude at a time."""

import math

import numpy as np
import pytest

from model import duty, envelope

AMPLITUDES_V = [0.2, 0.4, 0.6]


def test_duty_between_runs_by_straight_lines():
    assert duty.duty_at(0.3, AMPLITUDES_V, [50.0, 48.0, 47.0]) == pytest.approx(49.0)
    assert duty.duty_at(0.5, AMPLITUDES_V, [50.0, 48.0, 47.0]) == pytest.approx(47.5)
    # the other order of duties, so that a reversed curve shows
    assert duty.duty_at(0.25, AMPLITUDES_V, [47.0, 48.0, 50.0]) == pytest.approx(47.25)


def test_duty_at_a_run_is_that_run():
    assert duty.duty_at(0.6, AMPLITUDES_V, [50.0, 48.0, 47.0]) == pytest.approx(47.0)
    assert duty.duty_at(0.2, AMPLITUDES_V, [50.0, 48.0, 47.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("amplitude_v", [0.19, 0.61])
def test_duty_outside_the_runs_fails(amplitude_v):
    with pytest.raises(ValueError, match="outside"):
        duty.duty_at(amplitude_v, AMPLITUDES_V, [50.0, 48.0, 47.0])


@pytest.mark.parametrize("amplitudes, duties, message", [
    ([0.2, 0.6, 0.4], [50.0, 48.0, 47.0], "rise"),
    ([0.2, 0.4, 0.4], [50.0, 48.0, 47.0], "rise"),
    ([0.2, 0.4], [50.0, 48.0, 47.0], "two or more"),
    ([0.2], [50.0], "two or more"),
    ([0.2, 0.4, 0.6], [50.0, math.nan, 47.0], "non-finite"),
])
def test_garbled_duty_curve_fails(amplitudes, duties, message):
    with pytest.raises(ValueError, match=message):
        duty.duty_at(0.3, amplitudes, duties)


def test_amplitude_at_a_time_of_an_exponential():
    tau = 150e-6
    time = np.linspace(0, 600e-6, 4001)
    amplitude = 1e-3 * np.exp(time / tau)
    assert envelope.amplitude_at(300e-6, time, amplitude) == pytest.approx(
        1e-3 * math.exp(2), rel=1e-4)
    assert envelope.amplitude_at(0.0, time, amplitude) == pytest.approx(1e-3)


@pytest.mark.parametrize("t_s", [-1e-9, 601e-6])
def test_amplitude_outside_the_envelope_fails(t_s):
    time = np.linspace(0, 600e-6, 11)
    with pytest.raises(ValueError, match="outside"):
        envelope.amplitude_at(t_s, time, np.ones(11))


def test_amplitude_of_a_garbled_envelope_fails():
    with pytest.raises(ValueError, match="do not rise"):
        envelope.amplitude_at(1e-6, [0, 2e-6, 1e-6], [1, 2, 3])
    with pytest.raises(ValueError, match="two or more"):
        envelope.amplitude_at(1e-6, [0, 2e-6], [1, 2, 3])
