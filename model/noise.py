"""Phase noise: noise added at xin inside the loop, and the squarer's own noise, sampled at each crossing."""

import numpy as np


def sampled_variance(first_output_v2, first_gain):
    """The squarer's first-stage output noise over its band, referred to xin by its gain at f0."""
    return first_output_v2 / first_gain ** 2


def phase_noise(offset_hz, xin_v2, sigma_v2, amplitude_v, f0_hz, q, edges=2):
    """Additive and sampled single-sideband phase noise, linear, per Hz.

    Additive noise density S_v at xin gives S_v / A^2, raised close in by Leeson's factor
    1 + (f0 / (2 Q fm))^2 because it sits inside the loop. The squarer samples its own noise
    once a crossing, outside the loop, which folds in flat as sigma^2 / (edges A^2 f0): two
    edges a period for a spectrum of clk_out, one for a user of the rising edges alone."""
    if edges not in (1, 2):
        raise ValueError(f"{edges} edges a period: 1 or 2")
    leeson = 1 + (f0_hz / (2 * q * np.asarray(offset_hz, dtype=float))) ** 2
    additive = np.asarray(xin_v2, dtype=float) * leeson / amplitude_v ** 2
    sampled = np.full_like(additive, sigma_v2 / (edges * amplitude_v ** 2 * f0_hz))
    return additive, sampled
