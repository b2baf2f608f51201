#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_times.py  per-run times of the last signoff run
# ----------------------------------------------------------------------------
# python3 doc/run_times.py NAME [SIGNOFF_FOLDER]
# Reads the run folders that `signoff run` leaves in SIGNOFF_FOLDER/NAME
# (default build/signoff) and prints a Markdown table of wall-clock seconds
# a run, from the start of ngspice to the end of the post script: each bench
# of the spec check, then each planted fault's reruns. Extraction, DRC and
# LVS are not counted. The last line gives the sum in core-minutes, each run
# holding one core.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def seconds(folder):
    # A deck bench leaves run.log, a command bench command.log.
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd")]
    start = next((path for path in starts if path.exists()), None)
    ends = [folder / name for name in ("post.log", "run.log", "command.log")]
    end = next((path for path in ends if path.exists()), None)
    if start is None or end is None:
        raise SystemExit(f"{folder}: no complete run")
    return end.stat().st_mtime - start.stat().st_mtime


def bench_rows(spec, label=""):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = [seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not times:
            raise SystemExit(f"{bench}: no run")
        rows.append((f"{bench.name}{label}", len(times), max(times), sum(times)))
    return rows


def main(name="dome_ladder", folder="build/signoff"):
    top = ROOT / folder / name
    spec = top / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no signoff run to read")
    rows = bench_rows(spec)
    faults = top / "faults"
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        reruns = fault / "run" / "spec"
        if not reruns.is_dir():
            raise SystemExit(f"{fault}: the fault ran no bench")
        rows += bench_rows(reruns, f" (fault {fault.name})")
    print("| Bench | Runs | Longest run (s) | Core-seconds |")
    print("|---|---|---|---|")
    for bench, runs, longest, total in rows:
        print(f"| {bench} | {runs} | {longest:.0f} | {total:.0f} |")
    total = sum(row[3] for row in rows)
    print(f"| all, {total / 60:.1f} core-minutes | | | {total:.0f} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
