#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# overload.py    dumps under overload and recovery of the rate
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import crossing_times, mean_period_s, read_table
from bobbridge.report import bench_folder, emit

EVENT_LEVEL    = 0.5      # event threshold, fraction of VDD
LATE_WINDOW_S  = 1e-6     # end of the overload phase that must still see dumps
RATE_BAND      = 0.05     # recovered period against the reference period
MIN_INTERVALS  = 2        # event periods behind each mean rate


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def event_times(table, vdd_v):
    """Rising edges of EV_UP and EV_DN."""
    level = EVENT_LEVEL * vdd_v
    up = crossing_times(table["time"], table["v(ev_up)"], level, "rising")
    down = crossing_times(table["time"], table["v(ev_dn)"], level, "rising")
    return up, down


def count_between(times_s, start_s, stop_s):
    """Events at or after start_s and before stop_s."""
    times_s = np.asarray(times_s, dtype=float)
    return int(np.count_nonzero((times_s >= start_s) & (times_s < stop_s)))


def reference_period_s(up_s, down_s, release_s):
    """Mean up-event period of the run from INIT."""
    wrong = count_between(down_s, release_s, np.inf)
    if wrong:
        raise ValueError(f"the reference run has {wrong} down event(s) at a positive input")
    return mean_period_s(up_s[up_s >= release_s], 0, MIN_INTERVALS)


def recovery_start_s(up_s, down_s, step_s, period_s, band):
    """Start of the first up-to-up period after the step within band of period_s.

    A period counts only when no down event falls inside it.
    """
    if not period_s > 0 or not 0 < band < 1:
        raise ValueError(f"period {period_s} s or band {band} is not usable")
    up_s = np.asarray(up_s, dtype=float)
    down_s = np.asarray(down_s, dtype=float)
    after = up_s[up_s >= step_s]
    for start, stop in zip(after[:-1], after[1:]):
        if count_between(down_s, start, stop):
            continue
        if abs((stop - start) / period_s - 1) <= band:
            return float(start)
    raise ValueError(f"no up-event period after the step comes within {band:.0%} of "
                     f"{period_s * 1e6:.4g} us ({after.size} up events, "
                     f"{count_between(down_s, step_s, np.inf)} down events after the step)")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def check_timing(run, timing):
    """VDD, INIT release and step time of the run."""
    vdd_v = timing["vdd_v"][0]
    release_s = timing["release_s"][0]
    step_s = timing["step_s"][0]
    if not vdd_v > 0 or not 0 <= release_s < step_s - LATE_WINDOW_S:
        raise ValueError(f"timing row vdd {vdd_v} V, release {release_s} s, step {step_s} s is not usable")
    if run["time"][-1] <= step_s:
        raise ValueError(f"the overload run ends at {run['time'][-1]} s, before the step")
    return vdd_v, release_s, step_s


def overload_figures(run, timing):
    """Inputs, dumps during the overload and the swing of VINT."""
    vdd_v, release_s, step_s = check_timing(run, timing)
    up_s, down_s = event_times(run, vdd_v)
    late_s = step_s - LATE_WINDOW_S
    vint = run["v(xdut.vint)"]
    vint_min = float(np.min(vint))
    vint_max = float(np.max(vint))
    return {
        "overload_input_mv":    1e3 * timing["overload_input_v"][0],
        "signal_input_mv":      1e3 * timing["signal_input_v"][0],
        "overload_events":      count_between(up_s, release_s, step_s) + count_between(down_s, release_s, step_s),
        "overload_late_events": count_between(up_s, late_s, step_s) + count_between(down_s, late_s, step_s),
        "vint_min_v":           vint_min,
        "vint_max_v":           vint_max,
        "vint_headroom_v":      min(vint_min, vdd_v - vint_max),
    }


def recovery_figures(run, reference, timing):
    """Rate and sign after the step against the run from INIT."""
    vdd_v, release_s, step_s = check_timing(run, timing)
    up_s, down_s = event_times(run, vdd_v)
    reference_up_s, reference_down_s = event_times(reference, vdd_v)
    period_s = reference_period_s(reference_up_s, reference_down_s, release_s)

    start_s = recovery_start_s(up_s, down_s, step_s, period_s, RATE_BAND)
    recovered_s = mean_period_s(up_s[up_s >= start_s], 0, MIN_INTERVALS)
    return {
        "reference_rate_mhz":    1e-6 / period_s,
        "recovery_time_us":      1e6 * (start_s - step_s),
        "recovered_rate_mhz":    1e-6 / recovered_s,
        "rate_error_pct":        100 * (period_s / recovered_s - 1),
        "recovered_down_events": count_between(down_s, start_s, np.inf),
    }


def main():
    folder = bench_folder("overload")
    if folder is None:
        return 1

    # The overload figures are printed before the recovery is measured,
    # so that a run which never recovers still shows what the loop did.
    try:
        run = read_table(folder / "overload.dat")
        timing = read_table(folder / "overload_timing.dat")
        for name, value in overload_figures(run, timing).items():
            emit(name, value)
        reference = read_table(folder / "overload_reference.dat")
        for name, value in recovery_figures(run, reference, timing).items():
            emit(name, value)
    except (KeyError, ValueError) as problem:
        print(f"overload: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
