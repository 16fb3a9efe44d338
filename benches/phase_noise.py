#!/usr/bin/env python3
"""lemxtalclock phase_noise bench: xin noise from 1 kHz to 10 MHz off the carrier, and the squarer's sampled noise."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

from model import bench  # noqa: E402
from model.bench import BenchError  # noqa: E402

# one lin sweep a decade of offset, so that every decade gets the same number of points
DECADES_HZ = (1e3, 1e4, 1e5, 1e6)
POINTS_PER_DECADE = 91

NOISE_LINE = re.compile(r"^noise v\(xin\) vref_source lin 1 \S+ \S+$", re.MULTILINE)
SPECTRUM_PLOT = "setplot noise1\n"


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def sweep_deck(core_deck, carrier_hz, start_hz, stop_hz):
    """The model's core noise deck with its single frequency swapped for a lin sweep, and the
    spectrum written to xin_noise.txt against the offset from the carrier."""
    if len(NOISE_LINE.findall(core_deck)) != 1:
        raise BenchError("the core noise deck has no single noise line at one frequency")
    if core_deck.count(SPECTRUM_PLOT) != 1:
        raise BenchError("the core noise deck selects its spectrum plot other than once")
    deck = NOISE_LINE.sub(f"noise v(xin) vref_source lin {POINTS_PER_DECADE} "
                          f"{start_hz:.10g} {stop_hz:.10g}", core_deck)
    return deck.replace(SPECTRUM_PLOT, SPECTRUM_PLOT + f"let offset = real(frequency) - {carrier_hz:.10g}\n"
                        "set wr_singlescale\nset wr_vecnames\n"
                        "wrdata xin_noise.txt offset onoise_spectrum\n")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    carrier = bench.F_DRIVE_HZ

    core_deck = bench.core_noise_deck(ROOT, header, netlist, vdd, temp)
    runs = [bench.Run(folder / f"xin_noise_{index}",
                      sweep_deck(core_deck, carrier, carrier + decade, carrier + 10 * decade))
            for index, decade in enumerate(DECADES_HZ)]
    squarer = bench.Run(folder / "squarer_noise",
                        bench.squarer_noise_deck(header, netlist, vdd, temp))
    bench.run_all(runs + [squarer])

    # decades share their end points
    spectrum = {}
    for run in runs:
        table = bench.read_table(run.folder / "xin_noise.txt", ["offset", "onoise_spectrum"])
        if table["offset"].size != POINTS_PER_DECADE:
            raise BenchError(f"{run.folder}: {table['offset'].size} points, "
                             f"{POINTS_PER_DECADE} asked for")
        for offset, density in zip(table["offset"], table["onoise_spectrum"]):
            spectrum[round(offset)] = density ** 2
    bias = runs[0].printed(["amplifier_ua"])["amplifier_ua"]

    with open(folder / "xin_noise.csv", "w") as stream:
        stream.write("offset_hz,xin_noise_v2_per_hz\n")
        for offset in sorted(spectrum):
            stream.write(f"{offset:d},{spectrum[offset]:.6e}\n")

    first = squarer.printed(["first_gain", "first_output_v2"])
    sigma_v2 = first["first_output_v2"] / first["first_gain"] ** 2
    figures = {
        "xin_noise_nv_1mhz": math.sqrt(spectrum[round(1e6)]) * 1e9,
        "squarer_sigma_v2": sigma_v2,
        "squarer_first_gain": first["first_gain"],
        "noise_bias_ua": bias,
        "noise_points": len(spectrum),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
