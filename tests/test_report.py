# ----------------------------------------------------------------------------
# test_report.py    format of the printed figures
# ----------------------------------------------------------------------------

import io

import numpy as np
import pytest

from bobbridge.report import emit


def printed(name, value):
    stream = io.StringIO()
    emit(name, value, stream)
    return stream.getvalue()


@pytest.mark.parametrize("value, text", [
    (1.234564321,      "1.23456"),
    (-0.0123456789,    "-0.0123457"),
    (1.5e-7,           "1.5e-07"),
    (2.048e6,          "2.048e+06"),
    (70,               "70"),
    (np.float64(0.25), "0.25"),
    (np.int64(-64),    "-64"),
])
def test_emit_format(value, text):
    assert printed("gain_error_pct", value) == f"gain_error_pct = {text}\n"


def test_emit_reads_back():
    line = printed("vn_uvrms", 3.14159265)
    name, equals, number = line.split()
    assert (name, equals) == ("vn_uvrms", "=")
    assert float(number) == pytest.approx(3.14159265, rel=5e-6)


@pytest.mark.parametrize("name", ["gain error", "1st", "", "cmrr.cmrr_db", "span-up", "rate\n", None, "délai"])
def test_emit_bad_name(name):
    with pytest.raises(ValueError):
        printed(name, 1.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -np.inf, None, "1.0", True, 1 + 2j])
def test_emit_bad_value(value):
    stream = io.StringIO()
    with pytest.raises(ValueError):
        emit("error_pct", value, stream)
    assert stream.getvalue() == ""
