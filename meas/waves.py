"""Waveform measurements on sampled (t, y) data, linearly interpolated.

A waveform is above a level when y >= level and below when y < level. A rising
crossing goes from below to above, a falling one from above to below; its time
is interpolated on the straight segment between the two samples.

Functions that must find something raise MeasureError when they do not (a
measure that fails must fail its bench), unless a `default` is given.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Iterable, Sequence

import numpy as np

__all__ = [
    "MeasureError",
    "crossings",
    "first_crossing",
    "Pulses",
    "pulses",
    "Condition",
    "settled",
    "value_at",
]

_DIRECTIONS = ("rise", "fall", "either")
_MISSING = object()


class MeasureError(Exception):
    """A measurement that found nothing to measure."""


def _check(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError(f"t and y must be 1-D of one length, got {t.shape} and {y.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, y


def crossings(t, y, level: float, direction: str = "either") -> np.ndarray:
    """Times where y crosses `level` in `direction` ('rise', 'fall', 'either'),
    sorted, linearly interpolated between samples."""
    if direction not in _DIRECTIONS:
        raise ValueError(f"direction must be one of {_DIRECTIONS}, not {direction!r}")
    t, y = _check(t, y)
    above = y >= level
    change = above[1:] != above[:-1]
    if direction == "rise":
        change &= above[1:]
    elif direction == "fall":
        change &= ~above[1:]
    i = np.nonzero(change)[0]
    t0, t1, y0, y1 = t[i], t[i + 1], y[i], y[i + 1]
    # y0 != y1 wherever the side changes
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def first_crossing(t, y, level: float, direction: str = "either",
                   after: float | None = None, default=_MISSING) -> float:
    """First crossing at or after time `after` (from the start if None).
    Raises MeasureError if there is none, unless `default` is given."""
    tc = crossings(t, y, level, direction)
    if after is not None:
        tc = tc[tc >= after]
    if tc.size == 0:
        if default is not _MISSING:
            return default
        where = "" if after is None else f" after {after:.6g} s"
        raise MeasureError(f"no {direction} crossing of {level:.6g}{where}")
    return float(tc[0])


def value_at(t, y, when: float) -> float:
    """y at time `when`, linearly interpolated; MeasureError outside the data."""
    t, y = _check(t, y)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:.6g} s is outside the waveform [{t[0]:.6g}, {t[-1]:.6g}]")
    return float(np.interp(when, t, y))


@dataclass(frozen=True)
class Pulses:
    """Pulses above a threshold: kept ones (width >= min_width) and dropped ones."""

    starts: np.ndarray
    ends: np.ndarray
    dropped_starts: np.ndarray
    dropped_ends: np.ndarray

    @property
    def count(self) -> int:
        return int(self.starts.size)

    @property
    def dropped(self) -> int:
        return int(self.dropped_starts.size)

    @property
    def widths(self) -> np.ndarray:
        return self.ends - self.starts

    def __len__(self) -> int:
        return self.count


def pulses(t, y, threshold: float, min_width: float = 0.0,
           clip: bool = True) -> Pulses:
    """Pulses of a logic-level waveform above `threshold`: (start, end) pairs
    from a rising crossing to the next falling one. Pulses narrower than
    `min_width` are dropped and counted apart. A pulse already high at the first
    sample or still high at the last is clipped to the data's ends if `clip`,
    else dropped (and counted as dropped)."""
    t, y = _check(t, y)
    rises = crossings(t, y, threshold, "rise")
    falls = crossings(t, y, threshold, "fall")
    starts = list(rises)
    ends = list(falls)
    open_start = y[0] >= threshold
    open_end = y[-1] >= threshold
    if open_start:
        starts.insert(0, t[0])
    if open_end:
        ends.append(t[-1])
    if len(starts) != len(ends):  # cannot happen for an alternating waveform
        raise MeasureError("unpaired pulse edges")
    s = np.asarray(starts, dtype=float)
    e = np.asarray(ends, dtype=float)
    keep = (e - s) >= min_width
    if not clip:
        if open_start and s.size:
            keep[0] = False
        if open_end and s.size:
            keep[-1] = False
    return Pulses(starts=s[keep], ends=e[keep],
                  dropped_starts=s[~keep], dropped_ends=e[~keep])


@dataclass(frozen=True)
class Condition:
    """A signal that has settled once it crosses `level` in `direction`
    ('fall': settles below the level, 'rise': settles above it)."""

    name: str
    t: np.ndarray
    y: np.ndarray
    level: float
    direction: str


def settled(t_event: float, conditions: Iterable[Condition | Sequence],
            until: float | None = None, mode: str = "first") -> tuple[float, str]:
    """Time when the last of several signals has settled after an event, and
    the name of that last signal.

    Each condition is a Condition or a tuple (name, t, y, level, direction).
    mode 'first': a signal settles at its first crossing in its direction at or
    after t_event (before `until`, if given). mode 'last': at its last crossing
    in its direction in [t_event, until], and it must still be on the settled
    side at `until` (so a later glitch moves the time). Raises MeasureError when
    a signal never settles in the window.

    Example, re-armed after an onset: the latest of anode below 0.12 V, MR's
    gate ng below VDD/2 and row below VDD/2, all 'fall'.
    """
    if mode not in ("first", "last"):
        raise ValueError(f"mode must be 'first' or 'last', not {mode!r}")
    if mode == "last" and until is None:
        raise ValueError("mode 'last' needs `until`")
    latest, who = None, None
    n = 0
    for c in conditions:
        if not isinstance(c, Condition):
            c = Condition(*c)
        if c.direction not in ("rise", "fall"):
            raise ValueError(f"condition {c.name}: direction must be 'rise' or 'fall'")
        n += 1
        t, y = _check(c.t, c.y)
        tc = crossings(t, y, c.level, c.direction)
        tc = tc[tc >= t_event]
        if until is not None:
            tc = tc[tc <= until]
        if tc.size == 0:
            raise MeasureError(
                f"{c.name} does not {c.direction} through {c.level:.6g} after {t_event:.6g} s"
                + ("" if until is None else f" and before {until:.6g} s")
            )
        if mode == "first":
            ts = float(tc[0])
        else:
            ts = float(tc[-1])
            yend = value_at(t, y, until)
            ok = yend < c.level if c.direction == "fall" else yend >= c.level
            if not ok:
                raise MeasureError(f"{c.name} is not settled at {until:.6g} s")
        if latest is None or ts > latest:
            latest, who = ts, c.name
    if n == 0:
        raise ValueError("no conditions given")
    return latest, who
