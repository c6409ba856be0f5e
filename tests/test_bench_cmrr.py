# ----------------------------------------------------------------------------
# test_bench_cmrr.py    known-answer tests of the rejection figures
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from bobbridge.measure import read_table
from postrun import load_bench, run_post

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# cmrr_known.txt holds Gm = 369 uS, 10 uV of offset, 5 uV per 50 mV of
# common mode (80 dB), 2 uV of it on the bridge and -20 uV of scale residue
GM_US            = 369.0
OFFSET_UV        = 10.0
COMMON_UV        = 5.0
BRIDGE_COMMON_UV = 2.0
SCALE_UV         = -20.0

cmrr = load_bench("cmrr")


def known_row():
    table = read_table(CASES / "cmrr_known.txt")
    return {name: column[0] for name, column in table.items()}


def write_row(folder, row):
    names = list(row)
    text = " ".join(names) + "\n" + " ".join(f"{row[name]:.10e}" for name in names) + "\n"
    (folder / "cmrr.dat").write_text(text)


def run_main(monkeypatch, folder):
    return run_post(monkeypatch, cmrr, folder)


# ----------------------------------------------------------------------------
# cmrr_figures
# ----------------------------------------------------------------------------

def test_known_row():
    figures = cmrr.cmrr_figures(known_row())
    assert figures["cmrr_db"] == pytest.approx(80, abs=1e-6)
    assert figures["trim_code"] == 40
    assert figures["gm_us"] == pytest.approx(GM_US, rel=1e-9)
    assert figures["offset_uv"] == pytest.approx(OFFSET_UV, rel=1e-6)
    assert figures["common_uv"] == pytest.approx(COMMON_UV, rel=1e-6)
    assert figures["bridge_common_uv"] == pytest.approx(BRIDGE_COMMON_UV, rel=1e-6)
    assert figures["scale_residue_uv"] == pytest.approx(SCALE_UV, rel=1e-6)


def test_doubled_common_current():
    row = known_row()
    row["i_common"] = row["i_zero"] + 2 * (row["i_common"] - row["i_zero"])
    figures = cmrr.cmrr_figures(row)
    assert figures["cmrr_db"] == pytest.approx(80 - 20 * math.log10(2), abs=1e-6)
    assert figures["common_uv"] == pytest.approx(2 * COMMON_UV, rel=1e-6)


def test_current_of_either_sign_gives_its_own_sign():
    row = known_row()
    for name in ("i_zero", "i_common", "i_scale"):
        row[name] = -row[name]
    figures = cmrr.cmrr_figures(row)
    assert figures["cmrr_db"] == pytest.approx(80, abs=1e-6)
    assert figures["offset_uv"] == pytest.approx(-OFFSET_UV, rel=1e-6)
    assert figures["common_uv"] == pytest.approx(-COMMON_UV, rel=1e-6)
    assert figures["scale_residue_uv"] == pytest.approx(-SCALE_UV, rel=1e-6)


def test_halved_signal_doubles_gm():
    row = known_row()
    row["vd_pos"] = row["vd_zero"] + 0.25e-3
    row["vd_neg"] = row["vd_zero"] - 0.25e-3
    figures = cmrr.cmrr_figures(row)
    assert figures["gm_us"] == pytest.approx(2 * GM_US, rel=1e-9)
    assert figures["cmrr_db"] == pytest.approx(80 + 20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("change", [
    {"i_pos": 180.81e-9, "i_neg": -188.19e-9},
    {"vd_pos": -0.3e-3, "vd_neg": 0.7e-3},
    {"i_neg": -188.19e-9},
    {"i_common": -3.69e-9},
    {"common_v": 0.0},
    {"code": 128},
    {"code": 40.5},
    {"i_scale": math.nan},
])
def test_faulty_row_fails(change):
    row = known_row()
    row.update(change)
    with pytest.raises(ValueError):
        cmrr.cmrr_figures(row)


def test_missing_value_fails():
    row = known_row()
    del row["vd_common"]
    with pytest.raises(ValueError, match="vd_common"):
        cmrr.cmrr_figures(row)


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def test_main_emits_every_figure(monkeypatch, tmp_path):
    shutil.copy(CASES / "cmrr_known.txt", tmp_path / "cmrr.dat")
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["cmrr_db"] == pytest.approx(80, abs=1e-6)
    assert set(figures) == {"cmrr_db", "trim_code", "gm_us", "offset_uv", "common_uv",
                            "bridge_common_uv", "scale_residue_uv"}


def test_missing_file_fails(monkeypatch, tmp_path):
    code, figures = run_main(monkeypatch, tmp_path)
    assert code != 0 and not figures


def test_truncated_row_fails(monkeypatch, tmp_path):
    shutil.copy(CASES / "cmrr_truncated.txt", tmp_path / "cmrr.dat")
    code, figures = run_main(monkeypatch, tmp_path)
    assert code != 0 and not figures


def test_missing_column_fails(monkeypatch, tmp_path):
    row = known_row()
    del row["i_common"]
    write_row(tmp_path, row)
    code, figures = run_main(monkeypatch, tmp_path)
    assert code != 0 and not figures


def test_two_rows_fail(monkeypatch, tmp_path):
    text = (CASES / "cmrr_known.txt").read_text()
    (tmp_path / "cmrr.dat").write_text(text + text.splitlines()[1] + "\n")
    code, figures = run_main(monkeypatch, tmp_path)
    assert code != 0 and not figures


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cmrr.main() != 0
