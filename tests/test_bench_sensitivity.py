# ----------------------------------------------------------------------------
# test_bench_sensitivity.py    known-answer tests of the sensitivity drift
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from postrun import load_bench, run_post

sensitivity = load_bench("sensitivity")

VDD_V   = 1.2
EDGE_S  = 1e-12
PULSE_S = 20e-9
FIRST_S = 1.3e-6


def event_times(period_s, periods, first_s=FIRST_S):
    return first_s + period_s * np.arange(periods + 1)


def write_run(folder, place, signal_uv, times_s, column=None):
    """Event line as 20 ns pulses whose rising edges cross 0.6 V at times_s."""
    column = column or ("v(ev_up)" if signal_uv > 0 else "v(ev_dn)")
    time = [0.0]
    level = [0.0]
    for start in times_s:
        time += [start - EDGE_S, start + EDGE_S, start + PULSE_S - EDGE_S, start + PULSE_S + EDGE_S]
        level += [0.0, VDD_V, VDD_V, 0.0]
    time.append(times_s[-1] + 2 * PULSE_S)
    level.append(0.0)

    other = "v(ev_dn)" if column == "v(ev_up)" else "v(ev_up)"
    lines = [f"time {column} {other}"]
    lines += [f"{t:.15e} {v:.6e} 0.0" for t, v in zip(time, level)]
    (folder / f"sensitivity_p{place}.s{signal_uv}.dat").write_text("\n".join(lines) + "\n")


def write_place(folder, place, rate_pos_hz, rate_neg_hz, periods=2):
    write_run(folder, place, 500, event_times(1 / rate_pos_hz, periods))
    write_run(folder, place, -500, event_times(1 / rate_neg_hz, periods))


def run_main(monkeypatch, folder):
    return run_post(monkeypatch, sensitivity, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_drift_from_rates(monkeypatch, tmp_path):
    # 2.1 MHz against 2.0 MHz over 1000 uV: 2100 and 2000 Hz per uV
    write_place(tmp_path, 1, 1.0e6, 1.1e6)
    write_place(tmp_path, 2, 1.0e6, 1.0e6)
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["point_hz_per_uv"] == pytest.approx(2100, rel=1e-9)
    assert figures["reference_hz_per_uv"] == pytest.approx(2000, rel=1e-9)
    assert figures["drift_pct"] == pytest.approx(5, rel=1e-6)
    assert figures["period_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["stray_events"] == 0


def test_drift_below_reference(monkeypatch, tmp_path):
    write_place(tmp_path, 1, 0.95e6, 0.95e6)
    write_place(tmp_path, 2, 1.0e6, 1.0e6)
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["drift_pct"] == pytest.approx(5, rel=1e-6)


def test_first_event_is_the_time_origin(monkeypatch, tmp_path):
    # a late first event would read a 2 % longer period if it were skipped wrongly
    times = event_times(1e-6, 4)
    write_run(tmp_path, 1, 500, times)
    assert sensitivity.run_rate(tmp_path, 1, 500)[0] == pytest.approx(1e6, rel=1e-9)


def test_edge_while_init_is_held_is_not_an_event(tmp_path):
    times = np.concatenate(([100e-9], event_times(1e-6, 2)))
    write_run(tmp_path, 1, 500, times)
    assert sensitivity.run_rate(tmp_path, 1, 500)[0] == pytest.approx(1e6, rel=1e-9)


def test_worst_spread_of_either_place(monkeypatch, tmp_path):
    long_run = event_times(1e-6, 12)
    long_run[-1] += 2e-9
    for first, second in ((1, 2), (2, 1)):
        write_run(tmp_path, first, 500, long_run)
        write_run(tmp_path, first, -500, event_times(1e-6, 2))
        write_place(tmp_path, second, 1e6, 1e6)
        code, figures = run_main(monkeypatch, tmp_path)
        assert code == 0
        assert figures["period_spread_pct"] == pytest.approx(100 * 2e-9 / (1e-6 + 2e-9 / 12), rel=1e-6)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_short_run_with_spread_fails(monkeypatch, tmp_path):
    times = event_times(1e-6, 2)
    times[-1] += 2e-9
    write_run(tmp_path, 1, 500, times)
    with pytest.raises(ValueError, match="stopped after 2 periods"):
        sensitivity.run_rate(tmp_path, 1, 500)


def test_doubled_events_in_a_short_run_fail(tmp_path):
    # a stray second event 94 ns after each real one repeats with two periods
    times = np.sort(np.concatenate((event_times(1034e-9, 1), event_times(1034e-9, 1) + 94e-9)))
    write_run(tmp_path, 1, 500, times)
    with pytest.raises(ValueError, match="stopped after 3 periods"):
        sensitivity.run_rate(tmp_path, 1, 500)


def test_events_on_the_quiet_line_are_counted(monkeypatch, tmp_path):
    write_place(tmp_path, 1, 1e6, 1e6)
    write_place(tmp_path, 2, 1e6, 1e6)
    path = tmp_path / "sensitivity_p1.s500.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = row[1]
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["stray_events"] == 3
    assert figures["drift_pct"] == pytest.approx(0, abs=1e-6)


def test_swapped_event_line_fails(tmp_path):
    write_run(tmp_path, 1, 500, event_times(1e-6, 2), column="v(ev_dn)")
    with pytest.raises(ValueError):
        sensitivity.run_rate(tmp_path, 1, 500)


def test_too_few_events_fail(tmp_path):
    write_run(tmp_path, 1, -500, event_times(1e-6, 1))
    with pytest.raises(ValueError, match="at least 2 needed"):
        sensitivity.run_rate(tmp_path, 1, -500)


def test_missing_run_fails(monkeypatch, tmp_path):
    write_place(tmp_path, 1, 1e6, 1e6)
    write_run(tmp_path, 2, 500, event_times(1e-6, 2))
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 1
    assert figures == {}


def test_garbled_run_fails(monkeypatch, tmp_path):
    write_place(tmp_path, 1, 1e6, 1e6)
    write_place(tmp_path, 2, 1e6, 1e6)
    path = tmp_path / "sensitivity_p2.s-500.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 1
    assert figures == {}


def test_folder_not_set_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sensitivity.main() == 1
