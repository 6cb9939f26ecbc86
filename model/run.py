"""Runs the real-number model (model/channel.sv) under Icarus.

    params = load_params("model/params.csv")        # {corner: {figure: value}}
    stim = Stimulus().reset(0, 0).reset(10, 1).codes(0, coarse=0, dly=9, wid=1)
    stim.off(t_ns, 1).off(t2_ns, 0)                  # force-off window (o lines)
    stim.photons(times_ns); stim.end(t_ns)
    result = run_model(stim, params["tt"], folder)  # Result: figures and events

The corner table's times pass to the model as plusargs. Icarus (iverilog
-g2012, as the rest of the project) runs the model: rtl/holdoff.sv needs the
kit's functional cell models, whose primitives (UDPs) Icarus reads as they
are; the model's bench clock stops while the logic is quiet, so a long train
at a few Mc/s costs about as many clock edges as it has events.
"""

from __future__ import annotations

import csv
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model" / "params.csv"
VVP = ROOT / "build" / "model" / "channel.vvp"
TABLE_FIGURES = ["tclk_ns", "clk_phase_ns", "onset_ns", "detect_ns", "capture_ns", "capture_span_ps",
                 "capture_clocks", "live_ns", "sense_fall_ns", "recharge_ns", "rearm_ns"]
# The figures the model reads (plusargs); the rest of the table is a record.
PLUSARGS = ["tclk_ns", "clk_phase_ns", "onset_ns", "capture_ns", "live_ns", "sense_fall_ns",
            "recharge_ns", "rearm_ns"]


class ModelError(Exception):
    """A corner table, stimulus or model run that is not what it must be."""


def load_params(path=PARAMS) -> dict[str, dict[str, float]]:
    """The corner table: {corner: {figure: value}}. Lines starting with '#'
    are comments; every figure of TABLE_FIGURES must be there, as a number."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as e:
        raise ModelError(f"cannot read the corner table {path}: {e}") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ModelError(f"{path} holds no corner")
    missing = [name for name in ["corner"] + TABLE_FIGURES if name not in rows[0]]
    if missing:
        raise ModelError(f"{path} has no column {', '.join(missing)}")
    table = {}
    for row in rows:
        corner = row["corner"]
        if corner in table:
            raise ModelError(f"{path}: corner {corner} listed twice")
        values = {}
        for name in TABLE_FIGURES:
            try:
                values[name] = float(row[name])
            except (TypeError, ValueError):
                raise ModelError(f"{path}: {corner} {name} = {row[name]!r} is not a number") from None
            if not np.isfinite(values[name]):
                raise ModelError(f"{path}: {corner} {name} is not finite")
        table[corner] = values
    return table


class Stimulus:
    """The model's stimulus file, built item by item (times in ns)."""

    def __init__(self):
        self.items: list[tuple[float, int, str]] = []

    def _add(self, t: float, text: str):
        # the order within one instant: reset, codes, off, photons, end
        rank = {"r": 0, "c": 1, "o": 2, "p": 3, "e": 4}[text[0]]
        self.items.append((float(t), rank, text))
        return self

    def reset(self, t: float, level: int):
        return self._add(t, f"r {t:.6f} {int(level)}")

    def codes(self, t: float, coarse: int, dly: int, wid: int):
        for name, code in (("dly", dly), ("wid", wid)):
            if not 0 <= code <= 31:
                raise ModelError(f"{name} = {code}: a code is 0 to 31")
        return self._add(t, f"c {t:.6f} {int(bool(coarse))} {dly} {wid}")

    def off(self, t: float, level: int):
        """The force-off input `off` at LEVEL (0 or 1) from time t."""
        if level not in (0, 1, False, True):
            raise ModelError(f"off = {level!r}: the level is 0 or 1")
        return self._add(t, f"o {t:.6f} {int(level)}")

    def photons(self, times_ns):
        for t in times_ns:
            self._add(t, f"p {t:.6f}")
        return self

    def end(self, t: float):
        return self._add(t, f"e {t:.6f}")

    def write(self, path: Path):
        items = sorted(self.items, key=lambda item: (item[0], item[1]))
        if not items or items[-1][2][0] != "e":
            raise ModelError("the stimulus has no end, or items after it")
        with open(path, "w") as f:
            for *_, text in items:
                f.write(text + "\n")


@dataclass
class Result:
    figures: dict[str, float]
    events: np.ndarray = field(default_factory=lambda: np.zeros((0, 5)))   # onset start E_mr E_rch rearmed (ns)
    offs: np.ndarray = field(default_factory=lambda: np.zeros((0, 3)))     # off-recharges: off's fall, E_mr, rearmed (ns)

    def __getitem__(self, name):
        return self.figures[name]

    @property
    def dead_ns(self) -> np.ndarray:
        """Each event's dead time: re-armed less its start."""
        return self.events[:, 4] - self.events[:, 1]

    @property
    def mean_dead_ns(self) -> float:
        if self.figures["events"] == 0:
            raise ModelError("no event: no mean dead time")
        return self.figures["sum_dead_ns"] / self.figures["events"]


