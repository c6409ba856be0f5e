# ----------------------------------------------------------------------------
# test_bench_stability.py    known-answer tests of the loop margins
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from bobbridge.measure import read_table

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

GAIN    = 1000.0
POLE_1  = 1e3
POLE_2  = 1e6

spec = importlib.util.spec_from_file_location("stability_post", ROOT / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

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


def write_table(folder, freq, ratios):
    names = ["frequency"] + [f"{loop}_{part}" for loop in LOOPS for part in ("re", "im")]
    rows = [[f] + [x for loop in LOOPS for x in (ratios[loop][i].real, ratios[loop][i].imag)]
            for i, f in enumerate(freq)]
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n"
    (folder / "stability.dat").write_text(text)


def run_main(monkeypatch, folder):
    figures = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(stability, "emit", lambda name, value: figures.__setitem__(name, value))
    return stability.main(), figures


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
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(textbook(2 * GAIN)[0], abs=0.5)
    assert figures[f"pm_{slow}_deg"] == pytest.approx(textbook(2 * GAIN)[0], abs=0.5)
    assert "peak_init_db" in figures and "pm_bias_deg" not in figures


def test_missing_file_fails(monkeypatch, tmp_path):
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_missing_column_fails(monkeypatch, tmp_path):
    freq, ratio = second_order()
    write_table(tmp_path, freq, {loop: ratio for loop in LOOPS})
    text = (tmp_path / "stability.dat").read_text().replace("mirror_im", "mirror_xx")
    (tmp_path / "stability.dat").write_text(text)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0
