#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py    phase margins of the CTIA and bias loops
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import read_table
from bobbridge.report import bench_folder, emit

CTIA_LOOPS = ("track", "dump", "init")
BIAS_LOOPS = ("tail",)

# Copy, cell, split device, new ports, gate net in the cell and in the copy
SPLITS = (
    ("ctia_split", "bb_integrator", "xm1",  ("g",),        "x",  "g"),
    ("bias_split", "bb_bias",       "xmt5", ("td", "tg"),  "td", "tg"),
)


# ----------------------------------------------------------------------------
# Return ratio from double injection
# ----------------------------------------------------------------------------

def return_ratio(t_voltage, t_current):
    """Middlebrook's return ratio from the voltage and current injection ratios.

    t_voltage is -v_return / v_forward with a series voltage injected and
    t_current is -i_return / i_forward with a shunt current injected, both
    taken at one break. T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    t_voltage = np.asarray(t_voltage, dtype=complex)
    t_current = np.asarray(t_current, dtype=complex)
    if t_voltage.shape != t_current.shape or t_voltage.ndim != 1 or t_voltage.size == 0:
        raise ValueError("voltage and current injection ratios must be equal 1-D arrays")
    if not (np.all(np.isfinite(t_voltage)) and np.all(np.isfinite(t_current))):
        raise ValueError("an injection ratio is not finite")
    denominator = t_voltage + t_current + 2
    if np.any(np.abs(denominator) < 1e-12 * (np.abs(t_voltage) + np.abs(t_current) + 2)):
        raise ValueError("the injection ratios cancel, so the return ratio is undefined")
    return (t_voltage * t_current - 1) / denominator


# ----------------------------------------------------------------------------
# Margin of one return ratio
# ----------------------------------------------------------------------------

def loop_margin(freq_hz, ratio):
    """Worst phase margin over the unity crossings of a return ratio.

    Returns (margin_deg, unity_hz), or (None, None) when |T| stays below one.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.size < 3 or ratio.shape != freq_hz.shape:
        raise ValueError("frequency and return ratio must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(ratio))):
        raise ValueError("frequency or return ratio is not finite")
    if np.any(freq_hz <= 0) or np.any(np.diff(freq_hz) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(ratio == 0):
        raise ValueError("return ratio is exactly zero at some point")

    gain = np.abs(ratio)
    if gain[-1] >= 1:
        raise ValueError(f"|T| is {gain[-1]:.3g} at {freq_hz[-1]:.3g} Hz, the sweep ends above unity gain")

    # The first phase is taken in (-270, 90] deg. A negative-feedback loop
    # starts near 0 deg (or +90 deg behind one zero at DC), so a loop of the
    # wrong sign starts near -180 deg and reads as unstable.
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    start = phase[0] - 360 * np.ceil((phase[0] - 90) / 360)
    phase += start - phase[0]

    log_gain = np.log(gain)
    log_freq = np.log(freq_hz)
    index = np.flatnonzero(np.sign(log_gain[:-1]) != np.sign(log_gain[1:]))
    if index.size == 0:
        return None, None

    margins = []
    for k in index:
        weight = -log_gain[k] / (log_gain[k + 1] - log_gain[k])
        crossing_hz = float(np.exp(log_freq[k] + weight * (log_freq[k + 1] - log_freq[k])))
        crossing_deg = phase[k] + weight * (phase[k + 1] - phase[k])
        # distance to -1 on either side, so a leading phase is no free margin
        margins.append((180 - abs(crossing_deg), crossing_hz))
    return min(margins)


def peak_db(ratio):
    """Largest |T| of a return ratio, in dB."""
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.size == 0 or not np.all(np.isfinite(ratio)):
        raise ValueError("return ratio is empty or not finite")
    return float(20 * np.log10(np.max(np.abs(ratio))))


# ----------------------------------------------------------------------------
# Split copies against their cells
# ----------------------------------------------------------------------------

def read_subcircuits(text):
    """Ports and element lines of every .subckt in a netlist, lower case."""
    cells = {}
    name = None
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not read: {raw.strip()!r}")
        fields = line.split()
        if fields[0] == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {fields[1]} opens inside {name}")
            name = fields[1]
            cells[name] = (tuple(fields[2:]), [])
        elif fields[0] == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(tuple(fields))
    return cells


def check_split(cells, copy, cell, device, new_ports, old_gate, new_gate):
    """Fail unless copy equals cell apart from the gate of one device."""
    if cell not in cells:
        raise ValueError(f"cell {cell} is not in the netlist")
    if copy not in cells:
        raise ValueError(f"split copy {copy} is not in the deck")
    ports, lines = cells[cell]
    copy_ports, copy_lines = cells[copy]
    if copy_ports != ports + tuple(new_ports):
        raise ValueError(f"{copy} has ports {copy_ports}, {cell} has {ports} plus {tuple(new_ports)}")

    expected = []
    found = 0
    for fields in lines:
        if fields[0] == device:
            if len(fields) < 3 or fields[2] != old_gate:
                raise ValueError(f"{device} in {cell} no longer has its gate on {old_gate}")
            fields = fields[:2] + (new_gate,) + fields[3:]
            found += 1
        expected.append(fields)
    if found != 1:
        raise ValueError(f"{device} appears {found} times in {cell}")
    if sorted(expected) != sorted(copy_lines):
        missing = sorted(set(expected) - set(copy_lines))[:1]
        extra = sorted(set(copy_lines) - set(expected))[:1]
        raise ValueError(f"{copy} differs from {cell}: missing {missing}, extra {extra}")


def split_copy(text, copy, cell, device, new_ports, old_gate, new_gate):
    """Text of a copy of cell with the gate of one device moved to a new net."""
    lines = []
    inside = False
    for raw in text.splitlines():
        fields = raw.split()
        if not fields or raw.lstrip().startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            inside = True
            lines.append(" ".join([".subckt", copy] + fields[2:] + [port.upper() for port in new_ports]))
        elif inside and fields[0].lower() == ".ends":
            lines.append(f".ends {copy}")
            return "\n".join(lines) + "\n"
        elif inside:
            if fields[0].lower() == device:
                if fields[2].lower() != old_gate:
                    raise ValueError(f"{device} in {cell} no longer has its gate on {old_gate}")
                fields[2] = new_gate
            lines.append(" ".join(fields))
    raise ValueError(f"cell {cell} is not in the netlist")


def write_splits(deck, netlist_folder):
    """Refresh the split copies in the deck from the built cell netlists."""
    text = deck.read_text()
    first = text.index(f".subckt {SPLITS[0][0]} ")
    last = text.index(f".ends {SPLITS[-1][0]}") + len(f".ends {SPLITS[-1][0]}")
    copies = []
    for split in SPLITS:
        netlist = (netlist_folder / f"{split[1]}.spice").read_text()
        copies.append(split_copy(netlist, *split))
    deck.write_text(text[:first] + "\n".join(copies).rstrip("\n") + text[last:])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def stability_figures(table):
    """Worst margin and each loop's margin, unity frequency or peak gain."""
    freq_hz = table["frequency"]
    figures = []
    margins = {}
    for loop in CTIA_LOOPS + BIAS_LOOPS:
        t_voltage = table[f"{loop}_tv_re"] + 1j * table[f"{loop}_tv_im"]
        t_current = table[f"{loop}_ti_re"] + 1j * table[f"{loop}_ti_im"]
        ratio = return_ratio(t_voltage, t_current)
        margin, unity_hz = loop_margin(freq_hz, ratio)
        if margin is None:
            figures.append((f"peak_{loop}_db", peak_db(ratio)))
        else:
            margins[loop] = margin
            figures.append((f"pm_{loop}_deg", margin))
            figures.append((f"unity_{loop}_hz", unity_hz))

    # A loop whose |T| never reaches one is stable by the small-gain rule and
    # has no phase margin, so it is shown by its peak gain instead.
    if not any(loop in margins for loop in CTIA_LOOPS):
        raise ValueError("no CTIA state reaches unity loop gain")
    return [("phase_margin_deg", min(margins.values()))] + figures


def main():
    if sys.argv[1:2] == ["--write-splits"]:
        write_splits(ROOT / "benches" / "stability.sp", ROOT / "build" / "netlist")
        return 0

    folder = bench_folder("stability")
    if folder is None:
        return 1

    try:
        texts = []
        for name in ("cells.spice", "run.sp"):
            try:
                texts.append((folder / name).read_text())
            except OSError as error:
                raise ValueError(f"cannot read {name}: {error.strerror}") from None
        cells = read_subcircuits("\n".join(texts))
        for split in SPLITS:
            check_split(cells, *split)
        figures = stability_figures(read_table(folder / "stability.dat"))
    except (KeyError, ValueError) as problem:
        print(f"stability: {problem}", file=sys.stderr)
        return 1

    for name, value in figures:
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
