#!/usr/bin/env python3
"""Run time of each bench from the run folders of a sign-off run."""
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds from the command file to the last write of the log."""
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    if not command.exists() or not log.exists():
        raise FileNotFoundError(f"{folder} holds no run.log.cmd and run.log pair")
    return log.stat().st_mtime - command.stat().st_mtime


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rancap/spec")
    if not root.is_dir():
        sys.exit(f"bench_times: no folder {root}")
    totals = defaultdict(float)
    longest = defaultdict(float)
    runs = defaultdict(int)
    for command in sorted(root.glob("*/*/run.log.cmd")):
        folder = command.parent
        bench = folder.parent.name
        seconds = run_seconds(folder)
        totals[bench] += seconds
        longest[bench] = max(longest[bench], seconds)
        runs[bench] += 1
    if not totals:
        sys.exit(f"bench_times: no runs under {root}")
    print("| bench | runs | time, s | longest run, s |")
    print("|---|---|---|---|")
    for bench in sorted(totals, key=totals.get, reverse=True):
        print(f"| {bench} | {runs[bench]} | {totals[bench]:.0f} | {longest[bench]:.0f} |")
    print(f"| all | {sum(runs.values())} | {sum(totals.values()):.0f} | |")


if __name__ == "__main__":
    main()
