#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    trim spans and steps from the code sweep
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import read_table, trim_figures
from bobbridge.report import bench_folder, emit

FIGURES = ("span_up_pct", "span_down_pct", "min_step_pct", "max_step_pct")


def main():
    folder = bench_folder("trim")
    if folder is None:
        return 1

    path = folder / "trim.dat"
    try:
        table = read_table(path)
        missing = [name for name in ("code", "i_sens") if name not in table]
        if missing:
            raise ValueError(f"table {path} has no column {', '.join(missing)}")
        figures = trim_figures(table["code"], table["i_sens"])
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        emit(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
