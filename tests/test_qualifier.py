"""Icarus runs of the clock_qualifier testbench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "clock_qualifier.sv", ROOT / "tests" / "cases" / "clock_qualifier_tb.sv"]
VERDICT = re.compile(r"^(PASS|FAIL) errors=(\d+)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")

# A hang guard only. Every case ends on its own simulated-time watchdog.
HANG_GUARD_S = 600


def release_edges(count_select):
    # Synchronised ready is first high after edge E0, and the counter adds one
    # at each of E1 .. EN, so it holds N = 16 << count_select counted cycles
    # after EN. The release flop sets on the falling edge that follows EN, and
    # clk_out rises with E(N+1), N + 1 rising edges after E0.
    return (16 << count_select) + 1


def parse_output(text):
    """Return (passed, errors, figures) from the testbench's output, or raise ValueError."""
    verdicts = []
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        match = VERDICT.match(line)
        if match:
            verdicts.append((match.group(1), int(match.group(2))))
            continue
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(int(match.group(2)))

    if len(verdicts) != 1:
        raise ValueError(f"expected one PASS/FAIL line, found {len(verdicts)}")
    status, errors = verdicts[0]
    if (status == "PASS") != (errors == 0):
        raise ValueError(f"verdict {status} disagrees with {errors} errors")
    return status == "PASS", errors, figures


@pytest.fixture
def testbench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "clock_qualifier_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
        cwd=tmp_path, capture_output=True, text=True, timeout=HANG_GUARD_S)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def run_case(image, case, count_select):
    run = subprocess.run(
        ["vvp", "-n", str(image), f"+case={case}", f"+select={count_select}"],
        cwd=image.parent, capture_output=True, text=True, timeout=HANG_GUARD_S)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"vvp exited with {run.returncode}:\n{log}"
    try:
        passed, errors, figures = parse_output(run.stdout)
    except ValueError as error:
        pytest.fail(f"{error}:\n{log}")
    return passed, errors, figures, log


@pytest.mark.parametrize("count_select", range(8))
def test_release_count(testbench, count_select):
    passed, errors, figures, log = run_case(testbench, "count", count_select)
    assert passed and errors == 0, log
    assert figures.get("release_edges") == [release_edges(count_select)], log
    assert figures.get("unknown_samples") == [0], log


@pytest.mark.parametrize("count_select", [0, 7])
def test_ready_chatter_restarts_count(testbench, count_select):
    passed, errors, figures, log = run_case(testbench, "chatter", count_select)
    assert passed and errors == 0, log
    assert figures.get("release_edges") == [release_edges(count_select)], log


@pytest.mark.parametrize("count_select", [0, 7])
def test_en_falling_clears(testbench, count_select):
    # one release, then en falls at five phases of clk_raw and the count runs again
    passed, errors, figures, log = run_case(testbench, "en_clear", count_select)
    assert passed and errors == 0, log
    assert figures.get("release_edges") == [release_edges(count_select)] * 6, log


@pytest.mark.parametrize("count_select", [0, 7])
def test_power_up_with_en_low(testbench, count_select):
    passed, errors, figures, log = run_case(testbench, "powerup", count_select)
    assert passed and errors == 0, log
    assert figures.get("release_edges") == [release_edges(count_select)], log
    assert figures.get("unknown_samples") == [0], log


def test_power_up_with_en_high_is_unknown(testbench):
    # The expected outcome is an unknown clk_ok, which is why en must be held
    # low after power-up.
    passed, errors, figures, log = run_case(testbench, "no_clear", 0)
    assert passed and errors == 0, log
    assert figures.get("unknown_samples", [0])[0] > 0, log


def test_unknown_case_fails(testbench):
    passed, errors, _, log = run_case(testbench, "nocase", 0)
    assert not passed and errors > 0, log


# output parsing

def test_parse_pass():
    assert parse_output("release_edges = 17\nunknown_samples = 0\nPASS errors=0\n") == (
        True, 0, {"release_edges": [17], "unknown_samples": [0]})


def test_parse_fail():
    passed, errors, _ = parse_output("ERROR at 1.0 ns: x\nFAIL errors=2\n")
    assert not passed and errors == 2


@pytest.mark.parametrize("text", [
    "",
    "release_edges = 17\n",
    "PASS\n",
    "PASS errors=two\n",
    "pass errors=0\n",
    "PASS errors=3\n",
    "FAIL errors=0\n",
    "PASS errors=0\nPASS errors=0\n",
    "PASS errors=0\nFAIL errors=1\n",
])
def test_parse_rejects_garbled(text):
    with pytest.raises(ValueError):
        parse_output(text)
