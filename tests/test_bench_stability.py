# ----------------------------------------------------------------------------
# test_bench_stability.py    known-answer tests of the loop margins
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from bobbridge.measure import read_table
from postrun import load_bench, run_post

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

GAIN    = 1000.0
POLE_1  = 1e3
POLE_2  = 1e6

stability = load_bench("stability")

LOOPS = stability.CTIA_LOOPS + stability.BIAS_LOOPS


def textbook(gain):
    """Phase margin and unity frequency of gain / ((1 + s/p1) (1 + s/p2))."""
    def excess(log_f):
        f = math.exp(log_f)
        return math.log(gain) - 0.5 * math.log((1 + (f / POLE_1) ** 2) * (1 + (f / POLE_2) ** 2))
    unity = math.exp(brentq(excess, math.log(1.0), math.log(1e9)))
    return 180 - math.degrees(math.atan(unity / POLE_1) + math.atan(unity / POLE_2)), unity


def second_order():
    table = read_table(CASES / "loop_second_order.txt")
    return table["frequency"], table["t_re"] + 1j * table["t_im"]


def injections(ratio):
    """Voltage and current injection ratios that give the return ratio T.

    Tv = 2 T + 1 is chosen and Ti = (1 + 2 T + T Tv) / (Tv - T) solves
    Middlebrook's formula for it.
    """
    t_voltage = 2 * ratio + 1
    t_current = (1 + 2 * ratio + ratio * t_voltage) / (t_voltage - ratio)
    return t_voltage, t_current


def write_table(folder, freq, ratios):
    names = ["frequency"] + [f"{loop}_{kind}_{part}" for loop in LOOPS
                             for kind in ("tv", "ti") for part in ("re", "im")]
    columns = [freq]
    for loop in LOOPS:
        for part in injections(ratios[loop]):
            columns += [part.real, part.imag]
    rows = np.column_stack(columns)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n"
    (folder / "stability.dat").write_text(text)


def write_netlists(folder, integrator_width="8u", split_gate="G"):
    cells = (CASES / "stability_cells.spice").read_text()
    (folder / "cells.spice").write_text(cells.replace("w=8u l=2u", f"w={integrator_width} l=2u", 1))
    deck = (CASES / "stability_splits.spice").read_text()
    (folder / "run.sp").write_text(deck.replace("XM1 VINT G ", f"XM1 VINT {split_gate} "))


def bilateral_loop(freq):
    """Bode's return ratio of a transconductor and the double-injection ratios of a break.

    Node a drives a transconductor gm that draws current out of node b. Each
    node has R and C to ground and R_F with C_F couples b back to a, both
    ways. The break lies between node a (forward) and the end of the
    coupling (return).
    """
    gm, r_a, c_a, r_b, c_b, r_f, c_f = 1e-3, 1e6, 2e-12, 2e5, 5e-13, 1e6, 1e-12
    exact, t_voltage, t_current = [], [], []
    for f in freq:
        s = 2j * np.pi * f
        y_a, y_b, y_f = 1 / r_a + s * c_a, 1 / r_b + s * c_b, 1 / r_f + s * c_f

        # unknowns v_a, v_b and the probe current i from the coupling into
        # node a, with the return end at v_a + probe
        def solve(probe_volts, injected_amps, control_closed=True):
            matrix = np.array([[y_a, 0, -1],
                               [-y_f + (gm if control_closed else 0), y_b + y_f, 0],
                               [-y_f, y_f, -1]], dtype=complex)
            rhs = np.array([injected_amps, y_f * probe_volts - (0 if control_closed else gm),
                            y_f * probe_volts], dtype=complex)
            return np.linalg.solve(matrix, rhs)

        v_a, _, _ = solve(0, 0, control_closed=False)
        exact.append(-v_a)
        v_a, _, _ = solve(1, 0)
        t_voltage.append(-(v_a + 1) / v_a)
        _, _, current = solve(0, 1)
        t_current.append(-current / (current + 1))
    return np.array(exact), np.array(t_voltage), np.array(t_current)


def run_main(monkeypatch, folder):
    return run_post(monkeypatch, stability, folder)


# ----------------------------------------------------------------------------
# loop_margin
# ----------------------------------------------------------------------------

