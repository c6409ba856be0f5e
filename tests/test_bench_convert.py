# ----------------------------------------------------------------------------
# test_bench_convert.py    known-answer tests of the conversion figures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from postrun import load_bench

ROOT = Path(__file__).resolve().parent.parent

convert = load_bench("convert")

VDD_V = 1.2


def events(up_times, down_times, stop_s=10e-6, step_s=1e-9):
    time = np.arange(0, stop_s, step_s)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for start in up_times:
        up[(time >= start) & (time < start + 80e-9)] = VDD_V
    for start in down_times:
        down[(time >= start) & (time < start + 80e-9)] = VDD_V
    return {"time": time, "v(ev_up)": up, "v(ev_dn)": down}


def result(count, done=VDD_V, ovf=0.0, end=convert.RUN_END_S):
    return {"count": np.array([count]), "done": np.array([done]), "ovf": np.array([ovf]),
            "end": np.array([end])}


def trim(offset_uv=0.0):
    return {"offset_uv": np.array([offset_uv]), "trim_code": np.array([40.0]),
            "gm_s": np.array([0.3e-3])}


# ----------------------------------------------------------------------------
# Sign chain
# ----------------------------------------------------------------------------

def test_first_event_up_in_both_orders():
    assert convert.first_event_up(events([1e-6, 2e-6], [3e-6])) == 1
    assert convert.first_event_up(events([3e-6], [1e-6, 2e-6])) == 0


def test_first_event_down_only_reads_zero():
    assert convert.first_event_up(events([], [1e-6])) == 0


def test_no_event_fails():
    with pytest.raises(ValueError):
        convert.first_event_up(events([], []))


# ----------------------------------------------------------------------------
# Counts and gain error
# ----------------------------------------------------------------------------

def test_ideal_counts_read_zero_error():
    ideal = 2.048 * 700 * convert.WINDOW_MS
    assert ideal == pytest.approx(89.6)
    figures = convert.conversion_figures(trim(), result(89.6), result(-89.6), events([1e-6], []), VDD_V)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_half_gain_reads_fifty_percent():
    figures = convert.conversion_figures(trim(), result(44.8), result(-44.8), events([1e-6], []), VDD_V)
    assert figures["gain_error_pct"] == pytest.approx(50)


def test_worst_polarity_in_both_orders():
    low_pos = convert.conversion_figures(trim(), result(80.64), result(-89.6), events([1e-6], []), VDD_V)
    low_neg = convert.conversion_figures(trim(), result(89.6), result(-80.64), events([1e-6], []), VDD_V)
    assert low_pos["gain_error_pct"] == pytest.approx(10)
    assert low_neg["gain_error_pct"] == pytest.approx(10)


def test_swapped_sign_is_caught():
    figures = convert.conversion_figures(trim(), result(-89.6), result(89.6), events([1e-6], []), VDD_V)
    assert figures["gain_error_pct"] == pytest.approx(200)


def test_offset_moves_both_expected_counts():
    offset_uv = 50.0
    window = convert.WINDOW_MS
    pos = 2.048 * (700 + offset_uv) * window
    neg = 2.048 * (-700 + offset_uv) * window
    figures = convert.conversion_figures(trim(offset_uv), result(pos), result(neg), events([1e-6], []), VDD_V)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [dict(done=0.0), dict(ovf=VDD_V), dict(end=30e-6)])
def test_unfinished_or_overflowed_run_fails(bad):
    with pytest.raises(ValueError):
        convert.conversion_figures(trim(), result(89.6, **bad), result(-89.6), events([1e-6], []), VDD_V)
    with pytest.raises(ValueError):
        convert.conversion_figures(trim(), result(89.6), result(-89.6, **bad), events([1e-6], []), VDD_V)


def test_missing_column_fails():
    broken = result(89.6)
    del broken["done"]
    with pytest.raises(KeyError):
        convert.conversion_figures(trim(), broken, result(-89.6), events([1e-6], []), VDD_V)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_deck_gets_header_cells_and_parameters(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\nR1 a 0 {r_zero}\n.model m d_cosim simulation=\"$ROOT/x.so\"\n.end\n")
    text = convert.compose_deck(template, "h.spice", "c.spice", {"r_zero": 5050.0}, ["top.spice"])
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:5] == ['.include "h.spice"', '.include "c.spice"', '.include "top.spice"',
                          ".param r_zero = 5050.0"]
    assert str(ROOT) + "/x.so" in text and "$ROOT" not in text


def test_ngspice_error_in_log_fails(tmp_path):
    deck = "failing deck\nV1 a 0 1\n.control\necho \"error: forced\"\nquit 1\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        convert.run_ngspice(deck, "failing", tmp_path)


def test_runs_in_turn_report_each_failure(tmp_path):
    good = "passing deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    bad = "failing deck\nV1 a 0 1\n.control\necho \"error: forced\"\nquit 1\n.endc\n.end\n"
    folders = [tmp_path / name for name in ("one", "two", "three")]
    for folder in folders:
        folder.mkdir()
    jobs = [(good, "run", folders[0]), (bad, "run", folders[1]), (good, "run", folders[2])]
    with pytest.raises(RuntimeError) as problem:
        convert.run_ngspice_together(jobs, limit=1)
    assert str(folders[1] / "run.log") in str(problem.value)
    assert str(folders[0] / "run.log") not in str(problem.value)
    assert all((folder / "run.log").exists() for folder in folders)


def test_fixture_nodes_map_into_the_channel(tmp_path):
    listing = tmp_path / "convert_nodes.txt"
    listing.write_text("xbias.vn = 0.61\nvzero = 0.48\nsens = 0.5\nxcmp.q = 1.2\n")
    assert convert.nodeset_lines(listing) == [
        ".nodeset v(xdut.xbias.vn)=0.61", ".nodeset v(xdut.vzero)=0.48", ".nodeset v(sens)=0.5"]


def test_channel_nodes_skip_branches_and_internal_nodes(tmp_path):
    listing = tmp_path / "channel_op.nodes"
    listing.write_text("xdut.x = 0.48\nvdd#branch = -2e-4\nn.xdut.xbias.xrref.nr1 = 0.3\n")
    assert convert.channel_nodeset_lines(listing) == [".nodeset v(xdut.x)=0.48"]


def test_unparsed_listing_line_fails(tmp_path):
    listing = tmp_path / "channel_op.nodes"
    listing.write_text("xdut.x = 0.48\nNo. of Data Rows : 1\n")
    with pytest.raises(ValueError, match="unparsed line"):
        convert.channel_nodeset_lines(listing)
