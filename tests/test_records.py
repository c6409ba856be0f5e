# ----------------------------------------------------------------------------
# test_records.py    known-answer tests of the records generator
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import grid_point_name
from postrun import load_bench

records = load_bench("records")

LIMITS = ROOT / "signoff" / "bobbridge.limits.toml"
CONFIG = ROOT / "benches" / "records.toml"


# ----------------------------------------------------------------------------
# Synthetic run folders
# ----------------------------------------------------------------------------

def window_figures(diff_at=None, diff_mv=0.0):
    """A centred window at every point, with one point's difference set."""
    lines = []
    for temp, supply in records.GRID:
        suffix = grid_point_name(temp, supply)
        diff = diff_mv if (temp, supply) == diff_at else 0.0
        lines += [f"vqp_mv_{suffix} = {180 + diff}", f"vqm_mv_{suffix} = 180",
                  f"vq_diff_mv_{suffix} = {diff}", f"vzero_x_mv_{suffix} = 0.01",
                  f"source_margin_v_{suffix} = 0.3", f"sink_margin_v_{suffix} = 0.3"]
    return "\n".join(lines) + "\n"


def window_table(x_v=0.5, skip=None):
    rows = ["temp_c supply_v probe_c x_v"]
    for temp, supply in records.GRID:
        if (temp, supply) != skip:
            rows.append(f"{temp} {supply} {temp} {x_v}")
    return "\n".join(rows) + "\n"


def make_set(base, name, runs, log_lines):
    """A sim folder and its log, with post logs for the runs given."""
    folder = base / name
    for (bench, corner), (post, table) in runs.items():
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text("Note: Simulation executed from .control section\n")
        (run / "post.log").write_text(post)
        if table is not None:
            (run / "window.dat").write_text(table)
    (base / f"{name}.log").write_text("\n".join(log_lines) + "\n")
    return folder


# ----------------------------------------------------------------------------
# Limits and picks
# ----------------------------------------------------------------------------

def test_limit_bounds_both_sides():
    window = records.Limit(least=0.41, most=0.685)
    assert window.holds(0.5)
    assert not window.holds(0.40)
    assert not window.holds(0.70)
    assert not window.holds(math.nan)


def test_limit_magnitude_catches_either_sign():
    limit = records.REVIEW["vq_diff"]
    assert limit.holds(0.029) and limit.holds(-0.029)
    assert not limit.holds(0.031)
    assert not limit.holds(-0.031)


def test_delay_limit_is_signed_and_two_ns():
    assert records.REVIEW["delay"].holds(1.9)
    assert not records.REVIEW["delay"].holds(2.1)
    assert not records.REVIEW["delay_diff"].holds(-0.2)


def test_worst_keeps_sign_in_both_orders():
    assert records.worst([-1.3, 0.1]) == -1.3
    assert records.worst([0.1, -1.3]) == -1.3
    assert records.worst([1.3, -0.1]) == 1.3
    assert records.worst([-0.1, 1.3]) == 1.3
    with pytest.raises(ValueError):
        records.worst([])


def test_verdict_names_misses_and_stretch():
    checks = [("a", 1.0, records.Limit(most=2.0)),
              ("b", 3.0, records.Limit(most=2.0)),
              ("c", 3.0, records.Limit(most=2.0, stretch=True))]
    assert records.verdict(checks) == "fail (b), stretch missed (c)"
    assert records.verdict(checks[:1]) == "pass"


def test_row_limits_from_the_specification():
    rows = records.row_limits(LIMITS)
    (stability,) = rows["stability.phase_margin_deg"]
    assert stability.least == 60 and stability.most is None
    noise = rows["noise.vn_uvrms"]
    assert sorted((limit.most, limit.stretch) for limit in noise) == [(2, True), (4, False)]


def test_crossing_corners_are_declared():
    corners = records.corner_table(CONFIG)
    assert corners["ss_cold"]["temp"] == -40 and corners["ss_cold"]["res"] == "wcs"
    assert corners["ff_hot_low"]["vdd"] == 1.08 and corners["ff_hot_low"]["process"] == "ff"
    assert corners["ff_hot_wcs"]["res"] == "wcs" and corners["ff_hot_wcs"]["process"] == "ff"
    assert corners["ss_cold_bcs"]["cap"] == "bcs" and corners["ss_cold_bcs"]["process"] == "ss"


# ----------------------------------------------------------------------------
# Law drift
# ----------------------------------------------------------------------------

def law_figures(hot_law):
    figures = {}
    for temp, supply in records.GRID:
        law = hot_law if (temp, supply) == (105.0, 1.08) else 2.0
        figures[f"law_us_per_mv_{grid_point_name(temp, supply)}"] = law
    return figures


def test_law_drift_known_answer_and_sign():
    assert records.law_drifts(law_figures(2.06))[(105.0, 1.08)] == pytest.approx(3.0)
    assert records.law_drifts(law_figures(1.94))[(105.0, 1.08)] == pytest.approx(-3.0)
    assert records.law_drifts(law_figures(2.06))[(27.0, 1.2)] == 0


