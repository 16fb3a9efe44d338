"""Generated plots for the datasheet, drawn from the runs that make datasheet leaves in build/datasheet."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import noise, samples  # noqa: E402
from model.bench import BenchError, read_printed  # noqa: E402

RUNS = ROOT / "build" / "datasheet"
PLOTS = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "lemxtalclock.limits.toml"
SWEEPS = ROOT / "sweeps" / "datasheet.toml"

TYPICAL = "tt_27"
F0_HZ = 16e6
FULL_Q = 50000
READY_MV = 200.0
DUTY_EDGES = 41

# The linear .noise runs at the start-up bias, where Rneg exceeds Rm, so the crystal shows up as
# a resonance and a notch a few kHz off 16 MHz that the oscillating loop does not have. Below the
# last offset where the sweep leaves its floor by more than RESONANCE_DB, the floor is carried
# on in its place.
RESONANCE_DB = 1.0
FLOOR_FROM_HZ = 1e5
FLOOR_TO_HZ = 1e6
OFFSETS_HZ = (1e3, 1e7)

SIZE_IN = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


# run outputs

def run_folder(bench, corner):
    return RUNS / f"{bench}_{corner}" / "spec" / bench / corner


def printed(path, names):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing, run make datasheet first")
    try:
        return read_printed(path.read_text(errors="replace"), names)
    except BenchError as error:
        raise PlotError(f"{path}: {error}") from None


def sweep_points(deck):
    """The values that a deck's foreach loop steps through, as the names it prints carry them."""
    loops = re.findall(r"^\s*foreach\s+\w+\s+(.+)$", Path(deck).read_text(), re.MULTILINE)
    if len(loops) != 1:
        raise PlotError(f"{deck}: {len(loops)} foreach loops, one expected")
    return loops[0].split()


def sweep(path, deck, names):
    """Every figure of names at every point of the deck's sweep, as arrays in the deck's order.
    Each name holds {} where the deck puts the point."""
    points = sweep_points(deck)
    wanted = [name.format(point) for name in names for point in points]
    found = printed(path, wanted)
    return {name: np.array([found[name.format(point)] for point in points]) for name in names}


def read_columns(path, names, least=2):
    """The two columns of a table written by model.samples.save, names as (input, output)."""
    try:
        _, inputs, _, outputs = samples.load(path, names[:1], names[1:])
    except samples.SampleFileError as error:
        raise PlotError(f"{error}, run make datasheet first") from None
    if len(inputs) < least:
        raise PlotError(f"{path}: {len(inputs)} rows, at least {least} expected")
    return {names[0]: inputs[:, 0], names[1]: outputs[:, 0]}


