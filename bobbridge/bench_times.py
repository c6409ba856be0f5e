#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py    wall time of each bench from its run folders
# ----------------------------------------------------------------------------

import sys
from pathlib import Path


def run_minutes(folder):
    """Time from the run's command file to the last file written, in minutes."""
    commands = sorted(folder.glob("*.cmd"))
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return (end - start) / 60.0


def bench_table(spec_folder):
    """Runs, total and longest minutes of each bench under a spec folder."""
    rows = []
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        # a run folder is one that holds a command file, at any depth
        runs = sorted({path.parent for path in bench.rglob("*.cmd")})
        minutes = [run_minutes(run) for run in runs]
        if minutes:
            rows.append((bench.name, len(minutes), sum(minutes), max(minutes)))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SPEC_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    if not folder.is_dir():
        print(f"bench_times: no folder {folder}", file=sys.stderr)
        return 1

    rows = bench_table(folder)
    if not rows:
        print(f"bench_times: no run folder under {folder}", file=sys.stderr)
        return 1
    print(f"{'bench':<14}{'runs':>6}{'total min':>12}{'longest min':>14}")
    for name, runs, total, longest in rows:
        print(f"{name:<14}{runs:>6}{total:>12.1f}{longest:>14.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
