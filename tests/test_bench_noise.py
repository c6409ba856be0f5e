# ----------------------------------------------------------------------------
# test_bench_noise.py    known-answer tests of the noise shares
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from postrun import load_bench, run_post

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

noise = load_bench("noise")

# Powers of the case noise_totals.txt, in V^2 over 1 Hz to 1 kHz at 27 C
PER_OHM  = 4 * 1.380649e-23 * 300.15 * 999
BRIDGE   = PER_OHM * (5050 + 5000)
TRIM     = 4.0e-12
OTA      = 8.0e-12
BIAS     = 1.0e-12 + 1.0e-18
OTHER    = 0.5e-12 + 1.0e-16
TOTAL    = BRIDGE + TRIM + OTA + BIAS + OTHER

GAIN     = 4000.0
POLE_HZ  = 14e3


def band_frequencies():
    return np.logspace(0, 3, 61)


def one_pole(freq, gain=GAIN, pole_hz=POLE_HZ):
    return gain / (1 + 1j * freq / pole_hz)


def write_tables(folder, freq=None, transfer=None, input_psd=None, output_psd=None):
    freq = band_frequencies() if freq is None else freq
    transfer = one_pole(freq) if transfer is None else transfer
    input_psd = np.full(freq.size, TOTAL / (freq[-1] - freq[0])) if input_psd is None else input_psd
    output_psd = input_psd * np.abs(transfer)**2 if output_psd is None else output_psd

    rows = "\n".join(f"{f:.10e} {a:.10e} {b:.10e}" for f, a, b in zip(freq, input_psd, output_psd))
    (folder / "noise_density.dat").write_text("frequency inoise_spectrum onoise_spectrum\n" + rows + "\n")
    rows = "\n".join(f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(freq, transfer))
    (folder / "noise_transfer.dat").write_text("frequency transfer_re transfer_im\n" + rows + "\n")


def write_totals(folder, case="noise_totals.txt"):
    (folder / "noise_totals.txt").write_text((CASES / case).read_text())


def run_main(monkeypatch, folder, celsius="27"):
    if celsius is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", celsius)
    return run_post(monkeypatch, noise, folder)


# ----------------------------------------------------------------------------
# read_totals and device_powers
# ----------------------------------------------------------------------------

def test_device_totals_only():
    devices, total = noise.device_powers(noise.read_totals(CASES / "noise_totals.txt"))
    assert total == pytest.approx(TOTAL, rel=1e-9)
    assert len(devices) == 11
    assert devices["n.xdut.xbias.xrvbp.nr1"] == pytest.approx(1e-18, rel=1e-9)
    assert devices["rsens"] == pytest.approx(PER_OHM * 5050, rel=1e-9)
    assert not any("flicker" in name or "noise" in name for name in devices)


def test_doubled_device_breaks_sum():
    entries = noise.read_totals(CASES / "noise_totals.txt")
    entries = [(name, 2 * value if name == "inoise_total_n.xdut.xota.xmn1.nsg13_lv_nmos" else value)
               for name, value in entries]
    with pytest.raises(ValueError):
        noise.device_powers(entries)


def test_negative_device_fails():
    with pytest.raises(ValueError):
        noise.device_powers(noise.read_totals(CASES / "noise_totals_negative.txt"))


def test_undefined_device_fails():
    entries = noise.read_totals(CASES / "noise_totals.txt")
    entries = [(name, math.nan if name == "inoise_total_riref" else value) for name, value in entries]
    with pytest.raises(ValueError):
        noise.device_powers(entries)


def test_garbled_totals_fail():
    with pytest.raises(ValueError):
        noise.read_totals(CASES / "noise_totals_garbled.txt")


@pytest.mark.parametrize("text", ["", "inoise_total = nan-ish\n", "inoise_total 1e-12\n"])
def test_bad_totals_text_fails(tmp_path, text):
    path = tmp_path / "noise_totals.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.device_powers(noise.read_totals(path))


def test_missing_overall_total_fails():
    entries = [entry for entry in noise.read_totals(CASES / "noise_totals.txt") if entry[0] != "inoise_total"]
    with pytest.raises(ValueError):
        noise.device_powers(entries)


def test_no_devices_fails():
    with pytest.raises(ValueError):
        noise.device_powers([("inoise_total", 1e-12), ("onoise_total", 1e-4)])


# ----------------------------------------------------------------------------
# group_powers
# ----------------------------------------------------------------------------

def test_groups_of_the_case():
    devices, _ = noise.device_powers(noise.read_totals(CASES / "noise_totals.txt"))
    powers = noise.group_powers(devices)
    assert powers["bridge"] == pytest.approx(BRIDGE, rel=1e-9)
    assert powers["trim"] == pytest.approx(TRIM, rel=1e-9)
    assert powers["ota"] == pytest.approx(OTA, rel=1e-9)
    assert powers["bias"] == pytest.approx(BIAS, rel=1e-9)
    assert powers["other"] == pytest.approx(OTHER, rel=1e-9)


def test_group_ends_at_a_path_boundary():
    devices = {"rsens": 1.0, "rref": 1.0, "n.xdut.xtrim_s.xms.p": 1.0, "n.xdut.xota.xm1.p": 1.0,
               "n.xdut.xbias.xmref.p": 1.0, "rsens2": 2.0, "n.xdut.xota2.xm1.p": 4.0}
    powers = noise.group_powers(devices)
    assert powers["bridge"] == 2.0
    assert powers["ota"] == 1.0
    assert powers["other"] == 6.0


