# ----------------------------------------------------------------------------
# report.py    figures printed for the sign-off
# ----------------------------------------------------------------------------

import math
import numbers
import os
import re
import sys
from pathlib import Path

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def emit(name, value, stream=sys.stdout):
    """Print one figure as 'name = value' with 6 significant digits."""
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise ValueError(f"figure name {name!r} is not a plain identifier")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"figure {name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not finite ({value})")

    print(f"{name} = {value:.6g}", file=stream, flush=True)


def emit_all(figures, stream=sys.stdout):
    """Print each (name, value) of a mapping as one figure."""
    for name, value in figures.items():
        emit(name, value, stream)


def bench_folder(bench):
    """The run folder that signoff names in SIGNOFF_DIR, or None after saying so."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return Path(folder)


def command_environment(bench):
    """Run folder, model header, netlist and supply of a command bench, or None after saying so."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as problem:
        print(f"{bench}: sign-off environment incomplete ({problem})", file=sys.stderr)
        return None
