#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# window.py    threshold asymmetry, zero level and headroom
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import read_table
from bobbridge.report import emit

TEMPS_C    = (-40.0, 27.0, 105.0)
SUPPLIES_V = (1.08, 1.2, 1.32)
PROBE_C    = 0.01     # allowed gap between the asked and the simulated temperature
COLUMNS    = ("temp_c", "supply_v", "probe_c", "vth_hi_v", "vzero_v", "vth_lo_v",
              "x_v", "vint_v", "gate_top_v", "sink_low_v")


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def point_name(temp_c, supply_v):
    """Suffix of a point's figures, such as m40_108 for -40 C and 1.08 V."""
    temp = f"m{-temp_c:.0f}" if temp_c < 0 else f"{temp_c:.0f}"
    return f"{temp}_{100 * supply_v:.0f}"


def window(table):
    """Per-point V_q+, V_q-, their difference, V_zero - X and source headroom."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"the table has no column(s) {missing}")
    temps = np.asarray(table["temp_c"], dtype=float)
    supplies = np.asarray(table["supply_v"], dtype=float)
    if np.any(np.abs(table["probe_c"] - temps) > PROBE_C):
        raise ValueError("the simulated temperature differs from the one asked for")

    expected = {(t, v) for t in TEMPS_C for v in SUPPLIES_V}
    found = [(round(t, 3), round(v, 3)) for t, v in zip(temps, supplies)]
    if len(found) != len(expected) or set(found) != expected:
        raise ValueError(f"the points {sorted(found)} are not the nine of the window")

    vq_pos = table["vth_hi_v"] - table["vzero_v"]
    vq_neg = table["vzero_v"] - table["vth_lo_v"]
    if np.any(vq_pos <= 0) or np.any(vq_neg <= 0):
        raise ValueError("a threshold lies on the wrong side of VZERO")
    zero_error = table["vzero_v"] - table["x_v"]
    top_margin = supplies - table["gate_top_v"]
    low_margin = np.asarray(table["sink_low_v"], dtype=float)

    points = {}
    for k, key in enumerate(found):
        points[key] = {
            "vqp_mv":          vq_pos[k] * 1e3,
            "vqm_mv":          vq_neg[k] * 1e3,
            "vq_diff_mv":      (vq_pos[k] - vq_neg[k]) * 1e3,
            "vzero_x_mv":      zero_error[k] * 1e3,
            "source_margin_v": top_margin[k],
            "sink_margin_v":   low_margin[k],
        }

    worst = int(np.argmax(np.abs(vq_pos - vq_neg)))
    off = int(np.argmax(np.abs(zero_error)))
    summary = {
        "vq_asym_mv":        abs(vq_pos[worst] - vq_neg[worst]) * 1e3,
        "vzero_x_worst_mv":  zero_error[off] * 1e3,
        "source_margin_v":   float(np.min(top_margin)),
        "sink_margin_v":     float(np.min(low_margin)),
    }
    return points, summary


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("window: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        points, summary = window(read_table(Path(folder) / "window.dat"))
    except ValueError as problem:
        print(f"window: {problem}", file=sys.stderr)
        return 1

    for (temp_c, supply_v), figures in sorted(points.items()):
        for name, value in figures.items():
            emit(f"{name}_{point_name(temp_c, supply_v)}", value)
    for name, value in summary.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
