# ----------------------------------------------------------------------------
# test_measure.py    known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from bobbridge import measure

CASES = Path(__file__).parent / "cases"

HZ_PER_UV     = 2048.0
WINDOW_MS     = 0.0625
SIGNAL_UV     = 700.0
LSB_SHARE     = 0.037e-2
MID_CURRENT_A = 100e-6


# ----------------------------------------------------------------------------
# read_table
# ----------------------------------------------------------------------------

def test_table_columns():
    table = measure.read_table(CASES / "table_tran.txt")
    assert list(table) == ["time", "v(vint)", "i(vdd)"]
    assert table["time"] == pytest.approx(np.arange(10) * 1e-9, rel=1e-12, abs=0)
    assert table["v(vint)"][5] == 0.7
    assert table["i(vdd)"][9] == pytest.approx(-1.89e-4, rel=1e-12, abs=0)


@pytest.mark.parametrize("name, message", [
    ("table_missing.txt",     "cannot read"),
    ("table_empty.txt",       "empty"),
    ("table_header_only.txt", "no rows"),
    ("table_no_header.txt",   "no header"),
    ("table_garbled.txt",     "line 5"),
    ("table_ragged.txt",      "line 6 has 2 cells"),
    ("table_nan.txt",         "not finite"),
    ("table_complex.txt",     "repeats"),
])
def test_table_faults(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_table(CASES / name)


# ----------------------------------------------------------------------------
# crossing_times
# ----------------------------------------------------------------------------

def test_crossings_by_edge():
    table = measure.read_table(CASES / "table_tran.txt")
    rising = measure.crossing_times(table["time"], table["v(vint)"], 0.45, "rising")
    falling = measure.crossing_times(table["time"], table["v(vint)"], 0.45, "falling")
    assert rising == pytest.approx([2.5e-9, 8.5e-9], rel=1e-9, abs=0)
    assert falling == pytest.approx([6.25e-9], rel=1e-9, abs=0)


def test_crossings_none():
    found = measure.crossing_times([0, 1, 2], [0.1, 0.2, 0.3], 0.5, "rising")
    assert found.size == 0


@pytest.mark.parametrize("time_s, volts, level, edge", [
    ([0, 1, 2], [0, 1, 0],          0.5,    "up"),
    ([0, 1, 2], [0, 1, 0],          0.5,    "Rising"),
    ([0, 1, 2], [0, 1],             0.5,    "rising"),
    ([0],       [0],                0.5,    "rising"),
    ([0, 1, 2], [0, float("nan"), 0], 0.5,  "rising"),
    ([0, 2, 1], [0, 1, 0],          0.5,    "rising"),
    ([0, 1, 2], [0, 1, 0],          "half", "rising"),
    (None,      [0, 1, 0],          0.5,    "rising"),
])
def test_crossings_faults(time_s, volts, level, edge):
    with pytest.raises(ValueError):
        measure.crossing_times(time_s, volts, level, edge)


# ----------------------------------------------------------------------------
# mean_period_s and gain_error_pct
# ----------------------------------------------------------------------------

def event_train(rate_hz, count, start_s=13e-9):
    return start_s + np.arange(count) / rate_hz


def test_mean_period_skips_first():
    times = np.array([0.0, 5.0, 6.0, 7.0, 8.0])
    assert measure.mean_period_s(times, 0, 1) == 2.0
    assert measure.mean_period_s(times, 1, 3) == 1.0


@pytest.mark.parametrize("times, skip, min_intervals", [
    ([0, 1, 2, 3],    1, 3),
    ([],              0, 1),
    ([0, 1, 1, 2],    0, 1),
    ([0, 2, 1, 3],    0, 1),
    ([0, np.nan, 2],  0, 1),
    ([0, 1, 2, 3],   -1, 1),
    ([0, 1, 2, 3],  1.5, 1),
    ([0, 1, 2, 3],    0, 0),
])
def test_mean_period_faults(times, skip, min_intervals):
    with pytest.raises(ValueError):
        measure.mean_period_s(times, skip, min_intervals)


@pytest.mark.parametrize("offset_uv", [0.0, 12.5, -12.5])
def test_exact_event_train_reads_zero(offset_uv):
    window_s = WINDOW_MS * 1e-3
    rate_pos = HZ_PER_UV * (SIGNAL_UV + offset_uv)
    rate_neg = HZ_PER_UV * (SIGNAL_UV - offset_uv)
    period_pos = measure.mean_period_s(event_train(rate_pos, 40), 1, 20)
    period_neg = measure.mean_period_s(event_train(rate_neg, 40), 1, 20)
    assert period_pos == pytest.approx(1 / rate_pos, rel=1e-12, abs=0)

    count_pos = window_s / period_pos
    count_neg = -window_s / period_neg
    if offset_uv == 0:
        assert count_pos == pytest.approx(89.6, rel=1e-12, abs=0)
    error = measure.gain_error_pct(count_pos, count_neg, SIGNAL_UV, offset_uv, WINDOW_MS)
    assert error == pytest.approx(0, abs=1e-9)


def test_gain_error_worst_polarity():
    error = measure.gain_error_pct(89.6 * 1.02, -89.6 * 0.95, SIGNAL_UV, 0, WINDOW_MS)
    assert error == pytest.approx(5.0, rel=1e-9, abs=0)
    error = measure.gain_error_pct(89.6 * 0.95, -89.6 * 1.02, SIGNAL_UV, 0, WINDOW_MS)
    assert error == pytest.approx(5.0, rel=1e-9, abs=0)


def test_gain_error_uses_offset():
    expected_pos = 2.048 * (SIGNAL_UV + 50) * WINDOW_MS
    expected_neg = 2.048 * (-SIGNAL_UV + 50) * WINDOW_MS
    error = measure.gain_error_pct(expected_pos, expected_neg, SIGNAL_UV, 50, WINDOW_MS)
    assert error == pytest.approx(0, abs=1e-9)
    error = measure.gain_error_pct(expected_pos, expected_neg, SIGNAL_UV, -50, WINDOW_MS)
    assert error > 10


def test_gain_error_wrong_sign():
    error = measure.gain_error_pct(-89.6, -89.6, SIGNAL_UV, 0, WINDOW_MS)
    assert error == pytest.approx(200, rel=1e-9, abs=0)


@pytest.mark.parametrize("arguments", [
    (None,  -89.6, 700,  0,   0.0625),
    (89.6,  "x",   700,  0,   0.0625),
    (89.6,  -89.6, 0,    0,   0.0625),
    (89.6,  -89.6, -700, 0,   0.0625),
    (89.6,  -89.6, 700,  700, 0.0625),
    (89.6,  -89.6, 700,  0,   0),
    (89.6,  -89.6, 700,  0,   float("inf")),
    (np.nan, -89.6, 700, 0,   0.0625),
])
def test_gain_error_faults(arguments):
    with pytest.raises(ValueError):
        measure.gain_error_pct(*arguments)


# ----------------------------------------------------------------------------
# linearity_error_pct, sensitivity_hz_per_uv, drift_pct
# ----------------------------------------------------------------------------

def test_linearity_ideal_with_offset():
    offset_uv = 30.0
    error = measure.linearity_error_pct(HZ_PER_UV * (1000 + offset_uv), HZ_PER_UV * (1000 - offset_uv),
                                        HZ_PER_UV * (250 + offset_uv))
    assert error == pytest.approx(0, abs=1e-9)


def test_linearity_compression():
    error = measure.linearity_error_pct(2.048e6 * 0.99, 2.048e6 * 0.99, 0.512e6)
    assert error == pytest.approx(1.0, rel=1e-9, abs=0)


def test_linearity_up_gain_counts_one_and_a_half_times():
    error = measure.linearity_error_pct(2.048e6 * 1.001, 2.048e6, 0.512e6 * 1.001)
    assert error == pytest.approx(100 * 3072 / 2045952, rel=1e-9, abs=0)
    assert error == pytest.approx(0.15, rel=2e-3)


@pytest.mark.parametrize("arguments", [
    (2.048e6,  -2.048e6, 0.512e6),
    (0,        2.048e6,  0.512e6),
    (2.048e6,  2.048e6,  np.nan),
    (3.2e6,    1.0e6,    0.512e6),
    ("fast",   2.048e6,  0.512e6),
])
def test_linearity_faults(arguments):
    with pytest.raises(ValueError):
        measure.linearity_error_pct(*arguments)


def test_sensitivity_cancels_offset():
    assert measure.sensitivity_hz_per_uv(HZ_PER_UV * 520, HZ_PER_UV * 480, 500) == pytest.approx(HZ_PER_UV)
    assert measure.sensitivity_hz_per_uv(HZ_PER_UV * 480, HZ_PER_UV * 520, 500) == pytest.approx(HZ_PER_UV)


@pytest.mark.parametrize("arguments", [
    (1e6,  -1e6, 500),
    (1e6,  1e6,  0),
    (None, 1e6,  500),
    (1e6,  1e6,  np.inf),
])
def test_sensitivity_faults(arguments):
    with pytest.raises(ValueError):
        measure.sensitivity_hz_per_uv(*arguments)


def test_drift_worst_in_either_order():
    assert measure.drift_pct([1.01, 0.97], 1.0) == pytest.approx(3.0)
    assert measure.drift_pct([0.97, 1.01], 1.0) == pytest.approx(3.0)
    assert measure.drift_pct([2.0 * 1.025, 2.0 * 0.99], 2.0) == pytest.approx(2.5)
    assert measure.drift_pct(1.02, 1.0) == pytest.approx(2.0)


@pytest.mark.parametrize("values, reference", [
    ([],            1.0),
    ([1.0, np.nan], 1.0),
    ([1.0],         0.0),
    ([1.0],         None),
    (None,          1.0),
])
def test_drift_faults(values, reference):
    with pytest.raises(ValueError):
        measure.drift_pct(values, reference)


# ----------------------------------------------------------------------------
# trim_figures and nearest_null_code
# ----------------------------------------------------------------------------

def ideal_trim():
    codes = np.arange(128)
    return codes, MID_CURRENT_A * (1 + (codes - 64) * LSB_SHARE)


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_ideal_any_order(sign):
    codes, currents = ideal_trim()
    order = np.random.default_rng(7).permutation(128)
    figures = measure.trim_figures(codes[order], sign * currents[order])
    assert figures["span_up_pct"] == pytest.approx(63 * 0.037, rel=1e-9, abs=0)
    assert figures["span_down_pct"] == pytest.approx(64 * 0.037, rel=1e-9, abs=0)
    assert figures["min_step_pct"] == pytest.approx(0.037, rel=1e-9, abs=0)
    assert figures["max_step_pct"] == pytest.approx(0.037, rel=1e-9, abs=0)


def test_trim_steps_both_ways():
    codes, currents = ideal_trim()
    currents[64:] += 0.05 * LSB_SHARE * MID_CURRENT_A
    currents[100:] -= 2.0 * LSB_SHARE * MID_CURRENT_A
    figures = measure.trim_figures(codes[::-1], currents[::-1])
    assert figures["max_step_pct"] == pytest.approx(1.05 * 0.037 / 1.0000185, rel=1e-9, abs=0)
    assert figures["min_step_pct"] == pytest.approx(-0.037 / 1.0000185, rel=1e-9, abs=0)
    assert figures["span_up_pct"] < 63 * 0.037


@pytest.mark.parametrize("case", ["missing", "repeated", "outside", "fraction", "nan", "zero mid", "length"])
def test_trim_faults(case):
    codes, currents = ideal_trim()
    codes = codes.astype(float)
    if case == "missing":
        codes, currents = np.delete(codes, 5), np.delete(currents, 5)
    elif case == "repeated":
        codes[5] = 6
    elif case == "outside":
        codes[127] = 128
    elif case == "fraction":
        codes[5] = 5.5
    elif case == "nan":
        currents[9] = np.nan
    elif case == "zero mid":
        currents[64] = 0
    elif case == "length":
        currents = currents[:-1]
    with pytest.raises(ValueError):
        measure.trim_figures(codes, currents)


def test_null_code_nearest_either_sign():
    codes = np.arange(10, 20)
    currents = (codes - 14.3) * 1e-9
    assert measure.nearest_null_code(codes, currents) == 14
    assert measure.nearest_null_code(codes, -currents) == 14
    currents = (codes - 14.7) * 1e-9
    assert measure.nearest_null_code(codes[::-1], currents[::-1]) == 15


def test_null_code_tie_takes_lower():
    assert measure.nearest_null_code([3, 5, 4], [-1e-9, 1e-9, 3e-9]) == 3
    assert measure.nearest_null_code([5, 3, 4], [1e-9, -1e-9, 3e-9]) == 3


@pytest.mark.parametrize("codes, currents", [
    ([],      []),
    ([1, 2],  [1e-9]),
    ([1, 2],  [1e-9, np.inf]),
    ([1, 1],  [1e-9, 2e-9]),
    ([1, 2.5], [1e-9, 2e-9]),
    (None,    [1e-9]),
])
def test_null_code_faults(codes, currents):
    with pytest.raises(ValueError):
        measure.nearest_null_code(codes, currents)


# ----------------------------------------------------------------------------
# cmrr_db
# ----------------------------------------------------------------------------

def test_cmrr_known():
    gm_s = 0.369e-3
    delta_current_a = 0.05 * gm_s / 10**3.5
    assert measure.cmrr_db(delta_current_a, 0.05, gm_s) == pytest.approx(70, abs=1e-9)
    assert measure.cmrr_db(-delta_current_a, 0.05, gm_s) == pytest.approx(70, abs=1e-9)
    assert measure.cmrr_db(2 * delta_current_a, -0.05, gm_s) == pytest.approx(70 - 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (0.0,    0.05, 0.369e-3),
    (1e-9,   0.05, 0.0),
    (1e-9,   0.05, -0.369e-3),
    (1e-9,   0.0,  0.369e-3),
    (np.nan, 0.05, 0.369e-3),
    (None,   0.05, 0.369e-3),
])
def test_cmrr_faults(arguments):
    with pytest.raises(ValueError):
        measure.cmrr_db(*arguments)


