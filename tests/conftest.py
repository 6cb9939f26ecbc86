"""Shared fixtures: the project root on sys.path, an ngspice runner, the SPAD's OSDI."""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

SPAD_OSDI = ROOT / "build" / "models" / "spad.osdi"
_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE | re.MULTILINE)


def run_ngspice(folder: Path, deck: str, osdi: Path | None = None,
                name: str = "deck.cir", timeout: float = 300,
                allow_errors: bool = False) -> str:
    """Run `ngspice -b` on `deck` in `folder` (one thread, hsa behaviour, the
    OSDI loaded if given). Fails on a non-zero exit or, unless allow_errors,
    an error line (a failed .meas prints one); returns the output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    init = []
    if osdi is not None:
        init.append(f"osdi {Path(osdi).resolve()}")
    init += ["set num_threads=1", "set ngbehavior=hsa"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / name).write_text(deck)
    proc = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    out = proc.stdout + proc.stderr
    (folder / (name + ".log")).write_text(out)
    if proc.returncode != 0:
        pytest.fail(f"ngspice exited with {proc.returncode}:\n{out[-3000:]}")
    if not allow_errors and _ERROR.search(out):
        pytest.fail(f"ngspice reported an error:\n{out[-3000:]}")
    return out


@pytest.fixture(scope="session")
def spad_osdi() -> Path:
    """build/models/spad.osdi, made (or brought up to date) through make."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    proc = subprocess.run(["make", "-f", "mk/spad.mk", "build/models/spad.osdi"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    if proc.returncode != 0 or not SPAD_OSDI.is_file():
        pytest.fail(f"could not build {SPAD_OSDI}:\n{proc.stdout}\n{proc.stderr}")
    return SPAD_OSDI


@pytest.fixture(scope="session")
def ngspice():
    """The ngspice runner: ngspice(folder, deck, osdi=None, name=...) -> output."""
    return run_ngspice
