"""Tests of the channel's event measurements: meas/channel.py and the post
scripts meas/dead.py, meas/train.py, meas/reset.py, meas/powerup.py and
meas/energy.py.

The raw files come from the committed generator tests/cases/make_channel_raw.py,
written into a temporary folder: piecewise-linear edges whose crossings are
known, so every figure below is derived by hand (the derivations are in the
generator's comments). Each script runs as the sign-off runs it, a subprocess
`python3 -m meas.NAME RAW ...` in the project root with SIGNOFF_DIR and the
corner's SIGNOFF_* variables set (VDD 1.8 V, VEX 1.2 V, ILATCH 100 uA,
TCLK 2 ns). A truncated raw file, a missing SIGNOFF_* variable and a missing
vector must each make a script exit non-zero.
"""

from __future__ import annotations

import importlib.util
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import channel
from meas.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-6          # tolerance on a figure printed in ns (1 fs)
S = 1e-15          # the same in s
REL = 1e-6         # relative tolerance on energies and charges

CORNER_ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VEX": "1.2",
              "SIGNOFF_ILATCH": "1e-4", "SIGNOFF_TCLK": "2e-9"}
CORNER = channel.Corner(vdd=1.8, vex=1.2, ilatch=1e-4, tclk=2e-9)


def load_generator(name="make_channel_raw"):
    """A case generator of tests/cases (a script, not a package) as a module."""
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


GEN = load_generator()


@pytest.fixture(scope="session")
def made():
    """{raw file name: vectors} of every case, built once."""
    return GEN.cases()


@pytest.fixture(scope="session")
def run_dir(tmp_path_factory):
    """The run folder ($SIGNOFF_DIR) holding every generated file."""
    folder = tmp_path_factory.mktemp("channel_run")
    GEN.write(folder)
    return folder


