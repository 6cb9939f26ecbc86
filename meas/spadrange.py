"""Which SPADs the channel serves: the largest rbrk and cj served, per mode and corner.

Usage: python3 -m meas.spadrange [build/signoff/channel/spec/values.csv]

Reads the values file of a `signoff run signoff/channel.toml` and, for the
SPAD-range rows (spad_rbrk_hr, spad_cj_hr, spad_cj: the figure
spadsweep.serves at each swept rbrk or cj), prints one Markdown table line a
row and corner: the largest value served with every smaller point of the
sweep served too, and the first value not served (or "none"). A point is
served when its figure is 1 (meas/spadsweep.py). A row that is missing from
the file, a line whose place does not parse, or a row with no point at a
corner is an error: the table is never printed from part of the runs.
"""

from __future__ import annotations

import csv
import sys
from collections import defaultdict

# row -> (swept parameter, unit scale, unit, mode)
ROWS = {
    "spad_rbrk_hr": ("rbrk", 1e3, "kohm", "hr high"),
    "spad_cj_hr": ("cj", 1e-15, "fF", "hr high"),
    "spad_cj": ("cj", 1e-15, "fF", "hr low"),
}
DEFAULT = "build/signoff/channel/spec/values.csv"


class RangeError(Exception):
    pass


def parse_where(where: str, param: str) -> tuple[str, float]:
    """'ss_hot hrv=1.0 rbrk=2000.0' -> ('ss_hot', 2000.0)."""
    words = where.split()
    if not words or "=" in words[0]:
        raise RangeError(f"no corner in the place {where!r}")
    values = {}
    for word in words[1:]:
        name, eq, value = word.partition("=")
        if not eq:
            raise RangeError(f"cannot read {word!r} in the place {where!r}")
        values[name] = float(value)
    if param not in values:
        raise RangeError(f"the place {where!r} has no {param}")
    return words[0], values[param]


def served_range(points: list[tuple[float, float]]) -> tuple[float | None, float | None]:
    """Largest value with every point up to it served, and the first one not served."""
    largest = None
    for value, figure in sorted(points):
        if figure != 1:
            return largest, value
        largest = value
    return largest, None


def table(lines: list[dict]) -> list[str]:
    points: dict[tuple[str, str], list[tuple[float, float]]] = defaultdict(list)
    corners: list[str] = []
    for line in lines:
        row = line["row"]
        if row not in ROWS:
            continue
        corner, value = parse_where(line["where"], ROWS[row][0])
        points[(row, corner)].append((value, float(line["value"])))
        if corner not in corners:
            corners.append(corner)
    out = ["| row | mode | swept | corner | served up to | first not served |",
           "|---|---|---|---|---|---|"]
    for row, (param, scale, unit, mode) in ROWS.items():
        mine = [c for (r, c) in points if r == row]
        if not mine:
            raise RangeError(f"row {row} is not in the values file")
        for corner in corners:
            if (row, corner) not in points:
                raise RangeError(f"row {row} has no point at {corner}")
            largest, miss = served_range(points[(row, corner)])
            show = lambda v: "none" if v is None else f"{v / scale:g} {unit}"
            out.append(f"| {row} | {mode} | {param} | {corner} | {show(largest)} | {show(miss)} |")
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    path = argv[0] if argv else DEFAULT
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
        for line in table(lines):
            print(line)
    except (OSError, RangeError, KeyError, ValueError) as err:
        print(f"meas.spadrange: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
