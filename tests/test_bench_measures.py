"""Known-answer runs of the measurement blocks of the squarer, servo, startup, startup_again,
powerdown, ready_trip, regulator_law, vref_late, squarer_sweep and negres_current benches. Each bench's own
.control block runs in ngspice on ideal sources whose figures are known, in place of the transistors."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# A hang guard only; the decks end on their own tran stop time.
HANG_GUARD_S = 300

VDD = 1.8
PERIOD = 62.5e-9


def control_block(bench):
    text = (BENCHES / bench).read_text()
    start = text.index("\n.control")
    stop = text.index("\n.endc", start)
    return text[start + 1:stop + len("\n.endc")] + "\n"


def run_deck(tmp_path, text):
    """Run a deck in ngspice and return its figures and its errors, a non-zero exit among them.
    signoff voids a run with any error, so a known-answer case must show none."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=HANG_GUARD_S)
    log = run.stdout + run.stderr
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if run.returncode != 0:
        errors.append(f"ngspice exited with {run.returncode}")
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures, errors


def run_clean(tmp_path, text):
    figures, errors = run_deck(tmp_path, text)
    assert not errors, "\n".join(errors)
    return figures


def pulse(name, node, delay, high, period=PERIOD, low=0.0, top=VDD, edge=0.1e-9):
    """PULSE source whose level is above mid-swing for exactly `high` seconds a period."""
    width = high - edge
    return f"{name} {node} 0 pulse({low} {top} {delay} {edge} {edge} {width} {period})\n"


# squarer

def squarer_deck(clk_raw, clk_low, load_ohm=18e3):
    return ("squarer measurement check\n"
            f"vdd vdd 0 {VDD}\n"
            f"vswitch switch_in 0 {VDD}\n"
            f"rload switch_in 0 {load_ohm}\n"
            + clk_raw + clk_low + control_block("squarer.sp") + ".end\n")


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_squarer_duty_known(tmp_path, duty):
    figures = run_clean(tmp_path, squarer_deck(
        pulse("vclk", "clk_raw", 1.01e-6, duty * PERIOD),
        pulse("vlow", "clk_low", 1.01e-6, 0.5 * PERIOD)))
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert figures["duty_edges"] == 41
    assert figures["squarer_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["square_100mv_ok"] == 1


def test_squarer_missing_cycle_reads_zero(tmp_path):
    gated = (pulse("vclock", "clock", 1.01e-6, 0.5 * PERIOD)
             + f"vgate gate 0 pwl(0 1 2.5u 1 2.5001u 0 2.6u 0 2.6001u 1)\n"
             "bclk clk_raw 0 v=v(clock)*v(gate)\n")
    figures = run_clean(tmp_path, squarer_deck(gated, pulse("vlow", "clk_low", 1.01e-6, 0.5 * PERIOD)))
    assert figures["duty_pct"] == 0


def test_squarer_partial_swing_fails(tmp_path):
    # The swing meas finds no crossing and errs, which voids the run under signoff too.
    figures, errors = run_deck(tmp_path, squarer_deck(
        pulse("vclk", "clk_raw", 1.01e-6, 0.5 * PERIOD),
        pulse("vlow", "clk_low", 1.01e-6, 0.5 * PERIOD, low=0.3, top=1.5)))
    assert errors
    assert figures["square_100mv_ok"] == 0
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.05)


def test_squarer_missing_node_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, squarer_deck(pulse("vclk", "clk_raw", 1.01e-6, 0.5 * PERIOD), ""))
    assert errors
    assert figures.get("square_100mv_ok", 0) == 0


# servo

def servo_response(sign, time):
    after = np.clip(time - 30e-6, 0.0, None)
    return 0.8 + sign * (time > 30e-6) * 0.01 * np.exp(-after / 3e-6) * np.sin(2 * math.pi * 1e5 * after)


