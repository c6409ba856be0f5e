# ----------------------------------------------------------------------------
# postrun.py    a bench's post step run on a prepared folder
# ----------------------------------------------------------------------------


def run_post(monkeypatch, module, folder):
    """Exit code and printed figures of module.main() with SIGNOFF_DIR at folder."""
    figures = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(module, "emit", lambda name, value: figures.__setitem__(name, value))
    return module.main(), figures