def run(folder, module, *args, drop=()):
    """`python3 -m meas.<module> args` in the project root, as a post script."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(CORNER_ENV)
    env["SIGNOFF_DIR"] = str(folder)
    env.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    for name in drop:
        del env[name]
    return subprocess.run([sys.executable, "-m", f"meas.{module}", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$")


def figures(stdout: str) -> list[tuple[str, float]]:
    """The `name = value` lines, in order (comment lines start with '*')."""
    out = []
    for line in stdout.splitlines():
        m = _FIGURE.match(line.strip())
        if m:
            out.append((m.group(1), float(m.group(2))))
    return out


def passed(proc) -> dict[str, float]:
    """The figures of a run that must succeed, by name (each printed once)."""
    assert proc.returncode == 0, f"exit {proc.returncode}:\n{proc.stdout}\n{proc.stderr[-3000:]}"
    figs = figures(proc.stdout)
    names = [n for n, _ in figs]
    assert len(names) == len(set(names)), f"a figure printed twice: {names}"
    return dict(figs)


def failed(proc, figures_allowed=False):
    """A run that must fail: non-zero exit and (unless allowed) no figure."""
    assert proc.returncode != 0, f"exit 0 where a failure was due:\n{proc.stdout}"
    if not figures_allowed:
        assert figures(proc.stdout) == [], f"figures printed by a failed run:\n{proc.stdout}"


def assert_figures(got: dict, want: dict, tol: dict | None = None):
    """Same names; counts exact, times to NS, energies and charges to REL."""
    assert set(got) == set(want), f"names differ: got {sorted(got)}, want {sorted(want)}"
    for name, value in want.items():
        if isinstance(value, int):
            assert got[name] == value, f"{name} = {got[name]}, want {value}"
        elif name.endswith("_ns"):
            assert abs(got[name] - value) <= NS, f"{name} = {got[name]}, want {value}"
        else:
            assert got[name] == pytest.approx(value, rel=REL, abs=1e-12), f"{name} = {got[name]}, want {value}"


# ================================================================ dead time

# Event k of the fine file: onset P + 0.11, last re-arm crossing P + 12.45 + 0.13 k
DEAD_FINE = [12.34, 12.47, 12.60, 12.73, 12.86, 12.99]


def test_dead_orders_cover_every_order():
    """The six fine events put anode, ng and row last in turn, and each pair in
    both orders (fall of one before, then after, the other)."""
    assert sorted(GEN.DEAD_ORDERS) == sorted(itertools.permutations(("anode", "ng", "row")))


def test_dead_fine_d4w1(run_dir):
    proc = run(run_dir, "dead", "channel_dead_fine.raw", "--worst", "fine_ns")
    assert proc.returncode == 0, proc.stderr
    figs = figures(proc.stdout)
    assert [n for n, _ in figs] == ["d4w1_ns"] * 6 + ["fine_ns"]
    for (_, got), want in zip(figs, DEAD_FINE + [max(DEAD_FINE)]):
        assert abs(got - want) <= NS


def test_dead_fine_without_worst(run_dir):
    proc = run(run_dir, "dead", "channel_dead_fine.raw")
    assert proc.returncode == 0, proc.stderr
    figs = figures(proc.stdout)
    assert [n for n, _ in figs] == ["d4w1_ns"] * 6
    assert np.allclose([v for _, v in figs], DEAD_FINE, rtol=0, atol=NS)


def test_dead_coarse_codes_read_at_onset(run_dir):
    """Coarse d4w1 (dead 104.05 - 20.11 ns), then the codes change to d31w1
    (dead 734.6 - 220.11 ns): each named by the codes at its own onset."""
    proc = run(run_dir, "dead", "channel_dead_coarse.raw")
    assert proc.returncode == 0, proc.stderr
    figs = figures(proc.stdout)
    assert [n for n, _ in figs] == ["d4w1_ns", "d31w1_ns"]
    assert abs(figs[0][1] - 83.94) <= NS
    assert abs(figs[1][1] - 514.49) <= NS


@pytest.mark.parametrize("raw", ["channel_dead_truncated.raw",       # data cut short of the header's count
                                 "channel_dead_no_avalanche.raw",    # 7 photons, 6 avalanches
                                 "channel_dead_not_rearmed.raw"])    # ng falls after the next photon
def test_dead_fails(run_dir, raw):
    failed(run(run_dir, "dead", raw, "--worst", "fine_ns"))


# ================================================================ train

TRAIN = {
    "photons": 8,             # the ninth (150 ns) is after the run's end
    "avalanches": 6,          # E1 E2 E4 E5 E7 E8
    "counted": 6,             # E4's 0.5 ns dip parts nothing, the 0.4 ns glitch is no count
    "counted_ratio": 1,
    "unarmed_events": 1,      # E5; E7 is late but E8 began before its deadline
    "photons_under_mr": 3,    # 29.6, 39.0, 114.0
    "photons_after_rearm": 1,  # 41.5, 0.65 ns after E2's re-arm at 40.85
    "shortest_gap_ns": 1.7,   # E1's row down at 30.35, E2's up at 32.05
}
# E4: 2 mA peak, 100 ps rise, 1 ns flat, 400 ps fall; above 100 uA for 95 ps of
# the rise and 380 ps of the fall: 1.05 mA x 95 ps + 2 mA x 1 ns + 1.05 mA x 380 ps
TRAIN_MAX_CHARGE_PC = 1.05e-3 * 95e-12 / 1e-12 + 2.0 + 1.05e-3 * 380e-12 / 1e-12


def test_train_figures(run_dir):
    got = passed(run(run_dir, "train", "channel_train.raw", run_dir / "channel_train_photons.csv"))
    assert "max_charge_pc" in got
    del got["max_charge_pc"]   # its own test below
    assert_figures(got, TRAIN)


def test_train_max_charge(run_dir):
    got = passed(run(run_dir, "train", "channel_train.raw", run_dir / "channel_train_photons.csv"))
    assert got["max_charge_pc"] == pytest.approx(TRAIN_MAX_CHARGE_PC, rel=REL)


def test_train_never_rearmed_then_avalanche(run_dir):
    got = passed(run(run_dir, "train", "channel_train_stuck.raw",
                     run_dir / "channel_train_stuck_photons.csv"))
    assert got["unarmed_events"] >= 1


def test_train_truncated(run_dir):
    failed(run(run_dir, "train", "channel_train_truncated.raw", run_dir / "channel_train_photons.csv"))


def test_train_no_photon_listed(run_dir, tmp_path):
    csv = tmp_path / "photons.csv"
    csv.write_text("# no photon\nseg,0,1e-7,0,4,1\n")
    failed(run(run_dir, "train", "channel_train.raw", csv))


# ================================================================ reset

# Releases at 30.025 (A), 160.025 (B), and 400.025 with the clock stopped
# until 410.525 (D); armed at the samples 39.1, 167.0, 431.0 (the anode's
# edges end there); allowed 10 + 8 + 4 = 22 ns; every test photon's onset
# 0.11 ns after it and its row 2.24 ns after the onset. The row, high in
# reset, falls 3.475 ns after each start (D's 13.975 ns after its release,
# judged from the restart): no false count.
RESET_PASS = {
    "longest_avalanche_ns": 1.25,   # 90 ps of rise + 0.8 ns + 360 ps of fall
    "rearm0_ns": 9.075,
    "counted0": 1,
    "rearm1_ns": 6.975,
    "counted1": 1,
    "rearm2_ns": 20.475,            # from the clock's restart (30.975 from the release)
    "counted2": 1,
    "false_counts": 0,
    "armed_and_counted": 1,
}


def test_reset_pass(run_dir):
    assert_figures(passed(run(run_dir, "reset", "channel_reset_pass.raw")), RESET_PASS)


@pytest.mark.parametrize("raw, changes, drops", [
    # B's avalanche 20 ns flat: above ilatch 20.45 ns, over 18 ns
    ("channel_reset_long_avalanche.raw", {"longest_avalanche_ns": 20.45}, ()),
    # B armed at 183.0: 22.975 ns after its release, over 22 ns (no count checked)
    ("channel_reset_late_arm.raw", {"rearm1_ns": 22.975}, ("counted1",)),
    # B's test photon: row up 3.5 ns after the onset, over 3 ns (so also a
    # row pulse that no onset in the 3 ns before its rise started)
    ("channel_reset_not_counted.raw", {"counted1": 0, "false_counts": 1}, ()),
    # rst_n high all run: no release to check, and no false_counts measured
    ("channel_reset_no_release.raw", {},
     ("rearm0_ns", "counted0", "rearm1_ns", "counted1", "rearm2_ns", "counted2", "false_counts")),
])
def test_reset_fails_verdict(run_dir, raw, changes, drops):
    want = dict(RESET_PASS, **changes, armed_and_counted=0)
    for name in drops:
        del want[name]
    assert_figures(passed(run(run_dir, "reset", raw)), want)


def test_reset_row_glitch_is_no_count(run_dir):
    got = passed(run(run_dir, "reset", "channel_reset_row_glitch.raw"))
    assert got["counted1"] == 0
    assert got["armed_and_counted"] == 0


def test_reset_truncated(run_dir):
    failed(run(run_dir, "reset", "channel_reset_truncated.raw"))


@pytest.mark.parametrize("raw, changes", [
    # A: the row falls 3.475 ns after the release and rises again 2 ns later
    # with no onset since A's at t = 0; armed at 45.55, when it falls again
    ("channel_reset_false.raw", {"false_counts": 1, "rearm0_ns": 15.525}),
    # D: the row stays high from reset to 11.975 ns after the clock's restart
    ("channel_reset_merged.raw", {"false_counts": 1}),
    # both: summed over the releases
    ("channel_reset_false_merged.raw", {"false_counts": 2, "rearm0_ns": 15.525}),
])
def test_reset_false_counts(run_dir, raw, changes):
    """false_counts is a figure apart: armed_and_counted stays 1."""
    assert_figures(passed(run(run_dir, "reset", raw)), dict(RESET_PASS, **changes))


# ================================================================ power-up

# The release at 62.425 ns (benches/powerup.sp's); the reset's row pulse may
# end until 70.425 ns; the test photon at 101.0 ns, onset 101.11, row up at
# 103.35 (derivations in tests/cases/make_channel_raw.py, power-up).
POWERUP_PASS = {"false_counts": 0, "rearm_ns": 3.525, "counted": 1}


@pytest.mark.parametrize("raw, changes", [
    # the row falls 3.475 ns after the release: no false count
    ("channel_powerup_pass.raw", {}),
    # the row falls 7.5 ns after the release, inside its 3 clocks + 2 ns
    ("channel_powerup_late_fall.raw", {"rearm_ns": 7.55}),
    # the fault: the row falls after the release, rises 2 ns later with no
    # onset, and falls again after a hold-off
    ("channel_powerup_false.raw", {"false_counts": 1, "rearm_ns": 15.525}),
    # the row stays high from reset into a hold-off (15.475 ns after the release)
    ("channel_powerup_merged.raw", {"false_counts": 1, "rearm_ns": 15.525}),
    # the same with a 0.6 ns dip, which parts nothing
    ("channel_powerup_merged_dip.raw", {"false_counts": 1, "rearm_ns": 15.525}),
    # the row never falls: never armed, 1000 ns; the test photon not counted
    ("channel_powerup_stuck.raw", {"false_counts": 1, "rearm_ns": 1000.0, "counted": 0}),
    # a dark avalanche's onset 0.29 ns before its row's rise: counted
    ("channel_powerup_onset_before.raw", {}),
    # 2.9 ns before the rise: counted
    ("channel_powerup_onset_2_9.raw", {}),
    # 3.5 ns before the rise: a false count
    ("channel_powerup_onset_3_5.raw", {"false_counts": 1}),
    # the onset 0.21 ns after the row's rise: the rise has none before it
    ("channel_powerup_onset_after.raw", {"false_counts": 1}),
])
def test_powerup_figures(run_dir, raw, changes):
    assert_figures(passed(run(run_dir, "powerup", raw)), dict(POWERUP_PASS, **changes))


def test_powerup_false_count_is_named(run_dir):
    proc = run(run_dir, "powerup", "channel_powerup_false.raw")
    assert "* false count: a row pulse rises at 67.900 ns" in proc.stdout


@pytest.mark.parametrize("raw", ["channel_powerup_no_release.raw",    # rst_n low all run
                                 "channel_powerup_truncated.raw"])    # data cut short of the header's count
def test_powerup_fails(run_dir, raw):
    failed(run(run_dir, "powerup", raw))


def test_false_counts_from_the_start_given(run_dir):
    """Waves.false_counts itself: D's row falls 13.975 ns after its release
    but 3.475 ns after the clock's restart; judged from the release it would
    be a run-on hold-off, from the restart it is none."""
    w = waves_of(run_dir, "channel_reset_pass.raw")
    assert len(w.false_counts(400.025e-9)) == 1
    assert w.false_counts(410.525e-9) == []
    # a window that ends before a false rise leaves it out
    f = waves_of(run_dir, "channel_reset_false.raw")
    assert len(f.false_counts(30.025e-9, until=120.025e-9)) == 1
    assert f.false_counts(30.025e-9, until=35.0e-9) == []


# ================================================================ energy

# Per event and cell: 1.8 V x H x (f + r); the core and the row driver twice an event.
ENERGY = {
    "counted": 4,                                    # the row pulse at 10 ns is before the window
    "idle_ua": 4.0 + 0.3 + 4.2,
    "core_pj": 2 * 1.8 * 300e-6 * 0.96e-9 / 1e-12,
    "rowdrv_pj": 2 * 1.8 * 1.2e-3 * 0.36e-9 / 1e-12,
    "logic_pj": 1.8 * 150e-6 * 6.03e-9 / 1e-12,
}
ENERGY["pj_per_count"] = sum(v for k, v in ENERGY.items() if k.endswith("_pj"))


def test_energy_expected_values_by_hand():
    """The table above against the generator's block list, and a hand sum."""
    for name, (idle, h, starts, r, f) in GEN.ENERGY_BLOCKS.items():
        block = name[len("i(vi"):-1]
        assert ENERGY[f"{block}_pj"] == pytest.approx(1.8 * h * (f + r) * 1e-9 * len(starts) / 1e-12)
    assert ENERGY["pj_per_count"] == pytest.approx(4.2201)


