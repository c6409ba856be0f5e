#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# centring.py    effective thresholds from X and their asymmetry
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import crossing_times, read_table
from bobbridge.report import bench_folder, emit_all

COLUMNS = ("error", "v(xdut.x)", "window", "v(xdut.cmp_up)", "v(xdut.cmp_dn)")


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

def value_at(time_s, values, when_s):
    return float(np.interp(when_s, time_s, values))


def thresholds(table, start_s):
    """Each comparator's trip point from X, read at the first edge of its output.

    VINT is read at the first rising edge of the upper comparator after
    start_s, and at the first rising edge of the lower comparator after that.
    Both are taken from X as it rests at start_s, with VINT on X, because X
    moves by VINT over the CTIA's gain during each ramp and returns with the
    dump, so a packet carries C_r times the distance from the resting X. The
    edge level is half the highest output level in the record.
    """
    missing = [name for name in ("time", *COLUMNS) if name not in table]
    if missing:
        raise ValueError(f"table lacks column(s) {missing}")
    time_s = table["time"]
    if not time_s[0] <= start_s <= time_s[-1]:
        raise ValueError(f"the record does not span the start of the ramps at {start_s:.4g} s")
    rest = value_at(time_s, table["v(xdut.x)"], start_s)
    vint = table["error"] + table["v(xdut.x)"]
    up = table["v(xdut.cmp_up)"]
    down = table["v(xdut.cmp_dn)"]

    high = max(float(np.max(up)), float(np.max(down)))
    if high <= 0:
        raise ValueError("neither comparator output ever rises")
    level = high / 2

    up_edges = crossing_times(time_s, up, level, "rising")
    up_edges = up_edges[up_edges > start_s]
    if up_edges.size == 0:
        raise ValueError("the upper comparator never fires after INIT")
    t_up = float(up_edges[0])

    down_edges = crossing_times(time_s, down, level, "rising")
    early = down_edges[(down_edges > start_s) & (down_edges < t_up)]
    if early.size:
        raise ValueError(f"the lower comparator fires at {early[0]:.4g} s, before the upper one")
    down_edges = down_edges[down_edges > t_up]
    if down_edges.size == 0:
        raise ValueError("the lower comparator never fires after the upper one")
    t_down = float(down_edges[0])

    upper = value_at(time_s, vint, t_up) - rest
    lower = rest - value_at(time_s, vint, t_down)
    if upper <= 0 or lower <= 0:
        raise ValueError(f"a threshold lies on the wrong side of X ({upper:.4g} V, {lower:.4g} V)")
    window = value_at(time_s, table["window"], t_up)

    return {
        "upper_mv":      upper * 1e3,
        "lower_mv":      lower * 1e3,
        "asymmetry_mv":  (upper - lower) * 1e3,
        "window_mv":     window * 1e3,
        "up_time_us":    t_up * 1e6,
        "down_time_us":  t_down * 1e6,
    }


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# first up ramp after INIT (64 periods of 61 ns) and 100 ns of rest
START_S = 64 / 16.384e6 + 100e-9


def main():
    folder = bench_folder("centring")
    if folder is None:
        return 1

    try:
        figures = thresholds(read_table(folder / "centring.dat"), START_S)
    except ValueError as problem:
        print(f"centring: {problem}", file=sys.stderr)
        return 1

    emit_all(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
