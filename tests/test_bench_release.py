# ----------------------------------------------------------------------------
# test_bench_release.py    known-answer tests of the release figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest
from postrun import load_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

release = load_bench("release")

VDD_V = 1.2


def run(ends_s, offsets_v, length_s=80e-9, stop_s=6e-6, step_s=0.5e-9):
    """Dumps that end at ends_s, with X stepped below V_zero by each offset after its dump."""
    time = np.arange(0, stop_s + step_s / 2, step_s)
    gate = np.zeros_like(time)
    x = np.full_like(time, 0.5)
    for end, offset in zip(ends_s, offsets_v):
        gate[(time >= end - length_s) & (time < end)] = VDD_V
        x[time >= end - length_s / 2] = 0.5 - offset
    return {"time": time, "v(xdut.dmp)": gate, "v(xdut.vzero)": np.full_like(time, 0.5),
            "v(xdut.x)": x}


ENDS = [1e-6, 2e-6, 3e-6, 4e-6]


def test_offsets_at_each_release():
    offsets = release.release_offsets(run(ENDS, [1e-4, -2e-4, 3e-4, 0.0]), VDD_V)
    assert offsets == pytest.approx([1e-4, -2e-4, 3e-4, 0.0], abs=1e-9)


def test_mean_least_and_greatest_in_millivolts():
    figures = release.release_figures("full", run(ENDS, [1e-4, -2e-4, 3e-4, 0.0]), VDD_V)
    assert figures["releases_full"] == 4
    assert figures["vzero_x_mean_full"] == pytest.approx(0.05, abs=1e-6)
    assert figures["vzero_x_min_full"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["vzero_x_max_full"] == pytest.approx(0.3, abs=1e-6)


def test_order_of_extremes_does_not_matter():
    figures = release.release_figures("quarter", run(ENDS, [3e-4, 0.0, -2e-4, 1e-4]), VDD_V)
    assert figures["vzero_x_min_quarter"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["vzero_x_max_quarter"] == pytest.approx(0.3, abs=1e-6)


def test_sign_is_v_zero_minus_x():
    figures = release.release_figures("full", run(ENDS, [1e-3] * 4), VDD_V)
    assert figures["vzero_x_mean_full"] == pytest.approx(1.0, abs=1e-6)


def test_too_few_releases_fail():
    with pytest.raises(ValueError, match="releases"):
        release.release_figures("quarter", run(ENDS[:2], [0.0, 0.0]), VDD_V)


def test_missing_column_fails():
    table = run(ENDS, [0.0] * 4)
    del table["v(xdut.vzero)"]
    with pytest.raises(ValueError, match="no column"):
        release.release_offsets(table, VDD_V)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "release.dat"
    path.write_text("time v(xdut.dmp) v(xdut.vzero) v(xdut.x)\n0 0 0.5 0.5\n1e-9 0 0.5x 0.5\n")
    with pytest.raises(ValueError):
        release.read_table(path)
