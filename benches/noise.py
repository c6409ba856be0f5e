#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    input noise of the channel and each block's share
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bobbridge.measure import read_table, rms_from_density
from bobbridge.report import bench_folder, command_environment, emit
from convert import CHANNEL, TRIM_DECK, compose_deck, nodeset_lines, run_ngspice

NOISE_DECK = ROOT / "benches" / "noise.sp"

BAND_HZ        = (1.0, 1e3)
BOLTZMANN      = 1.380649e-23
BRIDGE_OHMS    = 5e3 * (1 + 0.01) + 5e3
TOTAL_PREFIX   = "inoise_total"

# Instance paths of each block, the rest is counted as other
GROUPS = (
    ("bridge", ("rsens", "rref")),
    ("trim",   ("xdut.xtrim_s", "xdut.xtrim_r")),
    ("ota",    ("xdut.xota",)),
    ("bias",   ("xdut.xbias",)),
)
OTHER = "other"

SUM_TOLERANCE      = 1e-3    # device powers against ngspice's total
BAND_TOLERANCE     = 0.02    # ngspice's total against the density integral
GAIN_TOLERANCE     = 1e-3    # noise gain against the AC transfer
BRIDGE_TOLERANCE   = 0.05    # bridge power against 4kTR

LINE = re.compile(r"(\S.*?) = (\S+)")


# ----------------------------------------------------------------------------
# Integrated powers from the noise2 plot
# ----------------------------------------------------------------------------

def read_totals(path):
    """Lines 'name = value' printed from the noise2 plot, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read totals {path}: {error.strerror}") from None

    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"totals {path} line {number} is not 'name = value'")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"totals {path} line {number} holds {match[2]!r}, not a number") from None
        entries.append((match[1], value))
    if not entries:
        raise ValueError(f"totals {path} is empty")
    return entries


def device_powers(entries):
    """Input-referred power of each device, and ngspice's total, in V^2.

    ngspice prints each device's total and then its generators under the
    device name with a suffix. Only the device totals are used, because the
    print garbles the values of generator names that hold spaces.
    """
    totals = [(name[len(TOTAL_PREFIX) + 1:], value) for name, value in entries
              if name.startswith(TOTAL_PREFIX + "_")]
    overall = [value for name, value in entries if name == TOTAL_PREFIX]
    if len(overall) != 1:
        raise ValueError(f"{len(overall)} lines of {TOTAL_PREFIX} found, one needed")
    if not totals:
        raise ValueError("no device contributions found (pts_per_summary unset?)")

    names = {name for name, _ in totals}
    devices = {}
    for name, value in totals:
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in names for index in cuts):
            continue
        if name in devices:
            raise ValueError(f"device {name} is printed twice")
        devices[name] = value

    # A switch of the wrong kind of device can make negative noise
    bad = [name for name, value in devices.items() if not value >= 0]
    if bad:
        raise ValueError(f"device(s) {bad[:3]} have negative or undefined noise")
    total = overall[0]
    if not total > 0:
        raise ValueError(f"{TOTAL_PREFIX} is {total}, not a positive power")

    found = math.fsum(devices.values())
    if abs(found / total - 1) > SUM_TOLERANCE:
        raise ValueError(f"devices add up to {found:.4g} V^2 against a total of {total:.4g} V^2")
    return devices, total


def instance_path(device):
    """Instance path of a device, without the letter of its model kind."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return ".".join(parts)


def group_powers(devices, groups=GROUPS):
    """Power of each group of devices by instance path, the rest as other."""
    powers = {name: 0.0 for name, _ in groups}
    powers[OTHER] = 0.0
    counts = dict.fromkeys(powers, 0)
    for device, power in devices.items():
        path = instance_path(device).lower()
        group = next((name for name, prefixes in groups
                      if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)), OTHER)
        powers[group] += power
        counts[group] += 1

    empty = [name for name, _ in groups if counts[name] == 0]
    if empty:
        raise ValueError(f"no device found for group(s) {empty}")
    return powers


# ----------------------------------------------------------------------------
# Transfer from the sensor leg to VINT
# ----------------------------------------------------------------------------

