#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py    block bench and crossing records from run folders
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import GRID_SUPPLIES_V, GRID_TEMPS_C, grid_point_name, read_table

COMMAND = "make records crossings overrange"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RESULT_LINE = re.compile(r"^(\S+) (\S+): (.*)$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=")
SEE_PATH    = re.compile(r";\s*see \S+\s*$")


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    least:     float = None
    most:      float = None
    source:    str   = ""
    magnitude: bool  = False
    stretch:   bool  = False

    def holds(self, value):
        if not math.isfinite(value):
            return False
        if self.magnitude:
            value = abs(value)
        if self.least is not None and value < self.least:
            return False
        if self.most is not None and value > self.most:
            return False
        return True

    def text(self):
        subject = "magnitude " if self.magnitude else ""
        if self.least is not None and self.most is not None:
            return f"{subject}{self.least:g} to {self.most:g}"
        if self.least is not None:
            return f"{subject}at least {self.least:g}"
        return f"{subject}at most {self.most:g}"


# Numbers of the design review for figures that no row of the specification holds
REVIEW = {
    "vq_diff":      Limit(most=0.03, magnitude=True,
                          source="design review DR3, V_q+ against V_q-"),
    "vzero_x":      Limit(most=0.03, magnitude=True,
                          source="design review DR3, V_zero against X at release"),
    "x":            Limit(least=0.41, most=0.685,
                          source="design review DR6, window of X"),
    "law_drift":    Limit(most=2.5, magnitude=True,
                          source="design review DR4, sensitivity budget"),
    "delay":        Limit(most=2.0,
                          source="design review DR5, freeze delay at 0.29 mV/ns"),
    "delay_diff":   Limit(most=0.1, magnitude=True,
                          source="design review DR3, delay of n cell against p cell"),
    "ovf":          Limit(least=1,
                          source="design review DR7, OVF set over the range"),
    "residue":      Limit(most=1e-4, magnitude=True,
                          source="design review DR7, settling residue of the dump"),
}


def row_limits(limits_path):
    """Limits of the specification's rows, keyed by their BENCH.NAME figure."""
    with open(limits_path, "rb") as handle:
        table = tomllib.load(handle)
    limits = {}
    for row in table.get("spec", []):
        if "min" not in row and "max" not in row:
            raise ValueError(f"row {row.get('name')} has neither min nor max")
        limit = Limit(least=row.get("min"), most=row.get("max"),
                      source=f"specification row {row['name']}",
                      stretch=bool(row.get("stretch", False)))
        limits.setdefault(row["figure"], []).append(limit)
    return limits


