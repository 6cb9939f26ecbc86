"""Write the datasheet's table of figures from a sign-off run.

    python3 docs/make_datasheet.py CHANNEL_VALUES_CSV --core CORE_VALUES_CSV --commit SHA --run "TEXT"

Reads the sign-off's own spec/values.csv (columns row, where, value, unit,
netlist: one line a row, corner and event or sample) and the locked limits
(signoff/channel.limits.toml and signoff/core.limits.toml: each row's figure,
bench, limit and conditions) of both configurations,
and replaces the part of the datasheet between the two marker lines
`<!-- figures: begin -->` and `<!-- figures: end -->` with a table: for every
row its condition, limit, least, typical (the tt values) and greatest value,
where the worst one was met, and its source (configuration, bench, corners,
commit). A row with no value in the file is listed below the table as not
measured by that run. The rest of the datasheet is written by hand.

A values file that is missing, empty, or has a line that does not parse is an
error, as is a datasheet without the markers.
"""

from __future__ import annotations

import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- figures: begin -->", "<!-- figures: end -->"
LIMITS = {"channel": Path("signoff/channel.limits.toml"), "core": Path("signoff/core.limits.toml")}


class DatasheetError(Exception):
    pass


def read_values(path: Path) -> dict[str, list[tuple[str, float, str]]]:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    out: dict[str, list[tuple[str, float, str]]] = {}
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not row,where,value,unit,...")
        for n, rec in enumerate(reader, start=2):
            if rec["value"] in ("", None):
                raise DatasheetError(f"{path}:{n}: no value")
            try:
                value = float(rec["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{n}: value {rec['value']!r} is not a number") from None
            out.setdefault(rec["row"], []).append((rec["where"], value, rec["unit"]))
    if not out:
        raise DatasheetError(f"{path}: no values")
    return out


def fmt(x: float) -> str:
    return f"{x:.4g}"


def limit_text(spec: dict) -> str:
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"= {fmt(lo)}" if lo == hi else f"{fmt(lo)} to {fmt(hi)}{unit}"
    if lo is not None:
        return f">= {fmt(lo)}{unit}"
    return f"<= {fmt(hi)}{unit}"


def worst(spec: dict, vals: list[tuple[str, float, str]]) -> tuple[str, float]:
    """The value nearest its limit (for a two-sided limit, the one nearest either end)."""
    lo, hi = spec.get("min"), spec.get("max")
    def margin(v):
        m = []
        if lo is not None:
            m.append(v - lo)
        if hi is not None:
            m.append(hi - v)
        return min(m)
    where, value, _ = min(vals, key=lambda r: margin(r[1]))
    return where, value


def table(configs: list[tuple[str, dict, dict]], commit: str, run: str) -> str:
    lines = [
        f"Made by `docs/make_datasheet.py` from the `spec/values.csv` files of {run} (commit {commit}).",
        "Least, typical and greatest are over every corner, event and mismatch sample the row names;",
        "typical is the value (or range of values) at tt. Rows of a command that no simulation corner",
        "bears on (the logic bench, the flow) carry the label tt; the flow's slacks are the worst over",
        "its own slow and fast corners (the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty).",
        "",
        "| row | condition | limit | least | typical (tt) | greatest | nearest its limit at | status | configuration, bench, corners |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    missing = []
    for config, limits, values in configs:
        lines += rows(config, limits, values, missing)
    if missing:
        lines += ["", "Not measured by that run: " + ", ".join(f"`{m}`" for m in missing) + "."]
    return "\n".join(lines)


def rows(config: str, limits: dict, values: dict, missing: list) -> list[str]:
    lines = []
    for spec in limits["spec"]:
        name = spec["name"]
        vals = values.get(name)
        about = spec.get("about", name).replace("|", "\\|")
        if spec.get("stretch"):
            about += " (stretch)"
        bench = spec["figure"].split(".")[0]
        corners = ", ".join(spec.get("corners", [c["name"] for c in limits["corner"]]))
        samples = f", {spec['samples']} samples" if spec.get("samples") else ""
        if not vals:
            missing.append(name)
            continue
        nums = [v for _, v, _ in vals]
        tt = [v for w, v, _ in vals if w.split()[0] == "tt"]
        typ = "-" if not tt else (fmt(tt[0]) if min(tt) == max(tt) else f"{fmt(min(tt))} to {fmt(max(tt))}")
        where, value = worst(spec, vals)
        met = ((spec.get("min") is None or value >= spec["min"])
               and (spec.get("max") is None or value <= spec["max"]))
        status = "met" if met else "**missed**"
        lines.append(f"| {name} | {about} | {limit_text(spec)} | {fmt(min(nums))} | {typ} | "
                     f"{fmt(max(nums))} | {where} | {status} | {config}, {bench}: {corners}{samples} |")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("values", type=Path, help="spec/values.csv of signoff run signoff/channel.toml")
    ap.add_argument("--core", type=Path, required=True, help="spec/values.csv of signoff run signoff/core.toml")
    ap.add_argument("--commit", required=True)
    ap.add_argument("--run", required=True, help="what made the values file, in words")
    ap.add_argument("--datasheet", type=Path, default=Path("docs/datasheet.md"))
    args = ap.parse_args(argv)
    try:
        configs = [(f"`signoff/{name}.toml`", tomllib.loads(LIMITS[name].read_text()), read_values(path))
                   for name, path in (("channel", args.values), ("core", args.core))]
        text = args.datasheet.read_text()
        if BEGIN not in text or END not in text:
            raise DatasheetError(f"{args.datasheet}: the markers {BEGIN} and {END} are missing")
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        body = table(configs, args.commit, args.run)
        args.datasheet.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"make_datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
