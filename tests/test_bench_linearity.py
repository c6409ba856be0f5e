# ----------------------------------------------------------------------------
# test_bench_linearity.py    known-answer tests of the linearity figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest
from postrun import load_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

linearity = load_bench("linearity")

VDD_V = 1.2


def train(period_s, polarity, start_s=0.5e-6, stop_s=linearity.RUN_END_S, step_s=1e-9):
    """Event train of one polarity with 80 ns pulses at a fixed period."""
    time = np.arange(0, stop_s + step_s / 2, step_s)
    pulses = np.zeros_like(time)
    for start in np.arange(start_s, stop_s - 100e-9, period_s):
        pulses[(time >= start) & (time < start + 80e-9)] = VDD_V
    quiet = np.zeros_like(time)
    if polarity > 0:
        return {"time": time, "v(ev_up)": pulses, "v(ev_dn)": quiet}
    return {"time": time, "v(ev_up)": quiet, "v(ev_dn)": pulses}


def runs(rate_pos_hz, rate_neg_hz, rate_quarter_hz):
    return {"pos": train(1 / rate_pos_hz, 1), "neg": train(1 / rate_neg_hz, -1),
            "quarter": train(1 / rate_quarter_hz, 1)}


# ----------------------------------------------------------------------------
# Rates and the linearity error
# ----------------------------------------------------------------------------

def test_ideal_rates_read_zero_error():
    figures = linearity.linearity_figures(runs(2.048e6, 2.048e6, 0.512e6), VDD_V)
    assert figures["rate_pos_mhz"] == pytest.approx(2.048, rel=1e-3)
    assert figures["rate_quarter_mhz"] == pytest.approx(0.512, rel=1e-3)
    assert figures["error_pct"] == pytest.approx(0, abs=0.05)


def test_offset_is_removed():
    offset_hz = 0.1e6
    figures = linearity.linearity_figures(runs(2e6 + offset_hz, 2e6 - offset_hz, 0.5e6 + offset_hz), VDD_V)
    assert figures["error_pct"] == pytest.approx(0, abs=0.05)


def test_compressed_full_scale_reads_its_error():
    figures = linearity.linearity_figures(runs(1.9e6, 1.9e6, 0.5e6), VDD_V)
    assert figures["error_pct"] == pytest.approx(5, abs=0.05)


def test_half_quarter_rate_reads_one_hundred_percent():
    figures = linearity.linearity_figures(runs(2e6, 2e6, 0.25e6), VDD_V)
    assert figures["error_pct"] == pytest.approx(100, abs=0.2)


def test_negative_run_reads_down_events():
    tables = runs(2e6, 2e6, 0.5e6)
    tables["neg"] = train(1 / 1e6, 1)
    with pytest.raises(ValueError):
        linearity.linearity_figures(tables, VDD_V)


def test_swapped_quarter_sign_fails():
    tables = runs(2e6, 2e6, 0.5e6)
    tables["quarter"] = train(1 / 0.5e6, -1)
    with pytest.raises(ValueError):
        linearity.linearity_figures(tables, VDD_V)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_short_run_fails():
    tables = runs(2e6, 2e6, 0.5e6)
    tables["pos"] = train(0.5e-6, 1, stop_s=12e-6)
    with pytest.raises(ValueError):
        linearity.linearity_figures(tables, VDD_V)


def test_too_few_events_fail():
    tables = runs(2e6, 2e6, 0.5e6)
    tables["quarter"] = train(8e-6, 1)
    with pytest.raises(ValueError):
        linearity.linearity_figures(tables, VDD_V)


@pytest.mark.parametrize("column", ["time", "v(ev_up)", "v(ev_dn)"])
def test_missing_column_fails(column):
    tables = runs(2e6, 2e6, 0.5e6)
    del tables["pos"][column]
    with pytest.raises(ValueError):
        linearity.linearity_figures(tables, VDD_V)


def test_missing_run_fails():
    tables = runs(2e6, 2e6, 0.5e6)
    del tables["quarter"]
    with pytest.raises(KeyError):
        linearity.linearity_figures(tables, VDD_V)


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main() == 1
