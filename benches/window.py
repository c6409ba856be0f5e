#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# window.py    threshold asymmetry, zero level and headroom
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import grid_point_name, grid_points, read_table
from bobbridge.report import bench_folder, emit

COLUMNS = ("vth_hi_v", "vzero_v", "vth_lo_v", "x_v", "vint_v", "gate_top_v", "sink_low_v")


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def window(table):
    """Per-point V_q+, V_q-, their difference, V_zero - X and source headroom."""
    found = grid_points(table, COLUMNS)
    supplies = np.asarray(table["supply_v"], dtype=float)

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
    folder = bench_folder("window")
    if folder is None:
        return 1

    try:
        points, summary = window(read_table(folder / "window.dat"))
    except ValueError as problem:
        print(f"window: {problem}", file=sys.stderr)
        return 1

    for (temp_c, supply_v), figures in sorted(points.items()):
        for name, value in figures.items():
            emit(f"{name}_{grid_point_name(temp_c, supply_v)}", value)
    for name, value in summary.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
