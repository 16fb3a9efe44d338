"""Known answers of the envelope solver."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import envelope  # noqa: E402

RM_OHM = 40.0
LM_H = 19.89e-3
TOLERANCE = 0.005


def constant(rneg_ohm):
    return lambda amplitude: rneg_ohm


def linear_law(r0_ohm, a1_v):
    """Rneg = R0 (1 - A/A1), whose steady amplitude is A1 (1 - Rm/R0)."""
    return lambda amplitude: r0_ohm * (1.0 - amplitude / a1_v)


def follows_exponential(t, a, tau):
    expected = a[0] * np.exp(t / tau)
    return bool(np.all(np.abs(a / expected - 1.0) < TOLERANCE))


def fitted_time_constant(t, a):
    return np.polyfit(t, np.log(a), 1)[0] ** -1


# constant excess

def test_growth_time_constant():
    assert envelope.growth_time_constant(210.0, LM_H) == pytest.approx(2 * LM_H / 210.0, rel=1e-12)
    assert envelope.growth_time_constant(-30.0, LM_H) < 0
    assert envelope.growth_time_constant(0.0, LM_H) == math.inf


def test_constant_excess_grows_with_two_lm_over_excess():
    excess = 210.0
    tau = 2 * LM_H / excess
    t, a = envelope.solve(constant(RM_OHM + excess), RM_OHM, LM_H, 1e-3, 5 * tau, 500)

    assert a[-1] > 100 * a[0]
    assert follows_exponential(t, a, tau)
    assert fitted_time_constant(t, a) == pytest.approx(tau, rel=TOLERANCE)

    # The check must tell a factor of 2 in tau from the right answer.
    assert not follows_exponential(t, a, 2 * tau)
    assert not follows_exponential(t, a, tau / 2)


def test_rneg_below_rm_decays():
    shortfall = 30.0
    tau = 2 * LM_H / shortfall
    t, a = envelope.solve(constant(RM_OHM - shortfall), RM_OHM, LM_H, 0.4, 3 * tau, 300)

    assert a[-1] < a[0] / 10
    assert follows_exponential(t, a, -tau)
    assert not follows_exponential(t, a, tau)
    assert fitted_time_constant(t, a) == pytest.approx(-tau, rel=TOLERANCE)


# steady amplitude

def test_steady_amplitude_of_linear_law():
    r0_ohm, a1_v = 400.0, 0.5
    expected = a1_v * (1 - RM_OHM / r0_ohm)
    found = envelope.steady_amplitude(linear_law(r0_ohm, a1_v), RM_OHM, 1e-3, a1_v)
    assert found == pytest.approx(expected, rel=1e-3)


def test_envelope_settles_at_steady_amplitude():
    r0_ohm, a1_v = 400.0, 0.5
    tau = 2 * LM_H / (r0_ohm - RM_OHM)
    t, a = envelope.solve(linear_law(r0_ohm, a1_v), RM_OHM, LM_H, 1e-3, 40 * tau, 4000)
    assert a[-1] == pytest.approx(a1_v * (1 - RM_OHM / r0_ohm), rel=1e-3)
    assert np.all(np.diff(a) >= 0)


def test_steady_amplitude_needs_a_bracket():
    law = linear_law(400.0, 0.5)
    with pytest.raises(ValueError, match="does not grow"):
        envelope.steady_amplitude(law, RM_OHM, 0.46, 0.5)
    with pytest.raises(ValueError, match="does not settle"):
        envelope.steady_amplitude(law, RM_OHM, 1e-3, 0.44)


# growth time

def test_time_to_amplitude_constant_excess():
    excess = 160.0
    expected = 2 * LM_H / excess * math.log(0.2 / 1e-3)
    found = envelope.time_to_amplitude(constant(RM_OHM + excess), RM_OHM, LM_H, 1e-3, 0.2)
    assert found == pytest.approx(expected, rel=1e-9)


def test_time_to_amplitude_linear_law():
    r0_ohm, a1_v = 400.0, 0.5
    c = r0_ohm - RM_OHM
    k = r0_ohm / a1_v

    def primitive(amplitude):
        return 2 * LM_H / c * math.log(amplitude / (c - k * amplitude))

    expected = primitive(0.2) - primitive(1e-3)
    found = envelope.time_to_amplitude(linear_law(r0_ohm, a1_v), RM_OHM, LM_H, 1e-3, 0.2)
    assert found == pytest.approx(expected, rel=1e-6)

    # the same crossing on the solved curve
    t, a = envelope.solve(linear_law(r0_ohm, a1_v), RM_OHM, LM_H, 1e-3, 1.5 * expected, 6000)
    crossing = np.interp(0.2, a, t)
    assert crossing == pytest.approx(expected, rel=1e-3)


def test_time_to_amplitude_beyond_steady_is_infinite():
    law = linear_law(400.0, 0.5)
    assert envelope.time_to_amplitude(law, RM_OHM, LM_H, 1e-3, 0.47) == math.inf


# time to clock

@pytest.mark.parametrize("count, sync_cycles", [(2048, 2), (16, 3)])
def test_time_to_clock_adds_cycles_and_bias(count, sync_cycles):
    excess = 160.0
    frequency = 16e6
    bias_s = 4e-6
    law = constant(RM_OHM + excess)
    growth = 2 * LM_H / excess * math.log(0.2 / 1e-3)

    total = envelope.time_to_clock(law, RM_OHM, LM_H, a_start=1e-3, a_ready=0.2,
                                   bias_settle_s=bias_s, sync_cycles=sync_cycles,
                                   count=count, f_hz=frequency)
    assert total == pytest.approx(bias_s + growth + (count + sync_cycles) / frequency, rel=1e-9)

    growth_alone = envelope.time_to_amplitude(law, RM_OHM, LM_H, 1e-3, 0.2)
    assert total - growth_alone == pytest.approx(bias_s + (count + sync_cycles) / frequency,
                                                 rel=1e-9)
