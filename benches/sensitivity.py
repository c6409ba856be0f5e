#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sensitivity.py    sensitivity drift against 27 C and 1.2 V
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import drift_pct, event_rate_hz, read_table, sensitivity_hz_per_uv
from bobbridge.report import emit

LEVEL_V = 0.6
SIGNAL_UV = 500


def rate(folder, place, signal_uv):
    """Event rate of one run, up events for a positive signal."""
    path = Path(folder) / f"sensitivity_p{place}.s{signal_uv}.dat"
    table = read_table(path)
    column = "v(ev_up)" if signal_uv > 0 else "v(ev_dn)"
    for name in ("time", column):
        if name not in table:
            raise ValueError(f"table {path} has no column {name}")
    return event_rate_hz(table["time"], table[column], LEVEL_V, skip=1, min_intervals=3)


def sensitivity(folder, place):
    return sensitivity_hz_per_uv(rate(folder, place, SIGNAL_UV), rate(folder, place, -SIGNAL_UV),
                                 SIGNAL_UV)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sensitivity: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        point = sensitivity(folder, 1)
        reference = sensitivity(folder, 2)
        drift = drift_pct([point], reference)
    except ValueError as problem:
        print(f"sensitivity: {problem}", file=sys.stderr)
        return 1

    emit("drift_pct", drift)
    emit("point_hz_per_uv", point)
    emit("reference_hz_per_uv", reference)
    return 0


if __name__ == "__main__":
    sys.exit(main())
