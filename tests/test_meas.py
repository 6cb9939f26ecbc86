"""Tests of the measurement library meas/: raw files, waveform edges, figures.

Waveforms are built here with known edges; raw files come from the committed
generator tests/cases/make_raw.py and from ngspice itself (a small RC deck).
"""

from __future__ import annotations

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from meas import report
from meas.rawfile import RawFileError, read_plots, read_raw, read_tran, read_from_run
from meas.waves import (Condition, MeasureError, crossings, first_crossing, pulses,
                        settled, value_at)

CASES = Path(__file__).resolve().parent / "cases"
EXACT = 1e-15  # s


def _load_generator():
    spec = importlib.util.spec_from_file_location("make_raw", CASES / "make_raw.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


GEN = _load_generator()


# ---------------------------------------------------------------- waveforms

def trapezoid(edges, low=0.0, high=1.8, t_end=20e-9, n_extra=200, seed=1):
    """Piecewise-linear waveform through the corner points `edges`
    [(t_start_of_edge, t_end_of_edge), ...] alternating rise/fall from `low`,
    sampled at its corners plus seeded random times (so linear interpolation
    between samples is exact)."""
    rng = np.random.default_rng(seed)
    pts_t, pts_y = [0.0], [low]
    level = low
    for a, b in edges:
        pts_t += [a, b]
        pts_y += [level, high if level == low else low]
        level = pts_y[-1]
    pts_t.append(t_end)
    pts_y.append(level)
    t = np.unique(np.concatenate([pts_t, rng.uniform(0, t_end, n_extra)]))
    y = np.interp(t, pts_t, pts_y)
    return t, y


def cross_time(a, b, y0, y1, level):
    """Exact crossing time on the straight edge from (a, y0) to (b, y1)."""
    return a + (level - y0) * (b - a) / (y1 - y0)


@pytest.mark.parametrize("order", ["rise_then_fall", "fall_then_rise"])
def test_crossings_exact(order):
    edges = [(2e-9, 2.3e-9), (7.1e-9, 7.25e-9), (12e-9, 12.05e-9), (15.5e-9, 16e-9)]
    lvl = 0.9
    if order == "rise_then_fall":
        t, y = trapezoid(edges)
        starts = [(0.0, 1.8), (1.8, 0.0)] * 2
    else:
        t, y = trapezoid(edges)
        y = 1.8 - y
        starts = [(1.8, 0.0), (0.0, 1.8)] * 2
    want = [cross_time(a, b, y0, y1, lvl) for (a, b), (y0, y1) in zip(edges, starts)]
    rises = [w for w, (y0, y1) in zip(want, starts) if y1 > y0]
    falls = [w for w, (y0, y1) in zip(want, starts) if y1 < y0]
    got_r = crossings(t, y, lvl, "rise")
    got_f = crossings(t, y, lvl, "fall")
    got_e = crossings(t, y, lvl, "either")
    assert got_r.size == 2 and got_f.size == 2 and got_e.size == 4
    assert np.all(np.abs(got_r - rises) < EXACT)
    assert np.all(np.abs(got_f - falls) < EXACT)
    assert np.all(np.abs(got_e - want) < EXACT)
    # the first edge is the rise or the fall, as built
    first = first_crossing(t, y, lvl)
    assert abs(first - want[0]) < EXACT
    assert (first in got_r) == (order == "rise_then_fall")
    # first crossing after a time, in each direction
    assert abs(first_crossing(t, y, lvl, "either", after=want[0] + 1e-12) - want[1]) < EXACT
    assert abs(first_crossing(t, y, lvl, "rise", after=8e-9) - [r for r in rises if r > 8e-9][0]) < EXACT
    assert abs(first_crossing(t, y, lvl, "fall", after=8e-9) - [f for f in falls if f > 8e-9][0]) < EXACT


def test_crossing_at_sample_and_levels():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    y = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    # a level met exactly at a sample: above (>=) from that sample on
    assert np.allclose(crossings(t, y, 1.0, "rise"), [1e-9, 3e-9], atol=EXACT, rtol=0)
    assert np.allclose(crossings(t, y, 1.0, "fall"), [1e-9], atol=EXACT, rtol=0)
    assert abs(crossings(t, y, 0.25, "fall")[0] - 1.75e-9) < EXACT
    assert crossings(t, y, 2.0).size == 0
    with pytest.raises(MeasureError):
        first_crossing(t, y, 2.0, "rise")
    with pytest.raises(MeasureError):
        first_crossing(t, y, 0.5, "fall", after=2e-9)
    assert first_crossing(t, y, 0.5, "fall", after=2e-9, default=None) is None
    with pytest.raises(ValueError):
        crossings(t, y, 0.5, "up")
    assert value_at(t, y, 2.5e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        value_at(t, y, 5e-9)
    with pytest.raises(MeasureError):
        crossings(t, np.array([0, 1, np.nan, 1, 0]), 0.5)


@pytest.mark.parametrize("starts_high", [False, True])
def test_pulses_min_width(starts_high):
    # pulses 2 ns, 0.1 ns (a runt) and 3 ns wide at 0.9 V, steep edges
    edges = [(1e-9, 1.01e-9), (3e-9, 3.01e-9),        # 2 ns
             (5e-9, 5.01e-9), (5.1e-9, 5.11e-9),      # 0.1 ns
             (8e-9, 8.01e-9), (11e-9, 11.01e-9)]      # 3 ns
    t, y = trapezoid(edges)
    if starts_high:          # invert: now low pulses; measure the high ones
        y = 1.8 - y
    p = pulses(t, y, 0.9, min_width=0.5e-9)
    if not starts_high:
        assert p.count == 2 and p.dropped == 1
        assert np.all(np.abs(p.starts - [1.005e-9, 8.005e-9]) < EXACT)
        assert np.all(np.abs(p.ends - [3.005e-9, 11.005e-9]) < EXACT)
        assert np.all(np.abs(p.widths - [2e-9, 3e-9]) < EXACT)
        assert abs(p.dropped_starts[0] - 5.005e-9) < EXACT
        assert pulses(t, y, 0.9).count == 3      # no minimum: the runt counts
    else:
        # high from t = 0 to 1.005 ns (open start), 3.005-5.005, 5.105-8.005,
        # 11.005 to the end (open end)
        assert p.count == 4 and p.dropped == 0
        assert p.starts[0] == 0.0 and p.ends[-1] == t[-1]
        q = pulses(t, y, 0.9, min_width=0.5e-9, clip=False)
        assert q.count == 2 and q.dropped == 2
        assert np.all(np.abs(q.starts - [3.005e-9, 5.105e-9]) < EXACT)
        assert np.all(np.abs(q.ends - [5.005e-9, 8.005e-9]) < EXACT)


@pytest.mark.parametrize("last", ["anode", "ng", "row"])
def test_settled_latest_of(last):
    """Re-armed = the latest of anode < 0.12 V, ng < VDD/2, row < VDD/2."""
    vdd = 1.8
    t_event = 10e-9
    fall = {"anode": 14e-9, "ng": 14.5e-9, "row": 15e-9}
    fall[last] = 16e-9
    conds = []
    for name, tf in fall.items():
        high = 1.2 if name == "anode" else vdd
        lvl = 0.12 if name == "anode" else vdd / 2
        # rises after the event, falls (over 100 ps) at tf
        t, y = trapezoid([(t_event + 0.2e-9, t_event + 0.3e-9), (tf, tf + 100e-12)],
                         high=high, t_end=30e-9, seed=len(name))
        conds.append(Condition(name, t, y, lvl, "fall"))
    when, who = settled(t_event, conds)
    assert who == last
    lvl = 0.12 if last == "anode" else vdd / 2
    high = 1.2 if last == "anode" else vdd
    assert abs(when - cross_time(16e-9, 16.1e-9, high, 0.0, lvl)) < EXACT
    # tuples work as well
    assert settled(t_event, [(c.name, c.t, c.y, c.level, c.direction) for c in conds]) == (when, who)
    # a window that ends before the last one settles: error
    with pytest.raises(MeasureError):
        settled(t_event, conds, until=15.9e-9)


def test_settled_last_mode_and_never():
    t, y = trapezoid([(1e-9, 1.1e-9), (3e-9, 3.1e-9), (5e-9, 5.1e-9), (6e-9, 6.1e-9)],
                     t_end=10e-9)
    # first fall at ~3.05 ns, then a glitch high 5-6 ns: 'last' takes 6.05 ns
    when, _ = settled(0.5e-9, [Condition("row", t, y, 0.9, "fall")])
    assert abs(when - 3.05e-9) < EXACT
    when, _ = settled(0.5e-9, [Condition("row", t, y, 0.9, "fall")], until=9e-9, mode="last")
    assert abs(when - 6.05e-9) < EXACT
    # still high at `until`: not settled
    with pytest.raises(MeasureError):
        settled(0.5e-9, [Condition("row", t, y, 0.9, "fall")], until=5.5e-9, mode="last")
    # a signal that never falls
    flat = np.full_like(t, 1.8)
    with pytest.raises(MeasureError):
        settled(0.5e-9, [Condition("row", t, y, 0.9, "fall"), Condition("ng", t, flat, 0.9, "fall")])
    # a rise condition
    when, who = settled(0.5e-9, [Condition("rch", t, y, 0.9, "rise")])
    assert who == "rch" and abs(when - 1.05e-9) < EXACT


# ------------------------------------------------------------------- report

def test_report_units_and_refusals(capsys):
    assert report.format_figure("quench_time_ns", 1.234567891e-9, "ns") == "quench_time_ns = 1.23456789"
    assert report.format_figure("idle_current_ua", 7.3e-6, "uA") == "idle_current_ua = 7.3"
    assert report.format_figure("energy_pj", 10.5e-12, "pJ") == "energy_pj = 10.5"
    assert report.format_figure("count", 12) == "count = 12"
    assert report.format_figure("ratio", 0.5) == "ratio = 0.5"
    assert report.scaled(2e-9, "ns") == pytest.approx(2.0)
    line = report.figure("time_ns", 3e-9, "ns")
    assert capsys.readouterr().out == line + "\n" == "time_ns = 3\n"
    for bad in (float("nan"), float("inf"), -float("inf"), None, "1.0x", np.nan):
        with pytest.raises(report.ReportError):
            report.format_figure("x", bad, "ns")
    with pytest.raises(report.ReportError):
        report.format_figure("bad name", 1.0)
    with pytest.raises(report.ReportError):
        report.format_figure("x", 1.0, "furlong")
    # enough digits to tell 1 ps apart in 100 ns
    assert report.format_figure("t_ns", 100.001e-9, "ns") == "t_ns = 100.001"


# ---------------------------------------------------------------- raw files

@pytest.fixture(scope="module")
def raw_cases(tmp_path_factory):
    """The generator's raw files, written afresh (waveform files are not committed)."""
    folder = tmp_path_factory.mktemp("raw_cases")
    GEN.write(folder)
    return folder


def test_generator_writes_every_case(tmp_path):
    paths = GEN.write(tmp_path)
    assert sorted(p.name for p in paths) == sorted(GEN.cases())
    assert all(p.stat().st_size > 0 for p in paths)


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_read_generated(fmt, raw_cases):
    t, v = read_tran(raw_cases / f"tran_{fmt}.raw")
    assert np.array_equal(t, GEN.TIME)
    for name, (_, data) in GEN.TRAN.items():
        assert np.array_equal(v[name], data), name
    # names are lower case; upper-case look-ups through the Plot work
    p = read_raw(raw_cases / f"tran_{fmt}.raw")
    assert np.array_equal(p["V(XCH.ROW)"], GEN.TRAN["v(xch.row)"][1])
    assert "vcath#branch" in p and p.types["i(vcath)"] == "current"
    assert p.plotname == "Transient Analysis" and p.npoints == 5
    with pytest.raises(KeyError):
        p["v(nothere)"]


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_two_plots(fmt, raw_cases):
    path = raw_cases / f"two_plots_{fmt}.raw"
    plots = read_plots(path)
    assert [p.plotname for p in plots] == ["DC transfer characteristic", "Transient Analysis"]
    assert read_raw(path).plotname == "Transient Analysis"           # the last
    dc = read_raw(path, "dc transfer characteristic")                 # by name
    assert np.array_equal(dc.scale, GEN.DC["v(v-sweep)"][1])
    assert np.array_equal(dc["i(van)"], GEN.DC["i(van)"][1])
    assert read_raw(path, "DC").plotname.startswith("DC")             # by prefix
    assert read_raw(path, 0).plotname.startswith("DC")                # by index
    with pytest.raises(RawFileError):
        dc.time                                                       # not a transient
    with pytest.raises(RawFileError):
        read_raw(path, "AC Analysis")
    t, v = read_tran(path)
    assert np.array_equal(t, GEN.TIME)


@pytest.mark.parametrize("name", [
    "truncated_binary", "truncated_ascii", "short_count_binary",
    "truncated_first_of_two_binary", "truncated_first_of_two_ascii",
    "bad_header", "bad_count"])
def test_bad_files_raise(name, raw_cases):
    with pytest.raises(RawFileError):
        read_tran(raw_cases / f"{name}.raw")


def test_truncated_message_names_counts(raw_cases):
    with pytest.raises(RawFileError, match=r"truncated.*5 points.*holds 3"):
        read_tran(raw_cases / "truncated_binary.raw")


def test_read_from_run(monkeypatch, raw_cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(raw_cases))
    assert read_from_run("tran_binary.raw").npoints == 5
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(RawFileError):
        read_from_run("tran_binary.raw")


# ----------------------------------------------------- real ngspice raw files

RC_DECK = """rc deck for the raw reader
.subckt blk in out
R1 in out 1k
C1 out 0 1p
R2 out int 1k
C2 int 0 0.1p
R3 int mid 10k
Vs mid 0 0.5
.ends
V1 in 0 PWL(0 0 1n 0 1.001n 1)
Xa in row blk
.control
tran 5p 6n
meas tran tcross when v(row)=0.5 rise=1
meas tran tnever when v(row)=5 rise=1
write rc_binary.raw v(in) v(row) v(xa.int) i(v1) i(v.xa.vs)
set filetype=ascii
write rc_ascii.raw v(in) v(row) v(xa.int) i(v1) i(v.xa.vs)
.endc
.end
"""


def test_real_ngspice_raw(tmp_path, ngspice):
    out = ngspice(tmp_path, RC_DECK, allow_errors=True)
    # ngspice's own measure, printed, against ours on its raw data
    m = re.search(r"^tcross\s*=\s*(\S+)", out, re.MULTILINE)
    assert m, out
    t_ng = float(m.group(1))
    # the failed measure is reported as failed and as an error, never as a
    # value (the runner fails on that error line unless told otherwise)
    assert not re.search(r"^tnever\s*=", out, re.MULTILINE)
    assert re.search(r"tnever.*failed", out)
    assert re.search(r"^Error: measure\s+tnever", out, re.MULTILINE)
    tb, vb = read_tran(tmp_path / "rc_binary.raw")
    ta, va = read_tran(tmp_path / "rc_ascii.raw")
    assert tb.size > 100 and np.array_equal(tb.shape, ta.shape)
    for name in ("v(in)", "v(row)", "v(xa.int)", "i(v1)", "i(v.xa.vs)"):
        assert np.allclose(vb[name], va[name], rtol=1e-14, atol=1e-20), name
    assert np.allclose(tb, ta, rtol=1e-14, atol=0)
    t_ours = first_crossing(tb, vb["v(row)"], 0.5, "rise")
    assert t_ours == pytest.approx(t_ng, rel=1e-5)   # ngspice prints 7 digits
    # the circuit: before the step Vs (0.5 V) drives 12k into V1 (0 V):
    # row = 0.5 * 1k / 12k, and 41.7 uA flows into V1's + terminal
    assert vb["v(row)"][0] == pytest.approx(0.5 / 12, rel=1e-9)
    assert vb["v(xa.int)"][0] == pytest.approx(1.0 / 12, rel=1e-9)
    assert vb["i(v1)"][0] == pytest.approx(0.5 / 12e3, rel=1e-9)
    assert vb["i(v.xa.vs)"][0] == pytest.approx(-0.5 / 12e3, rel=1e-9)
    # just after the step V1 charges C1 through R1: ~ -(1 - 0.042) mA
    k = np.searchsorted(tb, 1.002e-9)
    assert vb["i(v1)"][k] == pytest.approx(-(1 - 0.5 / 12) * 1e-3, rel=0.01)
    # a real file cut short must fail
    data = (tmp_path / "rc_binary.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_tran(tmp_path / "cut.raw")
    text = (tmp_path / "rc_ascii.raw").read_bytes()
    (tmp_path / "cut_ascii.raw").write_bytes(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        read_tran(tmp_path / "cut_ascii.raw")
