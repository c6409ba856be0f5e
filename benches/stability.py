#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py    phase margins of the CTIA and bias loops
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import read_table
from bobbridge.report import emit

CTIA_LOOPS = ("track", "dump", "init")
BIAS_LOOPS = ("tail", "diode", "cascode", "mirror")


# ----------------------------------------------------------------------------
# Margin of one return ratio
# ----------------------------------------------------------------------------

def loop_margin(freq_hz, ratio):
    """Worst phase margin over the unity crossings of a return ratio.

    Returns (margin_deg, unity_hz), or (None, None) when |T| stays below one.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.size < 3 or ratio.shape != freq_hz.shape:
        raise ValueError("frequency and return ratio must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(ratio))):
        raise ValueError("frequency or return ratio is not finite")
    if np.any(freq_hz <= 0) or np.any(np.diff(freq_hz) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(ratio == 0):
        raise ValueError("return ratio is exactly zero at some point")

    gain = np.abs(ratio)
    if gain[-1] >= 1:
        raise ValueError(f"|T| is {gain[-1]:.3g} at {freq_hz[-1]:.3g} Hz, the sweep ends above unity gain")

    # The first phase is taken in (-270, 90] deg. A negative-feedback loop
    # starts near 0 deg (or +90 deg behind one zero at DC), so a loop of the
    # wrong sign starts near -180 deg and reads as unstable.
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    start = phase[0] - 360 * np.ceil((phase[0] - 90) / 360)
    phase += start - phase[0]

    log_gain = np.log(gain)
    log_freq = np.log(freq_hz)
    index = np.flatnonzero(np.sign(log_gain[:-1]) != np.sign(log_gain[1:]))
    if index.size == 0:
        return None, None

    margins = []
    for k in index:
        weight = -log_gain[k] / (log_gain[k + 1] - log_gain[k])
        crossing_hz = float(np.exp(log_freq[k] + weight * (log_freq[k + 1] - log_freq[k])))
        crossing_deg = phase[k] + weight * (phase[k + 1] - phase[k])
        # distance to -1 on either side, so a leading phase is no free margin
        margins.append((180 - abs(crossing_deg), crossing_hz))
    return min(margins)


def peak_db(ratio):
    """Largest |T| of a return ratio, in dB."""
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.size == 0 or not np.all(np.isfinite(ratio)):
        raise ValueError("return ratio is empty or not finite")
    return float(20 * np.log10(np.max(np.abs(ratio))))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    figures = []
    margins = {}
    try:
        table = read_table(Path(folder) / "stability.dat")
        freq_hz = table["frequency"]
        for loop in CTIA_LOOPS + BIAS_LOOPS:
            ratio = table[f"{loop}_re"] + 1j * table[f"{loop}_im"]
            margin, unity_hz = loop_margin(freq_hz, ratio)
            if margin is None:
                figures.append((f"peak_{loop}_db", peak_db(ratio)))
            else:
                margins[loop] = margin
                figures.append((f"pm_{loop}_deg", margin))
                figures.append((f"unity_{loop}_hz", unity_hz))
    except (KeyError, ValueError) as problem:
        print(f"stability: {problem}", file=sys.stderr)
        return 1

    # A loop whose |T| never reaches one is stable by the small-gain rule and
    # has no phase margin, so it is shown by its peak gain instead.
    if not any(loop in margins for loop in CTIA_LOOPS):
        print("stability: no CTIA state reaches unity loop gain", file=sys.stderr)
        return 1

    emit("phase_margin_deg", min(margins.values()))
    bias = [margins[loop] for loop in BIAS_LOOPS if loop in margins]
    if bias:
        emit("pm_bias_deg", min(bias))
    for name, value in figures:
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
