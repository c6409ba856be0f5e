#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain_law.py    G_m against V_q over temperature and supply
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import drift_pct, grid_point_name, grid_points, read_table
from bobbridge.report import bench_folder, emit

SIGNAL_V   = 0.5e-3   # each polarity at the bridge input
REFERENCE  = (27.0, 1.2)
COLUMNS    = ("i_pos_a", "i_neg_a", "vth_hi_v", "vzero_v", "vth_lo_v", "itail_a", "ib_a")


# ----------------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------------

def gain_law(table):
    """Per-point G_m, V_q+ and V_q-, and their drift against 27 C and 1.2 V.

    G_m is taken positive when a positive input draws current out of X.
    """
    found = grid_points(table, COLUMNS)
    temps = np.asarray(table["temp_c"], dtype=float)
    supplies = np.asarray(table["supply_v"], dtype=float)

    gm_s = (table["i_neg_a"] - table["i_pos_a"]) / (2 * SIGNAL_V)
    if np.any(gm_s <= 0):
        raise ValueError("a positive input does not draw current out of X at some point")
    vq_pos = table["vth_hi_v"] - table["vzero_v"]
    vq_neg = table["vzero_v"] - table["vth_lo_v"]
    if np.any(vq_pos <= 0) or np.any(vq_neg <= 0):
        raise ValueError("a threshold lies on the wrong side of VZERO")
    law = gm_s / (0.5 * (vq_pos + vq_neg))
    rate = law * table["ib_a"]

    points = {}
    for k, key in enumerate(found):
        points[key] = {
            "gm_us":          gm_s[k] * 1e6,
            "vqp_mv":         vq_pos[k] * 1e3,
            "vqm_mv":         vq_neg[k] * 1e3,
            "law_us_per_mv":  law[k] * 1e3,
            "itail_ua":       table["itail_a"][k] * 1e6,
            "ib_ua":          table["ib_a"][k] * 1e6,
        }

    reference = found.index(REFERENCE)
    at_supply = np.isclose(supplies, REFERENCE[1])
    at_temp = np.isclose(temps, REFERENCE[0])
    summary = {
        "law_ref_us_per_mv":    law[reference] * 1e3,
        "law_drift_pct":        drift_pct(law, law[reference]),
        "law_temp_drift_pct":   drift_pct(law[at_supply], law[reference]),
        "law_supply_drift_pct": drift_pct(law[at_temp], law[reference]),
        "gm_ib_law_drift_pct":  drift_pct(rate, rate[reference]),
        "vq_asym_mv":           float(np.max(np.abs(vq_pos - vq_neg))) * 1e3,
    }
    return points, summary


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    folder = bench_folder("gain_law")
    if folder is None:
        return 1

    try:
        points, summary = gain_law(read_table(folder / "gain_law.dat"))
    except ValueError as problem:
        print(f"gain_law: {problem}", file=sys.stderr)
        return 1

    for (temp_c, supply_v), figures in sorted(points.items()):
        for name, value in figures.items():
            emit(f"{name}_{grid_point_name(temp_c, supply_v)}", value)
    for name, value in summary.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
