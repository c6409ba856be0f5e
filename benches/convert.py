#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convert.py    trim search and signed conversions of the channel
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bobbridge.measure import crossing_times, gain_error_pct, read_table
from bobbridge.report import command_environment, emit_all

SIGNAL_UV    = 700.0
WINDOW_MS    = 1024 / 16.384e6 * 1e3
RUN_END_S    = 68e-6
TRIM_DECK    = ROOT / "benches" / "convert_trim.sp"
CONVERT_DECK = ROOT / "benches" / "convert.sp"
CHANNEL      = [ROOT / "spice" / "bb_channel.spice"]

# inputs tried in turn for the channel's own operating point; each conversion
# deck then starts from the first that converges
OP_SIGNALS_V = (0.0, 0.35e-3, -0.35e-3, 0.7e-3, -0.7e-3)
OP_CONTROL = """.control
op
print all > channel_op.nodes
.endc
.end
"""

FAILURE = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|Timestep too small|"
                     r"interrupted due to error|no such command|Unable to open", re.I | re.M)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compose_deck(template, header, netlist, params, extra_includes=(), extra_lines=()):
    """Template with the corner header, the cells and the given parameters."""
    lines = template.read_text().replace("$ROOT", str(ROOT)).splitlines()
    title, body = lines[0], lines[1:]
    head = [title, f'.include "{header}"', f'.include "{netlist}"']
    head += [f'.include "{path}"' for path in extra_includes]
    head += [f".param {name} = {value!r}" for name, value in params.items()]
    head += list(extra_lines)
    return "\n".join(head + body) + "\n"


# fixture instance or node against its place in the channel; nets that the
# fixture ties off (comparator and delay bias, the ammeter side) are left out
FIXTURE_PLACES = {"xbias": "xdut.xbias", "xtrims": "xdut.xtrim_s", "xtrimr": "xdut.xtrim_r",
                  "xota": "xdut.xota", "xint": "xdut.xint", "xthr": "xdut.xthr"}
FIXTURE_NETS = {"vbp", "vbpc", "itail", "ip_ota", "in_ota", "in_int", "in_thr", "vzero", "x",
                "vint", "vth_hi", "vth_lo"}
BENCH_NETS = {"iref", "iptat", "sens", "ref"}


def printed_voltages(path):
    """The (node, voltage) pairs of an ngspice 'print all' listing, one per line."""
    pairs = []
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        pairs.append((match.group(1), float(match.group(2))))
    return pairs


def nodeset_lines(path):
    """Node sets for the channel from the trim fixture's operating point."""
    pairs = []
    for name, value in printed_voltages(path):
        head, _, rest = name.partition(".")
        if head in FIXTURE_PLACES and rest:
            pairs.append((f"{FIXTURE_PLACES[head]}.{rest}", value))
        elif name in FIXTURE_NETS:
            pairs.append((f"xdut.{name}", value))
        elif name in BENCH_NETS:
            pairs.append((name, value))
    if not pairs:
        raise ValueError(f"{path}: no node of the fixture")
    return [f".nodeset v({name})={value!r}" for name, value in pairs]


def channel_nodeset_lines(path):
    """Node sets for every analog node of the channel from its own operating point."""
    pairs = [(name, value) for name, value in printed_voltages(path)
             if "#" not in name and not name.startswith("n.")]
    if not pairs:
        raise ValueError(f"{path}: no node of the channel")
    return [f".nodeset v({name})={value!r}" for name, value in pairs]


def channel_operating_point(template, header, netlist, params, channel, seeds, folder):
    """Node sets from the first input of OP_SIGNALS_V whose operating point converges."""
    body = Path(template).read_text().split(".control")[0]
    op_template = folder / f"{Path(template).stem}_op_template.sp"
    op_template.write_text(body + OP_CONTROL)
    problems = []
    for index, signal_v in enumerate(OP_SIGNALS_V):
        name = f"{Path(template).stem}_op_{index}"
        nodes = folder / "channel_op.nodes"
        nodes.unlink(missing_ok=True)
        try:
            run_ngspice(compose_deck(op_template, header, netlist, dict(params, signal_v=signal_v),
                                     channel, seeds), name, folder)
        except RuntimeError as problem:
            problems.append(f"{signal_v * 1e6:+.0f} uV: {problem}")
            continue
        return channel_nodeset_lines(nodes)
    raise RuntimeError("no operating point of the channel converged: " + "; ".join(problems))


def null_offset(template, header, netlist, folder):
    """Trim search, then the channel's node sets at the nearest-null code."""
    run_ngspice(compose_deck(TRIM_DECK, header, netlist, {}), "convert_trim", folder)
    trim = read_table(folder / "convert_trim.dat")

    # Newton from zero can overshoot into NaN in the kit's MOS model at
    # ss_cold, and every fallback then starts from it, so the operating point
    # starts from the fixture's solution
    seeds = nodeset_lines(folder / "convert_nodes.txt")
    base = {"trim_code": int(trim["trim_code"][0]), "r_zero": float(trim["r_sens_ohm"][0]),
            "v_sens": float(trim["v_sens"][0])}
    seeds = channel_operating_point(template, header, netlist, base, CHANNEL, seeds, folder)
    return trim, base, seeds