def corner_table(config_path):
    """Every corner of a configuration and of the files that it includes."""
    corners = {}
    pending = [Path(config_path)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
        if "include" in table:
            pending.append(ROOT / table["include"])
    return corners


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

@dataclass
class Run:
    bench:   str
    corner:  str
    figures: dict = None
    folder:  Path = None
    error:   str  = None


def read_results(log_path, benches, corners):
    """Error text of each run that the sim log names, None where it gave figures."""
    try:
        text = Path(log_path).read_text()
    except OSError:
        return {}
    results = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match[1] not in benches or match[2] not in corners:
            continue
        rest = match[3].strip()
        results[(match[1], match[2])] = None if FIGURE_LIST.match(rest) else SEE_PATH.sub("", rest)
    return results


def read_figures(folder):
    """Every 'name = number' line of a run's deck, post and command logs."""
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    return figures


def collect(folder, benches, corners, needs):
    """One Run for every bench and corner asked for, failed where it gave no figures."""
    folder = Path(folder)
    log_path = folder.parent / f"{folder.name}.log"
    results = read_results(log_path, benches, corners)
    runs = []
    for bench in benches:
        for corner in corners:
            run = Run(bench, corner, folder=folder / "spec" / bench / corner)
            runs.append(run)
            if not log_path.is_file():
                run.error = "not run, the sim log is missing"
                continue
            if (bench, corner) not in results:
                run.error = "the sim log names no result for this run"
                continue
            if results[(bench, corner)] is not None:
                run.error = results[(bench, corner)]
                continue
            run.figures = read_figures(run.folder)
            missing = [name for name in needs(bench) if name not in run.figures]
            if missing:
                run.error = f"figure(s) missing from the run folder: {', '.join(missing)}"
                run.figures = None
    return runs


# ----------------------------------------------------------------------------
# Figures of each bench
# ----------------------------------------------------------------------------

GRID = [(temp, supply) for temp in GRID_TEMPS_C for supply in GRID_SUPPLIES_V]

WINDOW_POINT   = ("vqp_mv", "vqm_mv", "vq_diff_mv", "vzero_x_mv", "source_margin_v", "sink_margin_v")
GAIN_POINT     = ("gm_us", "vqp_mv", "vqm_mv", "law_us_per_mv", "itail_ua", "ib_ua")
COMPARATOR     = ("delay_n_slow_ns", "delay_n_ns", "delay_n_fast_ns",
                  "delay_p_slow_ns", "delay_p_ns", "delay_p_fast_ns",
                  "delay_mismatch_ns", "offset_n_mv", "offset_p_mv")
SINGLE_FIGURES = {"stability": ("phase_margin_deg",), "noise": ("vn_uvrms",), "startup": ("settle_us",)}

OVERRANGE_INPUTS = {"pos5": "+5", "neg5": "-5", "pos10": "+10", "neg10": "-10",
                    "burst_pos": "+20 burst", "burst_neg": "-20 burst"}
OVERRANGE_FIGURES = ("ovf", "count", "events_up", "events_dn", "dumps", "dump_ns", "charge_fc",
                     "residue_mv", "residue")
RELEASE_INPUTS = {"full": 1, "quarter": 0.25}
RELEASE_FIGURES = ("releases", "vzero_x_mean", "vzero_x_min", "vzero_x_max")


def point_figures(names):
    return [f"{name}_{grid_point_name(temp, supply)}" for temp, supply in GRID for name in names]


def needed_figures(bench):
    if bench == "window":
        return point_figures(WINDOW_POINT)
    if bench == "gain_law":
        return point_figures(GAIN_POINT) + ["law_drift_pct"]
    if bench == "comparator":
        return list(COMPARATOR)
    if bench in SINGLE_FIGURES:
        return list(SINGLE_FIGURES[bench])
    if bench == "overrange":
        return [f"{name}_{label}" for label in OVERRANGE_INPUTS for name in OVERRANGE_FIGURES]
    if bench == "release":
        return [f"{name}_{label}" for label in RELEASE_INPUTS for name in RELEASE_FIGURES]
    raise ValueError(f"no record layout for bench {bench}")


def window_x(run):
    """X at each grid point from the window bench's table, in volts."""
    table = read_table(run.folder / "window.dat")
    for name in ("temp_c", "supply_v", "x_v"):
        if name not in table:
            raise ValueError(f"window.dat has no column {name}")
    found = {}
    for temp, supply, x in zip(table["temp_c"], table["supply_v"], table["x_v"]):
        found[(round(float(temp), 3), round(float(supply), 3))] = float(x)
    if set(found) != set(GRID):
        raise ValueError("window.dat does not hold the nine grid points")
    return found


def add_window_x(runs):
    for run in runs:
        if run.bench != "window" or run.figures is None:
            continue
        try:
            x_by_point = window_x(run)
        except ValueError as problem:
            run.error = str(problem)
            run.figures = None
            continue
        for (temp, supply), x in x_by_point.items():
            run.figures[f"x_v_{grid_point_name(temp, supply)}"] = x


def law_drifts(figures):
    """Drift of G_m / V_q at each point against 27 C and 1.2 V, in percent."""
    reference = figures[f"law_us_per_mv_{grid_point_name(27.0, 1.2)}"]
    if reference == 0:
        raise ValueError("the reference law is zero")
    return {point: 100 * (figures[f"law_us_per_mv_{grid_point_name(*point)}"] / reference - 1)
            for point in GRID}


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def verdict(checks):
    """'pass', or 'fail' with the labels that missed; stretch misses are named apart."""
    missed = [label for label, value, limit in checks if not limit.stretch and not limit.holds(value)]
    stretch = [label for label, value, limit in checks if limit.stretch and not limit.holds(value)]
    text = f"fail ({', '.join(missed)})" if missed else "pass"
    if stretch:
        text += f", stretch missed ({', '.join(stretch)})"
    return text


def number(value, digits=4):
    return f"{value:.{digits}g}"


def spoken_list(names):
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def point_label(temp, supply):
    return f"{temp:g} C {supply:.2f} V"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def simple_table(header, rows):
    """An RST simple table with one header row."""
    columns = len(header)
    for row in rows:
        if len(row) != columns:
            raise ValueError(f"a table row has {len(row)} cells, the header has {columns}")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def failed_row(run, columns):
    return [run.corner] + ["--"] * (columns - 2) + ["run failed"]


def window_rows(run):
    if run.figures is None:
        return [[run.corner, "--"] + ["--"] * 7 + ["run failed"]]
    rows = []
    for temp, supply in GRID:
        suffix = grid_point_name(temp, supply)
        f = {name: run.figures[f"{name}_{suffix}"] for name in (*WINDOW_POINT, "x_v")}
        checks = [("difference", f["vq_diff_mv"], REVIEW["vq_diff"]),
                  ("V_zero - X", f["vzero_x_mv"], REVIEW["vzero_x"]),
                  ("X", f["x_v"], REVIEW["x"])]
        rows.append([run.corner, point_label(temp, supply),
                     number(f["vqp_mv"]), number(f["vqm_mv"]), number(f["vq_diff_mv"], 3),
                     number(f["vzero_x_mv"], 3), number(f["x_v"]),
                     number(f["source_margin_v"], 3), number(f["sink_margin_v"], 3), verdict(checks)])
    return rows


def gain_rows(run):
    if run.figures is None:
        return [[run.corner, "--"] + ["--"] * 6 + ["run failed"]]
    drifts = law_drifts(run.figures)
    rows = []
    for temp, supply in GRID:
        suffix = grid_point_name(temp, supply)
        f = {name: run.figures[f"{name}_{suffix}"] for name in GAIN_POINT}
        drift = drifts[(temp, supply)]
        rows.append([run.corner, point_label(temp, supply),
                     number(f["gm_us"]), number(0.5 * (f["vqp_mv"] + f["vqm_mv"])),
                     number(f["law_us_per_mv"]), number(drift, 3),
                     number(f["itail_ua"]), number(f["ib_ua"]),
                     verdict([("drift", drift, REVIEW["law_drift"])])])
    return rows


def comparator_checks(f):
    return [("n delay", f["delay_n_ns"], REVIEW["delay"]),
            ("p delay", f["delay_p_ns"], REVIEW["delay"]),
            ("n - p", f["delay_mismatch_ns"], REVIEW["delay_diff"])]


def comparator_rows(run):
    if run.figures is None:
        return [failed_row(run, 11)]
    f = run.figures
    return [[run.corner] + [number(f[name], 3) for name in COMPARATOR] + [verdict(comparator_checks(f))]]


def window_summary(run):
    if run.figures is None:
        return failed_row(run, 8)
    points = [grid_point_name(temp, supply) for temp, supply in GRID]
    f = run.figures
    diff = worst(f[f"vq_diff_mv_{p}"] for p in points)
    zero = worst(f[f"vzero_x_mv_{p}"] for p in points)
    xs = [f[f"x_v_{p}"] for p in points]
    checks = [("difference", diff, REVIEW["vq_diff"]),
              ("V_zero - X", zero, REVIEW["vzero_x"]),
              ("X low", min(xs), REVIEW["x"]),
              ("X high", max(xs), REVIEW["x"])]
    return [run.corner, number(diff, 3), number(zero, 3), number(min(xs)), number(max(xs)),
            number(min(f[f"source_margin_v_{p}"] for p in points), 3),
            number(min(f[f"sink_margin_v_{p}"] for p in points), 3), verdict(checks)]


def gain_summary(run):
    if run.figures is None:
        return failed_row(run, 4)
    drift = worst(law_drifts(run.figures).values())
    return [run.corner, number(drift, 3), number(run.figures["law_drift_pct"], 3),
            verdict([("drift", drift, REVIEW["law_drift"])])]


def single_summary(run, rows_by_figure):
    if run.figures is None:
        return failed_row(run, 3)
    name = SINGLE_FIGURES[run.bench][0]
    value = run.figures[name]
    limits = rows_by_figure.get(f"{run.bench}.{name}")
    if not limits:
        raise ValueError(f"no row of the specification holds {run.bench}.{name}")
    checks = [(limit.source.split()[-1], value, limit) for limit in limits]
    return [run.corner, number(value), verdict(checks)]


def overrange_rows(run):
    if run.figures is None:
        return [[run.corner] + ["--"] * 10 + ["run failed"]]
    rows = []
    for label, signal_mv in OVERRANGE_INPUTS.items():
        f = {name: run.figures[f"{name}_{label}"] for name in OVERRANGE_FIGURES}
        checks = [("OVF low", f["ovf"], REVIEW["ovf"]),
                  ("residue", f["residue"], REVIEW["residue"])]
        rows.append([run.corner, signal_mv, "set" if f["ovf"] >= 1 else "low",
                     f"{f['count']:.0f}", f"{f['events_up']:.0f}", f"{f['events_dn']:.0f}",
                     f"{f['dumps']:.0f}", number(f["dump_ns"]), number(f["charge_fc"]),
                     number(f["residue_mv"], 3), number(f["residue"], 3), verdict(checks)])
    return rows


def release_rows(run):
    if run.figures is None:
        return [[run.corner] + ["--"] * 5 + ["run failed"]]
    rows = []
    for label, signal_mv in RELEASE_INPUTS.items():
        f = {name: run.figures[f"{name}_{label}"] for name in RELEASE_FIGURES}
        extreme = worst([f["vzero_x_min"], f["vzero_x_max"]])
        rows.append([run.corner, f"{signal_mv:+g}", f"{f['releases']:.0f}",
                     number(f["vzero_x_mean"], 3), number(f["vzero_x_min"], 3),
                     number(f["vzero_x_max"], 3),
                     verdict([("V_zero - X", extreme, REVIEW["vzero_x"])])])
    return rows


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

BANNER = """\
.. ---------------------------------------------------------------------------
.. records.rst    block bench and crossing records
.. ---------------------------------------------------------------------------

.. Generated by ``{command}`` with benches/records.py from the
.. run folders under build/records. Edits are lost at the next run.
"""

BLOCK_INTRO = """\
1 Block benches
===============

The block benches below run outside CI on the schematic netlists, through
``make records``, at the sign-off corners {corners}
with the nominal sample and seed 1, on the netlists of commit {commit}. The window and gain-law benches sweep
temperature and supply over nine points themselves, so of each corner only
the process and the passives apply. A figure is judged against the specification's row where one
holds it, and otherwise against the number of the design review named in the
table of limits. A run that gave no figures is listed in section 4.

The limits applied in sections 1 and 2 are listed below.
"""

WINDOW_INTRO = """\
1.1 Threshold window
--------------------

The window bench solves the operating point with INIT closed, so VINT rests
at X. V_q+ is VTH_HI - V_zero and V_q- is V_zero - VTH_LO. The source margin
is the supply less the highest node fed by a PMOS source in the threshold
block, and the sink margin is the lowest drain of its NMOS sinks. The design
review gives no number for either margin, so they are not judged. The table
lists every point.
"""

GAIN_INTRO = """\
1.2 Gain law
------------

The gain-law bench takes G_m from +-0.5 mV at the bridge and divides it by the
mean of V_q+ and V_q-. The drift is that of G_m / V_q against its own value at
27 C and 1.2 V. The table lists every point.
"""

COMPARATOR_INTRO = """\
1.3 Comparators
---------------

The comparator bench ramps each cell's input through its threshold at 0.07,
0.29 and 0.47 mV/ns, at two threshold levels, and takes the offset from a DC
sweep from the untripped side. The columns n 0.07 to p 0.47 give each cell's
delay in ns at each ramp in mV/ns, the longer of the two levels, and n - p is
the difference at 0.29 mV/ns. Offsets are in mV. The design review gives no
number for the offset, so it is not judged. The table lists both cells at each corner.
"""

CROSSING_INTRO = """\
2 Crossings
===========

Each block's shortest bench also runs, through ``make crossings``, at the
crossings of the specification's ranges listed below, on the netlists of
commit {commit}. The window and gain-law
benches sweep temperature and supply themselves, so the crossing at 1.08 V
and 105 C is among their points at every corner.
"""


DUMP_INTRO = """\
3 Over-range and release
========================

The over-range and release benches run outside CI on the schematic netlists,
through ``make overrange``, with the nominal sample and seed 1. Each finds the
nearest-null trim code with the conversion bench's trim search and starts its
runs from the whole channel's own operating point. The limits applied in this
section are listed below.
"""

OVERRANGE_INTRO = """\
3.1 Over-range
--------------

Each over-range run converts one input with the conversion logic in the loop,
for 336 clock periods in all, which hold the reset, INIT and one window of 256
periods at TINT_SEL = 3. The steady inputs (+-5 and +-10 mV) pass the window's
full scale of 32 counts. A burst moves the input by +-20 mV for 0.6 us, 3.5 us
into the window, which holds the charge of about 25 counts at about 20 times the
loop's top rate, so only the repeated dumps can flag it. The run must end with
DONE high and OVF set. A dump
lasts while the dump switch's gate is above half the supply. The charge of a
dump is C_r, as the kit's capacitor reads at the corner, times the fall of the
top plate A over the dump, and the residue is A - X when the dump ends, in mV
and as a fraction of A - X when it starts. Dump time and charge are means over
the run, and the residue is the worst dump. The dump time is set by the dump
timer, so each run gives the charge at one dump time only, and no sweep of the
dump time is built. {provenance}
"""

RELEASE_INTRO = """\
3.2 Release
-----------

Each release run holds INIT for 200 ns and then converts +1 or +0.25 mV for
20 us without the conversion logic, as the linearity bench does. V_zero - X is
read in mV where the dump switch's gate falls through half the supply, at every
release of the run. The worst of the least and greatest value is judged.
{provenance}
"""


def provenance(commit):
    if commit is None:
        return "The set has not run, so its runs are listed in section 4."
    return f"The runs use the netlists of commit {commit}."


def document(command, block_runs, crossing_runs, corners, rows_by_figure, commits,
             overrange_runs=None, release_runs=None, dump_commits=(None, None)):
    parts = [BANNER.format(command=command)]

    block_corners = list(dict.fromkeys(run.corner for run in block_runs))
    parts.append(BLOCK_INTRO.format(corners=spoken_list(block_corners), commit=commits[0]))
    limit_rows = [[name, limit.text(), limit.source] for name, limit in (
        ("V_q+ - V_q- (mV)",   REVIEW["vq_diff"]),
        ("V_zero - X (mV)",    REVIEW["vzero_x"]),
        ("X (V)",              REVIEW["x"]),
        ("law drift (%)",      REVIEW["law_drift"]),
        ("delay at 0.29 (ns)", REVIEW["delay"]),
        ("n - p delay (ns)",   REVIEW["delay_diff"]))]
    for bench, (name, *_rest) in SINGLE_FIGURES.items():
        for limit in rows_by_figure.get(f"{bench}.{name}", []):
            kind = " (stretch)" if limit.stretch else ""
            limit_rows.append([f"{bench}.{name}", limit.text(), limit.source + kind])
    parts.append(simple_table(["figure", "limit", "source"], limit_rows))

    parts.append(WINDOW_INTRO)
    rows = [row for run in block_runs if run.bench == "window" for row in window_rows(run)]
    parts.append(simple_table(["corner", "point", "V_q+ (mV)", "V_q- (mV)", "difference (mV)",
                               "V_zero - X (mV)", "X (V)", "source (V)", "sink (V)", "result"], rows))

    parts.append(GAIN_INTRO)
    rows = [row for run in block_runs if run.bench == "gain_law" for row in gain_rows(run)]
    parts.append(simple_table(["corner", "point", "G_m (uS)", "V_q (mV)", "G_m / V_q (uS/mV)",
                               "drift (%)", "I_T (uA)", "I_B (uA)", "result"], rows))

    parts.append(COMPARATOR_INTRO)
    rows = [row for run in block_runs if run.bench == "comparator" for row in comparator_rows(run)]
    parts.append(simple_table(["corner", "n 0.07", "n 0.29", "n 0.47", "p 0.07", "p 0.29", "p 0.47",
                               "n - p", "offset n", "offset p", "result"], rows))

    parts.append(CROSSING_INTRO.format(commit=commits[1]))
    parts.append("The crossings are declared as follows.\n")
    crossing_corners = list(dict.fromkeys(run.corner for run in crossing_runs))
    corner_rows = []
    for name in crossing_corners:
        if name not in corners:
            raise ValueError(f"corner {name} is not declared in the configuration")
        corner = corners[name]
        corner_rows.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                            corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ")])
    parts.append(simple_table(["corner", "process", "VDD (V)", "temp (C)", "res", "cap", "hbt"],
                              corner_rows))

    section = 0
    summaries = (
        ("window", "Threshold window",
         "The table lists the worst point of each corner, mV for the first two figures and V for the rest.",
         ["corner", "difference", "V_zero - X", "X low", "X high", "source", "sink", "result"],
         window_summary),
        ("gain_law", "Gain law",
         "The table lists the worst drift of G_m / V_q in percent, with its sign and as the bench prints it.",
         ["corner", "worst drift", "law_drift_pct", "result"], gain_summary),
        ("comparator", "Comparators",
         "The table lists the delays in ns and the offsets in mV, as in section 1.3.",
         ["corner", "n 0.07", "n 0.29", "n 0.47", "p 0.07", "p 0.29", "p 0.47",
          "n - p", "offset n", "offset p", "result"], comparator_rows),
        ("stability", "Stability",
         "The table lists the worst phase margin in degrees.",
         ["corner", "phase_margin_deg", "result"], None),
        ("noise", "Noise",
         "The table lists the .noise estimate from 1 Hz to 1 kHz in uVrms.",
         ["corner", "vn_uvrms", "result"], None),
        ("startup", "Start-up",
         "The table lists the settling time in us.",
         ["corner", "settle_us", "result"], None),
    )
    for bench, title, sentence, header, render in summaries:
        runs = [run for run in crossing_runs if run.bench == bench]
        if not runs:
            continue
        section += 1
        heading = f"2.{section} {title}"
        parts.append(f"{heading}\n{'-' * len(heading)}\n\n{sentence}\n")
        rows = []
        for run in runs:
            if render is comparator_rows:
                rows.extend(render(run))
            elif render is None:
                rows.append(single_summary(run, rows_by_figure))
            else:
                rows.append(render(run))
        parts.append(simple_table(header, rows))

    if overrange_runs is not None or release_runs is not None:
        parts.append(DUMP_INTRO)
        parts.append(simple_table(["figure", "limit", "source"], [
            ["OVF",                  REVIEW["ovf"].text(),     REVIEW["ovf"].source],
            ["residue (fraction)",   REVIEW["residue"].text(), REVIEW["residue"].source],
            ["V_zero - X (mV)",      REVIEW["vzero_x"].text(), REVIEW["vzero_x"].source]]))
    if overrange_runs is not None:
        parts.append(OVERRANGE_INTRO.format(provenance=provenance(dump_commits[0])))
        parts.append("The table lists each input at each corner.\n")
        rows = [row for run in overrange_runs for row in overrange_rows(run)]
        parts.append(simple_table(["corner", "input (mV)", "OVF", "COUNT", "up", "down", "dumps",
                                   "dump (ns)", "charge (fC)", "residue (mV)", "residue", "result"],
                                  rows))
    if release_runs is not None:
        parts.append(RELEASE_INTRO.format(provenance=provenance(dump_commits[1])))
        parts.append("The table lists each input at each corner.\n")
        rows = [row for run in release_runs for row in release_rows(run)]
        parts.append(simple_table(["corner", "input (mV)", "releases", "mean (mV)", "least (mV)",
                                   "greatest (mV)", "result"], rows))

    parts.append("4 Failed runs\n=============\n")
    failed = [(label, run) for label, runs in (("block", block_runs), ("crossing", crossing_runs),
                                               ("over-range", overrange_runs or []),
                                               ("release", release_runs or []))
              for run in runs if run.error]
    if failed:
        parts.append("Every run that gave no figures is listed below with its error.\n")
        parts.append("\n".join(f"- {run.bench} at {run.corner} ({label} run): {run.error}"
                               for label, run in failed))
    else:
        parts.append("Every run gave its figures.")
    return "\n\n".join(part.rstrip("\n") for part in parts) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_set(folder, benches, corners):
    benches = [name for name in benches.split(",") if name]
    corners = [name for name in corners.split(",") if name]
    for bench in benches:
        needed_figures(bench)
    runs = collect(folder, benches, corners, needed_figures)
    add_window_x(runs)
    for run in runs:
        if run.bench == "gain_law" and run.figures is not None:
            try:
                law_drifts(run.figures)
            except ValueError as problem:
                run.error, run.figures = str(problem), None
    return runs


def run_commit(folder):
    """The commit whose netlists a run set used, as the make target wrote it."""
    path = Path(folder).with_suffix(".commit")
    try:
        words = path.read_text().split()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if not words or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]):
        raise ValueError(f"{path} names no commit")
    return " ".join(words)


