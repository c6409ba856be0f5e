# ----------------------------------------------------------------------------
# test_bench_dump.py    known-answer tests of the dump figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from postrun import load_bench, run_post

dump = load_bench("dump")

# the synthetic events keep their place after the end of INIT
SHIFT = dump.AFTER_INIT_S - 250e-9

VDD_V   = 1.2
X_V     = 0.5
C_R_F   = 0.8e-12
FREEZE  = 1.0e-6 + SHIFT
CLOSE   = 1.01e-6 + SHIFT
RELEASE = 1.09e-6 + SHIFT
TRACK   = 1.10e-6 + SHIFT


def gate(time, rise_s, fall_s, high_v=VDD_V, edge_s=1e-9):
    """A gate pulse with linear edges centred on rise_s and fall_s."""
    rising = np.clip((time - rise_s) / edge_s + 0.5, 0, 1)
    falling = np.clip((fall_s - time) / edge_s + 0.5, 0, 1)
    return high_v * np.minimum(rising, falling)


def event(step_v=0.18, charge_ratio=1.0, slope_v_per_s=2e5, residue_v=0.0, kick_v=0.0, bump_v=0.0,
          turnoff_v=0.0, stop_s=2e-6 + SHIFT, dt_s=0.25e-9):
    """One event: A tracks a ramp, freezes, and a rectangular current carries the charge into X."""
    time = np.arange(0, stop_s + dt_s / 2, dt_s)
    tracked = X_V + step_v + slope_v_per_s * (time - FREEZE)
    plate = tracked.copy()
    held = X_V + step_v + kick_v
    plate[(time >= FREEZE) & (time < CLOSE)] = held
    dumping = (time >= CLOSE) & (time < RELEASE)
    plate[dumping] = X_V + residue_v + (held - X_V - residue_v) * np.exp(-(time[dumping] - CLOSE) / 5e-9)
    plate[(time >= RELEASE) & (time < TRACK)] = X_V + residue_v + turnoff_v
    plate[time >= TRACK] = X_V

    # half a sine of current, read by the probe as flowing out of X
    length = RELEASE - CLOSE
    phase = np.pi * (time[dumping] - CLOSE) / length
    current = np.zeros_like(time)
    current[dumping] = -charge_ratio * C_R_F * step_v * np.pi / (2 * length) * np.sin(phase)

    x = np.full_like(time, X_V)
    x[dumping] += bump_v * np.sin(phase) ** 4

    # the plate draws C_r dA/dt from VINT while it tracks
    tracking = (time < FREEZE) | (time >= TRACK)
    drawn = np.where(tracking, C_R_F * np.gradient(plate, time), 0.0)

    track_gate = VDD_V - gate(time, FREEZE, TRACK)
    dump_gate = gate(time, CLOSE, RELEASE)
    dummy_gate = gate(time, FREEZE + 1e-9, TRACK + 1e-9)
    table = {"time": time, "v(x)": x, "v(xrst.a)": plate, "v(xrst.gt)": track_gate,
             "v(xrst.gd)": dump_gate, "v(xrst.gtd)": dummy_gate, "v(rep)": np.zeros_like(time), "i(vprobe)": current,
             "i(vtrack)": drawn}
    for name in dump.BOOSTED:
        table[name] = np.full_like(time, 1.4)
    return table


