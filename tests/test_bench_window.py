# ----------------------------------------------------------------------------
# test_bench_window.py    known-answer tests of the threshold window
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import GRID_SUPPLIES_V, GRID_TEMPS_C
from postrun import load_bench

window = load_bench("window")

ZERO  = 0.48
VQ_V  = 0.187


def table(upper=None, zero_shift=None):
    """Nine points of a symmetric window unless a point is changed."""
    upper = upper or {}
    zero_shift = zero_shift or {}
    rows = {name: [] for name in ("temp_c", "supply_v", "probe_c", *window.COLUMNS)}
    for temp in GRID_TEMPS_C:
        for supply in GRID_SUPPLIES_V:
            zero = ZERO + zero_shift.get((temp, supply), 0.0)
            rows["temp_c"].append(temp)
            rows["supply_v"].append(supply)
            rows["probe_c"].append(temp)
            rows["vth_hi_v"].append(zero + VQ_V + upper.get((temp, supply), 0.0))
            rows["vzero_v"].append(zero)
            rows["vth_lo_v"].append(zero - VQ_V)
            rows["x_v"].append(ZERO)
            rows["vint_v"].append(ZERO)
            rows["gate_top_v"].append(supply - 0.3)
            rows["sink_low_v"].append(0.25)
    return {name: np.array(values) for name, values in rows.items()}


def test_symmetric_window():
    points, summary = window.window(table())
    assert summary["vq_asym_mv"] == pytest.approx(0.0, abs=1e-9)
    assert summary["vzero_x_worst_mv"] == pytest.approx(0.0, abs=1e-9)
    assert summary["source_margin_v"] == pytest.approx(0.3)
    assert summary["sink_margin_v"] == pytest.approx(0.25)
    assert points[(27.0, 1.2)]["vqp_mv"] == pytest.approx(187.0)


def test_worst_point_is_found():
    _, summary = window.window(table(upper={(105.0, 1.32): -0.4e-3},
                                     zero_shift={(-40.0, 1.08): 1.5e-3}))
    assert summary["vq_asym_mv"] == pytest.approx(0.4)
    assert summary["vzero_x_worst_mv"] == pytest.approx(1.5)


def test_threshold_on_the_wrong_side_fails():
    with pytest.raises(ValueError, match="wrong side"):
        window.window(table(upper={(27.0, 1.2): -0.2}))


def test_missing_point_or_column_fails():
    data = {name: values[:-1] for name, values in table().items()}
    with pytest.raises(ValueError, match="nine"):
        window.window(data)
    data = table()
    del data["x_v"]
    with pytest.raises(ValueError, match="x_v"):
        window.window(data)


def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window.main() != 0
