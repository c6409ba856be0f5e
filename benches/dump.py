#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dump.py    charge, residue and injection of one dump
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid, trapezoid

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import crossing_times, read_table
from bobbridge.report import bench_folder, emit, emit_all

COLUMNS = ("time", "v(x)", "v(xrst.a)", "v(xrst.gt)", "v(xrst.gtd)", "v(xrst.gd)", "v(rep)", "i(vprobe)", "i(vtrack)",
           "v(xrst.vbt)", "v(xrst.vbtd)", "v(xrst.vbd)")
BOOSTED = ("v(xrst.vbt)", "v(xrst.vbtd)", "v(xrst.vbd)")
GATES   = ("v(xrst.gt)", "v(xrst.gtd)", "v(xrst.gd)")

# The first event is looked for after INIT, and the tracking ramp is fitted
# over 40 ns that end 3 ns before the freeze, clear of the comparator's kick.
AFTER_INIT_S = 64 / 16.384e6 + 50e-9
FIT_S        = 40e-9
GUARD_S      = 3e-9
SETTLE_S     = 30e-9
MIN_PULSE_S  = 2e-9


# ----------------------------------------------------------------------------
# One event
# ----------------------------------------------------------------------------

def first_after(times_s, start_s, what):
    later = times_s[times_s > start_s]
    if later.size == 0:
        raise ValueError(f"no {what} after {start_s * 1e9:.1f} ns")
    return float(later[0])


def event_edges(table, vdd_v):
    """Freeze, dump on, dump off and track on of the first event, in seconds."""
    time_s = table["time"]
    half = vdd_v / 2
    freeze = first_after(crossing_times(time_s, table["v(xrst.gt)"], half, "falling"), AFTER_INIT_S, "freeze")
    close = first_after(crossing_times(time_s, table["v(xrst.gd)"], half, "rising"), freeze, "dump")
    release = first_after(crossing_times(time_s, table["v(xrst.gd)"], half, "falling"), close, "end of dump")
    track = first_after(crossing_times(time_s, table["v(xrst.gt)"], half, "rising"), release, "return to track")
    if track + SETTLE_S > time_s[-1]:
        raise ValueError("the run ends before the event has settled")
    return freeze, close, release, track


def event_figures(table, vdd_v, c_r_f, c_port_f=0.0):
    """Charge against C_r times the tracked step, residue, dump time, excursion of X and freeze step.

    The probe also carries the charge of the cell's own X-port capacitance
    c_port_f as X moves over the event, which is added back.
    """
    for name in COLUMNS:
        if name not in table:
            raise ValueError(f"the dump table has no column {name}")
    time_s = table["time"]
    plate = table["v(xrst.a)"]
    x = table["v(x)"]
    freeze, close, release, track = event_edges(table, vdd_v)

    # tracked level of A at the freeze
    ramp = (time_s >= freeze - GUARD_S - FIT_S) & (time_s <= freeze - GUARD_S)
    if np.count_nonzero(ramp) < 4:
        raise ValueError("too few points on the tracking ramp")
    slope, offset = np.polyfit(time_s[ramp] - freeze, plate[ramp], 1)
    tracked_v = offset
    if not c_r_f > 0:
        raise ValueError("C_r must be positive")
    drawn_c = cumulative_trapezoid(table["i(vtrack)"][ramp], time_s[ramp], initial=0)
    c_track_f = np.polyfit(plate[ramp], drawn_c, 1)[0]
    if not c_track_f > 0:
        raise ValueError("the plate draws no charge from VINT while it tracks")

    # X and A are read just before the dump gate leaves its top level, because
    # the gate's fall kicks X by a few mV
    during = (time_s >= close) & (time_s <= release)
    top_v = float(np.max(table["v(xrst.gd)"][during]))
    falling = first_after(crossing_times(time_s, table["v(xrst.gd)"], 0.9 * top_v, "falling"), close, "gate fall")
    x_open = float(np.interp(falling - 1e-9, time_s, x))
    step_v = tracked_v - x_open
    if abs(step_v) < 1e-3:
        raise ValueError("the plate sat at X when it froze")

    # charge into X from the cell, through the probe
    window = (time_s >= freeze - GUARD_S) & (time_s <= track + SETTLE_S)
    x_moved = float(np.interp(track + SETTLE_S, time_s, x) - np.interp(freeze - GUARD_S, time_s, x))
    charge_c = -trapezoid(table["i(vprobe)"][window], time_s[window]) + c_port_f * x_moved

    plate_open = float(np.interp((release + track) / 2, time_s, plate))
    plate_settled = float(np.interp(falling - 1e-9, time_s, plate))
    quiet = first_after(crossing_times(time_s, table["v(xrst.gd)"], vdd_v / 50, "rising"), freeze, "dump")
    x_freeze = float(np.interp(freeze, time_s, x))
    swing = x[during] - x_freeze
    return {
        "charge_error_pct": 100 * (charge_c / (c_r_f * step_v) - 1),
        "residue_pct":      100 * (plate_settled - x_open) / step_v,
        "turnoff_step_mv":  1e3 * (plate_open - plate_settled),
        "dump_ns":          1e9 * (release - close),
        "x_excursion_mv":   1e3 * float(swing[np.argmax(np.abs(swing))]),
        "freeze_step_mv":   1e3 * (float(np.interp(quiet, time_s, plate)) - tracked_v),
        "step_mv":          1e3 * step_v,
        "c_track_ff":       1e15 * c_track_f,
    }


