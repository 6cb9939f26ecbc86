"""docs/make_datasheet.py: the datasheet's table of figures from sign-off values.

Inputs are the small values files in tests/cases/ (written for these tests,
in the layout of signoff's spec/values.csv; their figures are made up), read
against the project's configurations signoff/channel.toml and
signoff/core.toml with the locked files they include, or against a small
made-up configuration written in a scratch folder."""

import importlib.util
import re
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


def test_own_rows_of_the_configuration(tmp_path, monkeypatch):
    """signoff/channel.toml's own rows (not in the locked limits file) are
    written too, marked as own rows, with their values; an own row without a
    value is listed as not measured."""
    rc, text = run(tmp_path, monkeypatch, CASES / "values_channel.csv", CASES / "values_core.csv", MARKED)
    assert rc == 0
    locked = (ROOT / "signoff" / "channel.limits.toml").read_text()
    assert "rearm_margin" not in locked  # an own row, else this test proves nothing
    line = next(l for l in text.splitlines() if l.startswith("| rearm_margin "))
    cells = [c.strip() for c in line.split("|")[1:-1]]
    assert cells[2] == ">= 1 ns"
    assert cells[3:8] == ["1.65", "1.7", "1.8", "ss_cold", "met"]
    assert cells[8].startswith("`signoff/channel.toml` (own row), recharge:")
    # the locked rows are not marked as own
    quench = next(l for l in text.splitlines() if l.startswith("| quench_time "))
    assert "(own row)" not in quench
    # own rows with no value in the run: listed, not dropped
    missing = next(l for l in text.splitlines() if l.startswith("Not measured by that run:"))
    assert "`rearm_cut_mr`" in missing and "`photon_under_mr`" in missing


SCRATCH_LIMITS = """kind = "analog"
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[spec]]
name = "locked_row"
figure = "alpha.t_ns"
max = 3.0
unit = "ns"
"""
SCRATCH_CONFIG = """include = "signoff/{name}.limits.toml"
[[spec]]
name = "own_row"
figure = "beta.v"
min = 0.5
unit = "V"
at = {{ rbrk = [1000, 2000] }}
corners = ["ss_cold"]
about = "an own row | with a bar"
[[spec]]
name = "own_unrun"
figure = "beta.w"
max = 1
"""


def scratch_project(root, include=None):
    (root / "signoff").mkdir()
    for name in ("channel", "core"):
        (root / "signoff" / f"{name}.limits.toml").write_text(SCRATCH_LIMITS)
        (root / "signoff" / f"{name}.toml").write_text(
            SCRATCH_CONFIG.format(name=name) if include is None else f'include = "{include}"\n')
    values = root / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "locked_row,tt,1.0,ns,layout\n"
                      "own_row,ss_cold rbrk=1000,0.7,V,layout\n"
                      "own_row,ss_cold rbrk=2000,0.6,V,layout\n")
    sheet = root / "sheet.md"
    sheet.write_text(MARKED)
    return values, sheet


def test_own_row_of_a_made_up_configuration(tmp_path, monkeypatch):
    """A configuration read with its include: the included file's rows first,
    then its own, each own row with its value, bar, corners and swept
    parameter; an own row with no value is named below the table."""
    values, sheet = scratch_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    rc = load().main([str(values), "--core", str(values), "--commit", "abc1234", "--run", "a test",
                      "--datasheet", str(sheet)])
    assert rc == 0
    lines = sheet.read_text().splitlines()
    rows = [l for l in lines if l.startswith("| ") and not l.startswith("| row ")]
    assert [r.split("|")[1].strip() for r in rows] == ["locked_row", "own_row"] * 2
    own = [c.strip() for c in re.split(r"(?<!\\)\|", rows[1])[1:-1]]  # cells, not escaped bars
    assert own[1] == "an own row \\| with a bar"
    assert own[2:8] == [">= 0.5 V", "0.6", "-", "0.7", "ss_cold rbrk=2000", "met"]
    assert own[8] == "`signoff/channel.toml` (own row), beta: ss_cold, at rbrk = 1000, 2000"
    assert "(own row)" not in rows[0]
    assert "`own_unrun`" in next(l for l in lines if l.startswith("Not measured by that run:"))


def test_include_errors_fail(tmp_path, monkeypatch):
    """An included file that is missing, or an include that comes back to a
    file already read, is an error, and the datasheet is left as it was."""
    for include, folder in (("signoff/nowhere.toml", "missing"), ("signoff/channel.toml", "loop")):
        root = tmp_path / folder
        root.mkdir()
        values, sheet = scratch_project(root, include=include)
        monkeypatch.chdir(root)
        rc = load().main([str(values), "--core", str(values), "--commit", "abc1234", "--run", "a test",
                          "--datasheet", str(sheet)])
        assert rc == 1 and "OLDTABLE" in sheet.read_text()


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