def test_energy_figures(run_dir):
    assert_figures(passed(run(run_dir, "energy", "channel_energy.raw")), ENERGY)


def test_energy_short_run_fails(run_dir):
    proc = run(run_dir, "energy", "channel_energy_short.raw")
    assert proc.returncode != 0
    assert "pj_per_count" not in dict(figures(proc.stdout))


def test_energy_truncated(run_dir):
    failed(run(run_dir, "energy", "channel_energy_truncated.raw"))


# ================================================================ every script

# script: (raw file, extra arguments (file names in the run folder), vectors it reads)
SCRIPTS = {
    "dead": ("channel_dead_fine.raw", ["--worst", "fine_ns"],
             [v for v in GEN.DEAD if v not in (GEN.SENSE, GEN.MR, GEN.RCH)]),
    "train": ("channel_train.raw", ["@channel_train_photons.csv"],
              [v for v in GEN.TRAIN if v not in ("v(xch.mr)", "v(xch.rch)", "v(ph)")]),
    "reset": ("channel_reset_pass.raw", [], GEN.RESET),
    "powerup": ("channel_powerup_pass.raw", [], GEN.POWERUP),
    "energy": ("channel_energy.raw", [], ["v(row)", "i(vdd)"] + GEN.BLOCKS),
}


def _args(folder, script, raw=None):
    default, extra, _ = SCRIPTS[script]
    return [raw or default] + [folder / a[1:] if a.startswith("@") else a for a in extra]


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_script_runs_on_its_case(run_dir, script):
    """The control for the failures below: the same call with everything set."""
    proc = run(run_dir, script, *_args(run_dir, script))
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)