def test_exact_charge_reads_zero_error():
    figures = dump.event_figures(event(), VDD_V, C_R_F)
    assert figures["charge_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(180.0, abs=0.01)
    assert figures["dump_ns"] == pytest.approx(80.0, abs=0.5)


def test_excess_charge_reads_positive_in_both_polarities():
    up = dump.event_figures(event(charge_ratio=1.002), VDD_V, C_R_F)
    down = dump.event_figures(event(step_v=-0.18, charge_ratio=1.002, slope_v_per_s=-2e5), VDD_V, C_R_F)
    assert up["charge_error_pct"] == pytest.approx(0.2, abs=0.005)
    assert down["charge_error_pct"] == pytest.approx(0.2, abs=0.005)
    assert down["step_mv"] == pytest.approx(-180.0, abs=0.01)


def test_tracking_capacitance_comes_from_the_tracking_current():
    table = event()
    table["i(vtrack)"] *= 1.25
    figures = dump.event_figures(table, VDD_V, C_R_F)
    assert figures["c_track_ff"] == pytest.approx(1000.0, rel=1e-4)
    assert figures["charge_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_charge_is_judged_against_the_given_capacitance():
    figures = dump.event_figures(event(), VDD_V, 1.25 * C_R_F)
    assert figures["charge_error_pct"] == pytest.approx(-20.0, abs=1e-3)


def test_plate_that_draws_nothing_fails():
    table = event()
    table["i(vtrack)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="draws no charge"):
        dump.event_figures(table, VDD_V, C_R_F)


def test_port_charge_is_added_back():
    table = event(bump_v=0.0)
    table["v(x)"] = table["v(x)"] + np.where(table["time"] > TRACK, 4e-3, 0.0)
    table["i(vprobe)"] += np.where((table["time"] > TRACK) & (table["time"] <= TRACK + 10e-9), 10e-15 * 4e-3 / 10e-9, 0.0)
    plain = dump.event_figures(table, VDD_V, C_R_F)
    corrected = dump.event_figures(table, VDD_V, C_R_F, c_port_f=10e-15)
    assert plain["charge_error_pct"] == pytest.approx(-100 * 40e-18 / (C_R_F * 0.18), rel=0.02)
    assert corrected["charge_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_half_the_charge_reads_minus_fifty_percent():
    figures = dump.event_figures(event(charge_ratio=0.5), VDD_V, C_R_F)
    assert figures["charge_error_pct"] == pytest.approx(-50.0, abs=0.01)


def test_residue_freeze_step_and_excursion():
    figures = dump.event_figures(event(residue_v=0.9e-3, kick_v=-2e-3, bump_v=-8e-3, turnoff_v=-0.7e-3),
                                 VDD_V, C_R_F)
    assert figures["residue_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["turnoff_step_mv"] == pytest.approx(-0.7, abs=1e-3)
    assert figures["freeze_step_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["x_excursion_mv"] == pytest.approx(-8.0, abs=0.05)


def test_run_without_an_event_fails():
    table = event()
    table["v(xrst.gt)"] = np.full_like(table["time"], 1.4)
    with pytest.raises(ValueError, match="freeze"):
        dump.event_figures(table, VDD_V, C_R_F)


def test_run_that_stops_before_settling_fails():
    with pytest.raises(ValueError, match="settled"):
        dump.event_figures(event(stop_s=TRACK + 5e-9), VDD_V, C_R_F)


def test_missing_column_fails():
    table = event()
    del table["i(vprobe)"]
    with pytest.raises(ValueError, match="no column"):
        dump.event_figures(table, VDD_V, C_R_F)


def test_rail_dip_and_gate_undershoot():
    table = event()
    for name in dump.BOOSTED:
        table[name] = np.full_like(table["time"], VDD_V + 0.2)
    table["v(xrst.vbd)"][(table["time"] > (1.2e-6 + SHIFT)) & (table["time"] < (1.3e-6 + SHIFT))] = VDD_V - 0.03
    table["v(xrst.gd)"][(table["time"] > (1.4e-6 + SHIFT)) & (table["time"] < (1.5e-6 + SHIFT))] = -0.01
    rail, gate_v = dump.forward_bias_v(table, VDD_V)
    assert rail == pytest.approx(0.03, abs=1e-9)
    assert gate_v == pytest.approx(0.01, abs=1e-9)


def test_no_dip_reads_zero():
    table = event()
    assert dump.forward_bias_v(table, VDD_V) == (0.0, 0.0)


def test_repeat_pulses_are_counted():
    table = event()
    table["v(rep)"][(table["time"] > (1.5e-6 + SHIFT)) & (table["time"] < (1.6e-6 + SHIFT))] = VDD_V
    assert dump.repeat_pulses(table, VDD_V) == 1


def burst(repeat_windows):
    """Four dumps of 80 ns every 120 ns from 0.5 us, with REP high over the given windows."""
    time = np.arange(0, (1.2e-6 + SHIFT), 0.25e-9)
    dmp = np.zeros_like(time)
    for start in (0.5e-6 + SHIFT) + 120e-9 * np.arange(4):
        dmp += gate(time, start, start + 80e-9)
    rep = np.zeros_like(time)
    for rise, fall in repeat_windows:
        rep += gate(time, rise, fall)
    return {"time": time, "v(dmp)": dmp, "v(rep)": rep}


def test_repeats_inside_dumps_are_clean():
    windows = [((0.5e-6 + SHIFT) + 120e-9 * k + 3e-9, (0.5e-6 + SHIFT) + 120e-9 * k + 78e-9) for k in (1, 2, 3)]
    figures = dump.burst_figures(burst(windows), VDD_V)
    assert figures == {"burst_dumps": 4, "burst_repeats": 3, "burst_stray_repeats": 0}


def test_repeat_between_dumps_is_stray():
    figures = dump.burst_figures(burst([((0.5e-6 + SHIFT) + 90e-9, (0.5e-6 + SHIFT) + 110e-9)]), VDD_V)
    assert figures["burst_repeats"] == 1
    assert figures["burst_stray_repeats"] == 1


def test_glitch_and_second_pulse_are_stray():
    first = (0.5e-6 + SHIFT) + 120e-9
    figures = dump.burst_figures(burst([(first + 3e-9, first + 30e-9), (first + 40e-9, first + 70e-9),
                                        (first + 120e-9 + 10e-9, first + 120e-9 + 10.5e-9)]), VDD_V)
    assert figures["burst_repeats"] == 3
    assert figures["burst_stray_repeats"] == 2


def test_burst_without_dumps_fails():
    table = burst([])
    table["v(dmp)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="fewer than two dumps"):
        dump.burst_figures(table, VDD_V)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows) + "\n")


def test_post_step_prints_both_polarities(tmp_path, monkeypatch):
    write(tmp_path / "dump_up.dat", event(charge_ratio=1.001))
    write(tmp_path / "dump_dn.dat", event(step_v=-0.18, charge_ratio=0.999, slope_v_per_s=-2e5))
    write(tmp_path / "dump_burst.dat", burst([((0.5e-6 + SHIFT) + 123e-9, (0.5e-6 + SHIFT) + 198e-9)]))
    (tmp_path / "dump_caps.dat").write_text(f"row c_r c_int c_plate c_port\n0 {C_R_F} {C_R_F} {C_R_F} 1e-14\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD_V))
    code, figures = run_post(monkeypatch, dump, tmp_path)
    assert code == 0
    assert figures["charge_error_up_pct"] == pytest.approx(0.1, abs=0.005)
    assert figures["charge_error_dn_pct"] == pytest.approx(-0.1, abs=0.005)
    assert figures["repeat_pulses"] == 0
    assert figures["burst_repeats"] == 1


def test_post_step_fails_on_a_garbled_table(tmp_path, monkeypatch):
    write(tmp_path / "dump_up.dat", event())
    (tmp_path / "dump_dn.dat").write_text("time v(x)\n0 0.5x\n")
    (tmp_path / "dump_caps.dat").write_text(f"row c_r c_int c_plate c_port\n0 {C_R_F} {C_R_F} {C_R_F} 1e-14\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD_V))
    code, figures = run_post(monkeypatch, dump, tmp_path)
    assert code == 1
    assert figures == {}
