"""Tests of meas/offgate.py, the force-off benches' post script (offgate,
offtrain), on the synthetic raw files of tests/cases/make_offgate_raw.py,
whose docstring derives every figure below. Each run is a subprocess
`python3 -m meas.offgate RAW [--train]` in the project root with SIGNOFF_DIR
and the corner's SIGNOFF_* variables set, as the sign-off runs it. A
truncated raw file, a missing vector and a missing SIGNOFF_* variable must
each make it exit non-zero, printing no figure.
"""

from __future__ import annotations

import pytest

from tests.test_channel_meas import assert_figures, failed, load_generator, passed, run

GEN = load_generator("make_offgate_raw")


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offgate_run")
    GEN.write(folder)
    return folder


COUNTS = {
    "counted_missed": 0, "counted_outside": 0, "lockups": 0, "held_recharges": 0,
    "events_under_off": 1, "cut_rows": 0, "long_rows": 0, "unheld_windows": 0, "held_avalanches": 0,
    "photons": 4, "avalanches": 2, "counted": 2,
    "windows": 3, "longest_window_ns": 15.5, "shortest_window_ns": 9.0,
}
TIMING = {"off_to_quenched_ns": 6.25, "on_to_armed_ns": 7.1, "off_phases": 4, "rise_phases": 3}


def test_good_case(run_dir):
    assert_figures(passed(run(run_dir, "offgate", "offgate_good.raw")), COUNTS | TIMING)


def test_train_mode_prints_no_timing(run_dir):
    assert_figures(passed(run(run_dir, "offgate", "offgate_good.raw", "--train")), COUNTS)


@pytest.mark.parametrize("raw, changed", [
    ("offgate_held_count.raw", {"counted_outside": 1, "counted": 3}),
    ("offgate_missed.raw", {"counted_missed": 1, "lockups": 1, "counted": 1}),
    ("offgate_held_mr.raw", {"held_recharges": 1}),
    ("offgate_cut_row.raw", {"cut_rows": 1}),
    ("offgate_long_row.raw", {"long_rows": 1}),
    ("offgate_unheld.raw", {"unheld_windows": 1}),
    ("offgate_powerup_row.raw", {"counted_outside": 1, "counted": 3}),
])
def test_one_failure_each(run_dir, raw, changed):
    assert_figures(passed(run(run_dir, "offgate", raw)), COUNTS | TIMING | changed)


def test_stuck_fails_its_rearm_and_counts_lockups(run_dir):
    got = passed(run(run_dir, "offgate", "offgate_stuck.raw"))
    assert got["on_to_armed_ns"] == 1000
    assert got["lockups"] == 3
    assert got["off_phases"] == 2      # only the reset window's fall and W1's re-armed
    assert got["counted"] == 0 and got["avalanches"] == 0


@pytest.mark.parametrize("raw", ["offgate_truncated.raw", "offgate_no_hold.raw", "no_such_file.raw"])
def test_unreadable_runs_fail(run_dir, raw):
    failed(run(run_dir, "offgate", raw))


def test_missing_corner_fails(run_dir):
    failed(run(run_dir, "offgate", "offgate_good.raw", drop=["SIGNOFF_TCLK"]))
