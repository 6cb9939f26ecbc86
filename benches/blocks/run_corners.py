#!/usr/bin/env python3
"""Run one block deck at the project's five corners (or mismatch samples) and
print a table of its `name = value` lines.

The deck carries `.lib .../sky130.lib.spice tt`, `.param vdd=1.8`, `.temp` (or
none) and optional `.param vcath=..`; for each corner this script rewrites the
.lib section, .temp, vdd and vcath, runs plain ngspice (one thread) in its own
folder under /tmp, at most two at once, and collects the figures.

  run_corners.py DECK                      five corners
  run_corners.py DECK --corners tt ss_hot  some corners
  run_corners.py DECK --mc 30 --corners tt ss_cold   30 mismatch samples
                                           (section <proc>_mm, set rndseed=N)
"""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

CORNERS = {  # name: (process, vdd, temp, vcath)  from signoff/channel.limits.toml
    "tt": ("tt", 1.80, 25, 13.2),
    "ss_cold": ("ss", 1.62, -20, 12.7434),
    "ss_hot": ("ss", 1.62, 85, 13.8088),
    "ff_hot": ("ff", 1.98, 85, 13.8088),
    "sf_cold": ("sf", 1.98, -20, 12.7434),
}
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|fail)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


def rewrite(text, corner, seed=None, mm=False):
    proc, vdd, temp, vcath = CORNERS[corner]
    section = proc + ("_mm" if mm else "")
    out = []
    has_temp = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".lib") and "sky130.lib.spice" in low:
            line = re.sub(r"(sky130\.lib\.spice)\s+\S+", r"\1 " + section, line)
        elif low.startswith(".temp"):
            line = f".temp {temp}"
            has_temp = True
        elif low.startswith(".param") and re.match(r"\.param\s+vdd\s*=", low):
            line = f".param vdd={vdd}"
        elif low.startswith(".param") and re.match(r"\.param\s+vcath\s*=", low):
            line = f".param vcath={vcath}"
        elif low.startswith(".control") and seed is not None:
            line = line + f"\nset rndseed={seed}"
        out.append(line)
    if not has_temp:
        out.insert(1, f".temp {temp}")
    if seed is not None:
        out.insert(1, f".option seed={seed}")
    return "\n".join(out) + "\n"


def run_one(deck, corner, seed, mm, root):
    tag = corner + (f"_mm{seed}" if seed is not None else "")
    folder = os.path.join(root, tag)
    os.makedirs(folder, exist_ok=True)
    deckdir = os.path.dirname(os.path.abspath(deck))
    text = open(deck).read()
    # absolute .include paths so the deck runs from the /tmp folder
    text = re.sub(r'(\.include\s+)"?([^"\s]+)"?',
                  lambda m: m.group(1) + os.path.normpath(os.path.join(deckdir, m.group(2))),
                  text, flags=re.I)
    with open(os.path.join(folder, "deck.cir"), "w") as f:
        f.write(rewrite(text, corner, seed, mm))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                       capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, "log.txt"), "w") as f:
        f.write(p.stdout + p.stderr)
    figs = {}
    for line in p.stdout.splitlines():
        m = LINE.match(line)
        if m and not line.strip().startswith("."):
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                figs[m.group(1)] = float("nan")
    return tag, figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--mc", type=int, default=0, help="mismatch samples (seeds 1..N)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--root", default=None)
    a = ap.parse_args()
    a.jobs = min(a.jobs, 2)
    root = a.root or tempfile.mkdtemp(prefix="kq_blocks_", dir="/tmp/kq_analog" if os.path.isdir("/tmp/kq_analog") else "/tmp")
    jobs = []
    for c in a.corners:
        if a.mc:
            jobs += [(c, s, True) for s in range(1, a.mc + 1)]
        else:
            jobs.append((c, None, False))
    results = {}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = [ex.submit(run_one, a.deck, c, s, mm, root) for c, s, mm in jobs]
        for fu in futs:
            tag, figs = fu.result()
            results[tag] = figs
    names = []
    for figs in results.values():
        for n in figs:
            if n not in names:
                names.append(n)
    print(f"# deck {a.deck}  runs in {root}")
    if not a.mc:
        tags = list(results)
        print(f"{'figure':24s}" + "".join(f"{t:>12s}" for t in tags))
        for n in names:
            print(f"{n:24s}" + "".join(f"{results[t].get(n, float('nan')):12.4g}" for t in tags))
    else:
        for c in a.corners:
            print(f"## {c}_mm, {a.mc} samples (seeds 1..{a.mc})")
            print(f"{'figure':24s}{'mean':>12s}{'std':>12s}{'min':>12s}{'max':>12s}{'n':>5s}")
            for n in names:
                v = np.array([results[f"{c}_mm{s}"].get(n, np.nan) for s in range(1, a.mc + 1)])
                ok = v[np.isfinite(v)]
                if len(ok) == 0:
                    print(f"{n:24s} all failed")
                    continue
                print(f"{n:24s}{ok.mean():12.4g}{ok.std():12.4g}{ok.min():12.4g}{ok.max():12.4g}{len(ok):5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
