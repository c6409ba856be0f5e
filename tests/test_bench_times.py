# ----------------------------------------------------------------------------
# test_bench_times.py    wall times read from run folders
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.bench_times import bench_table, main


def make_run(folder, start_s, end_s):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start_s, start_s))
    log = folder / "run.log"
    log.write_text("done\n")
    os.utime(log, (end_s, end_s))


def test_runs_at_any_depth_add_up(tmp_path):
    make_run(tmp_path / "trim" / "tt" / "sample_1", 1000, 1060)
    make_run(tmp_path / "trim" / "tt" / "sample_2", 1000, 1120)
    make_run(tmp_path / "noise" / "tt", 2000, 2030)
    rows = dict((name, (runs, total, longest)) for name, runs, total, longest in bench_table(tmp_path))
    assert rows["trim"] == (2, 3.0, 2.0)
    assert rows["noise"] == (1, 0.5, 0.5)


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "convert").mkdir()
    assert main(["bench_times.py", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert main(["bench_times.py", str(tmp_path / "none")]) == 1
