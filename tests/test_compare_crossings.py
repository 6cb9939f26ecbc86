"""Tests of meas/compare_crossings.py on synthetic raw files with known edges.

The files come from tests/cases/make_channel_raw.py (compare_run and
COMPARE_MOVES), written into a temporary folder. The second run moves four
edges of the first: event 2's sense fall by +7 ps, event 3's ng fall by
-13 ps (ng falls last there, so its dead time moves by -13 ps too), event 4's
rch rise by +4 ps and event 1's anode fall by +2 ps (not its last signal: its
dead time does not move). Every figure must come out the same in both orders
of the two files; a truncated file, a run with an extra crossing, a missing
vector, a missing corner variable and runs with different numbers of onsets
must each fail with no figure; a pulse that only one run has is counted as
two unpaired crossings.
"""

from __future__ import annotations

import pytest

from test_channel_meas import GEN, failed, figures, passed, run

PS = 1e-6     # tolerance on a figure printed in ps (1 as)

# Four events, each: photon rise, and both edges of spad, anode, sense, ng,
# mr, rch and row.
CROSSINGS = 4 * (1 + 7 * 2)
MOVED = {"events": 4, "crossings": CROSSINGS, "unpaired_crossings": 0, "code_mismatches": 0,
         "shift_max_ps": 13.0, "shift_photon_ps": 0.0, "shift_spad_ps": 0.0,
         "shift_anode_ps": 2.0, "shift_sense_ps": 7.0, "shift_ng_ps": 13.0,
         "shift_mr_ps": 0.0, "shift_rch_ps": 4.0, "shift_row_ps": 0.0,
         "dead_shift_max_ps": 13.0}
COUNTS = ("events", "crossings", "unpaired_crossings", "code_mismatches")
SAME = {name: (value if name in COUNTS else 0.0) for name, value in MOVED.items()}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    where = tmp_path_factory.mktemp("compare_run")
    GEN.write(where)
    return where


def both_orders(first, second):
    """Runs a test with the two raw files in either order."""
    return pytest.mark.parametrize("first, second", [(first, second), (second, first)])


def compare(folder, first, second, drop=()):
    return run(folder, "compare_crossings", folder / first, folder / second, drop=drop)


def assert_same(got, want):
    assert list(got) == list(want), f"names or order differ: {list(got)}"
    for name, value in want.items():
        assert abs(got[name] - value) <= PS, f"{name}: got {got[name]}, want {value}"


def test_moves_are_what_the_expected_figures_say():
    """The expected figures above follow the generator's moves."""
    assert GEN.COMPARE_MOVES == {("sense", "fall", 2): 7, ("ng", "fall", 3): -13,
                                 ("rch", "rise", 4): 4, ("anode", "fall", 1): 2}


@both_orders("channel_compare_a.raw", "channel_compare_b.raw")
def test_known_moves_in_both_orders(folder, first, second):
    proc = compare(folder, first, second)
    assert_same(passed(proc), MOVED)
    sign = "-" if first.endswith("_a.raw") else "+"
    assert f"* largest shift: ng fall no. 3, event 3, at " in proc.stdout
    assert proc.stdout.count(f"{sign}13.00 ps") == 2      # the crossing and event 3's dead time


def test_event_lines_give_each_dead_time(folder):
    proc = compare(folder, "channel_compare_a.raw", "channel_compare_b.raw")
    lines = [line for line in proc.stdout.splitlines() if line.startswith("* event ")]
    assert len(lines) == 4
    assert lines[0].startswith("* event 1 d4w1: dead 11.1900 / 11.1900 ns (+0.00 ps)")
    assert lines[0].endswith("largest crossing shift in it 2.00 ps")
    assert lines[1].endswith("largest crossing shift in it 7.00 ps")
    assert lines[2].startswith("* event 3 d4w1: dead 11.1900 / 11.1770 ns (-13.00 ps)")
    assert lines[3].endswith("largest crossing shift in it 4.00 ps")


def test_a_run_against_itself(folder):
    assert_same(passed(compare(folder, "channel_compare_a.raw", "channel_compare_a.raw")), SAME)


@both_orders("channel_compare_a.raw", "channel_compare_truncated.raw")
def test_truncated_file_fails(folder, first, second):
    proc = compare(folder, first, second)
    failed(proc)
    assert "truncated" in proc.stderr


@both_orders("channel_compare_a.raw", "channel_compare_glitch.raw")
def test_extra_pulse_is_unpaired(folder, first, second):
    """The glitch run's 300 ps sense pulse at 135 ns (in event 4): two
    crossings with no partner; every other crossing still pairs, unmoved."""
    proc = compare(folder, first, second)
    assert_same(passed(proc), SAME | {"unpaired_crossings": 2})
    run_ = "first" if first == "channel_compare_glitch.raw" else "second"
    assert f"* unpaired: sense rise, event 4, at 135.0500 ns, only in the {run_} run" in proc.stdout
    assert f"* unpaired: sense fall, event 4, at 135.3500 ns, only in the {run_} run" in proc.stdout


@both_orders("channel_compare_a.raw", "channel_dead_fine.raw")
def test_different_onsets_fail(folder, first, second):
    """Four events against six: the runs do not hold the same events."""
    proc = compare(folder, first, second)
    failed(proc)
    assert "onsets in the first run" in proc.stderr


@pytest.mark.parametrize("vector", [GEN.SENSE, GEN.MR, GEN.RCH, GEN.NG, "v(row)", "v(anode)", "i(vspad)", "v(ph)"])
def test_missing_vector_fails(folder, tmp_path, vector):
    made = GEN.compare_run().sample()
    (tmp_path / "a.raw").write_bytes(GEN.raw_bytes(GEN.without(made, vector)))
    failed(run(tmp_path, "compare_crossings", tmp_path / "a.raw", folder / "channel_compare_b.raw"))


@pytest.mark.parametrize("var", ["SIGNOFF_VDD", "SIGNOFF_VEX", "SIGNOFF_ILATCH", "SIGNOFF_TCLK"])
def test_missing_corner_fails(folder, var):
    failed(compare(folder, "channel_compare_a.raw", "channel_compare_b.raw", drop=(var,)))


def test_missing_file_fails(folder):
    failed(compare(folder, "channel_compare_a.raw", "no_such.raw"))
