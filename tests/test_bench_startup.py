# ----------------------------------------------------------------------------
# test_bench_startup.py    known-answer tests of the settling time
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from postrun import load_bench, run_post


DELAY_S = 10e-6
TAU_S   = 5e-6
VQ_V    = 0.18

startup = load_bench("startup")

TIME_S = np.linspace(0, 200e-6, 20001)


def exponential(tau_s, sign=1):
    rise = 1 - np.exp(-np.clip(TIME_S - DELAY_S, 0, None) / tau_s)
    return VQ_V * (1 + sign * (rise - 1))


def write_table(folder, vq_hi, vq_lo):
    rows = zip(TIME_S, vq_hi, vq_lo, np.full(TIME_S.size, 400e-6), np.full(TIME_S.size, 1.2))
    text = "time vq_hi vq_lo supply ramp\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows)
    (folder / "startup.dat").write_text(text + "\n")


def run_main(monkeypatch, folder):
    return run_post(monkeypatch, startup, folder)


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau_s", [TAU_S, 2 * TAU_S])
def test_exponential_settling(tau_s):
    expected = DELAY_S + tau_s * math.log(100)
    assert startup.settle_time(TIME_S, exponential(tau_s), 0.01, 50e-6) == pytest.approx(expected, abs=20e-9)


def test_settling_from_above():
    # starts at twice the final value and falls towards it
    expected = DELAY_S + TAU_S * math.log(100)
    assert startup.settle_time(TIME_S, exponential(TAU_S, sign=-1), 0.01, 50e-6) == pytest.approx(expected, abs=20e-9)


def test_ramp_never_settles():
    with pytest.raises(ValueError, match="move by more"):
        startup.settle_time(TIME_S, VQ_V * TIME_S / TIME_S[-1], 0.01, 50e-6)


def test_ringing_never_settles():
    ringing = VQ_V * (1 + 0.05 * np.sin(2 * np.pi * 1e5 * TIME_S))
    with pytest.raises(ValueError):
        startup.settle_time(TIME_S, ringing, 0.01, 50e-6)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        startup.settle_time(TIME_S[::-1], exponential(TAU_S), 0.01, 50e-6)
    with pytest.raises(ValueError):
        startup.settle_time(TIME_S, np.zeros(TIME_S.size), 0.01, 50e-6)


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["vq_hi", "vq_lo"])
def test_worst_threshold_either_order(monkeypatch, tmp_path, slow):
    waves = {"vq_hi": exponential(TAU_S), "vq_lo": exponential(TAU_S)}
    waves[slow] = exponential(2 * TAU_S)
    write_table(tmp_path, waves["vq_hi"], waves["vq_lo"])
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1e6 * (DELAY_S + 2 * TAU_S * math.log(100)), abs=0.02)


def test_dead_generator_fails(monkeypatch, tmp_path):
    write_table(tmp_path, exponential(TAU_S) / 20, exponential(TAU_S))
    code, figures = run_main(monkeypatch, tmp_path)
    assert code != 0 and not figures


def test_missing_file_fails(monkeypatch, tmp_path):
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0