def servo_deck(sign):
    return ("servo measurement check\n"
            f"bxout xout 0 v=0.8 + {sign}*(time>30u)*0.01*exp(-(time-30u)/3u)*sin(6.283185307e5*(time-30u))\n"
            + control_block("servo.sp") + ".end\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_servo_ringing_known(tmp_path, sign):
    time = np.linspace(30e-6, 60e-6, 600001)
    xout = servo_response(sign, time)
    after = xout[time >= 56e-6].mean()
    expected = -(xout - after).min() / (xout - after).max() * 100
    figures = run_clean(tmp_path, servo_deck(sign))
    assert figures["xout_before_mv"] == pytest.approx(800.0, abs=1e-3)
    assert figures["servo_ringing_pct"] == pytest.approx(expected, rel=0.01)
    # undershoot first reads far above the 20% limit
    if sign < 0:
        assert figures["servo_ringing_pct"] > 100


def test_servo_missing_node_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, "servo measurement check\nbx other 0 v=0.8\nrx other 0 1k\n"
                               + control_block("servo.sp") + ".end\n")
    assert errors
    assert "servo_ringing_pct" not in figures


# startup

def startup_deck(current):
    # en at 1 us, arm at 3 us, and the ready comparator's decision low throughout
    return ("startup measurement check\n"
            f"vsupply vdd 0 {VDD}\n"
            f"bamp vdd amp_vss i={current}\n"
            "vamp amp_vss 0 0\n"
            "vxout xout 0 0.8\n"
            f"ven en 0 pwl(0 0 1u 0 1.001u {VDD})\n"
            f"varm arm 0 pwl(0 0 3u 0 3.001u {VDD})\n"
            ".subckt trip_stub ground\nvtrip trip ground 0\n.ends trip_stub\n"
            "xcomparator 0 trip_stub\n"
            + control_block("startup.sp") + ".end\n")


@pytest.mark.parametrize("sign", ["+", "-"])
def test_startup_settle_known(tmp_path, sign):
    # 50% away from 200 uA at en, decaying with 1 us: within 5% after ln(10) us
    figures = run_clean(tmp_path, startup_deck(
        f"(time>1u)*200u*(1 {sign} 0.5*exp(-(time-1u)/1u))"))
    assert figures["settle_us"] == pytest.approx(math.log(10), abs=0.01)
    assert figures["amp_ua"] == pytest.approx(200.0, rel=1e-4)
    assert figures["xout_final"] == pytest.approx(0.8)


def test_startup_never_settling_reads_late(tmp_path):
    figures = run_clean(tmp_path, startup_deck(
        "(time>1u)*200u*(1 + 0.1*sin(6.283185307e6*time))"))
    assert figures["settle_us"] > 15


# startup_again

def again_deck(tau, second_rise=True):
    """The startup_again bench's loop on an amplifier current that rises as 1 - exp(-t/tau) after
    each rise of en, with tau in us a function of the loop's low time in tenths of a microsecond."""
    rise = f"{VDD}" if second_rise else "0"
    return ("startup_again measurement check\n"
            ".param low_tenths=10\n"
            f".param tau={{({tau})*1u}}\n"
            ".param again={16u + low_tenths*0.1u + 0.5n}\n"
            f"vsupply vdd 0 pwl(0 0 1u {VDD})\n"
            f"ven en 0 pwl(0 0 4u 0 4.001u {VDD} 16u {VDD} 16.001u 0 "
            f"{{16u + low_tenths*0.1u}} 0 {{16.001u + low_tenths*0.1u}} {rise})\n"
            "bamp vdd amp_vss i=(time>4u)*(time<16u)*200u*(1-exp(-(time-4u)/0.5u))"
            " + (time>again)*200u*(1-exp(-(time-again)/tau))\n"
            "vamp amp_vss 0 0\n"
            + control_block("startup_again.sp") + ".end\n")


