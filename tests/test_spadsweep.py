"""meas/spadsweep.py (the datasheet's SPAD sweep bench) on waveforms with known
edges, in both orders of the sense and anode edges, an avalanche never
detected, and a truncated raw file (which must fail). The raw files are
written by tests/cases/make_raw.py's plot_bytes into a temporary folder."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas import channel, spadsweep
from meas.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
CORNER = channel.Corner(vdd=1.8, vex=1.2, ilatch=100e-6, tclk=2e-9)
NS = 1e-9


def make_raw_module():
    spec = importlib.util.spec_from_file_location("make_raw", ROOT / "tests" / "cases" / "make_raw.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def waves(sense_up=4.5, anode_vex=5.0, detected=True):
    """Piecewise-linear waves on a 10 ps grid with the edges given (ns)."""
    t = np.arange(0, 34.0 + 1e-9, 0.01) * NS
    def pwl(points):
        x, y = zip(*points)
        return np.interp(t, np.array(x) * NS, y)
    ispad = pwl([(0, 0), (4.0, 0), (4.2, 400e-6), (5.2, 400e-6), (5.3, 0),
                 (24.0, 0), (24.2, 400e-6), (25.2, 400e-6), (25.3, 0), (34, 0)])
    if detected:
        anode = pwl([(0, 0), (4.0, 0), (anode_vex, 1.2), (6.0, 1.8), (16.0, 1.8), (16.5, 0.0),
                     (24.0, 0.0), (25.0, 1.8), (34, 1.8)])
        sense = pwl([(0, 0), (sense_up - 0.05, 0), (sense_up + 0.05, 1.8), (16.6, 1.8), (16.7, 0),
                     (24.5, 0), (24.6, 1.8), (34, 1.8)])
    else:
        anode = pwl([(0, 0), (4.0, 0), (5.0, 0.6), (16.0, 0.6), (16.5, 0.0), (34, 0.0)])
        sense = np.zeros_like(t)
    mr = pwl([(0, 0), (15.95, 0), (16.05, 1.8), (17.95, 1.8), (18.05, 0), (34, 0)])
    return t, anode, sense, mr, ispad


@pytest.mark.parametrize("sense_up,anode_vex", [(4.5, 5.0), (5.2, 4.8)])
def test_detected_in_both_orders(sense_up, anode_vex):
    out = spadsweep.measure(*waves(sense_up, anode_vex), CORNER)
    onset = 4.0 + 0.2 * 100 / 400          # ispad through ilatch
    assert out["detected"] == 1
    assert out["quench_ns"] == pytest.approx((anode_vex - onset) * NS, abs=1e-13)
    # mr crosses VDD/2 at 16.0 ns; the anode passes 0.12 V at 16.0 + 0.5 * (1 - 0.12/1.8)
    assert out["recharge_ns"] == pytest.approx((0.5 * (1 - 0.12 / 1.8)) * NS, abs=1e-13)
    assert out["anode_peak_v"] == pytest.approx(1.8)
    assert out["rearmed"] == 1 and out["second_detected"] == 1 and out["serves"] == 1


def test_never_detected():
    out = spadsweep.measure(*waves(detected=False), CORNER)
    assert out["detected"] == 0 and "quench_ns" not in out
    assert out["anode_peak_v"] == pytest.approx(0.6)
    assert out["second_detected"] == 0 and out["serves"] == 0


def raw_bytes(keep=None):
    t, anode, sense, mr, ispad = waves()
    variables = {"time": ("time", t), "v(anode)": ("voltage", anode), "v(sense)": ("voltage", sense),
                 "v(mr)": ("voltage", mr), "i(vspad)": ("current", ispad)}
    return make_raw_module().plot_bytes("Transient Analysis", variables, True, keep=keep)


def set_corner(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name, value in (("VDD", "1.8"), ("VEX", "1.2"), ("ILATCH", "1e-4"), ("TCLK", "2e-9")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "spadsweep.raw").write_bytes(raw_bytes())
    set_corner(monkeypatch, tmp_path)
    assert spadsweep.main(["spadsweep.raw"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "detected = 1" in lines and "serves = 1" in lines
    assert any(l.startswith("quench_ns = 0.95") for l in lines)


def test_truncated_raw_fails(tmp_path, monkeypatch):
    (tmp_path / "spadsweep.raw").write_bytes(raw_bytes(keep=1000))
    set_corner(monkeypatch, tmp_path)
    with pytest.raises(RawFileError, match="truncated"):
        spadsweep.main(["spadsweep.raw"])
