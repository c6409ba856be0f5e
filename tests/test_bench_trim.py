# ----------------------------------------------------------------------------
# test_bench_trim.py    known-answer tests of the trim figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from postrun import load_bench, run_post

trim = load_bench("trim")

MID_A  = 100e-6
STEP   = 3e-4


def currents(step=STEP):
    """A straight DAC with steps of a given share of the mid-code current."""
    return MID_A * (1 + step * (np.arange(128) - 64))


def write_table(folder, codes, values, names=("code", "i_sens")):
    lines = [" ".join(names)]
    lines += [f"{code:.10e} {value:.10e}" for code, value in zip(codes, values)]
    (folder / "trim.dat").write_text("\n".join(lines) + "\n")


def run_main(monkeypatch, folder):
    return run_post(monkeypatch, trim, folder)


def test_straight_dac(monkeypatch, tmp_path):
    write_table(tmp_path, np.arange(128), currents())
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["span_up_pct"] == pytest.approx(63 * 100 * STEP, rel=1e-6)
    assert figures["span_down_pct"] == pytest.approx(64 * 100 * STEP, rel=1e-6)
    assert figures["min_step_pct"] == pytest.approx(100 * STEP, rel=1e-6)
    assert figures["max_step_pct"] == pytest.approx(100 * STEP, rel=1e-6)


def test_codes_in_either_order(monkeypatch, tmp_path):
    values = currents()
    values[90] += 0.5 * STEP * MID_A
    write_table(tmp_path, np.arange(128), values)
    _, upward = run_main(monkeypatch, tmp_path)
    write_table(tmp_path, np.arange(127, -1, -1), values[::-1])
    _, downward = run_main(monkeypatch, tmp_path)
    assert upward == pytest.approx(downward, rel=1e-9)
    assert upward["max_step_pct"] == pytest.approx(150 * STEP, rel=1e-6)
    assert upward["min_step_pct"] == pytest.approx(50 * STEP, rel=1e-6)


def test_falling_step_reads_negative(monkeypatch, tmp_path):
    values = currents()
    values[[90, 91]] = values[[91, 90]]
    write_table(tmp_path, np.arange(128), values)
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["min_step_pct"] == pytest.approx(-100 * STEP, rel=1e-6)
    assert figures["max_step_pct"] == pytest.approx(200 * STEP, rel=1e-6)


def test_missing_code_fails(monkeypatch, tmp_path):
    write_table(tmp_path, np.arange(127), currents()[:127])
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 1
    assert figures == {}


def test_missing_column_fails(monkeypatch, tmp_path):
    write_table(tmp_path, np.arange(128), currents(), names=("code", "i_ref"))
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 1
    assert figures == {}


def test_missing_table_fails(monkeypatch, tmp_path):
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 1
    assert figures == {}


def test_garbled_table_fails(monkeypatch, tmp_path):
    write_table(tmp_path, np.arange(128), currents())
    path = tmp_path / "trim.dat"
    path.write_text(path.read_text().replace("e-05", "x-05", 1))
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 1
    assert figures == {}
