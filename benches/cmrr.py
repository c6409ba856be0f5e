#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cmrr.py    rejection and trim residues at the null code
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import TRIM_CODES, cmrr_db, read_table
from bobbridge.report import bench_folder, emit_all

COLUMNS = ("code", "i_zero", "i_pos", "i_neg", "vd_pos", "vd_neg", "vd_zero",
           "common_v", "i_common", "vd_common", "i_scale")


# ----------------------------------------------------------------------------
# Figures of one operating-point set
# ----------------------------------------------------------------------------

def cmrr_figures(row):
    """Figures from the OTA output currents at the null code.

    The currents flow from the OTA into X, so they fall as V_SENS - V_REF
    rises. Input-referred values are the differential input that would give
    the same current.
    """
    values = {}
    for name in COLUMNS:
        if name not in row:
            raise ValueError(f"no value for {name}")
        value = float(row[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite ({value})")
        values[name] = value

    code = values["code"]
    if code != round(code) or not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code {code} is not a code of the DAC")

    signal_v = values["vd_pos"] - values["vd_neg"]
    if signal_v <= 0:
        raise ValueError(f"the +-signal runs give a differential step of {signal_v} V")
    gm_s = (values["i_neg"] - values["i_pos"]) / signal_v
    if gm_s <= 0:
        raise ValueError(f"the OTA transconductance is {gm_s} S, not positive")

    def input_uv(delta_current_a):
        return -1e6 * delta_current_a / gm_s

    i_zero = values["i_zero"]
    return {
        "cmrr_db":          cmrr_db(values["i_common"] - i_zero, values["common_v"], gm_s),
        "trim_code":        int(round(code)),
        "gm_us":            1e6 * gm_s,
        "offset_uv":        input_uv(i_zero),
        "common_uv":        input_uv(values["i_common"] - i_zero),
        "bridge_common_uv": 1e6 * (values["vd_common"] - values["vd_zero"]),
        "scale_residue_uv": input_uv(values["i_scale"] - i_zero),
    }


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def main():
    folder = bench_folder("cmrr")
    if folder is None:
        return 1

    path = folder / "cmrr.dat"
    try:
        table = read_table(path)
        lengths = {table[name].size for name in COLUMNS if name in table}
        if lengths != {1}:
            raise ValueError(f"table {path} must hold exactly one row of {', '.join(COLUMNS)}")
        figures = cmrr_figures({name: table[name][0] for name in COLUMNS if name in table})
    except ValueError as error:
        print(f"cmrr: {error}", file=sys.stderr)
        return 1

    emit_all(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