def test_again_settle_known_worst_last(tmp_path):
    # tau grows with the low, so the last low (1.2 us) is the worst: 1.2 ln 20 us
    figures = run_clean(tmp_path, again_deck("low_tenths*0.1"))
    assert figures["settle_again_us"] == pytest.approx(1.2 * math.log(20), abs=0.01)
    assert figures["settle_us_low3"] == pytest.approx(0.3 * math.log(20), abs=0.01)
    assert figures["settle_us_low10"] == pytest.approx(1.0 * math.log(20), abs=0.01)
    assert figures["first_ua_low3"] == pytest.approx(200, rel=1e-3)
    assert figures["again_ua_low12"] == pytest.approx(200, rel=1e-3)
    assert figures["measured"] == 4


def test_again_settle_known_worst_first(tmp_path):
    # tau shrinks as the low grows, so the first low (0.3 us, tau 1.2 us) is the worst
    figures = run_clean(tmp_path, again_deck("1.5 - low_tenths*0.1"))
    assert figures["settle_again_us"] == pytest.approx(1.2 * math.log(20), abs=0.01)
    assert figures["settle_us_low12"] == pytest.approx(0.3 * math.log(20), abs=0.01)


def test_again_no_second_enable_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, again_deck("0.5", second_rise=False))
    assert errors
    assert figures["measured"] == 0
    assert figures["settle_again_us"] == 9999


def test_again_missing_ammeter_is_an_error(tmp_path):
    deck = again_deck("0.5").replace("vamp amp_vss 0 0\n", "ramp amp_vss 0 1\n")
    figures, errors = run_deck(tmp_path, deck)
    assert errors
    assert figures["settle_again_us"] == 9999


# powerdown

def powerdown_deck(run_a=100e-6, sleep_a=0.3e-6, vref_ohm=100e6, fall=10e-6, vref_far="0"):
    """A load that draws run_a while en is high and sleep_a after it falls at `fall`."""
    return ("powerdown measurement check\n"
            f"vsupply vdd 0 {VDD}\n"
            f"ven en 0 pwl(0 0 100n 0 101n {VDD} {fall:g} {VDD} {fall + 1e-9:g} 0)\n"
            f"bload vdd 0 i=v(en) > {VDD / 2} ? {run_a} : {sleep_a}\n"
            f"vref_source vref_source 0 0.2\nrvref vref_source {vref_far} {vref_ohm}\n"
            "vclk clk_raw 0 0\nvready ready 0 0\nvxin xin 0 0\nvxout xout 0 0\n"
            + control_block("powerdown.sp") + ".end\n")


def test_powerdown_current_known(tmp_path):
    figures = run_clean(tmp_path, powerdown_deck())
    assert figures["ipd_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["run_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vref_sleep_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["en_fall_us"] == pytest.approx(10.0, abs=0.01)


def test_powerdown_reads_after_en_falls(tmp_path):
    # The sleep current is taken late; swapping the two levels swaps the figures.
    figures = run_clean(tmp_path, powerdown_deck(run_a=0.3e-6, sleep_a=100e-6, vref_ohm=50e6))
    assert figures["ipd_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["run_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["vref_sleep_na"] == pytest.approx(4.0, rel=1e-3)


def test_powerdown_vref_current_either_way(tmp_path):
    # vref driven above its source sends current into the pin's source.
    deck = powerdown_deck(vref_ohm=500e6, vref_far="push")
    figures = run_clean(tmp_path, deck.replace(".control", "vpush push 0 1.2\n.control", 1))
    assert figures["vref_sleep_na"] == pytest.approx(2.0, rel=1e-3)


def test_powerdown_en_that_never_falls_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, powerdown_deck(fall=50e-6))
    assert errors


def test_powerdown_missing_node_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, "powerdown measurement check\n"
                               f"vsupply vdd 0 {VDD}\nrload vdd 0 6meg\n"
                               + control_block("powerdown.sp") + ".end\n")
    assert errors


# ready_trip

READY_STUB = """.subckt ready_comparator xin vref arm ready vdd_sw vss
rin xin vss 1meg
rvpk vpk vss 1k
rvpr vpr vss 1k
vready ready vss pwl({points})
.ends ready_comparator
"""


def envelope_gain():
    return 1 / math.sqrt(1 + (2 * math.pi * 16e6 * 50 * 23e-12) ** 2)


