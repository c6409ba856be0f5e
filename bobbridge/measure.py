# ----------------------------------------------------------------------------
# measure.py    figures from the bench tables of bobbridge-pdm
# ----------------------------------------------------------------------------

import math
import operator
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

EDGES          = ("rising", "falling")
TRIM_CODES     = 128
TRIM_MID_CODE  = 64

# A band edge may lie up to 1 ppm beyond the last point, because wrdata
# prints only 9 significant digits of the sweep.
FREQUENCY_SLACK = 1e-6


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _finite_number(label, value):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{label} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{label} is not finite ({number})")
    return number


def _positive_number(label, value):
    number = _finite_number(label, value)
    if number <= 0:
        raise ValueError(f"{label} must be positive, got {number}")
    return number


def _finite_array(label, values, least=1):
    if values is None:
        raise ValueError(f"{label} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{label} holds something that is not a number") from None
    array = np.atleast_1d(array)
    if array.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{label} has {array.size} values, at least {least} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{label} is not finite at index {bad[0]} ({array[bad[0]]})")
    return array


def _same_length(first_label, first, second_label, second):
    if first.size != second.size:
        raise ValueError(f"{first_label} has {first.size} values but {second_label} has {second.size}")


def _whole_number(label, value, least):
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{label} must be a whole number, got {value!r}") from None
    if number < least:
        raise ValueError(f"{label} must be at least {least}, got {number}")
    return number


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _codes(label, values):
    array = _finite_array(label, values)
    if np.any(array != np.round(array)):
        raise ValueError(f"{label} holds a value that is not a whole code")
    codes = array.astype(int)
    unique, counts = np.unique(codes, return_counts=True)
    if np.any(counts > 1):
        raise ValueError(f"{label} repeats code(s) {unique[counts > 1].tolist()}")
    return codes