def limits(figure):
    """The (min, max) of the locked row on figure, None where a side is open."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])
            if row.get("figure") == figure and "samples" not in row]
    if not rows:
        raise PlotError(f"{LIMITS}: no row on {figure}")
    return rows[0].get("min"), rows[0].get("max")


# figures computed here

def crossing_time(time, value, level):
    """First time the curve rises through level, interpolated between samples."""
    above = np.flatnonzero(value >= level)
    if above.size == 0 or above[0] == 0:
        raise PlotError(f"the curve never rises through {level:g}")
    after = above[0]
    before = after - 1
    fraction = (level - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before])


def log_interpolate(x, y, at):
    """y at x = at, linear in log(x) between the two nearest points."""
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] <= at <= x[-1]:
        raise PlotError(f"{at:g} lies outside the sweep, {x[0]:g} to {x[-1]:g}")
    return float(np.interp(math.log(at), np.log(x), y))


def peak(x, y):
    """The largest y and its x, from a parabola in log(x) through the top sample and its neighbours."""
    top = int(np.argmax(y))
    if top == 0 or top == len(y) - 1:
        raise PlotError("the largest value sits at the end of the sweep")
    u = np.log(x[top - 1:top + 2])
    a, b, c = np.polyfit(u, y[top - 1:top + 2], 2)
    vertex = -b / (2 * a)
    return float(math.exp(vertex)), float(c - b * b / (4 * a))


def phase_noise_dbc(offset_hz, xin_v2, sigma_v2, amplitude_v, f0_hz=F0_HZ, q=FULL_Q):
    """Additive, sampled and total phase noise in dBc/Hz (model.noise)."""
    additive, sampled = noise.phase_noise(offset_hz, xin_v2, sigma_v2, amplitude_v, f0_hz, q)
    return (10 * np.log10(additive), 10 * np.log10(sampled), 10 * np.log10(additive + sampled))


def crystal_region(offset_hz, xin_v2):
    """Mask of the low offsets where the linear run's crystal moves the sweep off its floor, and
    the floor, the median from FLOOR_FROM_HZ to FLOOR_TO_HZ."""
    band = (offset_hz >= FLOOR_FROM_HZ) & (offset_hz <= FLOOR_TO_HZ)
    if not band.any():
        raise PlotError(f"the noise sweep has no point between {FLOOR_FROM_HZ:g} and {FLOOR_TO_HZ:g} Hz")
    floor = float(np.median(xin_v2[band]))
    away = (np.abs(10 * np.log10(xin_v2 / floor)) > RESONANCE_DB) & (offset_hz < FLOOR_FROM_HZ)
    if not away.any():
        return np.zeros(offset_hz.shape, dtype=bool), floor
    return offset_hz <= offset_hz[away].max(), floor


# data

def temperatures():
    """Temperature of each corner in the sweep file, in its order."""
    corners = tomllib.loads(SWEEPS.read_text()).get("corner", [])
    if len(corners) < 2:
        raise PlotError(f"{SWEEPS}: fewer than two corners")
    return {corner["name"]: corner["temp"] for corner in corners}


def amplitude_data():
    peaks = {}
    for corner, temp in temperatures().items():
        peaks[temp] = printed(run_folder("top", corner) / "post.log", ["xin_peak_mv"])["xin_peak_mv"]
    return peaks


def duty_data():
    data = sweep(run_folder("squarer_sweep", TYPICAL) / "run.log", ROOT / "benches" / "squarer_sweep.sp",
                 ["xin_peak_mv_{}mv", "duty_pct_{}mv", "duty_edges_{}mv"])
    short = data["duty_edges_{}mv"] != DUTY_EDGES
    if short.any():
        raise PlotError(f"squarer_sweep: {int(short.sum())} points lack some of their {DUTY_EDGES} edges")
    # the model's own squarer runs and the two amplitudes at which it reads them
    folder = run_folder("model", "tt")
    runs = read_columns(folder / "duty_amplitude.csv", ["xin_mv", "duty_pct"])
    read = printed(folder / "command.log", ["model_amplitude_mv", "model_duty_pct", "model_release_mv",
                                            "model_duty_release_pct"])
    points = {"steady": (read["model_amplitude_mv"], read["model_duty_pct"]),
              "release": (read["model_release_mv"], read["model_duty_release_pct"])}
    return data["xin_peak_mv_{}mv"], data["duty_pct_{}mv"], runs["xin_mv"], runs["duty_pct"], points


def rneg_data():
    data = sweep(run_folder("negres_current", TYPICAL) / "run.log", ROOT / "benches" / "negres_current.sp",
                 ["amplifier_ua_{}ua", "rneg_ohm_{}ua"])
    current, rneg = data["amplifier_ua_{}ua"], data["rneg_ohm_{}ua"]
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise PlotError("negres_current: the amplifier current does not rise along the sweep")
    start = printed(run_folder("negres", TYPICAL) / "run.log", ["start_ua", "rneg_ohm"])
    return current, rneg, start["start_ua"], start["rneg_ohm"]


def noise_data():
    folder = run_folder("phase_noise", TYPICAL)
    spectrum = read_columns(folder / "xin_noise.csv", ["offset_hz", "xin_noise_v2_per_hz"], least=30)
    offset, xin_v2 = spectrum["offset_hz"], spectrum["xin_noise_v2_per_hz"]
    if offset.min() > OFFSETS_HZ[0] or offset.max() < OFFSETS_HZ[1] or np.any(np.diff(offset) <= 0):
        raise PlotError(f"{folder}: offsets do not rise from {OFFSETS_HZ[0]:g} to {OFFSETS_HZ[1]:g} Hz")
    if np.any(xin_v2 <= 0):
        raise PlotError(f"{folder}: noise density is not positive")
    sigma_v2 = printed(folder / "command.log", ["squarer_sigma_v2"])["squarer_sigma_v2"]
    amplitude_v = printed(run_folder("model", "tt") / "command.log", ["model_amplitude_mv"])["model_amplitude_mv"] / 1e3
    return offset, xin_v2, sigma_v2, amplitude_v


def envelope_data():
    folder = run_folder("model", "tt")
    envelope = read_columns(folder / "envelope_full_q.csv", ["time_ms", "xin_mv"], least=100)
    figures = printed(folder / "command.log", ["time_to_clock_ms", "bias_settle_us", "growth_ms"])
    ready_ms = crossing_time(envelope["time_ms"], envelope["xin_mv"], READY_MV)
    expected_ms = figures["bias_settle_us"] / 1e3 + figures["growth_ms"]
    # The file and the printed figures come from the same run, so they must agree on the trip.
    if abs(ready_ms - expected_ms) > 0.01 * expected_ms:
        raise PlotError(f"{folder}: envelope reaches {READY_MV:g} mV at {ready_ms:.4g} ms, "
                        f"the printed figures at {expected_ms:.4g} ms")
    return envelope["time_ms"], envelope["xin_mv"], ready_ms, figures["time_to_clock_ms"]


# plots

def figure(pyplot, title, xlabel, ylabel):
    fig, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def limit_lines(axes, figure_name, label):
    for value in limits(figure_name):
        if value is not None:
            axes.axhline(value, color="tab:red", linestyle="--", linewidth=1)
            axes.annotate(f"{label} {value:g}", (0.01, value), xycoords=("axes fraction", "data"),
                          textcoords="offset points", xytext=(0, 3), color="tab:red", fontsize=8)


def save(fig, name):
    path = PLOTS / name
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    return path


def plot_amplitude(pyplot, peaks):
    fig, axes = figure(pyplot, "XIN amplitude over temperature (top bench, tt, 1.8 V, drawn blocks extracted)",
                       "temperature (°C)", "XIN peak (mV)")
    axes.plot(list(peaks), list(peaks.values()), "o-")
    limit_lines(axes, "top.xin_peak_mv", "limit")
    axes.set_ylim(250, 650)
    return save(fig, "amplitude_temperature.png")


def plot_duty(pyplot, xin_mv, duty, model_mv, model_duty, points):
    fig, axes = figure(pyplot, "Squarer duty cycle against XIN amplitude (tt, 1.8 V, 27 °C, extracted)",
                       "XIN peak (mV)", "duty cycle (%)")
    axes.plot(xin_mv, duty, "o-", label="squarer sweep, qualifier's input cells")
    axes.plot(model_mv, model_duty, "s", color="tab:purple", fillstyle="none", markersize=9,
              label="model's squarer runs, 15 fF load")
    for (name, (amplitude_mv, value)), colour in zip(points.items(), ("tab:green", "tab:orange")):
        axes.plot([amplitude_mv], [value], "D", color=colour,
                  label=f"model at its {name} amplitude, {amplitude_mv:.0f} mV: {value:.2f}%")
    limit_lines(axes, "squarer.duty_pct", "limit")
    axes.legend(loc="lower right", fontsize=8)
    axes.set_ylim(40, 60)
    return save(fig, "duty_amplitude.png")


def plot_rneg(pyplot, current, rneg, start_ua, start_ohm):
    fig, axes = figure(pyplot, "Negative resistance at 16 MHz against amplifier current (tt, 27 °C, extracted)",
                       "amplifier current (µA)", "Rneg (Ω)")
    axes.semilogx(current, rneg, "o-", label="small-signal Rneg")
    best_ua, best_ohm = peak(current, rneg)
    axes.plot([best_ua], [best_ohm], "^", color="tab:green",
              label=f"largest, {best_ohm:.0f} Ω near {best_ua:.0f} µA")
    axes.plot([start_ua], [start_ohm], "s", color="tab:orange",
              label=f"start-up bias, {start_ohm:.0f} Ω at {start_ua:.0f} µA")
    limit_lines(axes, "negres.rneg_ohm", "limit")
    axes.set_ylim(bottom=0)
    axes.legend(loc="lower center")
    return save(fig, "rneg_current.png")


def plot_noise(pyplot, offset, xin_v2, sigma_v2, amplitude_v):
    fig, axes = figure(pyplot, f"Phase noise, estimate (tt, 27 °C, A = {amplitude_v * 1e3:.0f} mV)",
                       "offset from carrier (Hz)", "L(fm) (dBc/Hz)")
    crystal, floor = crystal_region(offset, xin_v2)
    carried = np.where(crystal, floor, xin_v2)
    additive, sampled, total = phase_noise_dbc(offset, carried, sigma_v2, amplitude_v)
    linear = 10 * np.log10(xin_v2 / amplitude_v ** 2)
    axes.semilogx(offset, total, "-", linewidth=3, alpha=0.6, label="total estimate")
    axes.semilogx(offset[~crystal], additive[~crystal], "--", color="tab:orange",
                  label="additive noise at xin (.noise)")
    if crystal.any():
        axes.semilogx(offset[crystal], additive[crystal], "-.", color="tab:orange",
                      label="additive, floor with Leeson's factor")
        axes.semilogx(offset[crystal], linear[crystal], ".", color="0.6", markersize=3,
                      label="linear run's crystal resonance (not physical)")
    axes.semilogx(offset, sampled, ":", color="tab:green", zorder=3, label="squarer's sampled noise")
    limit_lines(axes, "model.phase_noise_floor_dbc", "1 MHz goal")
    axes.set_xlim(*OFFSETS_HZ)
    axes.set_ylim(-185, -125)
    axes.legend(loc="center right", fontsize=8)
    return save(fig, "phase_noise.png")


def plot_envelope(pyplot, time_ms, xin_mv, ready_ms, clock_ms):
    fig, axes = figure(pyplot, "Start-up envelope at full Q from en (tt, 27 °C, model)",
                       "time from en (ms)", "XIN amplitude (mV)")
    axes.semilogy(time_ms, xin_mv, "-")
    axes.axhline(READY_MV, color="0.5", linestyle=":", linewidth=1)
    axes.plot([ready_ms], [READY_MV], "o", color="tab:orange",
              label=f"ready trip, {READY_MV:g} mV at {ready_ms:.3f} ms")
    axes.axvline(clock_ms, color="tab:green", linestyle="--", linewidth=1,
                 label=f"clock after 2048 cycles, {clock_ms:.3f} ms")
    limit = limits("model.time_to_clock_ms")[1]
    axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit:g} ms")
    axes.set_xlim(0, 1.1 * limit)
    axes.legend(loc="lower right")
    return save(fig, "startup_envelope.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", default=None,
                        choices=["amplitude", "duty", "rneg", "noise", "envelope"])
    chosen = parser.parse_args(argv).only

    # Every input is read before the first plot, so a missing run leaves no plot half made.
    plots = {
        "amplitude": (plot_amplitude, amplitude_data),
        "duty": (plot_duty, duty_data),
        "rneg": (plot_rneg, rneg_data),
        "noise": (plot_noise, noise_data),
        "envelope": (plot_envelope, envelope_data),
    }
    names = chosen or list(plots)
    data = {}
    for name in names:
        result = plots[name][1]()
        data[name] = result if isinstance(result, tuple) else (result,)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for name in names:
        path = plots[name][0](pyplot, *data[name])
        pyplot.close("all")
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