def dump_commit(folder):
    """The commit of an over-range or release set, None when the set never ran."""
    if not Path(folder).with_suffix(".commit").is_file():
        return None
    return run_commit(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the records document from the run folders.")
    parser.add_argument("--config", default="benches/records.toml")
    parser.add_argument("--limits", default="signoff/bobbridge.limits.toml")
    parser.add_argument("--records", nargs=3, metavar=("FOLDER", "BENCHES", "CORNERS"), required=True)
    parser.add_argument("--crossings", nargs=3, metavar=("FOLDER", "BENCHES", "CORNERS"), required=True)
    parser.add_argument("--overrange", nargs=2, metavar=("FOLDER", "CORNERS"),
                        default=("build/records/overrange", "ss_cold,ff_hot"))
    parser.add_argument("--release", nargs=2, metavar=("FOLDER", "CORNERS"),
                        default=("build/records/release", "tt"))
    parser.add_argument("--output", default="doc/records.rst")
    arguments = parser.parse_args(argv)

    try:
        rows_by_figure = row_limits(ROOT / arguments.limits)
        corners = corner_table(ROOT / arguments.config)
        block_runs = run_set(ROOT / arguments.records[0], *arguments.records[1:])
        crossing_runs = run_set(ROOT / arguments.crossings[0], *arguments.crossings[1:])
        commits = (run_commit(ROOT / arguments.records[0]), run_commit(ROOT / arguments.crossings[0]))
        overrange_runs = run_set(ROOT / arguments.overrange[0], "overrange", arguments.overrange[1])
        release_runs = run_set(ROOT / arguments.release[0], "release", arguments.release[1])
        dump_commits = (dump_commit(ROOT / arguments.overrange[0]), dump_commit(ROOT / arguments.release[0]))
        text = document(COMMAND, block_runs, crossing_runs, corners, rows_by_figure, commits,
                        overrange_runs, release_runs, dump_commits)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1

    Path(ROOT / arguments.output).write_text(text)
    every_run = block_runs + crossing_runs + overrange_runs + release_runs
    failed = sum(1 for run in every_run if run.error)
    print(f"records: wrote {arguments.output}, {failed} of {len(every_run)} runs gave no figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
