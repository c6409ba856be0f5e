# ----------------------------------------------------------------------------
# postrun.py    a bench's post step loaded and run on a prepared folder
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load_bench(name):
    """The module of benches/NAME.py, loaded from its file."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(monkeypatch, module, folder):
    """Exit code and printed figures of module.main() with SIGNOFF_DIR at folder."""
    figures = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if hasattr(module, "emit"):
        monkeypatch.setattr(module, "emit", lambda name, value: figures.__setitem__(name, value))
    if hasattr(module, "emit_all"):
        monkeypatch.setattr(module, "emit_all", figures.update)
    return module.main(), figures
