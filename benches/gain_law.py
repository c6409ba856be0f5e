#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain_law.py    G_m against V_q over temperature and supply
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import drift_pct, read_table
from bobbridge.report import emit

SIGNAL_V   = 0.5e-3   # each polarity at the bridge input
TEMPS_C    = (-40.0, 27.0, 105.0)
SUPPLIES_V = (1.08, 1.2, 1.32)
REFERENCE  = (27.0, 1.2)
PROBE_C    = 0.01     # allowed gap between the asked and the simulated temperature
COLUMNS    = ("temp_c", "supply_v", "probe_c", "i_pos_a", "i_neg_a", "vth_hi_v",
              "vzero_v", "vth_lo_v", "itail_a", "ib_a")


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def point_name(temp_c, supply_v):
    """Suffix of a point's figures, such as m40_108 for -40 C and 1.08 V."""
    temp = f"m{-temp_c:.0f}" if temp_c < 0 else f"{temp_c:.0f}"
    return f"{temp}_{100 * supply_v:.0f}"


def gain_law(table):
    """Per-point G_m, V_q+ and V_q-, and their drift against 27 C and 1.2 V.

    G_m is taken positive when a positive input draws current out of X.
    """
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
        raise ValueError(f"the points {sorted(found)} are not the nine of the law")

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
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gain_law: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        points, summary = gain_law(read_table(Path(folder) / "gain_law.dat"))
    except ValueError as problem:
        print(f"gain_law: {problem}", file=sys.stderr)
        return 1

    for (temp_c, supply_v), figures in sorted(points.items()):
        for name, value in figures.items():
            emit(f"{name}_{point_name(temp_c, supply_v)}", value)
    for name, value in summary.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
