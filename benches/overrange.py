#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# overrange.py    over-range conversions and charge per dump
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bobbridge.measure import crossing_times, read_table
from convert import trimmed_bench

OVERRANGE_DECK = ROOT / "benches" / "overrange.sp"
SIGNALS_MV     = {"pos5": 5.0, "neg5": -5.0, "pos10": 10.0, "neg10": -10.0}
BURSTS_MV      = {"burst_pos": 20.0, "burst_neg": -20.0}
DUMP_COLUMNS   = ("time", "v(ev_up)", "v(ev_dn)", "v(xdut.dmp)", "v(xdut.xrst.a)", "v(xdut.x)")
RESULT_COLUMNS = ("count", "done", "ovf", "end", "stop", "c_r")

# three conversions at a time, so that a corner stays within three processes
PARALLEL = 3


# ----------------------------------------------------------------------------
# Dumps
# ----------------------------------------------------------------------------

def dump_edges(time_s, dump_v, vdd_v):
    """Start and end of every complete dump, from the dump switch's gate."""
    starts = crossing_times(time_s, dump_v, vdd_v / 2, "rising")
    ends = crossing_times(time_s, dump_v, vdd_v / 2, "falling")
    if ends.size and starts.size and ends[0] < starts[0]:
        ends = ends[1:]
    pairs = min(starts.size, ends.size)
    starts, ends = starts[:pairs], ends[:pairs]
    if np.any(ends <= starts):
        raise ValueError("a dump ends before it starts")
    return starts, ends


def dump_records(table, vdd_v, capacitance_f):
    """Length, charge and residue of every dump in one run."""
    for name in DUMP_COLUMNS:
        if name not in table:
            raise ValueError(f"the dump table has no column {name}")
    time_s = table["time"]
    starts, ends = dump_edges(time_s, table["v(xdut.dmp)"], vdd_v)
    plate = table["v(xdut.xrst.a)"]
    x = table["v(xdut.x)"]
    step_v = np.interp(starts, time_s, plate) - np.interp(starts, time_s, x)
    left_v = np.interp(ends, time_s, plate) - np.interp(ends, time_s, x)
    moved_v = np.interp(starts, time_s, plate) - np.interp(ends, time_s, plate)
    if np.any(step_v == 0):
        raise ValueError("a dump starts with the plate at X")
    return {
        "start_s":   starts,
        "length_s":  ends - starts,
        "charge_c":  capacitance_f * moved_v,
        "residue_v": left_v,
        "ratio":     left_v / step_v,
    }


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick from")
    return float(values[np.argmax(np.abs(values))])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def event_count(table, vdd_v):
    up = crossing_times(table["time"], table["v(ev_up)"], vdd_v / 2, "rising")
    down = crossing_times(table["time"], table["v(ev_dn)"], vdd_v / 2, "rising")
    return up.size, down.size


def conversion_figures(name, result, table, vdd_v, capacitance_f):
    """OVF, count, dumps and charge per dump of one over-range run."""
    for column in RESULT_COLUMNS:
        if column not in result:
            raise ValueError(f"the {name} result has no column {column}")
    if result["end"][0] < result["stop"][0] * (1 - 1e-6):
        raise ValueError(f"the {name} run ended at {result['end'][0]} s")
    if result["done"][0] < vdd_v / 2:
        raise ValueError(f"DONE is low at the end of the {name} run, so OVF was never decided")

    dumps = dump_records(table, vdd_v, capacitance_f)
    if dumps["start_s"].size == 0:
        raise ValueError(f"the {name} run has no complete dump")
    up, down = event_count(table, vdd_v)
    return {
        f"ovf_{name}":        float(result["ovf"][0] > vdd_v / 2),
        f"count_{name}":      result["count"][0],
        f"events_up_{name}":  up,
        f"events_dn_{name}":  down,
        f"dumps_{name}":      dumps["start_s"].size,
        f"dump_ns_{name}":    1e9 * float(np.mean(dumps["length_s"])),
        f"charge_fc_{name}":  1e15 * float(np.mean(dumps["charge_c"])),
        f"residue_mv_{name}": 1e3 * worst(dumps["residue_v"]),
        f"residue_{name}":    worst(dumps["ratio"]),
    }


def write_dumps(path, dumps):
    """Every dump of a run as a table beside it."""
    rows = np.column_stack([dumps["start_s"], dumps["length_s"], dumps["charge_c"],
                            dumps["residue_v"], dumps["ratio"]])
    np.savetxt(path, rows, fmt="%.9g", header="start_s length_s charge_c residue_v ratio", comments="")


def capacitance(result):
    """C_r as the deck read it from the kit's capacitor at the corner."""
    if "c_r" not in result:
        raise ValueError("the result has no column c_r")
    value = float(result["c_r"][0])
    if not 0.1e-12 < value < 10e-12:
        raise ValueError(f"C_r reads {value} F")
    return value


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    inputs = {name: {"signal_v": signal_mv * 1e-3, "burst_v": 0.0}
              for name, signal_mv in SIGNALS_MV.items()}
    inputs.update({name: {"signal_v": 0.0, "burst_v": burst_mv * 1e-3}
                   for name, burst_mv in BURSTS_MV.items()})

    def figures_of(folder, vdd_v, trim):
        figures = {}
        for name in inputs:
            result = read_table(folder / name / "overrange.dat")
            table = read_table(folder / name / "overrange_dumps.dat")
            capacitance_f = capacitance(result)
            figures.update(conversion_figures(name, result, table, vdd_v, capacitance_f))
            write_dumps(folder / name / "dumps.txt", dump_records(table, vdd_v, capacitance_f))
        return figures

    return trimmed_bench("overrange", OVERRANGE_DECK, inputs, figures_of, PARALLEL)

if __name__ == "__main__":
    sys.exit(main())