def build(vvp: Path = VVP) -> Path:
    """The model's Icarus object, through make (mk/model.mk)."""
    rel = os.path.relpath(vvp, ROOT)
    proc = subprocess.run(["make", "-s", "-C", str(ROOT), rel], capture_output=True, text=True)
    if proc.returncode != 0 or not Path(vvp).is_file():
        raise ModelError(f"could not build {vvp}:\n{proc.stdout}{proc.stderr}")
    return Path(vvp)


def parse_figures(text: str) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip().isidentifier():
            figures[name.strip()] = float(value)
    return figures


def run_model(stim: Stimulus, corner: dict[str, float], folder: Path, events: bool = False,
              free_clock: bool = False, vvp: Path | None = None, offs: bool = False,
              hold_sense_ns: float | None = None) -> Result:
    """Writes the stimulus into `folder`, runs the model at the corner and
    returns its figures (and each event's times, if `events`; each
    off-recharge's, if `offs`). hold_sense_ns replaces the model's
    uncharacterised hold -> sense delay (model/channel.sv, HOLD_SENSE_NS)."""
    if shutil.which("vvp") is None:
        raise ModelError("vvp (Icarus Verilog) is not on PATH")
    vvp = build() if vvp is None else vvp
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stim.write(folder / "stimulus.txt")
    args = ["vvp", "-n", str(vvp), f"+stim={folder / 'stimulus.txt'}"]
    args += [f"+{name}={corner[name]:.6f}" for name in PLUSARGS]
    if events:
        args.append(f"+events={folder / 'events.txt'}")
    if free_clock:
        args.append("+free_clock=1")
    if offs:
        args.append(f"+offs={folder / 'offs.txt'}")
    if hold_sense_ns is not None:
        args.append(f"+hold_sense_ns={hold_sense_ns:.6f}")
    proc = subprocess.run(args, capture_output=True, text=True)
    (folder / "model.log").write_text(proc.stdout + proc.stderr)
    figures = parse_figures(proc.stdout)
    if proc.returncode != 0 or "end_ns" not in figures:
        raise ModelError(f"the model failed in {folder}:\n{(proc.stdout + proc.stderr)[-2000:]}")
    for name in ("orphan_events", "row_glitches"):
        if figures[name] != 0:
            raise ModelError(f"the model's run in {folder} has {name} = {figures[name]:g}")
    result = Result(figures)
    if events:
        data = np.loadtxt(folder / "events.txt", ndmin=2) if figures["events"] else np.zeros((0, 5))
        result.events = data.reshape(-1, 5)
        if len(result.events) != figures["events"]:
            raise ModelError(f"{folder}: {len(result.events)} event lines for {figures['events']:g} events")
    if offs:
        data = np.loadtxt(folder / "offs.txt", ndmin=2) if figures["off_recharges"] else np.zeros((0, 3))
        result.offs = data.reshape(-1, 3)
        if len(result.offs) != figures["off_recharges"]:
            raise ModelError(f"{folder}: {len(result.offs)} off-recharge lines for "
                             f"{figures['off_recharges']:g} off-recharges")
    return result


def poisson_ns(rate_hz: float, count: int, seed: int, start_ns: float) -> np.ndarray:
    """`count` photon times (ns) of a Poisson train of `rate_hz` from `start_ns`,
    from numpy's default generator with `seed`."""
    rng = np.random.default_rng(seed)
    return start_ns + np.cumsum(rng.exponential(1e9 / rate_hz, count))


def nonparalysable(n_hz: float, tau_s: float) -> float:
    """Counted rate of a counter with a fixed dead time tau after each count,
    photons in the dead time lost: n / (1 + n tau)."""
    return n_hz / (1.0 + n_hz * tau_s)


def rate_error_pct(counted_hz: float, n_hz: float, tau_s: float) -> float:
    """|counted - n/(1+n tau)| over n/(1+n tau), in percent."""
    expected = nonparalysable(n_hz, tau_s)
    return abs(counted_hz - expected) / expected * 100.0


def train_stimulus(path) -> Stimulus:
    """The train bench's photons and codes (build/train/photons.csv, written by
    benches/photon_train.py) as the train deck applies them: reset released
    at 20 ns, each segment's codes from its start (the first from 0), the run
    ending the generator's TAIL after the last segment."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("photon_train", ROOT / "benches" / "photon_train.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    segments, photons = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split(",")
        if fields[0] == "seg":
            start, end = float(fields[1]), float(fields[2])
            segments.append((start, end, int(fields[3]), int(fields[4]), int(fields[5])))
        elif fields[0] == "ph":
            photons.append(float(fields[1]))
    if not segments or not photons:
        raise ModelError(f"{path} holds no segment or no photon")
    stim = Stimulus().reset(0.0, 0).reset(TRAIN_RESET_NS, 1)
    for k, (start, _end, coarse, dly, wid) in enumerate(segments):
        stim.codes(0.0 if k == 0 else start * 1e9, coarse, dly, wid)
    stim.photons([t * 1e9 for t in photons])
    return stim.end((segments[-1][1] + generator.TAIL) * 1e9)


TRAIN_RESET_NS = 20.0   # benches/train.sp: rst_n released at 20 ns
