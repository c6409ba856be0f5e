# ----------------------------------------------------------------------------
# test_bench_overrange.py    known-answer tests of the over-range figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest
from postrun import load_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

overrange = load_bench("overrange")

VDD_V = 1.2
C_R_F = 0.8e-12
X_V   = 0.5
V_Q   = 0.18


def dumps(starts_s, length_s, polarity=1, residue_v=0.0, stop_s=4e-6, step_s=0.5e-9, high_at_zero=False):
    """Dump gate pulses; the plate sits at X + polarity V_q and ends at X + residue."""
    time = np.arange(0, stop_s + step_s / 2, step_s)
    gate = np.zeros_like(time)
    plate = np.full_like(time, X_V + polarity * V_Q)
    events = np.zeros_like(time)
    for start in starts_s:
        inside = (time >= start) & (time < start + length_s)
        gate[inside] = VDD_V
        events[inside] = VDD_V
        after = time >= start + length_s / 2
        plate[after & (time < start + length_s + 20e-9)] = X_V + residue_v
    if high_at_zero:
        gate[time < 50e-9] = VDD_V
    quiet = np.zeros_like(time)
    up, down = (events, quiet) if polarity > 0 else (quiet, events)
    return {"time": time, "v(ev_up)": up, "v(ev_dn)": down, "v(xdut.dmp)": gate,
            "v(xdut.xrst.a)": plate, "v(xdut.x)": np.full_like(time, X_V)}


def result(ovf_v=VDD_V, done_v=VDD_V, end_s=20.5e-6, stop_s=20.5e-6, count=300, c_r=C_R_F):
    return {"count": np.array([count]), "done": np.array([done_v]), "ovf": np.array([ovf_v]),
            "end": np.array([end_s]), "stop": np.array([stop_s]), "c_r": np.array([c_r])}


STARTS = [0.5e-6, 1.0e-6, 1.5e-6]


# ----------------------------------------------------------------------------
# Dump edges and records
# ----------------------------------------------------------------------------

def test_dump_edges_and_lengths():
    starts, ends = overrange.dump_edges(dumps(STARTS, 80e-9)["time"],
                                        dumps(STARTS, 80e-9)["v(xdut.dmp)"], VDD_V)
    assert starts == pytest.approx(STARTS, abs=1e-9)
    assert ends - starts == pytest.approx([80e-9] * 3, abs=1e-9)


def test_dump_high_at_start_is_dropped():
    table = dumps(STARTS, 80e-9, high_at_zero=True)
    starts, ends = overrange.dump_edges(table["time"], table["v(xdut.dmp)"], VDD_V)
    assert starts.size == 3 and ends[0] > starts[0]


def test_charge_and_residue_of_up_dumps():
    records = overrange.dump_records(dumps(STARTS, 80e-9, residue_v=18e-6), VDD_V, C_R_F)
    assert records["charge_c"] == pytest.approx([C_R_F * (V_Q - 18e-6)] * 3, rel=1e-6)
    assert records["residue_v"] == pytest.approx([18e-6] * 3, rel=1e-6)
    assert records["ratio"] == pytest.approx([1e-4] * 3, rel=1e-6)
    assert records["length_s"] == pytest.approx([80e-9] * 3, abs=1e-9)


def test_down_dumps_carry_negative_charge():
    records = overrange.dump_records(dumps(STARTS, 80e-9, polarity=-1, residue_v=-36e-6), VDD_V, C_R_F)
    assert records["charge_c"] == pytest.approx([-C_R_F * (V_Q - 36e-6)] * 3, rel=1e-6)
    assert records["ratio"] == pytest.approx([2e-4] * 3, rel=1e-6)


def test_missing_plate_column_fails():
    table = dumps(STARTS, 80e-9)
    del table["v(xdut.xrst.a)"]
    with pytest.raises(ValueError, match="no column"):
        overrange.dump_records(table, VDD_V, C_R_F)


def test_worst_keeps_sign_in_both_orders():
    assert overrange.worst([-2e-4, 1e-4]) == -2e-4
    assert overrange.worst([1e-4, -2e-4]) == -2e-4
    assert overrange.worst([2e-4, -1e-4]) == 2e-4
    with pytest.raises(ValueError):
        overrange.worst([])


# ----------------------------------------------------------------------------
# Conversion figures
# ----------------------------------------------------------------------------

def test_figures_of_a_run_with_ovf_set():
    figures = overrange.conversion_figures("pos10", result(), dumps(STARTS, 80e-9, residue_v=18e-6),
                                           VDD_V, C_R_F)
    assert figures["ovf_pos10"] == 1
    assert figures["count_pos10"] == 300
    assert figures["dumps_pos10"] == 3
    assert figures["events_up_pos10"] == 3 and figures["events_dn_pos10"] == 0
    assert figures["dump_ns_pos10"] == pytest.approx(80, abs=1)
    assert figures["charge_fc_pos10"] == pytest.approx(1e15 * C_R_F * (V_Q - 18e-6), rel=1e-6)
    assert figures["residue_pos10"] == pytest.approx(1e-4, rel=1e-6)


def test_ovf_low_reads_zero():
    figures = overrange.conversion_figures("neg5", result(ovf_v=0.0), dumps(STARTS, 80e-9, polarity=-1),
                                           VDD_V, C_R_F)
    assert figures["ovf_neg5"] == 0
    assert figures["events_dn_neg5"] == 3 and figures["events_up_neg5"] == 0


def test_undecided_or_short_runs_fail():
    table = dumps(STARTS, 80e-9)
    with pytest.raises(ValueError, match="DONE is low"):
        overrange.conversion_figures("pos5", result(done_v=0.0), table, VDD_V, C_R_F)
    with pytest.raises(ValueError, match="ended at"):
        overrange.conversion_figures("pos5", result(end_s=12e-6), table, VDD_V, C_R_F)


def test_run_without_dumps_fails():
    with pytest.raises(ValueError, match="no complete dump"):
        overrange.conversion_figures("pos5", result(), dumps([], 80e-9), VDD_V, C_R_F)


def test_capacitance_is_read_or_refused():
    assert overrange.capacitance(result()) == C_R_F
    with pytest.raises(ValueError):
        overrange.capacitance(result(c_r=0.0))
    with pytest.raises(ValueError):
        overrange.capacitance({"count": np.array([1.0])})