def repeat_pulses(table, vdd_v):
    return int(crossing_times(table["time"], table["v(rep)"], vdd_v / 2, "rising").size)


def burst_figures(table, vdd_v):
    """Dumps, repeat pulses, and repeat pulses that do not lie inside a dump."""
    for name in ("time", "v(dmp)", "v(rep)"):
        if name not in table:
            raise ValueError(f"the burst table has no column {name}")
    time_s = table["time"]
    starts = crossing_times(time_s, table["v(dmp)"], vdd_v / 2, "rising")
    ends = crossing_times(time_s, table["v(dmp)"], vdd_v / 2, "falling")
    rises = crossing_times(time_s, table["v(rep)"], vdd_v / 2, "rising")
    falls = crossing_times(time_s, table["v(rep)"], vdd_v / 2, "falling")
    starts = starts[starts > AFTER_INIT_S]
    if starts.size < 2:
        raise ValueError("the burst run fired fewer than two dumps")

    # only pulses of dumps that start after INIT and end within the run count
    last_end = ends[-1] if ends.size else 0.0
    rises = rises[(rises > AFTER_INIT_S) & (rises < last_end)]

    # A clean repeat pulse rises within a dump, lasts at least 2 ns and is the
    # only one in its dump. REP passes an output buffer, so it may end just
    # after the dump gate.
    stray, flagged = 0, set()
    for rise in rises:
        inside = np.flatnonzero(starts <= rise)
        dump = int(inside[-1]) if inside.size else -1
        end = ends[ends > starts[dump]] if dump >= 0 else ends[:0]
        fall = falls[falls > rise]
        clean = (dump >= 0 and dump not in flagged and end.size > 0 and rise < end[0]
                 and fall.size > 0 and fall[0] - rise >= MIN_PULSE_S)
        stray += 0 if clean else 1
        flagged.add(dump)
    return {"burst_dumps": int(starts.size), "burst_repeats": int(rises.size), "burst_stray_repeats": stray}


def boost_peak_v(table):
    return max(float(np.max(table[name])) for name in BOOSTED)


def forward_bias_v(table, vdd_v):
    """Largest dip of a boosted rail below VDD and of a switch gate below VSS, after INIT."""
    later = table["time"] > AFTER_INIT_S
    rail = max(vdd_v - float(np.min(table[name][later])) for name in BOOSTED)
    gate = max(-float(np.min(table[name][later])) for name in GATES)
    return max(rail, 0.0), max(gate, 0.0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    folder = bench_folder("dump")
    if folder is None:
        return 1

    try:
        vdd_v = float(os.environ["SIGNOFF_VDD"])
        caps = read_table(folder / "dump_caps.dat")
        c_r_f = float(caps["c_plate"][0])
        c_port_f = float(caps["c_port"][0])
        figures = {"c_mim_ff": 1e15 * float(caps["c_r"][0]), "c_r_ff": 1e15 * c_r_f, "c_port_ff": 1e15 * c_port_f}
        pulses, peak, rail_dip, gate_dip = 0, 0.0, 0.0, 0.0
        for polarity in ("up", "dn"):
            table = read_table(folder / f"dump_{polarity}.dat")
            for name, value in event_figures(table, vdd_v, c_r_f, c_port_f).items():
                stem, unit = name.rsplit("_", 1)
                figures[f"{stem}_{polarity}_{unit}"] = value
            pulses += repeat_pulses(table, vdd_v)
            peak = max(peak, boost_peak_v(table))
            rail, gate = forward_bias_v(table, vdd_v)
            rail_dip, gate_dip = max(rail_dip, rail), max(gate_dip, gate)
        figures.update(burst_figures(read_table(folder / "dump_burst.dat"), vdd_v))
    except (KeyError, ValueError) as problem:
        print(f"dump: {problem}", file=sys.stderr)
        return 1

    emit_all(figures)
    emit("repeat_pulses", pulses)
    emit("boost_peak_v", peak)
    emit("rail_dip_mv", 1e3 * rail_dip)
    emit("gate_undershoot_mv", 1e3 * gate_dip)
    return 0


if __name__ == "__main__":
    sys.exit(main())