def test_second_order_margin():
    freq, ratio = second_order()
    margin, unity = stability.loop_margin(freq, ratio)
    expected_margin, expected_unity = textbook(GAIN)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_doubled_gain_moves_margin():
    freq, ratio = second_order()
    margin, unity = stability.loop_margin(freq, 2 * ratio)
    expected_margin, expected_unity = textbook(2 * GAIN)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert textbook(GAIN)[0] - expected_margin > 5


def test_swapped_sign_is_unstable():
    freq, ratio = second_order()
    margin, _ = stability.loop_margin(freq, -ratio)
    assert margin < 0


def test_leading_phase_crossing_counts():
    # one zero at DC: |T| rises through one at +90 deg before falling again
    freq = np.logspace(0, 9, 181)
    s = 2j * np.pi * freq
    ratio = (s / (2 * np.pi * 10)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    margin, unity = stability.loop_margin(freq, ratio)
    assert margin == pytest.approx(90, abs=1)
    assert 5 < unity < 2e8


def test_low_gain_has_no_crossing():
    freq, ratio = second_order()
    assert stability.loop_margin(freq, ratio / (2 * GAIN)) == (None, None)
    assert stability.peak_db(ratio / (2 * GAIN)) == pytest.approx(-20 * math.log10(2), abs=0.01)


def test_sweep_ending_above_unity_fails():
    freq, ratio = second_order()
    with pytest.raises(ValueError, match="above unity"):
        stability.loop_margin(freq[:60], ratio[:60])


def test_bad_input_fails():
    freq, ratio = second_order()
    with pytest.raises(ValueError):
        stability.loop_margin(freq[::-1], ratio)
    with pytest.raises(ValueError):
        stability.loop_margin(freq, np.where(freq > 1e5, np.nan, ratio))


# ----------------------------------------------------------------------------
# return_ratio
# ----------------------------------------------------------------------------

def test_double_injection_matches_bode():
    freq = np.logspace(2, 9, 29)
    exact, t_voltage, t_current = bilateral_loop(freq)
    assert np.abs(exact[0]) > 10
    assert np.allclose(stability.return_ratio(t_voltage, t_current), exact, rtol=1e-9)
    # the voltage injection alone misses the loading of the coupling on node a
    assert not np.allclose(-t_voltage, exact, rtol=0.05)


def test_double_injection_catches_factor_and_sign():
    freq = np.logspace(2, 9, 29)
    exact, t_voltage, t_current = bilateral_loop(freq)
    ratio = stability.return_ratio(t_voltage, t_current)
    assert not np.allclose(ratio, 2 * exact, rtol=0.1)
    assert not np.allclose(stability.return_ratio(-t_voltage, -t_current), exact, rtol=0.1)


def test_injection_round_trip():
    freq, ratio = second_order()
    assert np.allclose(stability.return_ratio(*injections(ratio)), ratio, rtol=1e-9)


def test_bad_injections_fail():
    with pytest.raises(ValueError):
        stability.return_ratio(np.ones(3), np.ones(4))
    with pytest.raises(ValueError):
        stability.return_ratio(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(ValueError):
        stability.return_ratio(np.array([-1.0]), np.array([-1.0]))


# ----------------------------------------------------------------------------
# check_split
# ----------------------------------------------------------------------------

def split_cells(tmp_path, **changes):
    write_netlists(tmp_path, **changes)
    text = (tmp_path / "cells.spice").read_text() + (tmp_path / "run.sp").read_text()
    return stability.read_subcircuits(text)


def test_split_copy_matches(tmp_path):
    cells = split_cells(tmp_path)
    for split in stability.SPLITS:
        stability.check_split(cells, *split)


def test_split_copy_of_an_old_cell_fails(tmp_path):
    cells = split_cells(tmp_path, integrator_width="16u")
    with pytest.raises(ValueError, match="differs"):
        stability.check_split(cells, *stability.SPLITS[0])


def test_split_copy_without_the_break_fails(tmp_path):
    cells = split_cells(tmp_path, split_gate="X")
    with pytest.raises(ValueError):
        stability.check_split(cells, *stability.SPLITS[0])


def test_split_copy_missing_fails(tmp_path):
    cells = split_cells(tmp_path)
    del cells["bias_split"]
    with pytest.raises(ValueError, match="not in the deck"):
        stability.check_split(cells, *stability.SPLITS[1])


def test_continuation_line_fails():
    with pytest.raises(ValueError):
        stability.read_subcircuits(".subckt a x y\nR1 x y\n+ 1k\n.ends\n")


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["track", "dump"])
def test_worst_state_either_order(monkeypatch, tmp_path, slow):
    freq, ratio = second_order()
    ratios = {loop: ratio / (2 * GAIN) for loop in LOOPS}
    ratios["track"] = ratio
    ratios["dump"] = ratio
    ratios[slow] = 2 * ratio
    write_table(tmp_path, freq, ratios)
    write_netlists(tmp_path)
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(textbook(2 * GAIN)[0], abs=0.5)
    assert figures[f"pm_{slow}_deg"] == pytest.approx(textbook(2 * GAIN)[0], abs=0.5)
    other = "dump" if slow == "track" else "track"
    assert figures[f"pm_{other}_deg"] == pytest.approx(textbook(GAIN)[0], abs=0.5)
    assert "peak_init_db" in figures and "peak_tail_db" in figures


@pytest.mark.parametrize("weak", ["track", "tail"])
def test_worst_loop_either_kind(monkeypatch, tmp_path, weak):
    freq, ratio = second_order()
    ratios = {loop: ratio for loop in LOOPS}
    ratios[weak] = 2 * ratio
    write_table(tmp_path, freq, ratios)
    write_netlists(tmp_path)
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(textbook(2 * GAIN)[0], abs=0.5)
    assert figures[f"pm_{weak}_deg"] == pytest.approx(textbook(2 * GAIN)[0], abs=0.5)


def test_no_ctia_crossing_fails(monkeypatch, tmp_path):
    freq, ratio = second_order()
    write_table(tmp_path, freq, {loop: ratio / (2 * GAIN) for loop in LOOPS})
    write_netlists(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_stale_split_in_main_fails(monkeypatch, tmp_path):
    freq, ratio = second_order()
    write_table(tmp_path, freq, {loop: ratio for loop in LOOPS})
    write_netlists(tmp_path, integrator_width="16u")
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_missing_file_fails(monkeypatch, tmp_path):
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0
    write_netlists(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_missing_column_fails(monkeypatch, tmp_path):
    freq, ratio = second_order()
    write_table(tmp_path, freq, {loop: ratio for loop in LOOPS})
    write_netlists(tmp_path)
    text = (tmp_path / "stability.dat").read_text().replace("tail_ti_im", "tail_ti_xx")
    (tmp_path / "stability.dat").write_text(text)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_garbled_table_fails(monkeypatch, tmp_path):
    freq, ratio = second_order()
    write_table(tmp_path, freq, {loop: ratio for loop in LOOPS})
    write_netlists(tmp_path)
    lines = (tmp_path / "stability.dat").read_text().splitlines()
    lines[5] = lines[5][: len(lines[5]) // 2]
    (tmp_path / "stability.dat").write_text("\n".join(lines) + "\n")
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


# ----------------------------------------------------------------------------
# Generated split copies
# ----------------------------------------------------------------------------

CELL_TEXT = """** sch_path: cell
.subckt bb_bias VDD VSS IREF VN
*.PININFO VDD:B VSS:B
XMT5 ts td VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 m=1
XMT4 td IREF ts ts sg13_lv_pmos w=700u l=3u ng=35 m=1
.ends
"""


def test_generated_copy_passes_its_check():
    copy = stability.split_copy(CELL_TEXT, "bias_split", "bb_bias", "xmt5", ("td", "tg"), "td", "tg")
    cells = stability.read_subcircuits(CELL_TEXT + copy)
    stability.check_split(cells, "bias_split", "bb_bias", "xmt5", ("td", "tg"), "td", "tg")
    assert "XMT5 ts tg VDD" in copy
    assert "XMT4 td IREF ts" in copy


def test_generated_copy_of_a_moved_gate_fails():
    moved = CELL_TEXT.replace("XMT5 ts td", "XMT5 ts ts")
    with pytest.raises(ValueError):
        stability.split_copy(moved, "bias_split", "bb_bias", "xmt5", ("td", "tg"), "td", "tg")


def test_generated_copy_of_a_missing_cell_fails():
    with pytest.raises(ValueError):
        stability.split_copy(CELL_TEXT, "ctia_split", "bb_integrator", "xm1", ("g",), "x", "g")
