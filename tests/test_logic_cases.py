# ----------------------------------------------------------------------------
# test_logic_cases.py    over-range and refresh cases of bb_control in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "bb_control_tb.sv"
SOURCE = ROOT / "rtl" / "bb_control.sv"
RESULT = re.compile(r"^logic_cases\.failures = (\d+)$", re.M)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    work = tmp_path_factory.mktemp("logic_cases")
    image = work / "bb_control_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(SOURCE)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=work)
    if run.returncode != 0:
        pytest.fail(f"vvp exited {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def test_every_case_reports(log):
    assert len(RESULT.findall(log)) == 1, log[-2000:]


def test_no_case_misses(log):
    failures = int(RESULT.search(log).group(1))
    misses = [line for line in log.splitlines() if line.startswith("miss:")]
    assert failures == 0, "\n".join(misses)
    assert not misses