# ----------------------------------------------------------------------------
# rms_from_density
# ----------------------------------------------------------------------------

def test_rms_resistor_table():
    table = measure.read_table(CASES / "measure_noise.txt")
    rms = measure.rms_from_density(table["frequency"], table["onoise_spectrum"], 1, 1e3)
    resistor_density = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert rms == pytest.approx(resistor_density * math.sqrt(999), rel=1e-4, abs=0)


def test_rms_linear_psd_between_points():
    freq = np.logspace(0, 4, 21)
    slope = 1e-18
    density = np.sqrt(slope * freq)
    rms = measure.rms_from_density(freq, density, 3.0, 700.0)
    assert rms == pytest.approx(math.sqrt(slope * (700.0**2 - 3.0**2) / 2), rel=1e-9, abs=0)


def test_rms_flicker_log_points():
    freq = np.logspace(0, 3, 301)
    density = 1e-7 / np.sqrt(freq)
    rms = measure.rms_from_density(freq, density, 1, 1e3)
    assert rms == pytest.approx(1e-7 * math.sqrt(math.log(1e3)), rel=1e-4, abs=0)


@pytest.mark.parametrize("freq, density, f_low, f_high", [
    ([1, 10, 100],  [1e-9, 1e-9, 1e-9],    1,   1e3),
    ([10, 100, 1e3], [1e-9, 1e-9, 1e-9],   1,   1e3),
    ([1, 10, 1e3],  [1e-9, 1e-9],          1,   1e3),
    ([1, 10, 1e3],  [1e-9, np.nan, 1e-9],  1,   1e3),
    ([1, 1e3, 10],  [1e-9, 1e-9, 1e-9],    1,   10),
    ([1, 10, 1e3],  [1e-9, -1e-9, 1e-9],   1,   1e3),
    ([1, 10, 1e3],  [1e-9, 1e-9, 1e-9],    100, 10),
    ([1],           [1e-9],                1,   1),
    ([],            [],                    1,   1e3),
])
def test_rms_faults(freq, density, f_low, f_high):
    with pytest.raises(ValueError):
        measure.rms_from_density(freq, density, f_low, f_high)


