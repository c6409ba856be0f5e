# ----------------------------------------------------------------------------
# test_cosim.py    bb_control through d_cosim in ngspice
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIB = ROOT / "build" / "logic" / "bb_control.so"

TCLK = 1.0 / 16.384e6
MARKER = "---- cosim_smoke results ----"

# Known answers of the deck
EXPECTED = {
    "init_in_reset": 1,
    "busy_in_reset": 0,
    "done_in_reset": 0,
    "init_cycles": 64,
    "az_cycles": 62,
    "pre_cycles": 16,
    "az_lead_cycles": 2,
    "busy_cycles": 64 + 2 + 256,
    "init_to_done_cycles": 256 + 2,
    "count1": 9,
    "done1": 1,
    "busy1": 0,
    "init1": 0,
    "ovf1": 0,
    "fresh1": 1,
    "count1_held": 9,
    "done_at_start2": 0,
    "busy_at_start2": 1,
    "init_at_start2": 1,
    "count2": 1,
    "ovf2": 1,
    "done2": 1,
    # DONE on CLK edges 329 and 669
    "t_done1": 329 * TCLK,
    "t_done2": 669 * TCLK,
}
TIME_TOL = 1e-9
CYCLE_TOL = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(" + NUMBER + r")\s*$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(cmd, cwd, timeout, env=None):
    try:
        return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                              timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(map(str, cmd))} did not finish in {timeout} s")


@pytest.fixture(scope="module")
def cosim_lib():
    make = tool("make")
    tool("ngspice")
    tool("verilator")
    r = run([make, "-C", str(ROOT), "logic"], ROOT, 900)
    if r.returncode != 0:
        pytest.fail(f"make logic failed:\n{r.stdout}\n{r.stderr}")
    if not LIB.is_file():
        pytest.fail(f"make logic made no {LIB.relative_to(ROOT)}")
    return LIB


@pytest.fixture(scope="module")
def smoke(cosim_lib, tmp_path_factory):
    ngspice = tool("ngspice")
    work = tmp_path_factory.mktemp("cosim_smoke")
    text = DECK.read_text()
    assert "$ROOT/build/logic/bb_control.so" in text
    (work / DECK.name).write_text(text.replace("$ROOT", str(ROOT)))
    env = dict(os.environ, ROOT=str(ROOT))
    r = run([ngspice, "-b", DECK.name], work, 600, env)
    log = r.stdout + r.stderr
    (work / "ngspice.log").write_text(log)
    if r.returncode != 0:
        pytest.fail(f"ngspice exited {r.returncode}:\n{log[-4000:]}")
    if MARKER not in log:
        pytest.fail(f"ngspice printed no results:\n{log[-4000:]}")
    values = {}
    for line in log.split(MARKER, 1)[1].splitlines():
        m = LINE.match(line)
        if m:
            values[m.group(1)] = float(m.group(2))
    return values, log


def test_smoke_loads_library_cleanly(smoke):
    _, log = smoke
    for bad in ("failed to load", "Cannot open", "mismatched",
                "impossible delay", "in the past", "Error", "error:"):
        assert bad not in log, f"ngspice said {bad!r}"


@pytest.mark.parametrize("name", list(EXPECTED))
def test_smoke_figure(smoke, name):
    values, _ = smoke
    assert name in values, f"no '{name} = number' line printed"
    got, want = values[name], EXPECTED[name]
    assert math.isfinite(got)
    if name.startswith("t_"):
        assert abs(got - want) < TIME_TOL, f"{name} = {got}, expected {want}"
    elif name.endswith("_cycles"):
        assert abs(got - want) < CYCLE_TOL, f"{name} = {got}, expected {want}"
    else:
        assert got == want, f"{name} = {got}, expected {want}"
