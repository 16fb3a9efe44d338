"""Known-answer runs of the kick count of the regulator_law bench and of the in-rush and arm
margin of the startup bench, each on the bench's own .control block with ideal sources."""

import math

import pytest

from test_bench_measures import VDD, control_block, law_deck, run_clean, run_deck

# regulator_law: kicks on the ramp

# 10 uA at zero amplitude, falling linearly to zero at 500 mV (54.6 us on the ramp), with the
# 16 MHz ripple of the real law
FALLING = "10u*min(1, max(0, (0.5-v(amplitude))/0.2)) + 0.3u*sin(6.283185307*16e6*time)"


def kick(start_us, height_ua, width_ns=150):
    """A current pulse with 10 ns edges, counted a kick when it rises above a tenth of 10 uA."""
    stop_us = start_us + width_ns * 1e-3
    return (f"{height_ua}u*min(1, max(0, (time-{start_us}u)/10n))"
            f"*min(1, max(0, ({stop_us}u-time)/10n))")


def test_law_no_kick(tmp_path):
    figures = run_clean(tmp_path, law_deck(FALLING))
    assert figures["law_kicks"] == 0
    assert figures["law_ramp_end"] == 1
    assert figures["law_setpoint_mv"] == pytest.approx(400, abs=2)


def test_law_one_kick(tmp_path):
    figures = run_clean(tmp_path, law_deck(f"{FALLING} + {kick(60, 3)}"))
    assert figures["law_kicks"] == 1
    assert figures["law_ramp_end"] == 1


def test_law_several_kicks(tmp_path):
    # ripple on each pulse must not split it into two
    pulses = " + ".join(f"{kick(start, 3)}*(1 + 0.2*sin(6.283185307*16e6*time))"
                        for start in (58, 61, 64, 67, 80))
    figures = run_clean(tmp_path, law_deck(f"{FALLING} + {pulses}"))
    assert figures["law_kicks"] == 5


@pytest.mark.parametrize("height_ua, counted", [(0.6, 0), (1.5, 1)])
def test_law_kick_height(tmp_path, height_ua, counted):
    # the count level is a tenth of the zero-amplitude current, 1 uA here
    figures = run_clean(tmp_path, law_deck(f"{FALLING} + {kick(60, height_ua)}"))
    assert figures["law_kicks"] == counted


def test_law_kicks_need_a_dip_between_them(tmp_path):
    # two pulses 0.3 us apart on a 0.6 uA floor, which with its ripple never falls below a
    # fortieth of 10 uA: one kick
    floor = "0.6u*(time>59.9u)*(time<60.8u)"
    figures = run_clean(tmp_path, law_deck(f"{FALLING} + {floor} + {kick(60, 3)} + {kick(60.45, 3)}"))
    assert figures["law_kicks"] == 1


def test_law_pulse_before_the_law_cuts_is_no_kick(tmp_path):
    # at 45 us the law still carries about 2.5 uA, so the current never dipped below a fortieth
    figures = run_clean(tmp_path, law_deck(f"{FALLING} + {kick(45, 5)}"))
    assert figures["law_kicks"] == 0


def test_law_short_ramp_is_flagged(tmp_path):
    ramp = "vamplitude amplitude 0 pwl(0 0 5u 0 7u 0.25 47u 0.46 83u 0.5)\n"
    figures = run_clean(tmp_path, law_deck(f"{FALLING} + {kick(82, 3)}", amplitude=ramp))
    assert figures["law_ramp_end"] == 0
    assert figures["law_kicks"] == 1


def test_law_kicks_missing_node_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, law_deck(FALLING.replace("v(amplitude)", "0.3"),
                                                  amplitude="vother other 0 0.3\n"))
    assert errors
    assert "law_kicks" not in figures


# startup: in-rush and arm margin

TRIP_STUB = """.subckt trip_stub ground
vtrip trip ground pwl({points})
.ends trip_stub
"""


def edge_pwl(changes, end=20e-6):
    """0 to VDD and back at the given times, 1 ns edges."""
    points = [(0, 0)]
    level = 0
    for time in changes:
        points += [(time, level), (time + 1e-9, VDD - level)]
        level = VDD - level
    points.append((end, level))
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def pulses_pwl(pulses, end=20e-6):
    """Current pulses (start, height, width) with 1 ns edges, in time order."""
    points = [(0, 0)]
    for start, height, width in sorted(pulses):
        points += [(start, 0), (start + 1e-9, height), (start + width - 1e-9, height), (start + width, 0)]
    points.append((end, 0))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def amplifier(time):
    """The amplifier current of the decks below: 200 uA from en at 1 us, 50% short at first and
    settling with 0.5 us, so within 5% at ln(10)/2 us."""
    return 0.0 if time < 1e-6 else 200e-6 * (1 - 0.5 * math.exp(-(time - 1e-6) / 0.5e-6))


SETTLE_US = 0.5 * math.log(10)
# the amplifier's charge over the first microsecond after en
AMPLIFIER_NC = 0.2 * (1 - 0.25 * (1 - math.exp(-2)))


