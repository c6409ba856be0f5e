# ----------------------------------------------------------------------------
# test_bench_gain_law.py    known-answer tests of the G_m and V_q law
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import GRID_SUPPLIES_V, GRID_TEMPS_C, grid_point_name
from postrun import load_bench

gain_law = load_bench("gain_law")

GM_S  = 300e-6
VQ_V  = 0.18
ZERO  = 0.48
IB_A  = 100e-6


def table(gm_scale=None, vq_pos_scale=None):
    """Nine points with G_m and V_q flat unless a point is scaled."""
    gm_scale = gm_scale or {}
    vq_pos_scale = vq_pos_scale or {}
    rows = {name: [] for name in ("temp_c", "supply_v", "probe_c", *gain_law.COLUMNS)}
    for temp in GRID_TEMPS_C:
        for supply in GRID_SUPPLIES_V:
            gm = GM_S * gm_scale.get((temp, supply), 1.0)
            vq_pos = VQ_V * vq_pos_scale.get((temp, supply), 1.0)
            # a positive input draws current out of X
            rows["temp_c"].append(temp)
            rows["supply_v"].append(supply)
            rows["probe_c"].append(temp)
            rows["i_pos_a"].append(-gm * gain_law.SIGNAL_V)
            rows["i_neg_a"].append(gm * gain_law.SIGNAL_V)
            rows["vth_hi_v"].append(ZERO + vq_pos)
            rows["vzero_v"].append(ZERO)
            rows["vth_lo_v"].append(ZERO - VQ_V)
            rows["itail_a"].append(23e-6)
            rows["ib_a"].append(IB_A)
    return {name: np.array(values) for name, values in rows.items()}


def test_flat_law():
    points, summary = gain_law.gain_law(table())
    assert points[(27.0, 1.2)]["gm_us"] == pytest.approx(300)
    assert points[(27.0, 1.2)]["vqp_mv"] == pytest.approx(180)
    assert summary["law_ref_us_per_mv"] == pytest.approx(300 / 180)
    assert summary["law_drift_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("high, low", [(1.03, 0.98), (1.02, 0.96)])
def test_worst_point_either_sign(high, low):
    scale = {(105.0, 1.2): high, (-40.0, 1.2): low}
    _, summary = gain_law.gain_law(table(gm_scale=scale))
    worst = 100 * max(high - 1, 1 - low)
    assert summary["law_drift_pct"] == pytest.approx(worst)
    assert summary["law_temp_drift_pct"] == pytest.approx(worst)
    assert summary["law_supply_drift_pct"] == pytest.approx(0, abs=1e-9)


def test_supply_drift_and_asymmetry():
    _, summary = gain_law.gain_law(table(vq_pos_scale={(27.0, 1.08): 1.1}))
    # V_q is the mean of the two sides, so 10 % on one side is 5 %
    assert summary["law_supply_drift_pct"] == pytest.approx(100 * (1 - 1 / 1.05))
    assert summary["vq_asym_mv"] == pytest.approx(18)


def test_inverted_sign_fails():
    data = table()
    data["i_pos_a"], data["i_neg_a"] = data["i_neg_a"], data["i_pos_a"]
    with pytest.raises(ValueError, match="out of X"):
        gain_law.gain_law(data)


def test_wrong_temperature_fails():
    data = table()
    data["probe_c"][0] = 27.0
    with pytest.raises(ValueError, match="temperature"):
        gain_law.gain_law(data)


def test_missing_point_or_column_fails():
    data = {name: values[:-1] for name, values in table().items()}
    with pytest.raises(ValueError, match="nine"):
        gain_law.gain_law(data)
    data = table()
    del data["vth_lo_v"]
    with pytest.raises(ValueError, match="vth_lo_v"):
        gain_law.gain_law(data)


def test_point_names():
    assert grid_point_name(-40.0, 1.08) == "m40_108"
    assert grid_point_name(105.0, 1.32) == "105_132"


def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_law.main() != 0
