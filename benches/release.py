#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# release.py    V_zero against X at each dump release
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bobbridge.measure import read_table
from convert import trimmed_bench
from overrange import dump_edges

RELEASE_DECK = ROOT / "benches" / "release.sp"
SIGNALS_UV   = {"full": 1000, "quarter": 250}
COLUMNS      = ("time", "v(xdut.dmp)", "v(xdut.vzero)", "v(xdut.x)")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def release_offsets(table, vdd_v):
    """V_zero - X at the end of every complete dump, in volts."""
    for name in COLUMNS:
        if name not in table:
            raise ValueError(f"the release table has no column {name}")
    time_s = table["time"]
    _, ends = dump_edges(time_s, table["v(xdut.dmp)"], vdd_v)
    return np.interp(ends, time_s, table["v(xdut.vzero)"]) - np.interp(ends, time_s, table["v(xdut.x)"])


def release_figures(name, table, vdd_v, least=3):
    """Mean, least and greatest V_zero - X over the releases of one run, in mV."""
    offsets_mv = 1e3 * release_offsets(table, vdd_v)
    if offsets_mv.size < least:
        raise ValueError(f"the {name} run has {offsets_mv.size} releases, at least {least} needed")
    return {
        f"releases_{name}":      offsets_mv.size,
        f"vzero_x_mean_{name}":  float(np.mean(offsets_mv)),
        f"vzero_x_min_{name}":   float(np.min(offsets_mv)),
        f"vzero_x_max_{name}":   float(np.max(offsets_mv)),
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    signals_v = {name: signal_uv * 1e-6 for name, signal_uv in SIGNALS_UV.items()}

    def figures_of(folder, vdd_v, trim):
        figures = {}
        for name in SIGNALS_UV:
            figures.update(release_figures(name, read_table(folder / name / "release.dat"), vdd_v))
        return figures

    return trimmed_bench("release", RELEASE_DECK, signals_v, figures_of)

if __name__ == "__main__":
    sys.exit(main())
