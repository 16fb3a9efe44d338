"""Known answers of the phase-noise sums."""

import math

import numpy as np
import pytest

from model import noise


def test_sampled_variance_refers_to_the_input():
    assert noise.sampled_variance(8e-7, 2.0) == pytest.approx(2e-7)


def test_phase_noise_known():
    # 1e-17 V^2/Hz on 0.4 V is -162.04 dBc/Hz, and 2e-7 V^2 sampled at 16 MHz is -134.08 dBc/Hz
    additive, sampled = noise.phase_noise(np.array([1e6, 160.0]), np.full(2, 1e-17), 2e-7, 0.4,
                                          16e6, 50000)
    assert 10 * math.log10(additive[0]) == pytest.approx(-162.04, abs=0.01)
    assert 10 * math.log10(sampled[0]) == pytest.approx(-134.08, abs=0.01)
    assert sampled[1] == sampled[0]
    # Leeson's factor doubles the additive part at the 160 Hz half bandwidth of a Q of 50,000
    assert additive[1] / additive[0] == pytest.approx(2.0, rel=1e-6)


def test_phase_noise_scales_with_amplitude():
    low = noise.phase_noise(1e6, 1e-17, 2e-7, 0.2, 16e6, 50000)
    high = noise.phase_noise(1e6, 1e-17, 2e-7, 0.4, 16e6, 50000)
    assert low[0] / high[0] == pytest.approx(4.0)
    assert low[1] / high[1] == pytest.approx(4.0)
