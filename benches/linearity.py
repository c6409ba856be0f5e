#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py    event-rate linearity of the trimmed channel
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bobbridge.measure import event_rate_hz, linearity_error_pct, read_table
from convert import trimmed_bench

LINEARITY_DECK = ROOT / "benches" / "linearity.sp"
RUN_END_S      = 23.9e-6
SIGNALS_UV     = {"pos": 1000, "neg": -1000, "quarter": 250}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def rate(table, signal_uv, vdd_v):
    """Event rate of one run, up events for a positive signal."""
    column = "v(ev_up)" if signal_uv > 0 else "v(ev_dn)"
    for name in ("time", "v(ev_up)", "v(ev_dn)"):
        if name not in table:
            raise ValueError(f"the run at {signal_uv} uV has no column {name}")
    if table["time"][-1] < RUN_END_S * (1 - 1e-6):
        raise ValueError(f"the run at {signal_uv} uV ended at {table['time'][-1]} s")
    return event_rate_hz(table["time"], table[column], vdd_v / 2, skip=1, min_intervals=3)


def linearity_figures(tables, vdd_v):
    """Linearity error and the three rates from the runs named in SIGNALS_UV."""
    rates = {name: rate(tables[name], signal_uv, vdd_v) for name, signal_uv in SIGNALS_UV.items()}
    return {
        "error_pct": linearity_error_pct(rates["pos"], rates["neg"], rates["quarter"]),
        "rate_pos_mhz": rates["pos"] / 1e6,
        "rate_neg_mhz": rates["neg"] / 1e6,
        "rate_quarter_mhz": rates["quarter"] / 1e6,
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(limit=None):
    signals_v = {name: signal_uv * 1e-6 for name, signal_uv in SIGNALS_UV.items()}

    def figures_of(folder, vdd_v, trim):
        tables = {name: read_table(folder / name / "linearity.dat") for name in SIGNALS_UV}
        return linearity_figures(tables, vdd_v)

    return trimmed_bench("linearity", LINEARITY_DECK, signals_v, figures_of, limit)

if __name__ == "__main__":
    sys.exit(main())
