"""Read ngspice raw files (binary and ascii), as written by `write NAME.raw ...`.

A raw file holds one or more plots. Each plot is a header of `Key: value` lines,
a `Variables:` list (index, name, type), then `Binary:` (doubles, little-endian,
point after point) or `Values:` (ascii: the point index and the first value on
one line, then one value a line). Real and complex data are read.

Names are returned in lower case. ngspice writes node voltages as `v(node)`
(inside subcircuits `v(xch.row)`) and branch currents as `i(vcath)` or
`i(v.xch.vs)`; older spellings (`node`, `vcath#branch`) are given the same
aliases, so `v(...)` and `i(...)` always work.

Anything that is not a well-formed raw file raises RawFileError: an unknown or
unparsable header line, a variable list that does not match its count, or data
that falls short of (or runs past) the header's `No. Points` (a truncated file).
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = [
    "RawFileError",
    "Plot",
    "read_plots",
    "read_raw",
    "read_tran",
    "read_from_run",
]


class RawFileError(Exception):
    """A raw file that cannot be read as a complete ngspice raw file."""


# Header keys that ngspice (and spice3) write before the variable list.
_KNOWN_KEYS = {
    "title",
    "date",
    "command",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "option",
    "offset",
}


@dataclass
class Plot:
    """One plot of a raw file: its header, and its vectors by lower-case name."""

    title: str
    date: str
    plotname: str
    flags: str
    names: list[str]                     # variable names as written, lower case
    types: dict[str, str]                # name -> type (time, voltage, current, ...)
    vectors: dict[str, np.ndarray] = field(repr=False)
    npoints: int = 0

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[self.names[0]]

    @property
    def time(self) -> np.ndarray:
        if self.types[self.names[0]] != "time":
            raise RawFileError(
                f"plot '{self.plotname}' has scale '{self.names[0]}', not time"
            )
        return self.scale

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.strip().lower()
        try:
            return self.vectors[key]
        except KeyError:
            raise KeyError(
                f"no vector '{name}' in plot '{self.plotname}'; "
                f"it has: {', '.join(self.names)}"
            ) from None

    def __contains__(self, name: str) -> bool:
        return name.strip().lower() in self.vectors


def _aliases(name: str, vtype: str) -> list[str]:
    """Other spellings of a vector name: `v(...)` and `i(...)` forms."""
    out = []
    m = re.fullmatch(r"(.+)#branch", name)
    if m:
        out.append(f"i({m.group(1)})")
    elif vtype == "voltage" and "(" not in name:
        out.append(f"v({name})")
    elif vtype == "current" and "(" not in name:
        out.append(f"i({name})")
    m = re.fullmatch(r"i\((.+)\)", name)
    if m and vtype == "current":
        out.append(f"{m.group(1)}#branch")
    return out


def _read_line(buf: bytes, pos: int) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError("unexpected end of file inside a header")
    try:
        text = buf[pos:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"non-text bytes in a header line at byte {pos}") from None
    return text, end + 1


def _parse_plot(buf: bytes, pos: int, path: str) -> tuple[Plot, int]:
    header: dict[str, str] = {}
    # Header lines up to `Variables:`
    while True:
        line, pos = _read_line(buf, pos)
        if not line.strip():
            if not header:
                continue
            raise RawFileError(f"{path}: blank line inside a plot header")
        m = re.fullmatch(r"([A-Za-z][A-Za-z. ]*?)\s*:\s?(.*)", line)
        if not m:
            raise RawFileError(f"{path}: unparsable header line {line!r}")
        key = m.group(1).strip().lower()
        if key == "variables":
            if m.group(2).strip():
                raise RawFileError(f"{path}: unparsable header line {line!r}")
            break
        if key not in _KNOWN_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        header[key] = m.group(2).strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        nvars = int(header["no. variables"])
        npoints = int(header["no. points"])
    except ValueError:
        raise RawFileError(
            f"{path}: bad count in header ({header['no. variables']!r}, "
            f"{header['no. points']!r})"
        ) from None
    if nvars < 1 or npoints < 0:
        raise RawFileError(f"{path}: bad counts: {nvars} variables, {npoints} points")
    flags = header["flags"].lower()
    flag_words = set(flags.split())
    if not flag_words <= {"real", "complex", "padded", "unpadded", "forward", "log"}:
        raise RawFileError(f"{path}: unknown flags {header['flags']!r}")
    is_complex = "complex" in flag_words
    if is_complex == ("real" in flag_words):
        raise RawFileError(f"{path}: flags must say real or complex: {header['flags']!r}")

    names: list[str] = []
    types: dict[str, str] = {}
    for k in range(nvars):
        line, pos = _read_line(buf, pos)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(k):
            raise RawFileError(f"{path}: unparsable variable line {line!r}")
        name = parts[1].lower()
        if name in types:
            raise RawFileError(f"{path}: variable '{name}' listed twice")
        names.append(name)
        types[name] = parts[2].lower()

    line, pos = _read_line(buf, pos)
    kind = line.strip().lower()
    width = 2 if is_complex else 1
    if kind == "binary:":
        nbytes = npoints * nvars * width * 8
        if len(buf) - pos < nbytes:
            have = (len(buf) - pos) // (nvars * width * 8)
            raise RawFileError(
                f"{path}: truncated raw file: plot '{header['plotname']}' says "
                f"{npoints} points, the file holds {have}"
            )
        data = np.frombuffer(buf, dtype="<f8", count=npoints * nvars * width, offset=pos)
        pos += nbytes
        data = data.reshape(npoints, nvars * width)
        if is_complex:
            data = data[:, 0::2] + 1j * data[:, 1::2]
        else:
            data = data.copy()
    elif kind == "values:":
        data, pos = _parse_ascii(buf, pos, npoints, nvars, is_complex, path, header["plotname"])
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")

    vectors: dict[str, np.ndarray] = {}
    for k, name in enumerate(names):
        vectors[name] = data[:, k]
    for name in names:
        for alias in _aliases(name, types[name]):
            vectors.setdefault(alias, vectors[name])
    plot = Plot(
        title=header.get("title", ""),
        date=header.get("date", ""),
        plotname=header["plotname"],
        flags=flags,
        names=names,
        types=types,
        vectors=vectors,
        npoints=npoints,
    )
    return plot, pos


def _parse_ascii(buf, pos, npoints, nvars, is_complex, path, plotname):
    dtype = complex if is_complex else float
    data = np.empty((npoints, nvars), dtype=dtype)

    def value(tok: str):
        if is_complex:
            re_s, sep, im_s = tok.partition(",")
            if not sep:
                raise ValueError(tok)
            return complex(float(re_s), float(im_s))
        return float(tok)

    for p in range(npoints):
        # skip blank lines between points
        while True:
            if pos >= len(buf):
                raise RawFileError(
                    f"{path}: truncated raw file: plot '{plotname}' says "
                    f"{npoints} points, the file holds {p}"
                )
            line, pos = _read_line_or_tail(buf, pos)
            if line.strip():
                break
        parts = line.split()
        if len(parts) != 2 or parts[0] != str(p):
            raise RawFileError(f"{path}: unparsable data line {line!r} (point {p})")
        try:
            data[p, 0] = value(parts[1])
        except ValueError:
            raise RawFileError(f"{path}: unparsable value {parts[1]!r} (point {p})") from None
        for k in range(1, nvars):
            if pos >= len(buf):
                raise RawFileError(
                    f"{path}: truncated raw file: plot '{plotname}' says "
                    f"{npoints} points, the last one is incomplete"
                )
            line, pos = _read_line_or_tail(buf, pos)
            tok = line.strip()
            try:
                data[p, k] = value(tok)
            except ValueError:
                raise RawFileError(
                    f"{path}: unparsable value {tok!r} (point {p}, variable {k})"
                ) from None
    return data, pos


def _read_line_or_tail(buf: bytes, pos: int) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        end = len(buf)
    try:
        text = buf[pos:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"non-text bytes in ascii data at byte {pos}") from None
    return text, end + 1


def read_plots(path: str | os.PathLike) -> list[Plot]:
    """Every plot of a raw file, in file order."""
    path = str(path)
    try:
        buf = Path(path).read_bytes()
    except OSError as e:
        raise RawFileError(f"cannot read raw file {path}: {e}") from None
    plots: list[Plot] = []
    pos = 0
    while True:
        # skip whitespace between plots
        while pos < len(buf) and buf[pos : pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(buf):
            break
        plot, pos = _parse_plot(buf, pos, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def read_raw(path: str | os.PathLike, plot: str | int | None = None) -> Plot:
    """One plot of a raw file: the last one, or the one named (by its Plotname,
    case-insensitive, or a prefix of it such as 'transient'), or by index."""
    plots = read_plots(path)
    if plot is None:
        return plots[-1]
    if isinstance(plot, int):
        try:
            return plots[plot]
        except IndexError:
            raise RawFileError(f"{path}: no plot number {plot} ({len(plots)} plots)") from None
    want = plot.strip().lower()
    hits = [p for p in plots if p.plotname.lower() == want]
    if not hits:
        hits = [p for p in plots if p.plotname.lower().startswith(want)]
    if not hits:
        names = ", ".join(repr(p.plotname) for p in plots)
        raise RawFileError(f"{path}: no plot named {plot!r}; plots: {names}")
    return hits[-1]


def read_tran(path: str | os.PathLike, plot: str | int | None = None):
    """(time, vectors) of a transient plot: time in s and a dict of the vectors
    by lower-case name (aliases included). The last plot unless one is named."""
    p = read_raw(path, plot)
    if p.is_complex:
        raise RawFileError(f"{path}: plot '{p.plotname}' is complex, not a transient")
    return p.time, p.vectors


def read_from_run(filename: str, plot: str | int | None = None) -> Plot:
    """A raw file from the bench's run folder, given by $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR is not set: no run folder to read from")
    return read_raw(Path(folder) / filename, plot)