@pytest.mark.parametrize("script", sorted(SCRIPTS))
@pytest.mark.parametrize("var", sorted(CORNER_ENV) + ["SIGNOFF_DIR"])
def test_missing_environment(run_dir, script, var):
    failed(run(run_dir, script, *_args(run_dir, script), drop=(var,)))


MISSING = [(script, vec) for script, (_, _, vecs) in sorted(SCRIPTS.items()) for vec in vecs]


@pytest.mark.parametrize("script, vector", MISSING, ids=[f"{s}-{v}" for s, v in MISSING])
def test_missing_vector(run_dir, made, tmp_path, script, vector):
    """A raw file without a vector the script reads: non-zero exit (reset and
    energy may print the figures they had before reaching it)."""
    raw = SCRIPTS[script][0]
    (tmp_path / raw).write_bytes(GEN.raw_bytes(GEN.without(made[raw], vector)))
    failed(run(tmp_path, script, *_args(run_dir, script)), figures_allowed=True)


def test_missing_vector_is_named(run_dir, made, tmp_path):
    raw = "channel_dead_fine.raw"
    (tmp_path / raw).write_bytes(GEN.raw_bytes(GEN.without(made[raw], "v(xch.xfe.ng)")))
    proc = run(tmp_path, "dead", raw)
    failed(proc)
    assert "v(xch.xfe.ng)" in proc.stderr


