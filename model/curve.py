"""Tables read by straight lines between their points, inside them only."""

import numpy as np


def read(x, xs, ys, table, unit, scale):
    """y(x) between the points of a table whose xs rise. table names it in messages, and x is
    printed in unit after multiplying by scale."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.size < 2 or ys.shape != xs.shape:
        raise ValueError(f"{table} needs two or more points, each with both values")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys)) and np.isfinite(x)):
        raise ValueError(f"{table} or the point read from it holds a non-finite value")
    if np.any(np.diff(xs) <= 0):
        raise ValueError(f"the points of {table} do not rise")
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x * scale:.1f} {unit} lies outside {table}, "
                         f"{xs[0] * scale:.1f} to {xs[-1] * scale:.1f} {unit}")
    return float(np.interp(x, xs, ys))