def signed_runs(template, header, netlist, base, seeds, folder, signals_v, limit=None):
    """One transient per named input, side by side, each in its own folder.

    An input is a signal in volts, or a dict of the deck's parameters.
    """
    jobs = []
    for name, signal in signals_v.items():
        run_folder = folder / name
        run_folder.mkdir(exist_ok=True)
        params = dict(base, **signal) if isinstance(signal, dict) else dict(base, signal_v=signal)
        jobs.append((compose_deck(template, header, netlist, params, CHANNEL, seeds),
                     Path(template).stem, run_folder))
    run_ngspice_together(jobs, limit)


def run_ngspice(deck_text, name, folder):
    """Run one deck in batch mode, failing on any error in its log."""
    run_ngspice_together([(deck_text, name, folder)])


def run_ngspice_together(jobs, limit=None):
    """Run decks side by side, at most limit at once, failing on any error in a log."""
    limit = len(jobs) if limit is None else limit
    waiting = list(jobs)
    running = []
    finished = []
    while waiting or running:
        while waiting and len(running) < limit:
            deck_text, name, folder = waiting.pop(0)
            (folder / f"{name}.sp").write_text(deck_text)
            log = folder / f"{name}.log"
            stream = log.open("w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
            running.append((process, stream, name, log))
        process, stream, name, log = running.pop(0)
        process.wait()
        stream.close()
        finished.append((process, name, log))

    problems = []
    for process, name, log in finished:
        status = process.returncode
        problem = FAILURE.search(log.read_text())
        if status != 0 or problem:
            where = problem.group(0).strip() if problem else f"exit status {status}"
            problems.append(f"{name}: ngspice failed ({where}), see {log}")
    if problems:
        raise RuntimeError("; ".join(problems))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def first_event_up(table):
    """1 when the first event of the positive run is an up event."""
    half = 0.5 * max(table["v(ev_up)"].max(), table["v(ev_dn)"].max())
    up = crossing_times(table["time"], table["v(ev_up)"], half, "rising")
    down = crossing_times(table["time"], table["v(ev_dn)"], half, "rising")
    if up.size == 0 and down.size == 0:
        raise ValueError("the positive run has no event")
    if down.size == 0:
        return 1
    return int(up.size > 0 and up[0] < down[0])


def final_count(result, sign, vdd_v):
    """Signed count of one run, which must end done and without overflow."""
    if result["end"][0] < RUN_END_S * (1 - 1e-6):
        raise ValueError(f"the {sign} run ended at {result['end'][0]} s")
    if result["done"][0] < vdd_v / 2:
        raise ValueError(f"DONE is low at the end of the {sign} run")
    if result["ovf"][0] > vdd_v / 2:
        raise ValueError(f"OVF is set at the end of the {sign} run, inside the range")
    return result["count"][0]


def conversion_figures(trim, result_pos, result_neg, events_pos, vdd_v):
    """Gain error and sign chain from the trim search and both conversions."""
    count_pos = final_count(result_pos, "pos", vdd_v)
    count_neg = final_count(result_neg, "neg", vdd_v)
    offset_uv = trim["offset_uv"][0]
    return {
        "gain_error_pct": gain_error_pct(count_pos, count_neg, SIGNAL_UV, offset_uv, WINDOW_MS),
        "first_event_up": first_event_up(events_pos),
        "count_pos": count_pos,
        "count_neg": count_neg,
        "offset_uv": offset_uv,
        "trim_code": trim["trim_code"][0],
        "gm_us": 1e6 * trim["gm_s"][0],
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def trimmed_bench(bench, deck, signals_v, figures_of, limit=None):
    """Trim search, the signed runs side by side, then the figures that figures_of reads.

    figures_of(folder, vdd_v, trim) returns the bench's figures; the trimmed
    offset and code are added where it gives none.
    """
    environment = command_environment(bench)
    if environment is None:
        return 1
    folder, header, netlist, vdd_v = environment

    try:
        trim, base, seeds = null_offset(deck, header, netlist, folder)
        signed_runs(deck, header, netlist, base, seeds, folder, signals_v, limit)
        figures = figures_of(folder, vdd_v, trim)
    except (KeyError, ValueError, RuntimeError, OSError) as problem:
        print(f"{bench}: {problem}", file=sys.stderr)
        return 1

    figures.setdefault("offset_uv", trim["offset_uv"][0])
    figures.setdefault("trim_code", trim["trim_code"][0])
    emit_all(figures)
    return 0


def main():
    def figures_of(folder, vdd_v, trim):
        results = {sign: read_table(folder / sign / "convert.dat") for sign in ("pos", "neg")}
        return conversion_figures(trim, results["pos"], results["neg"],
                                  read_table(folder / "pos" / "convert_events.dat"), vdd_v)

    return trimmed_bench("convert", CONVERT_DECK,
                         {"pos": SIGNAL_UV * 1e-6, "neg": -SIGNAL_UV * 1e-6}, figures_of)


if __name__ == "__main__":
    sys.exit(main())
