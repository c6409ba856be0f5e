#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py    event-rate linearity from three runs
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import event_rate_hz, linearity_error_pct, read_table
from bobbridge.report import emit

LEVEL_V = 0.6


def rate(folder, signal_uv):
    """Event rate of the run at signal_uv, up events for a positive signal."""
    table = read_table(Path(folder) / f"linearity_{signal_uv}.dat")
    column = "v(ev_up)" if signal_uv > 0 else "v(ev_dn)"
    other = "v(ev_dn)" if signal_uv > 0 else "v(ev_up)"
    for name in ("time", column, other):
        if name not in table:
            raise ValueError(f"the run at {signal_uv} uV has no column {name}")
    return event_rate_hz(table["time"], table[column], LEVEL_V, skip=1, min_intervals=3)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("linearity: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        rate_pos = rate(folder, 1000)
        rate_neg = rate(folder, -1000)
        rate_quarter = rate(folder, 250)
        error = linearity_error_pct(rate_pos, rate_neg, rate_quarter)
    except ValueError as problem:
        print(f"linearity: {problem}", file=sys.stderr)
        return 1

    emit("error_pct", error)
    emit("rate_pos_mhz", rate_pos / 1e6)
    emit("rate_neg_mhz", rate_neg / 1e6)
    emit("rate_quarter_mhz", rate_quarter / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
