"""Write the datasheet's table of figures from a sign-off run.

    python3 docs/make_datasheet.py CHANNEL_VALUES_CSV --core CORE_VALUES_CSV --commit SHA --run "TEXT"

Reads the sign-off's own spec/values.csv (columns row, where, value, unit,
netlist: one line a row, corner and event or sample) of both configurations,
and the configurations themselves, signoff/channel.toml and signoff/core.toml,
each with the files it includes (`include`: the locked limits files
signoff/channel.limits.toml and signoff/core.limits.toml). Every [[spec]] row
of a configuration is written: the locked file's rows first, then the
project's own rows of the configuration, marked "own row". From them it
replaces the part of the datasheet between the two marker lines
`<!-- figures: begin -->` and `<!-- figures: end -->` with a table: for every
row its condition, limit, least, typical (the tt values) and greatest value,
where the worst one was met, and its source (configuration, bench, corners,
mismatch samples, swept parameters, commit). A row with no value in the file
is listed below the table as not measured by that run. The rest of the
datasheet is written by hand, and points to this table for a row's figure.

A values file that is missing, empty, or has a line that does not parse is an
error, as is a configuration (or a file it includes) that is missing or does
not parse, an include that comes back to a file already read, and a datasheet
without the markers.
"""

from __future__ import annotations

import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- figures: begin -->", "<!-- figures: end -->"
CONFIGS = {"channel": Path("signoff/channel.toml"), "core": Path("signoff/core.toml")}


class DatasheetError(Exception):
    pass


def read_config(path: Path, seen: tuple[Path, ...] = ()) -> dict:
    """A configuration with the files it includes (paths from the project's
    root, as signoff reads them): its corners and [[spec]] rows, the included
    files' first. Each row carries `own`: True where it is the configuration's
    own, False where it comes from an included (locked) file."""
    if path in seen:
        raise DatasheetError(f"{path}: included again by {seen[-1]}")
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file" + (f" (included by {seen[-1]})" if seen else ""))
    text = tomllib.loads(path.read_text())
    includes = text.get("include", [])
    out = {"spec": [], "corner": []}
    for name in [includes] if isinstance(includes, str) else includes:
        inner = read_config(Path(name), (*seen, path))
        out["corner"] += inner["corner"]
        out["spec"] += [{**spec, "own": False} for spec in inner["spec"]]
    out["corner"] += text.get("corner", [])
    out["spec"] += [{**spec, "own": not seen} for spec in text.get("spec", [])]
    return out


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
        "Every [[spec]] row of both configurations is here: the locked limits files' rows, then each",
        "configuration's own rows (marked \"own row\": the project's, not in the locked file).",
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


def source(config: str, spec: dict, corners: list[str]) -> str:
    bench = spec["figure"].split(".")[0]
    where = ", ".join(spec.get("corners", corners))
    samples = f", {spec['samples']} samples" if spec.get("samples") else ""
    swept = "".join(f", at {name} = {', '.join(map(str, v if isinstance(v, list) else [v]))}"
                    for name, v in spec.get("at", {}).items())
    own = " (own row)" if spec["own"] else ""
    return f"{config}{own}, {bench}: {where}{samples}{swept}"


def rows(config: str, limits: dict, values: dict, missing: list) -> list[str]:
    lines = []
    corners = [c["name"] for c in limits["corner"]]
    for spec in limits["spec"]:
        name = spec["name"]
        vals = values.get(name)
        about = spec.get("about", name).replace("|", "\\|")
        if spec.get("stretch"):
            about += " (stretch)"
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
                     f"{fmt(max(nums))} | {where} | {status} | {source(config, spec, corners)} |")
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
        configs = [(f"`{CONFIGS[name]}`", read_config(CONFIGS[name]), read_values(path))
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
