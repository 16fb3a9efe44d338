"""Tests of the finger merge on small netlists with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* test
.subckt block a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X3 vss g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=10 l=0.5
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=1
C0 a vss 1.5f
.ends
"""


def devices(path):
    result = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Xm"):
            values = dict(item.split("=") for item in fields[6:])
            result.append((fields[1:6], {name: float(value) for name, value in values.items()}))
    return result


def test_parallel_fingers_merge(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(NETLIST)
    target = tmp_path / "out.spice"
    merge_fingers.merge(source, target)
    merged = devices(target)
    assert len(merged) == 2
    nets, values = merged[0]
    assert nets == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["w"] == pytest.approx(30)
    assert values["nf"] == 3
    # the middle finger is turned round, so its source area joins the drain side
    assert values["ad"] == pytest.approx(1 + 7 + 1)
    assert values["as"] == pytest.approx(3 + 5 + 3)
    assert values["pd"] == pytest.approx(2 + 8 + 2)
    assert values["l"] == pytest.approx(0.5)
    assert merged[1][1]["w"] == pytest.approx(2) and merged[1][1]["nf"] == 1
    text = target.read_text()
    assert "C0 a vss 1.5f" in text
    assert ".ends" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.merge(tmp_path / "none.spice", tmp_path / "out.spice")
