"""The drawing script layout/core.py: what it writes, and what it refuses.

The script runs under $PYTHON_EXE (the Python with the klayout module, default
/opt/eda/bin/python), and so does the small reader below, so these tests need
no klayout in pytest's own Python. DRC, LVS and extraction are signoff's
(signoff/core.toml), not tested here.
"""

from __future__ import annotations

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "core.py"
PORTS = {"anode", "sense", "mr", "ng", "hold", "VDD", "VSS"}

# Prints the GDS's top cells and, for each text on a metal or li layer (67 to 72),
# its string, layer, datatype and whether it lies on that metal's drawn shapes.
READER = r"""
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = [cell.name for cell in layout.top_cells()]
top = layout.top_cells()[0]
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if not 67 <= info.layer <= 72:
        continue
    drawn = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 20)))
    for shape in top.shapes(index).each(db.Shapes.STexts):
        point = shape.text.trans.disp
        on_metal = not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
        labels.append([shape.text.string, info.layer, info.datatype, on_metal])
print(json.dumps({"tops": tops, "labels": labels}))
"""


def python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    done = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"PYTHON_EXE={exe} cannot import klayout: {done.stderr.strip()[-300:]}")
    return exe


def draw(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([python_exe(), str(SCRIPT), *args], cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> dict:
    """The GDS written into a scratch folder, read back by the reader."""
    gds = tmp_path_factory.mktemp("layout") / "core.gds"
    done = draw(str(gds))
    assert done.returncode == 0, done.stderr
    assert gds.is_file() and gds.stat().st_size > 0
    read = subprocess.run([python_exe(), "-c", READER, str(gds)], capture_output=True, text=True, timeout=60)
    assert read.returncode == 0, read.stderr
    return json.loads(read.stdout) | {"gds": gds, "out": done.stdout}


def test_one_top_cell_named_core(drawn):
    assert drawn["tops"] == ["core"]


def test_every_port_is_labelled_on_metal(drawn):
    metal = [text for text, layer, _, on_metal in drawn["labels"] if 68 <= layer <= 72 and on_metal]
    assert PORTS <= set(metal), f"ports without a label on metal: {sorted(PORTS - set(metal))}"
    assert not [label for label in drawn["labels"] if not label[3]], "a label lies off its layer's shapes"


def test_the_script_reports_the_area(drawn):
    assert "um2" in drawn["out"] and str(drawn["gds"]) in drawn["out"]


def test_the_drawing_is_the_same_every_run(drawn, tmp_path):
    again = tmp_path / "core.gds"
    assert draw(str(again)).returncode == 0
    assert drawn["gds"].read_bytes() == again.read_bytes()


def test_a_missing_output_folder_is_refused(tmp_path):
    target = tmp_path / "no" / "such" / "folder" / "core.gds"
    done = draw(str(target))
    assert done.returncode == 2
    assert "does not exist" in done.stderr and str(target.parent) in done.stderr
    assert not target.exists()


@pytest.mark.parametrize("args, says", [
    ([], "usage"),
    (["a.gds", "b.gds"], "usage"),
    (["--help"], "usage"),
    (["core.oas"], "must be a .gds file"),
])
def test_bad_arguments_are_refused(args, says, tmp_path):
    done = subprocess.run([python_exe(), str(SCRIPT), *args], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert says in done.stderr
    assert not list(tmp_path.iterdir())


def test_make_names_a_python_without_klayout():
    done = subprocess.run(["make", "-C", str(ROOT), "-B", "build/layout/core.gds", "PYTHON_EXE=/nonexistent/python"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cannot import klayout" in done.stderr
