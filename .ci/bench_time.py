#!/usr/bin/env python3
"""Each bench's summed run time over its run folders of the last sign-off run, for CI's record.

A run folder is one that signoff made for one bench at one corner or seed (it holds cells.spice and
the run's log, run.log for a deck or command.log for a command bench). A run's time is from the
first file that signoff wrote into the folder to the last file that the run or its post script
wrote: wall time of one run, which is one core's time for the single-threaded ngspice runs.
Runs of the planted faults are summed under their fault. No run folder, or a folder whose times
cannot be read, fails."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")


def run_folders(root):
    """Every run folder under root: (configuration, bench or fault, folder)."""
    for cells in sorted(root.rglob("cells.spice")):
        folder = cells.parent
        if not any((folder / log).is_file() for log in LOGS):
            continue
        parts = folder.relative_to(root).parts
        if len(parts) < 4 or "spec" not in parts:
            continue
        config = parts[0]
        at = parts.index("spec")
        bench = parts[at + 1]
        if "faults" in parts[:at]:
            fault = parts[parts.index("faults") + 1]
            yield config, f"fault {fault} ({bench})", folder
        else:
            yield config, bench, folder


def run_seconds(folder):
    """From the first file written into the run folder to the last, s."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: too few files to time")
    return max(times) - min(times)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", type=Path, help="signoff's output folder, build/signoff")
    arguments = parser.parse_args()
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for config, bench, folder in run_folders(arguments.root):
        try:
            seconds = run_seconds(folder)
        except (OSError, ValueError) as error:
            print(f"bench_time: {error}", file=sys.stderr)
            return 1
        entry = totals[config, bench]
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], seconds)
    if not totals:
        print(f"bench_time: no run folder under {arguments.root}", file=sys.stderr)
        return 1
    print("== run time of each bench, summed over its run folders (one core a run)")
    print("| configuration | bench | runs | core-minutes | longest run, s |")
    print("|---|---|---|---|---|")
    for (config, bench), (runs, seconds, longest) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {config} | {bench} | {runs} | {seconds / 60:.1f} | {longest:.0f} |")
    whole = sum(seconds for _, seconds, _ in totals.values())
    print(f"| all | | {sum(runs for runs, _, _ in totals.values())} | {whole / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