# ----------------------------------------------------------------------------
# Sim logs and run folders
# ----------------------------------------------------------------------------

def test_results_split_figures_from_errors(tmp_path):
    log = tmp_path / "set.log"
    log.write_text("window tt: vqp_mv_m40_108=151.75, vqm_mv_m40_108=151.9 and 28 more\n"
                   "window ss_cold: ngspice: Error: op failed; see /somewhere/run.log\n"
                   "noise tt: vn_uvrms=2.9\n"
                   "row noise, met on the schematic: 2.9 uVrms (at most 4) at tt\n")
    results = records.read_results(log, ["window"], ["tt", "ss_cold"])
    assert results == {("window", "tt"): None, ("window", "ss_cold"): "ngspice: Error: op failed"}


def test_missing_log_fails_every_run(tmp_path):
    runs = records.collect(tmp_path / "absent", ["stability", "noise"], ["tt", "ff_hot"],
                           records.needed_figures)
    assert len(runs) == 4
    assert all(run.figures is None and "not run" in run.error for run in runs)


def test_run_absent_from_log_fails(tmp_path):
    folder = make_set(tmp_path, "set", {("noise", "tt"): ("vn_uvrms = 2.9\n", None)},
                      ["noise tt: vn_uvrms=2.9"])
    runs = records.collect(folder, ["noise"], ["tt", "ss_cold"], records.needed_figures)
    assert runs[0].figures == {"vn_uvrms": 2.9}
    assert runs[1].figures is None and "names no result" in runs[1].error


def test_garbled_figure_fails_the_run(tmp_path):
    folder = make_set(tmp_path, "set", {("startup", "tt"): ("settle_us = 12.6x\n", None)},
                      ["startup tt: settle_us=12.6"])
    (run,) = records.collect(folder, ["startup"], ["tt"], records.needed_figures)
    assert run.figures is None and "settle_us" in run.error


def test_window_table_without_a_point_fails(tmp_path):
    folder = make_set(tmp_path, "set",
                      {("window", "tt"): (window_figures(), window_table(skip=(27.0, 1.2)))},
                      ["window tt: vqp_mv_m40_108=180"])
    runs = records.run_set(folder, "window", "tt")
    assert runs[0].figures is None and "nine grid points" in runs[0].error


def test_unknown_bench_is_refused(tmp_path):
    with pytest.raises(ValueError):
        records.run_set(tmp_path / "set", "convert", "tt")


# ----------------------------------------------------------------------------
# Whole document
# ----------------------------------------------------------------------------

def test_document_judges_points_and_lists_failures(tmp_path):
    block = make_set(tmp_path, "records",
                     {("window", "tt"): (window_figures((105.0, 1.08), -0.05), window_table()),
                      ("window", "ss_cold"): (window_figures(), window_table(x_v=0.7))},
                     ["window tt: vqp_mv_m40_108=180", "window ss_cold: vqp_mv_m40_108=180",
                      "window ff_hot: ngspice: Error: singular matrix; see /x/run.log"])
    block_runs = records.run_set(block, "window", "tt,ss_cold,ff_hot")
    crossing_runs = records.run_set(tmp_path / "crossings", "noise", "ff_hot_low")
    text = records.document("make records crossings", block_runs, crossing_runs,
                            records.corner_table(CONFIG), records.row_limits(LIMITS),
                            ("1234abc", "1234abc with uncommitted schematic changes"))
    assert "on the netlists of commit 1234abc." in text
    assert "commit 1234abc with uncommitted schematic changes." in text

    head = text.splitlines()[:6]
    assert any("Generated by ``make records crossings``" in line for line in head)

    rows = [line for line in text.splitlines() if line.startswith(("tt ", "ss_cold "))]
    hot = [line for line in rows if line.startswith("tt") and "105 C 1.08 V" in line]
    assert hot and hot[0].endswith("fail (difference)")
    assert sum(line.endswith("pass") for line in rows) == 8
    assert all(line.endswith("fail (X)") for line in rows if line.startswith("ss_cold"))

    assert "- window at ff_hot (block run): ngspice: Error: singular matrix" in text
    assert "/x/run.log" not in text
    assert "- noise at ff_hot_low (crossing run): not run, the sim log is missing" in text


def test_run_commit_is_read_or_fails(tmp_path):
    (tmp_path / "records.commit").write_text("3e1dd85 \n")
    assert records.run_commit(tmp_path / "records") == "3e1dd85"
    (tmp_path / "crossings.commit").write_text("\n")
    with pytest.raises(ValueError, match="names no commit"):
        records.run_commit(tmp_path / "crossings")
    with pytest.raises(ValueError, match="cannot read"):
        records.run_commit(tmp_path / "missing")


# ----------------------------------------------------------------------------
# Over-range and release sets
# ----------------------------------------------------------------------------

