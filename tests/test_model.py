"""Tests of the real-number model (model/channel.sv) and its scripts
(model/run.py, model/characterise.py's collect step).

- the corner table's parser and the rate arithmetic, on known inputs;
- the model on single events whose dead times follow by hand from its
  equations, with the hand-written table tests/cases/model_params.csv
  (clock edges at odd ns, capture 0.5 ns, re-arm 1.3 ns after the edge that
  ends rch) and the logic's timing of the channel's architecture (section "Operation"): the onset is captured
  by the first clock edge at least capture_ns after it, E0 is the next edge,
  rch rises dly steps after E0 and falls wid steps later;
- a short seeded Poisson train: every avalanche counted, dead times inside
  the specification's window, and the same events with the bench clock
  stopped while quiet as with it running throughout;
- the train bench's photons replayed through the model against the
  transistors' counts recorded in tests/cases/train_tt_transistors.txt, with
  the committed table's row tt_cosim: tt with the logic as RTL through
  d_cosim, the view the train bench ran (docs/failures.md, Model);
- the force-off input (`o` lines), by hand with the same table: the line
  written and read, a held photon lost, the off-recharge's re-arm, an event
  under way when `off` rises (its mr withheld), malformed lines refused; a
  gated train the same with the clock stopped while held as running; the
  gated count per window near n T/(1 + n tau); and model/agree.py's plan
  giving the same dead times whatever the uncharacterised hold -> sense
  delay.
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import characterise, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
HAND = run.load_params(CASES / "model_params.csv")["hand"]


@pytest.fixture(scope="module")
def vvp():
    return run.build()


def one_run(tmp_path, photons, codes=(0, 4, 1), params=HAND, **kw):
    stim = run.Stimulus().reset(0, 0).reset(10, 1).codes(0, *codes).photons(photons)
    stim.end(max(photons) + 200)
    return run.run_model(stim, params, tmp_path, events=True, **kw)


# ---- corner table -----------------------------------------------------------

def test_table_reads_the_hand_row():
    assert HAND["capture_ns"] == 0.5 and HAND["rearm_ns"] == 1.3 and HAND["capture_clocks"] == 2


def test_committed_table_has_every_corner():
    table = run.load_params()
    assert sorted(table) == sorted(characterise.CORNERS + ["tt_cosim"])
    for corner, row in table.items():
        assert row["tclk_ns"] == 2.0, corner
        assert 0 < row["capture_ns"] < row["tclk_ns"], corner
        assert row["capture_span_ps"] <= 10.0, corner      # bisection to ~8 ps
        assert 0 < row["rearm_ns"] < 3.0, corner


@pytest.mark.parametrize("text, message", [
    ("corner,tclk_ns\ntt,2\n", "no column"),
    ((CASES / "model_params.csv").read_text().replace("hand,2.0,", "hand,two,"), "not a number"),
    ((CASES / "model_params.csv").read_text() + "hand,2.0,1.0,0.0,0.4,0.5,8.0,2,1.0,1.5,1.2,1.3\n", "twice"),
    ("# only a comment\n", "no corner"),
])
def test_table_refuses(tmp_path, text, message):
    path = tmp_path / "params.csv"
    path.write_text(text)
    with pytest.raises(run.ModelError, match=message):
        run.load_params(path)


def test_collect_refuses_a_missing_corner(tmp_path):
    folder = tmp_path / "char" / "spec" / "modelchar" / "tt"
    folder.mkdir(parents=True)
    (folder / "params_row.csv").write_text(",".join(characterise.FIELDS) + "\n"
                                           + "tt," + ",".join(["1"] * (len(characterise.FIELDS) - 1)) + "\n")
    proc = subprocess.run([sys.executable, "-m", "model.characterise", "collect", str(tmp_path / "char"),
                           str(tmp_path / "cosim"), "--out", str(tmp_path / "params.csv"), "--commit", "0000000"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0 and "ss_cold was not characterised" in proc.stderr
    assert not (tmp_path / "params.csv").exists()


# ---- rate arithmetic --------------------------------------------------------

def test_nonparalysable_rate():
    assert run.nonparalysable(3e6, 20e-9) == pytest.approx(3e6 / 1.06, rel=1e-12)
    assert run.nonparalysable(1e3, 20e-9) == pytest.approx(1e3, rel=1e-4)


def test_rate_error_both_sides():
    expected = 3e6 / 1.06
    assert run.rate_error_pct(expected * 1.01, 3e6, 20e-9) == pytest.approx(1.0, rel=1e-9)
    assert run.rate_error_pct(expected * 0.99, 3e6, 20e-9) == pytest.approx(1.0, rel=1e-9)


def test_poisson_train_is_seeded():
    a, b = run.poisson_ns(3e6, 1000, 7, 100.0), run.poisson_ns(3e6, 1000, 7, 100.0)
    assert np.array_equal(a, b) and np.all(np.diff(a) > 0) and a[0] > 100.0
    assert np.mean(np.diff(a)) == pytest.approx(333.3, rel=0.1)


def test_stimulus_orders_and_needs_an_end(tmp_path):
    stim = run.Stimulus().photons([5.0]).codes(5.0, 0, 4, 1).reset(0, 0)
    with pytest.raises(run.ModelError, match="no end"):
        stim.write(tmp_path / "s.txt")
    stim.end(9.0).write(tmp_path / "s.txt")
    assert [line[0] for line in (tmp_path / "s.txt").read_text().splitlines()] == ["r", "c", "p", "e"]
    with pytest.raises(run.ModelError, match="0 to 31"):
        run.Stimulus().codes(0, 0, 32, 1)


# ---- single events, by hand -------------------------------------------------

@pytest.mark.parametrize("photon, codes, dead", [
    # captured at 31 (sense 30.7), E0 33, rch 41..43, re-armed 44.3
    (30.2, (0, 4, 1), 14.1),
    # sense 31.1 misses the edge at 31: captured at 33, one clock later
    (30.6, (0, 4, 1), 15.7),
    # coarse: 16 ns steps from E0 = 33: rch 97..113, re-armed 114.3
    (30.2, (1, 4, 1), 84.1),
])
def test_single_event_dead_time(vvp, tmp_path, photon, codes, dead):
    r = one_run(tmp_path, [photon], codes)
    assert r["avalanches"] == 1 and r["counted"] == 1 and r["events"] == 1
    assert r.dead_ns[0] == pytest.approx(dead, abs=1e-6)


def test_photon_before_live_again_is_lost(vvp, tmp_path):
    # mr 41..43: live from 42.0
    r = one_run(tmp_path, [30.2, 41.5])
    assert r["photons"] == 2 and r["avalanches"] == 1 and r["counted"] == 1


def test_photon_under_mr_is_a_new_event(vvp, tmp_path):
    # live at 42.0, mr high to 43: sense at 43.5, captured at 45, E0 47,
    # rch 55..57, re-armed 58.3; the event starts at the first's re-arm, 44.3
    r = one_run(tmp_path, [30.2, 42.5])
    assert r["avalanches"] == 2 and r["counted"] == 2
    assert r.events[1, 1] == pytest.approx(44.3, abs=1e-6)
    assert r.dead_ns[1] == pytest.approx(14.0, abs=1e-6)


# ---- a short seeded train ---------------------------------------------------

def test_short_train_counts_every_avalanche(vvp, tmp_path):
    photons = run.poisson_ns(10e6, 3000, 11, 100.0)
    halted = one_run(tmp_path / "halted", photons, (0, 9, 1))
    free = one_run(tmp_path / "free", photons, (0, 9, 1), free_clock=True)
    assert halted["avalanches"] == halted["counted"] == halted["events"]
    assert 1000 < halted["avalanches"] < 3000
    holdoff = 20.0
    assert np.all(halted.dead_ns >= holdoff) and np.all(halted.dead_ns <= holdoff + 8.0)
    assert np.array_equal(halted.events, free.events)
    assert halted.figures == free.figures


def test_train_replay_counts_as_the_transistors(vvp, tmp_path):
    """The train bench's photons (benches/photon_train.py, default seed) at tt."""
    subprocess.run([sys.executable, "benches/photon_train.py", "--out", str(tmp_path)], cwd=ROOT,
                   check=True, capture_output=True)
    want = {}
    for line in (CASES / "train_tt_transistors.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, _, value = line.partition(" = ")
            want[name] = int(value)
    # the train's transistors ran the logic as RTL through d_cosim: its row
    r = run.run_model(run.train_stimulus(tmp_path / "photons.csv"), run.load_params()["tt_cosim"],
                      tmp_path / "model")
    assert int(r["photons"]) == want["photons"]
    assert int(r["avalanches"]) == want["avalanches"]
    assert int(r["counted"]) == want["counted"]


# ---- the force-off input `off` ----------------------------------------------
# With the hand table (edges at odd ns): `off` changing at T between two
# edges is taken at the next edge (G1), hold changes at the one after (G2);
# after a fall, G2 also raises the off-recharge's mr (E_mr), which falls at
# G3; live from E_mr + 1.0, sense down at E_mr + 1.5, re-armed E_mr + 1.2.

def gated_run(tmp_path, photons, offs, codes=(0, 4, 1), params=HAND, end=None, **kw):
    stim = run.Stimulus().reset(0, 0).reset(10, 1).codes(0, *codes).photons(photons)
    for t, level in offs:
        stim.off(t, level)
    stim.end(end if end is not None else max(list(photons) + [t for t, _ in offs]) + 200)
    return run.run_model(stim, params, tmp_path, events=True, offs=True, **kw)


def test_off_line_is_written_and_read(vvp, tmp_path):
    stim = run.Stimulus().photons([5.0]).off(5.0, 1).codes(5.0, 0, 4, 1).reset(0, 0).off(7.5, 0).end(9.0)
    stim.write(tmp_path / "s.txt")
    assert (tmp_path / "s.txt").read_text().splitlines() == [
        "r 0.000000 0", "c 5.000000 0 4 1", "o 5.000000 1", "p 5.000000", "o 7.500000 0", "e 9.000000"]
    # `off` high 50..100: the off-recharge's mr at 103 (G1 101, G2 103), re-armed 104.2
    r = gated_run(tmp_path / "run", [], [(50.0, 1), (100.0, 0)], end=300.0)
    assert r["off_recharges"] == 1 and r["events"] == 0 and r["counted"] == 0
    assert r.offs[0] == pytest.approx([100.0, 103.0, 104.2], abs=1e-6)
    assert r["mean_off_rearm_ns"] == pytest.approx(4.2, abs=1e-6)


def test_reset_recharge_drops_an_avalanche_in_reset(vvp, tmp_path):
    # Released at 10: rsync2 at R2 = 13, the reset's recharge mr at R5 = 19
    # (no rch, no `off` fall: not an off-recharge). The photon at 5 (in
    # reset) is quenched and held, then lost at that recharge; the photon at
    # 40 is an event and one count.
    r = gated_run(tmp_path, [5.0, 40.0], [], end=300.0)
    assert r["reset_recharges"] == 1 and r["reset_lost"] == 1 and r["off_recharges"] == 0
    assert r["avalanches"] == 2 and r["events"] == 1 and r["counted"] == 1
    assert r["orphan_events"] == 0 and r["masked"] == 0


def test_off_falling_in_reset_is_the_reset_recharge(vvp, tmp_path):
    # `off` high from 0 through reset, falling at 5 (in reset): the release
    # at 10 runs the reset's recharge, not an off-recharge
    r = gated_run(tmp_path, [40.0], [(0.0, 1), (5.0, 0)], end=300.0)
    assert r["reset_recharges"] == 1 and r["off_recharges"] == 0
    assert r["events"] == 1 and r["counted"] == 1


def test_held_photon_is_lost(vvp, tmp_path):
    # hold from 53 (G2 after 50): photons at 60 and 90 lost, the SPAD below breakdown
    r = gated_run(tmp_path, [60.0, 90.0], [(50.0, 1), (100.0, 0)])
    assert r["photons"] == 2 and r["avalanches"] == 0 and r["held_lost"] == 2
    assert r["counted"] == 0 and r["events"] == 0 and r["off_recharges"] == 1


def test_off_recharge_rearms(vvp, tmp_path):
    # E_mr 103: a photon at 103.5 is lost (live from 104.0); one at 104.5 is live
    # under mr: sense at mr's fall 105 + 0.5, s1 at 107 (masked at 105 by the
    # off-recharge), E0 109, rch 117..119, re-armed 120.3 (dead 15.8); one at
    # 130.2 is an event as from armed (dead 14.1, as test_single_event_dead_time)
    r = gated_run(tmp_path, [103.5, 104.5, 130.2], [(50.0, 1), (100.0, 0)])
    assert r["photons"] == 3 and r["avalanches"] == 2 and r["counted"] == 2 and r["events"] == 2
    assert r.events[0, 1] == pytest.approx(104.5, abs=1e-6)
    assert r.dead_ns == pytest.approx([15.8, 14.1], abs=1e-6)
    # an avalanche live before the off-recharge's re-arm starts there (as after an event)
    r = gated_run(tmp_path / "early", [104.1], [(50.0, 1), (100.0, 0)])
    assert r["events"] == 1 and r.events[0, 1] == pytest.approx(104.2, abs=1e-6)


def test_event_under_way_when_off_rises(vvp, tmp_path):
    # photon 30.2: E0 33, rch would raise mr at 41; `off` at 35 sets hold at 39, so
    # mr is withheld (E_mr nan), the event ends at 43 and the off-recharge comes at 103
    r = gated_run(tmp_path, [30.2], [(35.0, 1), (100.0, 0)])
    assert r["events"] == 1 and r["counted"] == 1 and r["off_recharges"] == 1
    assert np.isnan(r.events[0, 2]) and r.events[0, 3] == pytest.approx(43.0, abs=1e-6)
    assert r.offs[0, 1] == pytest.approx(103.0, abs=1e-6)


@pytest.mark.parametrize("line", ["o 5.0", "o 5.0 2", "o 5.0 x"])
def test_malformed_off_line_fails(vvp, tmp_path, line):
    class Text:
        def write(self, path):
            Path(path).write_text(f"r 0 0\nr 1 1\n{line}\ne 20\n")
    with pytest.raises(run.ModelError, match="model failed"):
        run.run_model(Text(), HAND, tmp_path)
    assert "off line" in (tmp_path / "model.log").read_text() or line == "o 5.0"
    with pytest.raises(run.ModelError, match="0 or 1"):
        run.Stimulus().off(5.0, 2)


def test_gated_train_same_with_the_clock_running(vvp, tmp_path):
    """The clock stops while held and idle (sense and hold equal to `off`):
    the same events as with the clock running throughout."""
    photons = run.poisson_ns(20e6, 1500, 12, 100.0)
    offs = [(100.0 + 600.0 * k + d, level) for k in range(40) for d, level in ((0.0, 0), (300.0, 1))]
    offs = [(0.0, 1)] + offs
    halted = gated_run(tmp_path / "halted", photons, offs, (0, 9, 1))
    free = gated_run(tmp_path / "free", photons, offs, (0, 9, 1), free_clock=True)
    assert halted["off_recharges"] >= 35 and halted["held_lost"] > 300
    assert np.array_equal(halted.events, free.events, equal_nan=True)
    assert np.array_equal(halted.offs, free.offs)
    assert halted.figures == free.figures


def test_gated_count_rate_near_its_formula(vvp, tmp_path):
    """20 Mc/s, 600 windows of 300 ns (about 2400 counts): counts per window
    within 3 sigma of the counting statistics plus 2 % of n T/(1+n tau) with
    the armed start's term (the model sits ~1.5 % above it at 20 Mc/s:
    photons after live-again and before re-arm are counted late, design
    review R9)."""
    from model import countrate
    f = countrate.gated_run(HAND, tmp_path, 20.0, 600, 5)
    sigma_pct = 100.0 / np.sqrt(f["counted"])
    assert abs(f["error_armed_pct"]) < 3 * sigma_pct + 2.0
    assert f["held_lost"] > 0.3 * f["photons"]
    assert f["live_window_ns"] == pytest.approx(300.0 - 4.2, abs=0.3)


def test_no_compared_figure_depends_on_the_hold_sense_delay(vvp, tmp_path):
    """model/agree.py's plan (with its gated case) at each corner gives the
    same model dead times for hold_sense_ns from 0.3 to 3 ns."""
    from model import agree
    for corner, params in run.load_params().items():
        photons, segments, end, labels, off = agree.plan(params)
        stim = agree.model_stimulus(photons, segments, end, off)
        runs = [run.run_model(stim, params, tmp_path / f"{corner}_{hs}", events=True, offs=True, hold_sense_ns=hs)
                for hs in (0.3, 1.0, 3.0)]
        assert all(r["off_recharges"] == 1 and r["events"] == len(photons) for r in runs), corner
        assert all(np.array_equal(r.dead_ns, runs[0].dead_ns) for r in runs), corner
        assert any("gated" in label for label in labels)