# ================================================================ meas/channel.py itself

def waves_of(run_dir, raw):
    plot = read_raw(run_dir / raw)
    return channel.Waves(plot.time, plot.vectors, CORNER)


def test_corner_from_environment(monkeypatch):
    for name, value in CORNER_ENV.items():
        monkeypatch.setenv(name, value)
    assert channel.Corner.from_environment() == CORNER
    monkeypatch.delenv("SIGNOFF_TCLK")
    with pytest.raises(channel.ChannelError, match="SIGNOFF_TCLK"):
        channel.Corner.from_environment()


def test_codes_and_holdoff(run_dir):
    fine = waves_of(run_dir, "channel_dead_fine.raw")
    assert fine.codes(20.11e-9) == (0, 4, 1)
    assert fine.holdoff(20.11e-9) == pytest.approx(10e-9, abs=S)            # (4 + 1) x 2 ns
    coarse = waves_of(run_dir, "channel_dead_coarse.raw")
    assert coarse.codes(20.11e-9) == (1, 4, 1)
    assert coarse.holdoff(20.11e-9) == pytest.approx(80e-9, abs=S)          # (4 + 1) x 16 ns
    assert coarse.codes(220.11e-9) == (1, 31, 1)
    assert coarse.holdoff(220.11e-9) == pytest.approx(512e-9, abs=S)        # (31 + 1) x 16 ns


