"""Generator of the small raw files that test meas.rawfile.

tests/test_meas.py runs it into a temporary folder (waveform files are not
committed); `python3 tests/cases/make_raw.py FOLDER` writes them to look at.

The files follow ngspice's raw format as ngspice 45 writes it (header lines,
tab-indented variable list, then `Binary:` little-endian doubles point after
point, or `Values:` with the point index and first value on one line and one
value a line after it, '%.15e').
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# One transient plot with known values (all exact in ascii at 16 digits).
TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
TRAN = {
    "time": ("time", TIME),
    "v(anode)": ("voltage", np.array([0.0, 0.5, 1.0, 0.5, 0.0])),
    "v(xch.row)": ("voltage", np.array([1.8, 1.8, 0.9, 0.0, 0.0])),
    "i(vcath)": ("current", np.array([-8e-11, -6e-4, -6e-4, -1e-4, -8e-11])),
}
# A DC plot written before it in the two-plot file.
DC = {
    "v(v-sweep)": ("voltage", np.array([10.0, 11.0, 12.0])),
    "i(van)": ("current", np.array([0.0, 1e-9, 3.4657e-5])),
}


def header(title, plotname, variables, npoints, kind):
    lines = [
        f"Title: {title}",
        "Date: Tue Dec 22 21:00:22  2026",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(variables)}",
        f"No. Points: {npoints}",
        "Variables:",
    ]
    for k, (name, (vtype, _)) in enumerate(variables.items()):
        lines.append(f"\t{k}\t{name}\t{vtype}")
    lines.append(kind)
    return ("\n".join(lines) + "\n").encode("ascii")


def plot_bytes(plotname, variables, binary, npoints=None, keep=None):
    """One plot. npoints: what the header claims (default: the data's length);
    keep: how many points are written (default: all)."""
    data = np.column_stack([v for _, v in variables.values()])
    n = data.shape[0]
    npoints = n if npoints is None else npoints
    keep = n if keep is None else keep
    out = header("cases", plotname, variables, npoints, "Binary:" if binary else "Values:")
    if binary:
        out += data[:keep].astype("<f8").tobytes()
    else:
        text = []
        for p in range(keep):
            text.append(f" {p}\t{data[p, 0]:.15e}")
            text += [f"\t{x:.15e}" for x in data[p, 1:]]
            text.append("")
        out += ("\n".join(text) + "\n").encode("ascii")
    return out


def cases() -> dict[str, bytes]:
    return {
        "tran_binary.raw": plot_bytes("Transient Analysis", TRAN, True),
        "tran_ascii.raw": plot_bytes("Transient Analysis", TRAN, False),
        "two_plots_binary.raw": plot_bytes("DC transfer characteristic", DC, True)
        + plot_bytes("Transient Analysis", TRAN, True),
        "two_plots_ascii.raw": plot_bytes("DC transfer characteristic", DC, False)
        + plot_bytes("Transient Analysis", TRAN, False),
        # header says 5 points, 3 are there (the 4th cut in half in binary)
        "truncated_binary.raw": plot_bytes("Transient Analysis", TRAN, True)[: -int(1.5 * 4 * 8)],
        "truncated_ascii.raw": plot_bytes("Transient Analysis", TRAN, False, keep=3),
        # header says 7 points, the data holds 5
        "short_count_binary.raw": plot_bytes("Transient Analysis", TRAN, True, npoints=7),
        # the first of two plots cut short (its header says 3 points, 2 written)
        "truncated_first_of_two_binary.raw": plot_bytes("DC transfer characteristic", DC, True, keep=2)
        + plot_bytes("Transient Analysis", TRAN, True),
        "truncated_first_of_two_ascii.raw": plot_bytes("DC transfer characteristic", DC, False, keep=2)
        + plot_bytes("Transient Analysis", TRAN, False),
        # a header line that is not `Key: value`
        "bad_header.raw": plot_bytes("Transient Analysis", TRAN, True).replace(
            b"Flags: real\n", b"Flags: real\nthis is not a header line\n"),
        # a count that is not a number
        "bad_count.raw": plot_bytes("Transient Analysis", TRAN, True).replace(
            b"No. Points: 5", b"No. Points: five"),
    }


def write(folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, data in cases().items():
        path = folder / name
        path.write_bytes(data)
        paths.append(path)
    return paths


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    for p in write(target):
        print(p)
