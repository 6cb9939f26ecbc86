"""docs/make_datasheet.py: the datasheet's table of figures from sign-off values.

Inputs are the small values files in tests/cases/ (written for these tests,
in the layout of signoff's spec/values.csv)."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load():
    spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "docs" / "make_datasheet.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def run(tmp_path, monkeypatch, channel, core, sheet_text):
    monkeypatch.chdir(ROOT)
    sheet = tmp_path / "sheet.md"
    sheet.write_text(sheet_text)
    rc = load().main([str(channel), "--core", str(core), "--commit", "abc1234",
                      "--run", "a test", "--datasheet", str(sheet)])
    return rc, sheet.read_text()


MARKED = "head\n<!-- figures: begin -->\nOLDTABLE\n<!-- figures: end -->\ntail\n"


def test_table_least_typical_greatest(tmp_path, monkeypatch):
    rc, text = run(tmp_path, monkeypatch, CASES / "values_channel.csv", CASES / "values_core.csv", MARKED)
    assert rc == 0
    assert text.startswith("head\n") and text.endswith("tail\n") and "OLDTABLE" not in text
    line = next(l for l in text.splitlines() if l.startswith("| dead_time_fine_d4 "))
    cells = [c.strip() for c in line.split("|")[1:-1]]
    assert cells[2] == "10 to 18 ns"
    assert cells[3:8] == ["14", "14 to 15.5", "17", "ss_cold", "met"]
    assert "| count_every_avalanche |" in text and "| = 1 |" in text
    met = next(l for l in text.splitlines() if l.startswith("| quench_time "))
    assert "| met |" in met
    missed = next(l for l in text.splitlines() if l.startswith("| idle_current "))
    assert "| **missed** |" in missed
    assert "| core_quench_time |" in text and "`signoff/core.toml`, corequench" in text
    # rows of the limits without values are named, not dropped
    assert "Not measured by that run:" in text and "`recharge_time`" in text


def test_unparsed_value_fails(tmp_path, monkeypatch):
    bad = tmp_path / "bad.csv"
    bad.write_text((CASES / "values_channel.csv").read_text() + "quench_time,tt,fast,ns,configured\n")
    rc, text = run(tmp_path, monkeypatch, bad, CASES / "values_core.csv", MARKED)
    assert rc == 1 and "OLDTABLE" in text


def test_missing_values_or_markers_fail(tmp_path, monkeypatch):
    rc, _ = run(tmp_path, monkeypatch, tmp_path / "none.csv", CASES / "values_core.csv", MARKED)
    assert rc == 1
    rc, _ = run(tmp_path, monkeypatch, CASES / "values_channel.csv", CASES / "values_core.csv", "no markers\n")
    assert rc == 1
