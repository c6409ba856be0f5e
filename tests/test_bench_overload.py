# ----------------------------------------------------------------------------
# test_bench_overload.py    known-answer tests of the overload figures
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from bobbridge.measure import read_table
from postrun import load_bench, run_post

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FILES = ("overload.dat", "overload_reference.dat", "overload_timing.dat")

overload = load_bench("overload")


def load(case):
    folder = CASES / case
    return [read_table(folder / name) for name in FILES]


def run_main(monkeypatch, folder):
    return run_post(monkeypatch, overload, folder)


# ----------------------------------------------------------------------------
# Recovered case
# ----------------------------------------------------------------------------

def test_recovered_case(monkeypatch):
    code, figures = run_main(monkeypatch, CASES / "overload_recovered")
    assert code == 0
    assert figures["overload_input_mv"] == pytest.approx(-11.7)
    assert figures["signal_input_mv"] == pytest.approx(0.5)
    assert figures["overload_events"] == 36
    assert figures["overload_late_events"] == 9
    assert figures["vint_min_v"] == pytest.approx(0.05)
    assert figures["vint_max_v"] == pytest.approx(0.9)
    assert figures["vint_headroom_v"] == pytest.approx(0.05)
    assert figures["reference_rate_mhz"] == pytest.approx(0.5, rel=1e-6)
    assert figures["recovery_time_us"] == pytest.approx(3.7, abs=1e-4)
    assert figures["recovered_rate_mhz"] == pytest.approx(1 / 2.02, rel=1e-6)
    assert figures["rate_error_pct"] == pytest.approx(100 * (2.0 / 2.02 - 1), abs=1e-4)
    assert figures["recovered_down_events"] == 0


def test_slower_reference_moves_the_rate_error():
    run, reference, timing = load("overload_recovered")
    reference["time"] = reference["time"] * 1.01
    figures = overload.recovery_figures(run, reference, timing)
    assert figures["reference_rate_mhz"] == pytest.approx(0.5 / 1.01, rel=1e-6)
    assert figures["recovery_time_us"] == pytest.approx(3.7, abs=1e-4)
    assert figures["rate_error_pct"] == pytest.approx(0, abs=1e-4)


def test_half_rate_reference_never_matches():
    run, reference, timing = load("overload_recovered")
    reference["time"] = reference["time"] * 2
    with pytest.raises(ValueError, match="within 5%"):
        overload.recovery_figures(run, reference, timing)


def test_swapped_event_sign_fails():
    run, reference, timing = load("overload_recovered")
    for table in (run, reference):
        table["v(ev_up)"], table["v(ev_dn)"] = table["v(ev_dn)"], table["v(ev_up)"]
    with pytest.raises(ValueError, match="down event"):
        overload.recovery_figures(run, reference, timing)


@pytest.mark.parametrize("low, high, headroom", [(0.05, 0.9, 0.05), (0.3, 1.18, 0.02), (-0.2, 0.7, -0.2)])
def test_headroom_takes_the_nearer_rail(low, high, headroom):
    run, _, timing = load("overload_recovered")
    vint = np.full(run["time"].size, 0.5)
    vint[10], vint[20] = low, high
    run["v(xdut.vint)"] = vint
    figures = overload.overload_figures(run, timing)
    assert figures["vint_headroom_v"] == pytest.approx(headroom)


# ----------------------------------------------------------------------------
# Recovery start
# ----------------------------------------------------------------------------

def test_down_event_inside_a_period_defers_recovery():
    up = np.array([6.4, 7.9, 9.92, 11.94, 13.96]) * 1e-6
    down = np.array([4.25, 9.0]) * 1e-6
    start = overload.recovery_start_s(up, down, 4.2e-6, 2.0e-6, 0.05)
    assert start == pytest.approx(9.92e-6)


def test_events_before_the_step_are_ignored():
    up = np.array([2.0, 4.0, 6.4, 7.9, 9.92]) * 1e-6
    start = overload.recovery_start_s(up, np.array([]), 4.2e-6, 2.0e-6, 0.05)
    assert start == pytest.approx(7.9e-6)


def test_count_between_is_half_open():
    times = np.array([1.0, 2.0, 3.0])
    assert overload.count_between(times, 1.0, 3.0) == 2


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_latched_loop_fails_after_the_overload_figures(monkeypatch):
    code, figures = run_main(monkeypatch, CASES / "overload_latched")
    assert code != 0
    assert figures["overload_events"] == 11
    assert figures["overload_late_events"] == 0
    assert "recovery_time_us" not in figures


def test_garbled_run_fails(monkeypatch, tmp_path):
    for name in FILES[1:]:
        shutil.copy(CASES / "overload_recovered" / name, tmp_path)
    shutil.copy(CASES / "overload_garbled" / "overload.dat", tmp_path)
    code, figures = run_main(monkeypatch, tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("missing", FILES)
def test_missing_file_fails(monkeypatch, tmp_path, missing):
    for name in FILES:
        if name != missing:
            shutil.copy(CASES / "overload_recovered" / name, tmp_path)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_missing_column_fails(monkeypatch, tmp_path):
    for name in FILES:
        shutil.copy(CASES / "overload_recovered" / name, tmp_path)
    table = tmp_path / "overload.dat"
    table.write_text(table.read_text().replace("v(xdut.vint)", "v(xdut.vout)", 1))
    code, figures = run_main(monkeypatch, tmp_path)
    assert code != 0 and not figures


def test_run_ending_before_the_step_fails():
    run, reference, timing = load("overload_recovered")
    keep = run["time"] < 4.0e-6
    run = {name: column[keep] for name, column in run.items()}
    with pytest.raises(ValueError, match="before the step"):
        overload.overload_figures(run, timing)


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert overload.main() != 0