def test_empty_group_fails():
    with pytest.raises(ValueError):
        noise.group_powers({"rsens": 1.0, "n.xdut.xtrim_s.xms.p": 1.0, "n.xdut.xbias.xmref.p": 1.0})


# ----------------------------------------------------------------------------
# integrator_fit
# ----------------------------------------------------------------------------

def test_one_pole_fit():
    freq = band_frequencies()
    unity_hz, pole_hz = noise.integrator_fit(freq, one_pole(freq))
    assert unity_hz == pytest.approx(GAIN * POLE_HZ, rel=1e-9)
    assert pole_hz == pytest.approx(POLE_HZ, rel=1e-9)


def test_doubled_gain_doubles_unity():
    freq = band_frequencies()
    unity_hz, _ = noise.integrator_fit(freq, 2 * one_pole(freq))
    assert unity_hz == pytest.approx(2 * GAIN * POLE_HZ, rel=1e-9)


def test_ideal_integrator():
    freq = band_frequencies()
    unity_hz, pole_hz = noise.integrator_fit(freq, 5.6e7 / (1j * freq))
    assert unity_hz == pytest.approx(5.6e7, rel=1e-9)
    assert abs(pole_hz) < 1e-6


def test_wrong_sense_fails():
    freq = band_frequencies()
    with pytest.raises(ValueError):
        noise.integrator_fit(freq, -one_pole(freq))


def test_bad_transfer_fails():
    freq = band_frequencies()
    with pytest.raises(ValueError):
        noise.integrator_fit(freq[:2], one_pole(freq[:2]))
    with pytest.raises(ValueError):
        noise.integrator_fit(freq[::-1], one_pole(freq))
    with pytest.raises(ValueError):
        noise.integrator_fit(freq, np.where(freq > 100, np.nan, one_pole(freq)))


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def test_known_answer(monkeypatch, tmp_path):
    write_tables(tmp_path)
    write_totals(tmp_path)
    code, figures = run_main(monkeypatch, tmp_path)
    assert code == 0
    assert figures["vn_uvrms"] == pytest.approx(math.sqrt(TOTAL) * 1e6, rel=1e-6)
    assert figures["vn_ota_uvrms"] == pytest.approx(math.sqrt(OTA) * 1e6, rel=1e-6)
    assert figures["vn_bridge_uvrms"] == pytest.approx(math.sqrt(BRIDGE) * 1e6, rel=1e-6)
    assert figures["share_ota_pct"] == pytest.approx(100 * OTA / TOTAL, rel=1e-6)
    assert figures["share_trim_pct"] == pytest.approx(100 * TRIM / TOTAL, rel=1e-6)
    assert figures["share_bias_pct"] == pytest.approx(100 * BIAS / TOTAL, rel=1e-6)
    assert figures["share_other_pct"] == pytest.approx(100 * OTHER / TOTAL, rel=1e-6)
    shares = [value for name, value in figures.items() if name.startswith("share_")]
    assert len(shares) == 5 and sum(shares) == pytest.approx(100, rel=1e-9)
    assert figures["density_1hz_nv"] == pytest.approx(math.sqrt(TOTAL / 999) * 1e9, rel=1e-6)
    assert figures["integrator_unity_mhz"] == pytest.approx(GAIN * POLE_HZ / 1e6, rel=1e-6)
    assert figures["leak_pole_hz"] == pytest.approx(POLE_HZ, rel=1e-6)


def test_bridge_at_another_temperature_fails(monkeypatch, tmp_path):
    write_tables(tmp_path)
    write_totals(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path, celsius="105")
    assert code != 0


def test_density_off_the_total_fails(monkeypatch, tmp_path):
    freq = band_frequencies()
    write_tables(tmp_path, input_psd=np.full(freq.size, 2 * TOTAL / 999))
    write_totals(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_noise_gain_off_the_transfer_fails(monkeypatch, tmp_path):
    freq = band_frequencies()
    input_psd = np.full(freq.size, TOTAL / 999)
    write_tables(tmp_path, input_psd=input_psd, output_psd=2 * input_psd * np.abs(one_pole(freq))**2)
    write_totals(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_short_band_fails(monkeypatch, tmp_path):
    freq = np.logspace(1, 3, 41)
    write_tables(tmp_path, freq=freq, input_psd=np.full(freq.size, TOTAL / (1e3 - 10)))
    write_totals(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_wrong_sense_in_main_fails(monkeypatch, tmp_path):
    write_tables(tmp_path, transfer=-one_pole(band_frequencies()))
    write_totals(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_missing_files_fail(monkeypatch, tmp_path):
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0
    write_tables(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_missing_column_fails(monkeypatch, tmp_path):
    write_tables(tmp_path)
    write_totals(tmp_path)
    path = tmp_path / "noise_density.dat"
    path.write_text(path.read_text().replace("onoise_spectrum", "onoise_other"))
    code, _ = run_main(monkeypatch, tmp_path)
    assert code != 0


def test_missing_temperature_fails(monkeypatch, tmp_path):
    write_tables(tmp_path)
    write_totals(tmp_path)
    code, _ = run_main(monkeypatch, tmp_path, celsius=None)
    assert code != 0
