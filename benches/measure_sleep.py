"""Sleep current of the whole macro, read from a run in which en falls after the clock was released."""

import numpy as np

from model.bench import BenchError, crossings, waveform

# en falls, the clamps and vdd_sw settle, and the current is averaged over the window after
SETTLE_S = 20e-6
WINDOW_S = 5e-6

COLUMNS = ("time", "en", "isupply", "ivref", "ilogic")


def sleep_figures(table, vdd):
    """Figures from the columns time, en, isupply, ivref and ilogic (A)."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise BenchError("no column " + ", ".join(missing))
    time, en = waveform(table["time"], table["en"])
    columns = {name: waveform(time, table[name])[1] for name in COLUMNS[2:]}
    falls = crossings(time, en, vdd / 2, rising=False)
    rises = crossings(time, en, vdd / 2, rising=True)
    if falls.size != 1 or rises.size != 1 or falls[0] < rises[0]:
        raise BenchError(f"en rose {rises.size} and fell {falls.size} times, once each wanted")
    fall = falls[0]
    start, stop = fall + SETTLE_S, fall + SETTLE_S + WINDOW_S
    if time[-1] < stop:
        raise BenchError(f"the run ends at {time[-1] * 1e6:.2f} us, before the window ends at {stop * 1e6:.2f} us")

    # time averages over the window, by the trapezoid rule on the solver's own steps
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("fewer than two points in the sleep window")

    def mean(values):
        return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    supply, vref, logic = mean(columns["isupply"]), mean(columns["ivref"]), mean(columns["ilogic"])
    return {
        "en_fall_us": fall * 1e6,
        "sleep_vdd_na": supply * 1e9,
        "sleep_vref_na": abs(vref) * 1e9,
        "logic_sleep_na": logic * 1e9,
        "macro_sleep_ua": (supply + abs(vref)) * 1e6,
    }
