"""Run one phase of CI and record its wall time and its core time.

Usage (from the project root; make and .ci/run call it):
    python3 meas/ci_phase.py NAME -- COMMAND [ARG ...]

Runs COMMAND, then appends a line `NAME<TAB>wall_s<TAB>cpu_s<TAB>exit` to
build/ci/phases.tsv (CI_PHASES moves it) and exits with COMMAND's code. The
core time is the user plus system time of COMMAND and of every process below
it that was waited for (the kernel's children usage): each ngspice run, each
DRC and LVS tool, pytest and the builds count in full, whatever ran at once.
`python3 meas/core_minutes.py` prints the table of all phases.
"""

import os
import pathlib
import resource
import subprocess
import sys
import time


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        sys.exit("usage: ci_phase.py NAME -- COMMAND [ARG ...]")
    name, command = argv[0], argv[2:]
    if "\t" in name or "\n" in name:
        sys.exit("ci_phase.py: a phase name holds no tab or newline")
    out = pathlib.Path(os.environ.get("CI_PHASES", "build/ci/phases.tsv"))
    out.parent.mkdir(parents=True, exist_ok=True)
    wall0, cpu0 = time.monotonic(), children_cpu()
    code = subprocess.call(command)
    wall, cpu = time.monotonic() - wall0, children_cpu() - cpu0
    with out.open("a") as f:
        f.write(f"{name}\t{wall:.1f}\t{cpu:.1f}\t{code}\n")
    print(f"phase {name}: {wall / 60:.1f} min wall, {cpu / 60:.1f} core-minutes, exit {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