# ----------------------------------------------------------------------------
# Event rate
# ----------------------------------------------------------------------------

def _pulse_train(first_s, period_s, count, width_s=80e-9, step_s=1e-9, stop_s=None):
    stop_s = stop_s or first_s + period_s * count
    time = np.arange(0, stop_s, step_s)
    volts = np.zeros_like(time)
    for index in range(count):
        start = first_s + index * period_s
        volts[(time >= start) & (time < start + width_s)] = 1.2
    return time, volts


def test_event_rate_reads_a_known_period():
    time, volts = _pulse_train(0.3e-6, 0.5e-6, 12)
    assert measure.event_rate_hz(time, volts, 0.6) == pytest.approx(2e6, rel=1e-3)


def test_event_rate_skips_an_early_first_event():
    time, volts = _pulse_train(0.5e-6, 0.5e-6, 12)
    volts[(time >= 0.1e-6) & (time < 0.18e-6)] = 1.2
    assert measure.event_rate_hz(time, volts, 0.6, skip=1) == pytest.approx(2e6, rel=1e-3)
    assert measure.event_rate_hz(time, volts, 0.6, skip=0) > 2.02e6


def test_event_rate_needs_enough_events():
    time, volts = _pulse_train(0.3e-6, 0.5e-6, 3)
    with pytest.raises(ValueError):
        measure.event_rate_hz(time, volts, 0.6, skip=1, min_intervals=3)


def test_event_rate_of_a_flat_trace_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        measure.event_rate_hz(time, np.zeros_like(time), 0.6)
