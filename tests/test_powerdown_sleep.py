"""Known-answer runs of the sleep entry bench's measurement, on ideal sources in place of the core."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
HANG_GUARD_S = 300
VDD = 1.8
OMEGA = 6.283185307e6 * 16


def control_block():
    text = (ROOT / "benches" / "sleep_entry.sp").read_text()
    start = text.index("\n.control")
    stop = text.index("\n.endc", start)
    return text[start + 1:stop + len("\n.endc")] + "\n"


def run_deck(tmp_path, sources):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "deck.sp"
    deck.write_text("sleep entry measurement check\n" + sources + control_block() + ".end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=HANG_GUARD_S)
    log = run.stdout + run.stderr
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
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


def pin(name, running, asleep):
    """A pin that swings running = (mean, amplitude) until 8 us and asleep after it."""
    (mean, amplitude), (low_mean, low_amplitude) = running, asleep
    return (f"b{name} {name} 0 v=(time<8u)*({mean}+{amplitude}*sin({OMEGA}*time))"
            f"+(time>=8u)*({low_mean}+{low_amplitude}*sin({OMEGA}*time))\n")


EN_FALLS = f"vsupply vdd 0 {VDD}\nven en 0 pwl(0 0 100n 0 101n {VDD} 8u {VDD} 8.001u 0)\n"


def test_lowest_pin_known(tmp_path):
    sources = EN_FALLS + pin("xin", (0.4, 0.4), (-0.12, 0.05)) + pin("xout", (0.8, 0.45), (-0.05, 0.04))
    figures, errors = run_deck(tmp_path, sources)
    assert not errors, "\n".join(errors)
    assert figures["en_fell"] == 1
    assert figures["running_xin_mv"] == pytest.approx(400, rel=0.01)
    assert figures["xin_min_mv"] == pytest.approx(-170, abs=1)
    assert figures["xout_min_mv"] == pytest.approx(-90, abs=1)
    assert figures["sleep_entry_pin_min_mv"] == pytest.approx(-170, abs=1)


def test_lowest_pin_is_xout_when_it_is_lower(tmp_path):
    sources = EN_FALLS + pin("xin", (0.4, 0.4), (-0.05, 0.04)) + pin("xout", (0.8, 0.45), (-0.12, 0.05))
    figures, errors = run_deck(tmp_path, sources)
    assert not errors, "\n".join(errors)
    assert figures["xin_min_mv"] == pytest.approx(-90, abs=1)
    assert figures["sleep_entry_pin_min_mv"] == pytest.approx(-170, abs=1)


def test_dip_while_running_does_not_count(tmp_path):
    # xin dips to -0.3 V before en falls, which is operation and not sleep entry
    sources = EN_FALLS + pin("xin", (0.1, 0.4), (0.0, 0.02)) + pin("xout", (0.8, 0.45), (0.0, 0.01))
    figures, errors = run_deck(tmp_path, sources)
    assert not errors, "\n".join(errors)
    assert figures["sleep_entry_pin_min_mv"] == pytest.approx(-20, abs=1)


def test_en_that_never_falls_is_flagged(tmp_path):
    sources = (f"vsupply vdd 0 {VDD}\nven en 0 pwl(0 0 100n 0 101n {VDD})\n"
               + pin("xin", (0.4, 0.4), (-0.12, 0.05)) + pin("xout", (0.8, 0.45), (-0.05, 0.04)))
    figures, errors = run_deck(tmp_path, sources)
    assert not errors, "\n".join(errors)
    assert figures["en_fell"] == 0


def test_missing_pin_is_an_error(tmp_path):
    figures, errors = run_deck(tmp_path, EN_FALLS + pin("xin", (0.4, 0.4), (-0.12, 0.05)))
    assert errors
    assert "xout_min_mv" not in figures
