# ----------------------------------------------------------------------------
# test_bench_centring.py    known-answer tests of the window centring figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from postrun import load_bench, run_post

centring = load_bench("centring")

START = 4.0e-6
REST  = 0.48
HIGH  = 1.2


def record(upper=0.187, lower=0.186, up_at=5.0e-6, down_at=6.0e-6, sag=0.006):
    """VINT ramps to each threshold while X sags by sag during each ramp."""
    time = np.linspace(0.0, 7.0e-6, 70001)
    vint = np.full_like(time, REST)
    x = np.full_like(time, REST)
    rise = (time > START) & (time <= up_at)
    vint[rise] = REST + upper * (time[rise] - START) / (up_at - START)
    x[rise] = REST - sag * (time[rise] - START) / (up_at - START)
    fall = (time > up_at + 0.2e-6) & (time <= down_at)
    span = down_at - up_at - 0.2e-6
    vint[fall] = REST - lower * (time[fall] - up_at - 0.2e-6) / span
    x[fall] = REST + sag * (time[fall] - up_at - 0.2e-6) / span
    up = np.where((time >= up_at) & (time < up_at + 60e-9), HIGH, 0.0)
    down = np.where((time >= down_at) & (time < down_at + 60e-9), HIGH, 0.0)
    return {"time": time, "error": vint - x, "v(xdut.x)": x, "window": np.full_like(time, 0.1865),
            "v(xdut.cmp_up)": up, "v(xdut.cmp_dn)": down}


def test_known_thresholds():
    figures = centring.thresholds(record(), START)
    assert figures["upper_mv"] == pytest.approx(187.0, abs=0.02)
    assert figures["lower_mv"] == pytest.approx(186.0, abs=0.02)
    assert figures["asymmetry_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["window_mv"] == pytest.approx(186.5)


def test_sign_follows_the_wider_threshold():
    figures = centring.thresholds(record(upper=0.1862, lower=0.1868), START)
    assert figures["asymmetry_mv"] == pytest.approx(-0.6, abs=0.02)


def test_moving_x_is_not_read_as_threshold():
    still = centring.thresholds(record(sag=0.0), START)
    moving = centring.thresholds(record(sag=0.006), START)
    assert moving["asymmetry_mv"] == pytest.approx(still["asymmetry_mv"], abs=0.02)


def test_lower_edge_first_fails():
    with pytest.raises(ValueError, match="before the upper"):
        centring.thresholds(record(up_at=6.0e-6, down_at=5.0e-6), START)


def test_missing_edge_fails():
    table = record()
    table["v(xdut.cmp_dn)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="never fires"):
        centring.thresholds(table, START)


def test_missing_column_fails():
    table = record()
    del table["v(xdut.x)"]
    with pytest.raises(ValueError, match="lacks"):
        centring.thresholds(table, START)


def test_missing_file_fails(monkeypatch, tmp_path):
    code, figures = run_post(monkeypatch, centring, tmp_path)
    assert code == 1
    assert figures == {}


def test_garbled_file_fails(monkeypatch, tmp_path):
    (tmp_path / "centring.dat").write_text("time error\n1e-9 oops\n")
    code, figures = run_post(monkeypatch, centring, tmp_path)
    assert code == 1
    assert figures == {}