def ready_deck(points, stub=READY_STUB):
    """The ready_trip bench with an ideal comparator whose ready follows `points`."""
    text = (BENCHES / "ready_trip.sp").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith(".include"):
            continue
        if line.startswith("xload "):
            line = "cload ready 0 5f"
        if line.strip() == ".end":
            lines.append(stub.format(points=" ".join(f"{t} {v}" for t, v in points)))
        lines.append(line)
    lines.insert(1, f".param vdd={VDD}")
    return "\n".join(lines) + "\n"


def up_time(level):
    # the bench's envelope: 0 at 5 us, 0.3 at 65 us, back to 0 at 125 us
    return 5e-6 + 60e-6 * level / 0.3


def down_time(level):
    return 125e-6 - 60e-6 * level / 0.3


def edges(*changes):
    points = [(0, 0)]
    level = 0
    for time in changes:
        points += [(time, level), (time + 1e-9, VDD - level)]
        level = VDD - level
    points.append((130e-6, level))
    return points


def test_ready_trip_known(tmp_path):
    figures = run_clean(tmp_path, ready_deck(edges(up_time(0.15), down_time(0.12))))
    gain = envelope_gain()
    assert figures["ready_trip_mv"] == pytest.approx(150 * gain, abs=0.1)
    assert figures["ready_fall_mv"] == pytest.approx(120 * gain, abs=0.1)
    assert figures["ready_hyst_mv"] == pytest.approx(30 * gain, abs=0.2)
    assert figures["ready_rises"] == 1
    assert figures["ready_falls"] == 1
    assert figures["ready_early"] == 0


def test_ready_hysteresis_sign(tmp_path):
    # falling trip above the rising one reads negative, below the 10 mV minimum
    figures = run_clean(tmp_path, ready_deck(edges(up_time(0.12), down_time(0.15))))
    assert figures["ready_hyst_mv"] == pytest.approx(-30 * envelope_gain(), abs=0.2)


def test_ready_rising_on_the_way_down_is_no_trip(tmp_path):
    figures = run_clean(tmp_path, ready_deck(edges(down_time(0.2), down_time(0.1))))
    assert figures["ready_trip_mv"] == 9999


def test_ready_stuck_high_reads_zero_trip(tmp_path):
    # high from the moment arm rises, at zero amplitude
    figures = run_clean(tmp_path, ready_deck(edges(3.01e-6)))
    assert figures["ready_trip_mv"] == pytest.approx(0, abs=0.1)


def test_ready_before_arm_is_early(tmp_path):
    figures = run_clean(tmp_path, ready_deck(edges(2e-6, 2.5e-6, up_time(0.15), down_time(0.12))))
    assert figures["ready_early"] == 1
    assert figures["ready_hyst_mv"] == -9999


def test_ready_missing_node_is_an_error(tmp_path):
    stub = READY_STUB.replace("rvpk vpk vss 1k\n", "")
    figures, errors = run_deck(tmp_path, ready_deck(edges(up_time(0.15), down_time(0.12)), stub=stub))
    assert errors
    assert "detector_settle_us" not in figures


# regulator_law

# the bench's ramp: 250 mV at 7 us, 460 mV at 47 us and 650 mV at 83 us
LAW_RAMP = "vamplitude amplitude 0 pwl(0 0 5u 0 7u 0.25 47u 0.46 83u 0.65)\n"


def law_deck(current, amplitude=LAW_RAMP):
    """The regulator_law bench's measurements on a current that is a known function of the
    amplitude, pushed through the bench's ammeter vmirror."""
    return ("regulator_law measurement check\n"
            + amplitude
            + "vmirror sense 0 0\n"
            + f"bcurrent 0 sense i={current}\n"
            + control_block("regulator_law.sp") + ".end\n")


# 10 uA, falling linearly from 300 mV to zero at 500 mV: half current at 400 mV
FALLING = "10u*min(1, max(0, (0.5-v(amplitude))/0.2))"
RIPPLE = "0.3u*sin(6.283185307*16e6*time)"


