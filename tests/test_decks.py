"""Every sign-off deck simulates the drawn core, never its blocks one by one.

signoff puts the core's extraction in place of the cell `core` only where a
deck instantiates `core` (design review, S1): a deck, or a level above that a
deck includes, that called sense, quench or recharge directly would simulate
the schematic while the results claimed the extraction. The block decks
(benches/blocks/) test the blocks themselves and are left out.
"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
BLOCKS = {"sense", "quench", "recharge"}
# The levels above the core that decks include (cells/channel*.spice call
# frontend; frontend calls core).
TOPS = ["cells/frontend.spice", "cells/channel.spice", "cells/channel_cosim.spice"]


def instances(text):
    """(line number, instance name, subcircuit) of each X line, continuation
    lines joined; parameters (name=value) after the subcircuit are skipped."""
    found, line, start = [], "", 0
    for number, raw in enumerate(text.splitlines() + [""], 1):
        if raw.startswith("+"):
            line += " " + raw[1:]
            continue
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][0] in "xX" and len(words) > 1:
            found.append((start, words[0], words[-1].lower()))
        line, start = ("" if raw.startswith("*") else raw.split(";")[0]), number
    return found


def direct_calls(path):
    return [(n, name, sub) for n, name, sub in instances(path.read_text()) if sub in BLOCKS]


def sign_off_decks():
    decks = [p for p in (ROOT / "benches").rglob("*") if p.suffix in (".sp", ".inc")
             and "blocks" not in p.relative_to(ROOT / "benches").parts]
    return sorted(decks) + [ROOT / t for t in TOPS]


def test_the_check_finds_a_direct_call():
    """The planted case calls sense and quench one by one, one of them on a
    continuation line: both are found; the core call beside them is not."""
    calls = direct_calls(CASES / "deck_calls_blocks.sp")
    assert [(name, sub) for _, name, sub in calls] == [("xsense", "sense"), ("xquench", "quench")]


@pytest.mark.parametrize("deck", sign_off_decks(), ids=lambda p: str(p.relative_to(ROOT)))
def test_no_deck_calls_the_core_blocks_directly(deck):
    assert direct_calls(deck) == [], f"{deck.relative_to(ROOT)} instantiates a block of the core directly"


def test_the_front_end_calls_the_core():
    subs = [sub for _, _, sub in instances((ROOT / "cells/frontend.spice").read_text())]
    assert "core" in subs