def startup_deck(pulses=(), arm=(3e-6,), trip=(), trip_node=True, trip_points=None):
    """The startup bench's measurements: en, arm and the comparator's trip as ideal edges, the
    amplifier current through the bench's ammeter, and current pulses drawn from vdd."""
    text = ("startup measurement check\n"
            f"vsupply vdd 0 {VDD}\n"
            "bamp vdd amp_vss i=(time>1u)*200u*(1 - 0.5*exp(-(time-1u)/0.5u))\n"
            "vamp amp_vss 0 0\n"
            f"iload vdd 0 pwl({pulses_pwl(pulses)})\n"
            "vxout xout 0 0.8\n"
            f"ven en 0 pwl({edge_pwl((1e-6,))})\n"
            f"varm arm 0 pwl({edge_pwl(arm)})\n")
    if trip_node:
        text += TRIP_STUB.format(points=trip_points or edge_pwl(trip)) + "xcomparator 0 trip_stub\n"
    return text + control_block("startup.sp") + ".end\n"


@pytest.mark.parametrize("wide_first", [True, False])
def test_startup_inrush_known(tmp_path, wide_first):
    # 400 uA for 100 ns and 1000 uA for 20 ns, in either order: the wide one sets the 100 ns
    # mean and the narrow one the peak
    wide, narrow = (1.3e-6, 1.6e-6) if wide_first else (1.6e-6, 1.3e-6)
    figures = run_clean(tmp_path, startup_deck([(wide, 400e-6, 100e-9), (narrow, 1000e-6, 20e-9)]))
    assert figures["en_rises"] == 1
    assert figures["inrush_charge_nc"] == pytest.approx(AMPLIFIER_NC + 0.0399 + 0.0199, rel=0.01)
    expected = 400 * 0.99 + 1e6 * amplifier(wide + 50e-9)
    assert figures["inrush_100ns_ua"] == pytest.approx(expected, rel=0.01)
    assert figures["inrush_ua"] == pytest.approx(1000 + 1e6 * amplifier(narrow + 10e-9), rel=0.01)


def test_startup_inrush_after_the_first_microsecond(tmp_path):
    # a pulse 1.5 us after en counts in the 100 ns mean but not in the first microsecond's charge
    figures = run_clean(tmp_path, startup_deck([(2.5e-6, 400e-6, 100e-9)]))
    assert figures["inrush_100ns_ua"] == pytest.approx(400 * 0.99 + 1e6 * amplifier(2.55e-6), rel=0.01)
    assert figures["inrush_charge_nc"] == pytest.approx(AMPLIFIER_NC, rel=0.01)


def test_startup_arm_margin_known(tmp_path):
    # arm 2 us after en, bias settled at 1.15 us, a false trip ending 0.8 us after en
    figures = run_clean(tmp_path, startup_deck(arm=(3e-6,), trip=(1.1e-6, 1.8e-6)))
    assert figures["arm_rises"] == 1
    assert figures["arm_us"] == pytest.approx(2.0, abs=0.005)
    assert figures["trip_rises"] == 1
    assert figures["trip_last_us"] == pytest.approx(0.8, abs=0.005)
    assert figures["settle_us"] == pytest.approx(SETTLE_US, abs=0.005)
    assert figures["settled_us"] == pytest.approx(SETTLE_US, abs=0.005)
    assert figures["arm_margin_pct"] == pytest.approx(100 * (2.0 - SETTLE_US) / SETTLE_US, abs=0.5)


def test_startup_late_trip_sets_the_margin(tmp_path):
    # two false trips, the last one ending 1.6 us after en, later than the bias
    figures = run_clean(tmp_path, startup_deck(arm=(3e-6,), trip=(1.2e-6, 1.4e-6, 2.3e-6, 2.6e-6)))
    assert figures["trip_rises"] == 2
    assert figures["trip_last_us"] == pytest.approx(1.6, abs=0.005)
    assert figures["settled_us"] == pytest.approx(1.6, abs=0.005)
    assert figures["arm_margin_pct"] == pytest.approx(25, abs=0.5)


def test_startup_early_arm_is_negative(tmp_path):
    figures = run_clean(tmp_path, startup_deck(arm=(1.5e-6,)))
    assert figures["trip_rises"] == 0
    assert figures["trip_last_us"] == 0
    assert figures["arm_us"] == pytest.approx(0.5, abs=0.005)
    assert figures["arm_margin_pct"] == pytest.approx(100 * (0.5 - SETTLE_US) / SETTLE_US, abs=0.5)


def test_startup_trip_stuck_high_leaves_no_margin(tmp_path):
    figures = run_clean(tmp_path, startup_deck(arm=(3e-6,), trip=(1.5e-6,)))
    assert figures["trip_last_us"] == pytest.approx(19, abs=0.005)
    assert figures["arm_margin_pct"] < -80


def test_startup_trip_high_from_the_start_leaves_no_margin(tmp_path):
    # high before en and never rising: the last high is still the end of the run
    figures = run_clean(tmp_path, startup_deck(arm=(3e-6,), trip_points=f"0 {VDD} 20e-6 {VDD}"))
    assert figures["trip_rises"] == 0
    assert figures["trip_last_us"] == pytest.approx(19, abs=0.005)
    assert figures["arm_margin_pct"] < -80


def test_startup_arm_never_rising_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, startup_deck(arm=()))
    assert errors


def test_startup_missing_trip_node_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, startup_deck(trip_node=False))
    assert errors
    assert "arm_margin_pct" not in figures