@pytest.mark.parametrize("ripple", ["0", RIPPLE])
def test_law_setpoint_known(tmp_path, ripple):
    figures = run_clean(tmp_path, law_deck(f"{FALLING} + {ripple}"))
    assert figures["law_setpoint_mv"] == pytest.approx(400, abs=2)
    assert figures["law_zero_ua"] == pytest.approx(10, rel=0.02)
    # 250 mV at 7 us, 460 mV at 47 us
    assert figures["law_ratio_low"] == pytest.approx(1, abs=0.02)
    assert figures["law_ratio_high"] == pytest.approx(0.2, abs=0.02)


def test_law_kick_after_the_law_is_ignored(tmp_path):
    # a 10 uA kick from 45.5 to 46 us, after the current fell below a quarter at 450 mV
    figures = run_clean(tmp_path, law_deck(f"{FALLING} + {RIPPLE} + 10u*(time>45.5u)*(time<46u)"))
    assert figures["law_setpoint_mv"] == pytest.approx(400, abs=2)


def test_law_setpoint_follows_the_half_level(tmp_path):
    # the same current from 10 uA to 6 uA only, so it never reaches half, even at 650 mV
    figures = run_clean(tmp_path, law_deck("10u - 4u*min(1, max(0, (v(amplitude)-0.3)/0.2))"))
    assert figures["law_setpoint_mv"] == -1
    assert figures["crossings"] == 0


def test_law_rising_current_has_no_setpoint(tmp_path):
    # a law of the wrong sign: the current grows with the amplitude
    figures = run_clean(tmp_path, law_deck("2u + 10u*max(0, (v(amplitude)-0.3)/0.2)"))
    assert figures["law_setpoint_mv"] == -1


def test_law_missing_node_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, law_deck(FALLING.replace("v(amplitude)", "0.3"),
                                                  amplitude="vother other 0 0.3\n"))
    # signoff voids a run with any error, whatever the deck prints after it
    assert errors


# vref_late

def vref_deck(ready, clk_ok="0"):
    """The vref_late bench's measurements on its own vref ramp and ideal ready and clk_ok."""
    return ("vref_late measurement check\n"
            f"vvdd vdd 0 {VDD}\n"
            "vvref vref 0 pwl(0 0 30u 0 40u 0.2)\n"
            f"bready ready 0 v={ready}\n"
            f"bclk_ok clk_ok 0 v={clk_ok}\n"
            + control_block("vref_late.sp") + ".end\n")


def high_after(start, stop=1):
    return f"{VDD}*(time>{start})*(time<{stop})"


def test_vref_late_ready_known(tmp_path):
    # ready at 36 us, vref 120 mV on its ramp
    figures = run_clean(tmp_path, vref_deck(high_after("36u"), clk_ok=high_after("37u")))
    assert figures["ready_rises"] == 1
    assert figures["ready_before_vref"] == 0
    assert figures["clk_ok_before_vref"] == 0
    assert figures["vref_at_ready_mv"] == pytest.approx(120, abs=1)
    # vref passes 100 mV at 35 us
    assert figures["ready_after_vref_us"] == pytest.approx(1.0, abs=0.01)


def test_vref_late_ready_before_vref(tmp_path):
    # a pulse of ready at 10 us, then ready again at 36 us: the first rise is at vref = 0
    figures = run_clean(tmp_path, vref_deck(f"{high_after('10u', '12u')} + {high_after('36u')}"))
    assert figures["ready_rises"] == 2
    assert figures["ready_before_vref"] == 1
    assert figures["clk_ok_before_vref"] == 0
    assert figures["vref_at_ready_mv"] == pytest.approx(0, abs=1)
    assert figures["ready_after_vref_us"] == pytest.approx(-25.0, abs=0.01)


def test_vref_late_clk_ok_before_vref(tmp_path):
    figures = run_clean(tmp_path, vref_deck(high_after("36u"), clk_ok=high_after("20u", "21u")))
    assert figures["clk_ok_before_vref"] == 1
    assert figures["ready_before_vref"] == 0


