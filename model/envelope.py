"""Crystal envelope: XIN amplitude A with dA/dt = A (Rneg(A) - Rm) / (2 Lm)."""

import math

import numpy as np

from model import curve

BISECTION_COUNT = 60
QUADRATURE_STEPS = 2000
# the start-up bias budget
BIAS_SETTLE_S = 5e-6


def growth_time_constant(excess_ohm, lm_h):
    """tau = 2 Lm / (Rneg - Rm). A negative tau is a decay."""
    if excess_ohm == 0:
        return math.inf
    return 2.0 * lm_h / excess_ohm


def growth_rate(rneg_of_amplitude, rm_ohm, lm_h, amplitude):
    return amplitude * (rneg_of_amplitude(amplitude) - rm_ohm) / (2.0 * lm_h)


def solve(rneg_of_amplitude, rm_ohm, lm_h, a_start, t_stop, steps):
    """Classical Runge-Kutta with a fixed step. Returns t and A, steps + 1 points each."""
    t = np.linspace(0.0, t_stop, steps + 1)
    h = t_stop / steps
    a = np.empty(steps + 1)
    a[0] = a_start

    def rate(amplitude):
        return growth_rate(rneg_of_amplitude, rm_ohm, lm_h, amplitude)

    for step in range(steps):
        k1 = rate(a[step])
        k2 = rate(a[step] + 0.5 * h * k1)
        k3 = rate(a[step] + 0.5 * h * k2)
        k4 = rate(a[step] + h * k3)
        a[step + 1] = a[step] + h * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0
    return t, a



def amplitude_at(t_s, time_s, amplitude_v):
    """A(t) by straight lines between the steps of a solution, inside it only."""
    return curve.read(t_s, time_s, amplitude_v, "the envelope", "us", 1e6)


def steady_amplitude(rneg_of_amplitude, rm_ohm, a_low, a_high, count=BISECTION_COUNT):
    """The root of Rneg(A) = Rm between a_low, where the envelope grows, and a_high,
    where it decays."""
    def excess(amplitude):
        return rneg_of_amplitude(amplitude) - rm_ohm

    if not excess(a_low) > 0:
        raise ValueError(f"Rneg - Rm is {excess(a_low):.4g} Ohm at {a_low:.4g} V, "
                         "so the envelope does not grow there")
    if not excess(a_high) < 0:
        raise ValueError(f"Rneg - Rm is {excess(a_high):.4g} Ohm at {a_high:.4g} V, "
                         "so the envelope does not settle below it")

    low, high = a_low, a_high
    for _ in range(count):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def time_to_amplitude(rneg_of_amplitude, rm_ohm, lm_h, a_start, a_end, steps=QUADRATURE_STEPS):
    """t = integral of 2 Lm / (Rneg(A) - Rm) d(ln A), by Simpson's rule in ln A.
    Infinite when Rneg falls to Rm on the way, since the envelope then stops short."""
    if steps % 2:
        steps += 1
    u = np.linspace(math.log(a_start), math.log(a_end), steps + 1)
    excess = np.array([rneg_of_amplitude(math.exp(value)) for value in u]) - rm_ohm
    if np.any(excess <= 0):
        return math.inf

    integrand = 2.0 * lm_h / excess
    weights = np.ones(steps + 1)
    weights[1:-1:2] = 4.0
    weights[2:-1:2] = 2.0
    return float((u[1] - u[0]) / 3.0 * np.dot(weights, integrand))


def time_to_clock(rneg_of_amplitude, rm_ohm, lm_h, a_start=1e-3, a_ready=0.2,
                  bias_settle_s=BIAS_SETTLE_S, sync_cycles=2, count=2048, f_hz=16e6):
    """Bias settling, growth from a_start to the ready trip, then the synchroniser and the
    qualifier's count in whole cycles of clk_raw."""
    growth = time_to_amplitude(rneg_of_amplitude, rm_ohm, lm_h, a_start, a_ready)
    return bias_settle_s + growth + (sync_cycles + count) / f_hz