# ----------------------------------------------------------------------------
# Tables written by wrdata
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read table {path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"table {path} is empty")

    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"table {path} has no header of vector names (wr_vecnames unset?)")

    # Complex vectors and wrdata without wr_singlescale both repeat a name
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"table {path} repeats column(s) {repeated}: complex data or a scale per vector")

    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(names):
            raise ValueError(f"table {path} line {number} has {len(cells)} cells, the header has {len(names)}")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise ValueError(f"table {path} line {number} holds a cell that is not a number") from None
        if not all(map(math.isfinite, row)):
            raise ValueError(f"table {path} line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"table {path} has a header on line {header_line} but no rows")

    columns = np.array(rows).T
    return {name: columns[index].copy() for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Waveforms and events
# ----------------------------------------------------------------------------

def crossing_times(time_s, volts, level, edge):
    """Times at which volts crosses level on the given edge, interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    time_s = _finite_array("time_s", time_s, least=2)
    volts = _finite_array("volts", volts, least=2)
    _same_length("time_s", time_s, "volts", volts)
    level = _finite_number("level", level)
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time_s goes backwards")

    before, after = volts[:-1], volts[1:]
    if edge == "rising":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))

    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = before[index], after[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_period_s(times_s, skip, min_intervals):
    """Mean event period over the events after the first skip."""
    skip = _whole_number("skip", skip, 0)
    min_intervals = _whole_number("min_intervals", min_intervals, 1)
    times_s = _finite_array("times_s", times_s)
    if np.any(np.diff(times_s) <= 0):
        raise ValueError("times_s must be strictly increasing")

    intervals = times_s.size - 1 - skip
    if intervals < min_intervals:
        raise ValueError(f"{times_s.size} events leave {intervals} intervals after skipping {skip}, "
                         f"at least {min_intervals} needed")
    return float((times_s[-1] - times_s[skip]) / intervals)


def event_rate_hz(time_s, volts, level, skip=1, min_intervals=3):
    """Event rate from the mean period of rising edges after the first skip."""
    edges = crossing_times(time_s, volts, level, "rising")
    return 1 / mean_period_s(edges, skip, min_intervals)


# ----------------------------------------------------------------------------
# Conversion figures
# ----------------------------------------------------------------------------

def gain_error_pct(count_pos, count_neg, signal_uv, offset_uv, window_ms, counts_per_uv_ms=2.048):
    """Worst signed-count error of the two polarities against the ideal count."""
    count_pos = _finite_number("count_pos", count_pos)
    count_neg = _finite_number("count_neg", count_neg)
    signal_uv = _positive_number("signal_uv", signal_uv)
    offset_uv = _finite_number("offset_uv", offset_uv)
    window_ms = _positive_number("window_ms", window_ms)
    counts_per_uv_ms = _positive_number("counts_per_uv_ms", counts_per_uv_ms)

    # An offset as large as the signal leaves no defined sign for one polarity
    if abs(offset_uv) >= signal_uv:
        raise ValueError(f"offset_uv ({offset_uv}) must be smaller than signal_uv ({signal_uv})")

    expected_pos = counts_per_uv_ms * (signal_uv + offset_uv) * window_ms
    expected_neg = counts_per_uv_ms * (-signal_uv + offset_uv) * window_ms
    error_pos = 100 * (count_pos / expected_pos - 1)
    error_neg = 100 * (count_neg / expected_neg - 1)
    return max(abs(error_pos), abs(error_neg))


def linearity_error_pct(rate_pos_full, rate_neg_full, rate_pos_quarter):
    """Full-scale rate against four times the quarter-scale rate, offset removed."""
    rate_pos_full = _positive_number("rate_pos_full", rate_pos_full)
    rate_neg_full = _positive_number("rate_neg_full", rate_neg_full)
    rate_pos_quarter = _positive_number("rate_pos_quarter", rate_pos_quarter)

    offset_hz = (rate_pos_full - rate_neg_full) / 2
    full_hz = rate_pos_full - offset_hz
    quarter_hz = rate_pos_quarter - offset_hz
    if quarter_hz <= 0:
        raise ValueError(f"offset rate {offset_hz} Hz leaves no quarter-scale rate ({rate_pos_quarter} Hz)")

    return 100 * abs(full_hz - 4 * quarter_hz) / abs(4 * quarter_hz)


def sensitivity_hz_per_uv(rate_pos, rate_neg, signal_uv):
    """Event rate per uV from the rates at plus and minus signal_uv."""
    rate_pos = _positive_number("rate_pos", rate_pos)
    rate_neg = _positive_number("rate_neg", rate_neg)
    signal_uv = _positive_number("signal_uv", signal_uv)
    return (rate_pos + rate_neg) / (2 * signal_uv)


def drift_pct(values, reference):
    """Largest deviation of the values from the reference, in percent."""
    values = _finite_array("values", values)
    reference = _finite_number("reference", reference)
    if reference == 0:
        raise ValueError("reference is zero")
    return float(np.max(100 * np.abs(values / reference - 1)))


# ----------------------------------------------------------------------------
# Trim and rejection
# ----------------------------------------------------------------------------

def trim_figures(codes, currents_a):
    """Spans and step extremes of a trim DAC swept over every code."""
    codes = _codes("codes", codes)
    currents_a = _finite_array("currents_a", currents_a)
    _same_length("codes", codes, "currents_a", currents_a)
    missing = sorted(set(range(TRIM_CODES)) - set(codes.tolist()))
    stray = sorted(set(codes.tolist()) - set(range(TRIM_CODES)))
    if missing or stray:
        raise ValueError(f"codes must be 0 to {TRIM_CODES - 1} once each (missing {missing}, outside {stray})")

    current = currents_a[np.argsort(codes)]
    mid = current[TRIM_MID_CODE]
    if mid == 0:
        raise ValueError(f"current at code {TRIM_MID_CODE} is zero")

    steps_pct = 100 * np.diff(current) / mid
    return {
        "span_up_pct":   float(100 * (current[-1] / mid - 1)),
        "span_down_pct": float(100 * (1 - current[0] / mid)),
        "min_step_pct":  float(np.min(steps_pct)),
        "max_step_pct":  float(np.max(steps_pct)),
    }


def nearest_null_code(codes, currents_a):
    """Code whose current is closest to zero, the lower code on a tie."""
    codes = _codes("codes", codes)
    currents_a = _finite_array("currents_a", currents_a)
    _same_length("codes", codes, "currents_a", currents_a)
    order = np.lexsort((codes, np.abs(currents_a)))
    return int(codes[order[0]])


def cmrr_db(delta_current_a, delta_common_v, gm_s):
    """Common-mode step against the differential input giving the same output."""
    delta_current_a = _finite_number("delta_current_a", delta_current_a)
    delta_common_v = _finite_number("delta_common_v", delta_common_v)
    gm_s = _positive_number("gm_s", gm_s)
    if delta_current_a == 0:
        raise ValueError("delta_current_a is zero, so the rejection cannot be resolved")
    if delta_common_v == 0:
        raise ValueError("delta_common_v is zero")
    return 20 * math.log10(abs(delta_common_v) * gm_s / abs(delta_current_a))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def rms_from_density(freq_hz, density_v_per_rthz, f_low, f_high):
    """Noise density integrated from f_low to f_high, in V rms."""
    freq_hz = _finite_array("freq_hz", freq_hz, least=2)
    density = _finite_array("density_v_per_rthz", density_v_per_rthz, least=2)
    _same_length("freq_hz", freq_hz, "density_v_per_rthz", density)
    if np.any(np.diff(freq_hz) <= 0):
        raise ValueError("freq_hz must be strictly increasing")
    if np.any(density < 0):
        raise ValueError("density_v_per_rthz holds a negative value")
    f_low = _finite_number("f_low", f_low)
    f_high = _finite_number("f_high", f_high)
    if not 0 <= f_low < f_high:
        raise ValueError(f"band {f_low} to {f_high} Hz is empty or negative")

    if f_low < freq_hz[0] * (1 - FREQUENCY_SLACK) or f_high > freq_hz[-1] * (1 + FREQUENCY_SLACK):
        raise ValueError(f"points cover {freq_hz[0]} to {freq_hz[-1]} Hz, not {f_low} to {f_high} Hz")
    f_low = max(f_low, freq_hz[0])
    f_high = min(f_high, freq_hz[-1])

    psd = density**2
    inside = (freq_hz > f_low) & (freq_hz < f_high)
    band_hz = np.concatenate(([f_low], freq_hz[inside], [f_high]))
    band_psd = np.concatenate(([np.interp(f_low, freq_hz, psd)], psd[inside], [np.interp(f_high, freq_hz, psd)]))
    return math.sqrt(trapezoid(band_psd, band_hz))


# ----------------------------------------------------------------------------
# Supply and temperature grids
# ----------------------------------------------------------------------------

GRID_TEMPS_C    = (-40.0, 27.0, 105.0)
GRID_SUPPLIES_V = (1.08, 1.2, 1.32)
GRID_PROBE_C    = 0.01     # allowed gap between the asked and the simulated temperature


def grid_point_name(temp_c, supply_v):
    """Suffix of a grid point's figures, such as m40_108 for -40 C and 1.08 V."""
    temp = f"m{-temp_c:.0f}" if temp_c < 0 else f"{temp_c:.0f}"
    return f"{temp}_{100 * supply_v:.0f}"


def grid_points(table, columns):
    """The (temperature, supply) key of each row of a nine-point DC table.

    The table must hold every column named, a probe_c column that agrees with
    temp_c, and each of the nine points of the grid once.
    """
    missing = [name for name in ("temp_c", "supply_v", "probe_c", *columns) if name not in table]
    if missing:
        raise ValueError(f"the table has no column(s) {missing}")
    temps = np.asarray(table["temp_c"], dtype=float)
    supplies = np.asarray(table["supply_v"], dtype=float)
    if np.any(np.abs(table["probe_c"] - temps) > GRID_PROBE_C):
        raise ValueError("the simulated temperature differs from the one asked for")

    expected = {(t, v) for t in GRID_TEMPS_C for v in GRID_SUPPLIES_V}
    found = [(round(t, 3), round(v, 3)) for t, v in zip(temps, supplies)]
    if len(found) != len(expected) or set(found) != expected:
        raise ValueError(f"the points {sorted(found)} are not the nine of the grid")
    return found
