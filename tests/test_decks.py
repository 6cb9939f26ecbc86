"""Every sign-off deck simulates the drawn core, never its blocks one by one,
and its header says what it simulates.

signoff puts the core's extraction in place of the cell `core` only where a
deck instantiates `core` (the design review, S1): a deck, or a level above
that a deck includes, that called sense, quench or recharge directly would
simulate the schematic while the results claimed the extraction. The block
decks (benches/blocks/) test the blocks themselves and are left out.

A deck's header (its leading comment lines) is read against what the deck
includes (the design review, U2: deadfine's header called its logic "the
Yosys netlist" while it ran the flow's netlist after clock-tree synthesis).
A deck that reaches the hold-off logic's netlist names the flow's netlist,
build/holdoff_cts/holdoff.spice, and clock-tree synthesis; one that reaches
the logic through d_cosim says d_cosim; one that reaches the core says that
it is simulated on its extraction.
"""

import pathlib
import tomllib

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


# What a deck reaches through its .include lines, by the file reached. The
# cell holdoff of signoff/channel.toml is the flow's netlist after clock-tree
# synthesis; signoff takes a deck's own definition of a listed cell out and
# simulates the listed one, so the Yosys netlist (build/holdoff/holdoff.spice,
# the same ports) stands for it too.
REACHES = {
    "build/holdoff_cts/holdoff.spice": "flow",
    "build/holdoff/holdoff.spice": "flow",
    "cells/holdoff_cosim.spice": "cosim",
    "cells/core.spice": "core",
}


def reached(path, seen=None):
    """The kinds of REACHES that a deck reaches, following its .include lines
    inside the project (files not in the tree, such as build products or
    files written at run time, are not read)."""
    seen = set() if seen is None else seen
    found = set()
    for raw in path.read_text().splitlines():
        words = raw.split()
        if len(words) < 2 or words[0].lower() not in (".include", ".inc"):
            continue
        target = (path.parent / words[1].strip("'\"")).resolve()
        try:
            name = str(target.relative_to(ROOT))
        except ValueError:
            continue
        if name in REACHES:
            found.add(REACHES[name])
        if target.is_file() and target not in seen:
            seen.add(target)
            found |= reached(target, seen)
    return found


def header(text):
    lines = []
    for raw in text.splitlines():
        if not raw.startswith("*"):
            break
        lines.append(raw.lstrip("* "))
    return " ".join(lines)


def header_problems(head, kinds):
    problems = []
    if "flow" in kinds:
        if "build/holdoff_cts/holdoff.spice" not in head or "clock-tree synthesis" not in head:
            problems.append("does not name the flow's netlist after clock-tree synthesis")
    if "cosim" in kinds and "d_cosim" not in head:
        problems.append("does not say that its logic runs through d_cosim")
    if "core" in kinds and ("core" not in head or "extraction" not in head):
        problems.append("does not say that the core is simulated on its extraction")
    return problems


def test_the_flow_netlist_is_the_listed_logic():
    """The mapping above holds only while signoff/channel.toml's holdoff is
    the flow's netlist after clock-tree synthesis."""
    config = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())
    holdoff = next(c for c in config["cell"] if c["name"] == "holdoff")
    assert holdoff["netlist"] == "build/holdoff_cts/holdoff.spice"


def test_the_header_check_finds_a_stale_header():
    """deadfine's header before the design review's U2: its logic named as
    the Yosys netlist, nothing said of the core's extraction."""
    stale = ("* deadfine: fine-range dead time, onset to re-armed, at 8 event phases a code\n"
             "* The whole channel on transistors (logic: the Yosys netlist of kit cells).\n"
             ".include ../cells/channel.spice\n")
    assert len(header_problems(header(stale), {"flow", "core"})) == 2


def header_decks():
    return [p for p in sign_off_decks() if p.suffix == ".sp" and p.parent.name != "cells"]


@pytest.mark.parametrize("deck", header_decks(), ids=lambda p: str(p.relative_to(ROOT)))
def test_each_header_says_what_the_deck_simulates(deck):
    kinds = reached(deck)
    assert header_problems(header(deck.read_text()), kinds) == [], f"{deck.relative_to(ROOT)}: {kinds}"


def test_the_channel_decks_reach_the_flow_netlist():
    """The include walk itself: the dead-time decks reach the flow's netlist
    and the core, the train the logic through d_cosim; the power-up deck,
    which includes the bench SPAD's device lines alone, the flow's netlist
    and the core."""
    assert reached(ROOT / "benches" / "deadfine.sp") >= {"flow", "core"}
    assert reached(ROOT / "benches" / "energy.sp") >= {"flow", "core"}
    assert reached(ROOT / "benches" / "powerup.sp") >= {"flow", "core"}
    assert reached(ROOT / "benches" / "train.sp") >= {"cosim", "core"}