@pytest.mark.parametrize("coarse, step", [(0, 2e-9), (1, 16e-9)])
def test_holdoff_zero_delay_is_none_and_zero_width_one(coarse, step):
    t = np.array([0.0, 1e-9])
    v = {name: np.zeros(2) for name in GEN.CODE_PINS}
    v["v(coarse)"] = np.full(2, 1.8 * coarse)
    w = channel.Waves(t, v, CORNER)
    assert w.codes(0.5e-9) == (coarse, 0, 0)
    assert w.holdoff(0.5e-9) == pytest.approx(1 * step, abs=S)


def test_onsets_rearmed_and_late_event(run_dir):
    w = waves_of(run_dir, "channel_train.raw")
    onsets = w.onsets()
    want = [20.11, 29.71, 41.605, 60.11, 100.11, 114.11]    # E4's 2 mA: 100 ps / 20
    assert np.allclose(onsets, np.array(want) * 1e-9, rtol=0, atol=S)
    assert abs(w.rearmed(onsets[0]) - 30.55e-9) <= S             # ng last
    # E2's event starts at E1's re-arm: E1's ng edge there is not E2's settling
    assert abs(w.rearmed(30.55e-9) - 40.85e-9) <= S
    # E4: the row's first fall is its dip (46.05), ng falls last at 51.65
    assert abs(w.rearmed(onsets[2]) - 51.65e-9) <= S
    # a window that ends before a signal settles: never re-armed
    assert w.rearmed(onsets[0], until=30.5e-9) == float("inf")


def test_armed_from_is_the_first_sample_all_low(run_dir):
    w = waves_of(run_dir, "channel_reset_pass.raw")
    # anode crosses 0.12 V at 39.0 ns; the first sample below is the edge's end
    assert abs(w.armed_from(30.025e-9) - 39.1e-9) <= S
    assert abs(w.armed_from(410.525e-9) - 431.0e-9) <= S
    assert abs(w.armed_from(490e-9) - 490e-9) <= S      # already armed there (a sample)


@pytest.mark.parametrize("min_width, starts, ends", [
    # counted: the 0.5 ns dip merged, the 0.4 ns glitch dropped
    (1e-9, [22.35, 32.05, 43.35, 62.35, 102.35, 122.35],
           [30.35, 40.35, 51.35, 70.35, 120.35, 130.35]),
    # 0.45 ns: the dip (0.5 ns) parts E4's pulse, the glitch (0.4 ns) still dropped
    (0.45e-9, [22.35, 32.05, 43.35, 46.55, 62.35, 102.35, 122.35],
              [30.35, 40.35, 46.05, 51.35, 70.35, 120.35, 130.35]),
    # 0: every pulse
    (0.0, [22.35, 32.05, 43.35, 46.55, 62.35, 95.05, 102.35, 122.35],
          [30.35, 40.35, 46.05, 51.35, 70.35, 95.45, 120.35, 130.35]),
])
def test_rows_merge_and_drop(run_dir, min_width, starts, ends):
    s, e = waves_of(run_dir, "channel_train.raw").rows(min_width)
    assert np.allclose(s, np.array(starts) * 1e-9, rtol=0, atol=S)
    assert np.allclose(e, np.array(ends) * 1e-9, rtol=0, atol=S)
