"""Core-minutes of CI: every phase, and each bench of the sign-off runs.

Usage: python3 meas/core_minutes.py [--phases build/ci/phases.tsv] [RUN ...]

Phases: the lines that meas/ci_phase.py wrote (name, wall seconds, core
seconds, exit code), one a phase of CI: set-up, builds, pytest, each sign-off
run. Their core time is measured by the kernel (user plus system time of every
process of the phase), so it holds the decks, the planted faults' rebuilds and
reruns, the drawn checks and the Python around them alike.

Benches: for each sign-off run folder RUN (default build/signoff/core and
build/signoff/channel), each run folder under spec/BENCH/ holds the deck
signoff wrote (run.sp) and the simulator's log (run.log); a run's time is the
log's last write less the deck's (one core a run: num_threads = 1). The
planted faults' reruns (faults/) are summed apart. This splits a sign-off
phase by bench; the phase's own figure is the one that counts.

Prints Markdown tables. A phases file that is missing, or a line of it that
does not parse, is an error.
"""

import argparse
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


def bench_table(folder):
    root = pathlib.Path(folder)
    print(f"\nBenches of {folder} (from each run's deck and log times):\n")
    print("| bench | runs | core-minutes | longest run (min) |\n|---|---|---|---|")
    total = 0.0
    for bench, minutes in sorted(runs(root, "spec/*/*/run.sp").items()):
        total += sum(minutes)
        print(f"| {bench} | {len(minutes)} | {sum(minutes):.1f} | {max(minutes):.1f} |")
    faults = runs(root, "faults/**/spec/*/*/run.sp")
    extra = sum(sum(m) for m in faults.values())
    print(f"| planted faults' reruns | {sum(len(m) for m in faults.values())} | {extra:.1f} | "
          f"{max((max(m) for m in faults.values()), default=0):.1f} |")
    print(f"| all decks | | {total + extra:.1f} | |")


def read_phases(path):
    phases = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            name, wall, cpu, code = fields[0], float(fields[1]), float(fields[2]), int(fields[3])
            if len(fields) != 4:
                raise ValueError
        except (ValueError, IndexError):
            raise SystemExit(f"core_minutes.py: {path}:{number}: not a phase line: {line!r}") from None
        phases.append((name, wall, cpu, code))
    if not phases:
        raise SystemExit(f"core_minutes.py: {path} holds no phase")
    return phases


def phase_table(path):
    phases = read_phases(path)
    print("| phase | wall (min) | core-minutes | exit |\n|---|---|---|---|")
    for name, wall, cpu, code in phases:
        print(f"| {name} | {wall / 60:.1f} | {cpu / 60:.1f} | {code} |")
    wall = sum(p[1] for p in phases) / 60
    cpu = sum(p[2] for p in phases) / 60
    print(f"| all of CI | {wall:.1f} | {cpu:.1f} | |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--phases", default="build/ci/phases.tsv")
    parser.add_argument("runs", nargs="*", default=["build/signoff/core", "build/signoff/channel"])
    args = parser.parse_args(argv)
    if not pathlib.Path(args.phases).exists():
        raise SystemExit(f"core_minutes.py: no phases file {args.phases} (meas/ci_phase.py writes it)")
    phase_table(args.phases)
    for folder in args.runs:
        if not pathlib.Path(folder).is_dir():
            raise SystemExit(f"core_minutes.py: no sign-off run folder {folder}")
        bench_table(folder)


if __name__ == "__main__":
    sys.exit(main())