def overrange_figures(odd=None, ovf=1, residue=5e-5):
    """Figures of the four over-range inputs, with OVF and residue of -10 mV from odd."""
    lines = []
    for label in records.OVERRANGE_INPUTS:
        level, left = odd if odd and label == "neg10" else (ovf, residue)
        lines += [f"ovf_{label} = {level}", f"count_{label} = 133", f"events_up_{label} = 139",
                  f"events_dn_{label} = 0", f"dumps_{label} = 138", f"dump_ns_{label} = 84.4",
                  f"charge_fc_{label} = 142.9", f"residue_mv_{label} = {left * 180}",
                  f"residue_{label} = {left}"]
    return "\n".join(lines) + "\n"


def release_figures(least, greatest):
    lines = []
    for label in records.RELEASE_INPUTS:
        lines += [f"releases_{label} = 12", f"vzero_x_mean_{label} = {(least + greatest) / 2}",
                  f"vzero_x_min_{label} = {least}", f"vzero_x_max_{label} = {greatest}"]
    return "\n".join(lines) + "\n"


def command_set(base, name, bench, runs, log_lines):
    """A sim folder whose command benches printed into command.log."""
    folder = base / name
    for corner, text in runs.items():
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    (base / f"{name}.log").write_text("\n".join(log_lines) + "\n")
    return folder


def test_overrange_needs_every_input():
    names = records.needed_figures("overrange")
    assert "ovf_pos5" in names and "residue_burst_neg" in names and len(names) == 54
    assert records.needed_figures("release")[0] == "releases_full"


def test_ovf_limit_wants_the_flag_set():
    assert records.REVIEW["ovf"].holds(1)
    assert not records.REVIEW["ovf"].holds(0)
    assert records.REVIEW["residue"].holds(-0.9e-4)
    assert not records.REVIEW["residue"].holds(-1.1e-4)


def test_overrange_and_release_sections(tmp_path):
    overrange = command_set(tmp_path, "overrange", "overrange",
                            {"ss_cold": overrange_figures(odd=(0, 0.07)),
                             "ff_hot": overrange_figures()},
                            ["overrange ss_cold: ovf_pos5=1, ovf_neg5=1 and 52 more",
                             "overrange ff_hot: ovf_pos5=1, ovf_neg5=1 and 52 more"])
    release = command_set(tmp_path, "release", "release", {"tt": release_figures(-0.02, 0.05)},
                          ["release tt: releases_full=12 and 7 more"])
    overrange_runs = records.run_set(overrange, "overrange", "ss_cold,ff_hot")
    release_runs = records.run_set(release, "release", "tt")
    missing_runs = records.run_set(tmp_path / "absent", "release", "tt")
    assert all(run.figures is not None for run in overrange_runs + release_runs)

    text = records.document("make overrange", [], [], records.corner_table(CONFIG),
                            records.row_limits(LIMITS), ("1234abc", "1234abc"),
                            overrange_runs, release_runs, ("5678def", None))
    lines = text.splitlines()
    ss_cold = [line for line in lines if line.startswith("ss_cold ")]
    assert len(ss_cold) == 6
    assert sum(line.endswith("fail (OVF low, residue)") for line in ss_cold) == 1
    assert sum(line.endswith("pass") for line in ss_cold) == 5
    assert [line for line in ss_cold if " -10 " in line][0].split()[2] == "low"
    assert sum(line.startswith("ff_hot ") and line.endswith("pass") for line in lines) == 6
    release_rows = [line for line in lines if line.startswith("tt ")]
    assert len(release_rows) == 2 and all(line.endswith("fail (V_zero - X)") for line in release_rows)
    assert "The runs use the netlists of commit 5678def." in text
    assert "The set has not run, so its runs are listed in section 4." in text

    text = records.document("make overrange", [], [], records.corner_table(CONFIG),
                            records.row_limits(LIMITS), ("1234abc", "1234abc"),
                            overrange_runs, missing_runs, ("5678def", None))
    assert "- release at tt (release run): not run, the sim log is missing" in text


def test_release_judges_the_larger_extreme_in_both_orders(tmp_path):
    for least, greatest in ((-0.04, 0.01), (-0.01, 0.04)):
        folder = command_set(tmp_path / f"{least}", "release", "release",
                             {"tt": release_figures(least, greatest)}, ["release tt: releases_full=12"])
        (run,) = records.run_set(folder, "release", "tt")
        assert all(row[-1] == "fail (V_zero - X)" for row in records.release_rows(run))
    folder = command_set(tmp_path / "pass", "release", "release",
                         {"tt": release_figures(-0.02, 0.01)}, ["release tt: releases_full=12"])
    (run,) = records.run_set(folder, "release", "tt")
    assert all(row[-1] == "pass" for row in records.release_rows(run))


def test_overrange_run_missing_a_figure_fails(tmp_path):
    text = overrange_figures().replace("residue_neg10 = 5e-05\n", "")
    folder = command_set(tmp_path, "overrange", "overrange", {"ff_hot": text},
                         ["overrange ff_hot: ovf_pos5=1"])
    (run,) = records.run_set(folder, "overrange", "ff_hot")
    assert run.figures is None and "residue_neg10" in run.error
