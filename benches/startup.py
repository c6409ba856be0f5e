#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py    threshold settling time after the supply ramp
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import read_table
from bobbridge.report import bench_folder, emit

BAND       = 0.01     # settling band, fraction of the final value
HOLD_S     = 50e-6    # end of the record that must lie inside the band
MIN_VQ_V   = 0.05     # below this a threshold generator has not started


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def settle_time(time_s, volts, band, hold_s):
    """Time after which volts stays within band of its last value."""
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time_s.ndim != 1 or time_s.size < 3 or volts.shape != time_s.shape:
        raise ValueError("time and volts must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(volts))):
        raise ValueError("time or volts is not finite")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time must be strictly increasing")
    if not 0 < band < 1 or not 0 < hold_s < time_s[-1] - time_s[0]:
        raise ValueError(f"band {band} or hold {hold_s} s does not fit the record")

    final = volts[-1]
    if final == 0:
        raise ValueError("the final value is zero")
    limit = band * abs(final)
    error = np.abs(volts - final)

    # The value at the start of the hold window must already be within a
    # tenth of the band, otherwise a slow drift would pass for settling.
    start = np.searchsorted(time_s, time_s[-1] - hold_s)
    if np.max(error[start:]) > limit / 10:
        raise ValueError(f"the last {hold_s * 1e6:g} us move by more than {band / 10:.2%} of the final value")

    outside = np.flatnonzero(error > limit)
    if outside.size == 0:
        return float(time_s[0])
    k = outside[-1]
    weight = (error[k] - limit) / (error[k] - error[k + 1])
    return float(time_s[k] + weight * (time_s[k + 1] - time_s[k]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    folder = bench_folder("startup")
    if folder is None:
        return 1

    try:
        table = read_table(folder / "startup.dat")
        time_s = table["time"]
        finals = {name: table[name][-1] for name in ("vq_hi", "vq_lo")}
        for name, final in finals.items():
            if final < MIN_VQ_V:
                raise ValueError(f"{name} ends at {final * 1e3:.1f} mV, the threshold generator did not start")
        settle_s = max(settle_time(time_s, table[name], BAND, HOLD_S) for name in finals)
        supply_a = table["supply"][-1]
    except (KeyError, ValueError) as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1

    emit("settle_us", settle_s * 1e6)
    emit("vq_hi_mv", finals["vq_hi"] * 1e3)
    emit("vq_lo_mv", finals["vq_lo"] * 1e3)
    emit("supply_ua", supply_a * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