def integrator_fit(freq_hz, transfer):
    """Unity frequency and leak pole of K / (1 + j f / f_pole).

    The CTIA turns the OTA current into VINT = G_m V_d / (j w C_int) above
    its leak pole, so 1/H has a real part 1/K and an imaginary part that
    rises as f / (K f_pole). A negative slope is an integrator of the wrong
    sense. Returns (unity_hz, pole_hz) with unity_hz = K f_pole.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.size < 3 or transfer.shape != freq_hz.shape:
        raise ValueError("frequency and transfer must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(transfer))):
        raise ValueError("frequency or transfer is not finite")
    if np.any(freq_hz <= 0) or np.any(np.diff(freq_hz) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(transfer == 0):
        raise ValueError("transfer is exactly zero at some point")

    inverse = 1 / transfer
    slope = float(np.dot(freq_hz, inverse.imag) / np.dot(freq_hz, freq_hz))
    if slope <= 0:
        raise ValueError("VINT falls as the sensor input rises, so the transfer has the wrong sense")
    return 1 / slope, float(np.mean(inverse.real)) / slope


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def noise_figures(density, transfer, entries, celsius):
    """Total noise, block powers and checks of the referral, as figures."""
    freq_hz = density["frequency"]
    input_psd = density["inoise_spectrum"]
    output_psd = density["onoise_spectrum"]
    if np.any(input_psd <= 0) or np.any(output_psd <= 0):
        raise ValueError("a noise density is zero or negative")

    # ngspice integrates its total over the analysis band, which must be
    # the band of the row
    if abs(freq_hz[0] / BAND_HZ[0] - 1) > 1e-6 or abs(freq_hz[-1] / BAND_HZ[1] - 1) > 1e-6:
        raise ValueError(f"the noise analysis runs from {freq_hz[0]:g} to {freq_hz[-1]:g} Hz, "
                         f"not {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")

    devices, total = device_powers(entries)
    band_rms = rms_from_density(freq_hz, np.sqrt(input_psd), *BAND_HZ)
    if abs(band_rms**2 / total - 1) > BAND_TOLERANCE:
        raise ValueError(f"the density integrates to {band_rms * 1e6:.4g} uVrms, "
                         f"ngspice's total is {math.sqrt(total) * 1e6:.4g} uVrms")

    # input referral must use the transfer of the signal path
    if not np.allclose(transfer["frequency"], freq_hz, rtol=1e-6, atol=0):
        raise ValueError("the AC and noise analyses have different frequencies")
    gain = transfer["transfer_re"] + 1j * transfer["transfer_im"]
    noise_gain = output_psd / input_psd
    worst = float(np.max(np.abs(noise_gain / np.abs(gain)**2 - 1)))
    if worst > GAIN_TOLERANCE:
        raise ValueError(f"the noise gain departs from the AC transfer by {worst:.2%}")
    unity_hz, pole_hz = integrator_fit(freq_hz, gain)

    powers = group_powers(devices)
    kelvin = celsius + 273.15
    bridge_expected = 4 * BOLTZMANN * kelvin * BRIDGE_OHMS * (BAND_HZ[1] - BAND_HZ[0])
    if abs(powers["bridge"] / bridge_expected - 1) > BRIDGE_TOLERANCE:
        raise ValueError(f"the bridge gives {math.sqrt(powers['bridge']) * 1e6:.4g} uVrms, its resistors "
                         f"make {math.sqrt(bridge_expected) * 1e6:.4g} uVrms at {celsius:g} C")

    figures = [("vn_uvrms", math.sqrt(total) * 1e6)]
    figures += [(f"vn_{group}_uvrms", math.sqrt(power) * 1e6) for group, power in powers.items()]
    figures += [(f"share_{group}_pct", 100 * power / total) for group, power in powers.items()]
    figures += [
        ("density_1hz_nv", math.sqrt(input_psd[0]) * 1e9),
        ("density_1khz_nv", math.sqrt(input_psd[-1]) * 1e9),
        ("integrator_unity_mhz", unity_hz / 1e6),
        ("leak_pole_hz", pole_hz),
    ]
    return figures


def main():
    folder = bench_folder("noise")
    if folder is None:
        return 1
    try:
        celsius = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        print("noise: SIGNOFF_TEMP is not set to a temperature", file=sys.stderr)
        return 1

    try:
        density = read_table(folder / "noise_density.dat")
        transfer = read_table(folder / "noise_transfer.dat")
        entries = read_totals(folder / "noise_totals.txt")
        figures = noise_figures(density, transfer, entries, celsius)
    except (KeyError, ValueError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1

    for name, value in figures:
        emit(name, value)
    return 0


def simulate(folder, header, netlist):
    """The noise deck, its operating point started from the trim fixture's.

    Newton from zero runs into NaN at tt and ss_cold with the boosted reset
    switches, as the conversion bench's did at ss_cold, so the deck starts from
    the node sets of the conversion bench's trim fixture at the same corner.
    """
    run_ngspice(compose_deck(TRIM_DECK, header, netlist, {}), "convert_trim", folder)
    seeds = nodeset_lines(folder / "convert_nodes.txt")
    run_ngspice(compose_deck(NOISE_DECK, header, netlist, {}, CHANNEL, seeds), "noise", folder)


def run():
    """Command bench: the simulations at the corner, then the figures of main()."""
    environment = command_environment("noise")
    if environment is None:
        return 1
    folder, header, netlist, _ = environment
    try:
        simulate(folder, header, netlist)
    except (ValueError, RuntimeError, OSError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1
    return main()


if __name__ == "__main__":
    sys.exit(run())
