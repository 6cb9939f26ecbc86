"""meas/spadrange.py: the largest rbrk and cj served, from a sign-off run's values.

The case file (tests/cases/spadrange/values.csv, written here by hand) holds
each row at tt and ss_cold, out of order, with a miss in the middle of a sweep
(ss_cold, 2 kohm) and a row that serves nothing (spad_cj at ss_cold).
"""

from pathlib import Path

import pytest

from meas import spadrange

CASE = Path(__file__).parent / "cases" / "spadrange" / "values.csv"


def test_table_from_case(capsys):
    assert spadrange.main([str(CASE)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "| spad_rbrk_hr | hr high | rbrk | tt | 5.65 kohm | none |" in out
    # a miss inside the sweep ends the range, even with a larger point served
    assert "| spad_rbrk_hr | hr high | rbrk | ss_cold | 0.5 kohm | 2 kohm |" in out
    assert "| spad_cj_hr | hr high | cj | ss_cold | 1000 fF | none |" in out
    assert "| spad_cj | hr low | cj | ss_cold | none | 50 fF |" in out


def test_missing_row_fails(tmp_path, capsys):
    lines = [l for l in CASE.read_text().splitlines() if not l.startswith("spad_cj,")]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    assert spadrange.main([str(path)]) == 1
    assert "spad_cj is not in the values file" in capsys.readouterr().err


def test_row_missing_a_corner_fails(tmp_path):
    lines = [l for l in CASE.read_text().splitlines()
             if not (l.startswith("spad_cj,") and "ss_cold" in l)]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    assert spadrange.main([str(path)]) == 1


@pytest.mark.parametrize("where", ["rbrk=500", "tt hrv=1 rbrk", "tt hrv=1"])
def test_unreadable_place(where):
    with pytest.raises(spadrange.RangeError):
        spadrange.parse_where(where, "rbrk")


def test_missing_file_fails(tmp_path):
    assert spadrange.main([str(tmp_path / "none.csv")]) == 1
