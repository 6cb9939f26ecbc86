"""Print a bench's figures as `name = value` lines, in the unit asked.

Values are given in SI base units (s, A, J, V, W, F, Hz, ohm, C) and printed in
the unit named, e.g. figure("quench_time_ns", 1.23e-9, "ns") prints
`quench_time_ns = 1.23`. NaN, inf and None are refused (ReportError): a figure
that was not measured must fail the bench, never print.
"""

from __future__ import annotations

import math
import re
import sys

import numpy as np

__all__ = ["ReportError", "scaled", "format_figure", "figure"]

_PREFIX = {"": 1.0, "k": 1e3, "M": 1e6, "G": 1e9, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_BASE = ("s", "A", "J", "V", "W", "F", "Hz", "ohm", "C")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


class ReportError(ValueError):
    """A figure that cannot be printed (not finite, bad name or unit)."""


def _factor(unit: str | None) -> float:
    if unit is None or unit == "":
        return 1.0
    for base in sorted(_BASE, key=len, reverse=True):
        if unit.endswith(base):
            prefix = unit[: -len(base)]
            if prefix in _PREFIX:
                return _PREFIX[prefix]
    raise ReportError(f"unknown unit {unit!r}")


def scaled(value, unit: str | None = None) -> float:
    """value (SI) expressed in `unit`; refuses NaN, inf, None."""
    if value is None or isinstance(value, bool):
        raise ReportError(f"not a number: {value!r}")
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ReportError(f"not a number: {value!r}") from None
    if not math.isfinite(v):
        raise ReportError(f"not a finite number: {value!r}")
    return v / _factor(unit)


def format_figure(name: str, value, unit: str | None = None) -> str:
    """`name = value` with 9 significant digits (integers printed as integers)."""
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise ReportError(f"bad figure name {name!r}")
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool) and not unit:
        return f"{name} = {int(value)}"
    return f"{name} = {scaled(value, unit):.9g}"


def figure(name: str, value, unit: str | None = None, file=None) -> str:
    """Print one figure on stdout (or `file`) and return the line."""
    line = format_figure(name, value, unit)
    print(line, file=file if file is not None else sys.stdout, flush=True)
    return line