def test_vref_late_no_ready(tmp_path):
    figures = run_clean(tmp_path, vref_deck("0"))
    assert figures["ready_rises"] == 0
    assert figures["vref_at_ready_mv"] == -1
    assert figures["ready_after_vref_us"] == -1


def test_vref_late_missing_node_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, vref_deck("0").replace("bclk_ok clk_ok", "bclk_ok other"))
    assert errors
    assert "ready_rises" not in figures


# squarer_sweep

def sweep_points(bench):
    return [int(point) for point in re.search(r"^\s*foreach\s+\w+\s+(.+)$",
                                              control_block(bench), re.MULTILINE).group(1).split()]


def squarer_sweep_deck(clock):
    # The duty rises 1% for every 100 mV of drive, so each point has its own known answer.
    return ("squarer_sweep measurement check\n"
            ".param peak_mv=300\n"
            f"vdd vdd 0 {VDD}\n"
            "vxin xin 0 sin(0.45 {peak_mv/1000} 16meg)\n"
            f"vclock clock 0 pulse(0 {VDD} 1.01u 0.1n 0.1n {{(0.4 + peak_mv*1e-4)*{PERIOD} - 0.1n}} {PERIOD})\n"
            + clock + control_block("squarer_sweep.sp") + ".end\n")


def test_squarer_sweep_known(tmp_path):
    figures = run_clean(tmp_path, squarer_sweep_deck("bclk clk_raw 0 v=v(clock)\n"))
    points = sweep_points("squarer_sweep.sp")
    assert len(points) >= 6
    for peak in points:
        assert figures[f"duty_pct_{peak}mv"] == pytest.approx(40 + peak / 100, abs=0.05)
        assert figures[f"xin_peak_mv_{peak}mv"] == pytest.approx(peak, rel=1e-3)
        assert figures[f"duty_edges_{peak}mv"] == 41


def test_squarer_sweep_missing_cycle_reads_zero(tmp_path):
    # one cycle gone at 350 mV only
    gate = "vgate gate 0 pwl(0 1 2.5u 1 2.5001u {min(1, abs(peak_mv - 350))} 2.6u {min(1, abs(peak_mv - 350))} 2.6001u 1)\n"
    figures = run_clean(tmp_path, squarer_sweep_deck(gate + "bclk clk_raw 0 v=v(clock)*v(gate)\n"))
    assert figures["duty_pct_350mv"] == 0
    assert figures["duty_edges_350mv"] < 41
    assert figures["duty_pct_300mv"] == pytest.approx(43.0, abs=0.05)


# negres_current

def negres_current_deck(xout=True):
    # ground-pin current 1.1 times the nominal, and a negative conductance that makes Rneg half of it
    return ("negres_current measurement check\n"
            ".param nominal_ua=300\n"
            f"vsupply vdd 0 {VDD}\n"
            "iload vdd amplifier_ground {1.1e-6*nominal_ua}\n"
            "vamplifier amplifier_ground 0 0\n"
            + ("vxout xout 0 0.8\n" if xout else "vxout other 0 0.8\n")
            + "gneg xout xin xin xout {2/nominal_ua}\n"
            "iarm xout xin dc 0 ac 1\n"
            + control_block("negres_current.sp") + ".end\n")


def test_negres_current_known(tmp_path):
    figures = run_clean(tmp_path, negres_current_deck())
    points = sweep_points("negres_current.sp")
    assert len(points) >= 8
    for nominal in points:
        assert figures[f"amplifier_ua_{nominal}ua"] == pytest.approx(1.1 * nominal, rel=1e-6)
        assert figures[f"rneg_ohm_{nominal}ua"] == pytest.approx(nominal / 2, rel=1e-6)
        assert figures[f"xout_mv_{nominal}ua"] == pytest.approx(800, rel=1e-6)


def test_negres_current_missing_node_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, negres_current_deck(xout=False))
    assert errors
