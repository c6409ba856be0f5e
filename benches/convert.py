#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convert.py    gain error and first event of the conversion bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import crossing_times, gain_error_pct, read_table
from bobbridge.report import emit

SIGNAL_UV = 700.0


def first_event_up(table):
    """1 when the first event of the positive run is an up event."""
    half = 0.5 * max(table["v(ev_up)"].max(), table["v(ev_dn)"].max())
    up = crossing_times(table["time"], table["v(ev_up)"], half, "rising")
    down = crossing_times(table["time"], table["v(ev_dn)"], half, "rising")
    if up.size == 0 and down.size == 0:
        raise ValueError("the positive run has no event")
    if down.size == 0:
        return 1
    return int(up.size > 0 and up[0] < down[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("convert: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        result = read_table(Path(folder) / "convert.dat")
        events = read_table(Path(folder) / "convert_events.dat")
        error = gain_error_pct(result["count_pos"][0], result["count_neg"][0], SIGNAL_UV,
                               result["offset_uv"][0], result["window_ms"][0])
        first = first_event_up(events)
    except (KeyError, ValueError) as problem:
        print(f"convert: {problem}", file=sys.stderr)
        return 1

    emit("gain_error_pct", error)
    emit("first_event_up", first)
    return 0


if __name__ == "__main__":
    sys.exit(main())
