#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_times.py  per-run times of the last signoff run
# ----------------------------------------------------------------------------
# Reads the run folders that `signoff run` leaves in build/signoff/NAME/spec
# and prints a Markdown table of wall-clock seconds a run, from the start of
# ngspice to the end of the post script.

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


def main(name="dome_ladder"):
    spec = ROOT / "build" / "signoff" / name / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no signoff run to read")
    print("| Bench | Runs | Longest run (s) | Core-seconds |")
    print("|---|---|---|---|")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = [seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        total += sum(times)
        print(f"| {bench.name} | {len(times)} | {max(times):.0f} | {sum(times):.0f} |")
    print(f"| all | | | {total:.0f} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
