"""Core-minutes per bench of a sign-off run, for the README's table.

Usage: python3 meas/core_minutes.py [build/signoff/channel]

Each run folder under spec/BENCH/ holds the deck signoff wrote (run.sp) and the
simulator's log (run.log); a run's time is the log's last write less the deck's
(one core a run: num_threads = 1). Prints a Markdown table: bench, runs,
core-minutes, longest run in minutes. Faults' reruns (faults/) are summed apart.
"""

import pathlib
import sys


def runs(folder, pattern):
    out = {}
    for deck in sorted(pathlib.Path(folder).glob(pattern)):
        log = deck.with_name("run.log")
        if log.exists():
            bench = deck.parent.parent.name
            out.setdefault(bench, []).append((log.stat().st_mtime - deck.stat().st_mtime) / 60)
    return out


def main(folder="build/signoff/channel"):
    root = pathlib.Path(folder)
    print("| bench | runs | core-minutes | longest run (min) |\n|---|---|---|---|")
    total = 0.0
    for bench, minutes in sorted(runs(root, "spec/*/*/run.sp").items()):
        total += sum(minutes)
        print(f"| {bench} | {len(minutes)} | {sum(minutes):.1f} | {max(minutes):.1f} |")
    faults = runs(root, "faults/**/spec/*/*/run.sp")
    extra = sum(sum(m) for m in faults.values())
    print(f"| planted faults' reruns | {sum(len(m) for m in faults.values())} | {extra:.1f} | "
          f"{max((max(m) for m in faults.values()), default=0):.1f} |")
    print(f"| all | | {total + extra:.1f} | |")


if __name__ == "__main__":
    main(*sys.argv[1:2])
