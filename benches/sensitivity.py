#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sensitivity.py    sensitivity drift against 27 C and 1.2 V
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import (crossing_times, drift_pct, mean_period_s, read_table,
                               sensitivity_hz_per_uv)
from bobbridge.report import bench_folder, emit

LEVEL_V       = 0.6
SIGNAL_UV     = 500
INIT_END_S    = 201e-9
LEAST_PERIODS = 2
MOST_PERIODS  = 12

# The deck stops at half of this spread, so that edges interpolated here
# rather than taken at the paused step still pass.
SPREAD_LIMIT = 1e-3


def period_spread(times_s):
    """Longest less shortest period, as a share of the mean period."""
    periods = np.diff(times_s)
    if periods.size < 1:
        raise ValueError(f"{len(times_s)} events give no period")
    return float((periods.max() - periods.min()) / periods.mean())


def stray_events(table, column):
    """Rising edges after INIT on the event line that should stay quiet."""
    if column not in table:
        raise ValueError(f"the run has no column {column}")
    edges = crossing_times(table["time"], table[column], LEVEL_V, "rising")
    return int(np.count_nonzero(edges > INIT_END_S))


def run_rate(folder, place, signal_uv):
    """Event rate, period spread and stray events of one run.

    A positive signal fires up events, and down events are strays.
    """
    path = Path(folder) / f"sensitivity_p{place}.s{signal_uv}.dat"
    table = read_table(path)
    column, quiet = ("v(ev_up)", "v(ev_dn)") if signal_uv > 0 else ("v(ev_dn)", "v(ev_up)")
    for name in ("time", column):
        if name not in table:
            raise ValueError(f"table {path} has no column {name}")

    events = crossing_times(table["time"], table[column], LEVEL_V, "rising")
    events = events[events > INIT_END_S]
    period = mean_period_s(events, skip=0, min_intervals=LEAST_PERIODS)
    spread = period_spread(events)
    if spread > SPREAD_LIMIT and len(events) - 1 < MOST_PERIODS:
        raise ValueError(f"{path.name}: the run stopped after {len(events) - 1} periods "
                         f"with a spread of {100 * spread:.4f} %")
    return 1 / period, spread, stray_events(table, quiet)


def sensitivity(folder, place):
    """Rate per uV at one place, the worst spread and the strays of its two runs."""
    rate_pos, spread_pos, stray_pos = run_rate(folder, place, SIGNAL_UV)
    rate_neg, spread_neg, stray_neg = run_rate(folder, place, -SIGNAL_UV)
    return (sensitivity_hz_per_uv(rate_pos, rate_neg, SIGNAL_UV), max(spread_pos, spread_neg),
            stray_pos + stray_neg)


def main():
    folder = bench_folder("sensitivity")
    if folder is None:
        return 1

    try:
        point, point_spread, point_strays = sensitivity(folder, 1)
        reference, reference_spread, reference_strays = sensitivity(folder, 2)
        drift = drift_pct([point], reference)
    except ValueError as problem:
        print(f"sensitivity: {problem}", file=sys.stderr)
        return 1

    emit("drift_pct", drift)
    emit("point_hz_per_uv", point)
    emit("reference_hz_per_uv", reference)
    emit("period_spread_pct", 100 * max(point_spread, reference_spread))
    emit("stray_events", point_strays + reference_strays)
    return 0


if __name__ == "__main__":
    sys.exit(main())
