"""The routed qualifier's gate-level netlist in the kit's SPICE cells, for transistor benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ODB = "results/sky130hd/clock_qualifier/base/6_final.odb"

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def cell_names(spice_text):
    """Names of the subcircuits that a SPICE library defines."""
    return set(SUBCKT.findall(spice_text))


def node(name):
    """A CDL net name as ngspice reads it: bus bits and escapes become underscores."""
    plain = re.sub(r"\\?\[(\d+)\\?\]", r"_\1", name)
    if re.search(r"[\[\]\\]", plain):
        raise ValueError(f"net name {name!r} is not a bus bit")
    return plain


def logical_lines(text):
    """CDL lines with their + continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ngspice_netlist(cdl_text, known_cells):
    """(ports, text): the one subcircuit of a CDL netlist, rewritten for ngspice. Every
    instance must name a cell that the library defines."""
    lines = logical_lines(cdl_text)
    heads = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    if len(heads) != 1:
        raise ValueError(f"expected one .SUBCKT, found {len(heads)}")
    head = lines[heads[0]].split()
    if len(head) < 3:
        raise ValueError("the .SUBCKT line has no ports")
    name, ports = head[1], [node(port) for port in head[2:]]
    ends = [index for index, line in enumerate(lines) if line.upper().startswith(".ENDS")]
    if len(ends) != 1 or ends[0] < heads[0]:
        raise ValueError("the subcircuit has no single .ENDS after it")

    body = []
    for line in lines[heads[0] + 1:ends[0]]:
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 3:
            raise ValueError(f"unreadable instance {line!r}")
        master = fields[-1]
        if master not in known_cells:
            raise ValueError(f"{fields[0]}: {master} is not a cell of the library")
        body.append(" ".join([fields[0]] + [node(net) for net in fields[1:-1]] + [master]))
    if not body:
        raise ValueError("the subcircuit has no instances")

    text = "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}", ""])
    return ports, text


def write_cdl(work, cdl):
    """Has OpenROAD write the finished design in `work` as CDL, with the kit's pin orders."""
    environment = dict(os.environ, QUALIFIER_ODB=str(work / ODB), QUALIFIER_CDL=str(cdl),
                       QUALIFIER_MASTERS=str(Path(os.environ["PDK_ROOT"]) / CELLS_SPICE))
    run = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "write_cdl.tcl")],
                         capture_output=True, text=True, env=environment, timeout=600)
    if run.returncode != 0 or not cdl.is_file():
        raise ValueError(f"write_cdl failed: {run.stdout[-2000:]}{run.stderr[-2000:]}")
