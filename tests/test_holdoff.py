"""Tests of the hold-off logic: its directed bench, its transistor-view netlist
and the build's message when a tool is missing.

The bench and the netlist are built through make (mk/logic.mk); the tests of
a missing tool build into a scratch folder, with a PATH that lacks the tool.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "holdoff" / "holdoff.spice"
COSIM = ROOT / "cells" / "holdoff_cosim.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PORTS = ("clk rst_n sense dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 "
         "coarse off rch mr dead hold VDD VSS").split()
POWER = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}


def make(*args, env=None, use_top=True):
    """Run make at the project root: through the top Makefile when it exists
    (it includes mk/*.mk), else through mk/logic.mk alone."""
    cmd = ["make", "-C", str(ROOT)]
    if not (use_top and (ROOT / "Makefile").exists()):
        cmd += ["-f", "mk/logic.mk"]
    return subprocess.run(cmd + list(args), capture_output=True, text=True,
                          env=env, timeout=600)


def read_spice_lines(path):
    """Lines with continuations joined, comments dropped."""
    text = Path(path).read_text().replace("\n+", " ")
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")]


def kit_pin_orders():
    orders = {}
    for line in read_spice_lines(KIT_SPICE):
        w = line.split()
        if w[0].lower() == ".subckt":
            orders[w[1]] = w[2:]
    return orders


@pytest.fixture(scope="module")
def netlist():
    result = make("logic")
    assert result.returncode == 0, result.stdout + result.stderr
    return NETLIST


def test_bench_reports_no_failure():
    result = make("logic-tb")
    out = result.stdout
    figures = dict(re.findall(r"^(checks|failures|reset_failures) = (\d+)$", out, re.M))
    assert set(figures) == {"checks", "failures", "reset_failures"}, out + result.stderr
    assert int(figures["checks"]) > 100
    assert int(figures["failures"]) == 0, out
    assert int(figures["reset_failures"]) == 0, out
    assert result.returncode == 0, out + result.stderr


def test_netlist_header_and_ports(netlist):
    first = netlist.read_text().splitlines()[0]
    assert first.startswith("*") and "generated" in first and "yosys_json_to_spice.py" in first
    lines = read_spice_lines(netlist)
    subckts = [l.split() for l in lines if l.lower().startswith(".subckt")]
    assert len(subckts) == 1, "the netlist must hold one subcircuit and no kit copies"
    assert subckts[0][1] == "holdoff"
    assert subckts[0][2:] == PORTS


def test_netlist_only_kit_cells_with_kit_pin_order(netlist):
    orders = kit_pin_orders()
    body = [l.split() for l in read_spice_lines(netlist) if not l.startswith(".")]
    assert body, "no instances"
    for words in body:
        assert words[0].upper().startswith("X"), words
        cell, nodes = words[-1], words[1:-1]
        assert cell.startswith("sky130_fd_sc_hd__"), cell
        assert not re.search(r"probe|lpflow", cell), cell
        assert cell in orders, cell
        pins = orders[cell]
        assert len(nodes) == len(pins), words
        for pin, node in zip(pins, nodes):
            if pin in POWER:
                assert node == POWER[pin], (words, pin)


CTS_NETLIST = ROOT / "build" / "holdoff_cts" / "holdoff.spice"


def test_only_the_clock_gate_sees_the_free_clock(netlist):
    only_the_clock_gate_sees_the_free_clock(netlist)


def test_only_the_clock_gate_sees_the_free_clock_after_the_flow():
    """The same on the flow's netlist after clock-tree synthesis (the
    transistor benches' view), built by `make flow-netlist` (make all)."""
    assert CTS_NETLIST.is_file(), f"{CTS_NETLIST} is missing: run make flow-netlist"
    only_the_clock_gate_sees_the_free_clock(CTS_NETLIST)


def only_the_clock_gate_sees_the_free_clock(netlist):
    orders = kit_pin_orders()
    body = [l.split() for l in read_spice_lines(netlist) if not l.startswith(".")]
    on_clk = [w for w in body if "clk" in w[1:-1]]
    assert len(on_clk) == 1, [w[0] + " " + w[-1] for w in on_clk]
    words = on_clk[0]
    assert words[-1] in ("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4"), words[-1]
    pins = orders[words[-1]]
    assert pins[words[1:-1].index("clk")] == "CLK"


def test_cosim_view_has_the_netlist_ports():
    lines = read_spice_lines(COSIM)
    subckt = [l.split() for l in lines if l.lower().startswith(".subckt")]
    assert len(subckt) == 1 and subckt[0][1] == "holdoff_cosim"
    assert subckt[0][2:] == PORTS
    text = COSIM.read_text()
    assert "$ROOT/build/holdoff/holdoff.vvp" in text
    assert 'simulation="ivlng"' in text


def path_without(tmp_path, tool):
    """A PATH of one folder linking every program on PATH except `tool`."""
    shim = tmp_path / f"bin_without_{tool}"
    shim.mkdir()
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        if not folder or not os.path.isdir(folder):
            continue
        for entry in os.scandir(folder):
            if entry.name == tool or (shim / entry.name).exists():
                continue
            if entry.is_file() and os.access(entry.path, os.X_OK):
                (shim / entry.name).symlink_to(entry.path)
    assert not (shim / tool).exists()
    return str(shim)


@pytest.mark.parametrize("tool", ["yosys", "iverilog"])
def test_make_names_a_missing_tool(tmp_path, tool):
    env = dict(os.environ, PATH=path_without(tmp_path, tool))
    build = tmp_path / "build"
    result = make("logic", f"LOGIC_BUILD={build}", f"PYTHON={sys.executable}",
                  env=env, use_top=False)
    assert result.returncode != 0
    assert f"'{tool}' not found" in result.stderr, result.stdout + result.stderr


def test_bench_fails_when_it_cannot_run(tmp_path):
    """make logic-bench (the sign-off bench logicbench) exits non-zero, naming
    the tool, when the simulator is missing: a bench that did not run is no
    figure."""
    env = dict(os.environ, PATH=path_without(tmp_path, "vvp"))
    build = tmp_path / "build"
    result = make("logic-bench", f"LOGIC_BUILD={build}", f"PYTHON={sys.executable}",
                  env=env, use_top=False)
    assert result.returncode != 0
    assert "'vvp' not found" in result.stderr, result.stdout + result.stderr
    assert not re.search(r"^failures = ", result.stdout, re.M), result.stdout


def test_bench_fails_on_a_truncated_run(tmp_path):
    """A bench object that stops before printing its figures fails
    make logic-bench."""
    build = tmp_path / "build"
    build.mkdir()
    # a vvp program that prints one figure and ends
    src = tmp_path / "short.sv"
    src.write_text('module short; initial begin $display("checks = 5"); $finish; end endmodule\n')
    subprocess.run(["iverilog", "-g2012", "-o", str(build / "holdoff_tb.vvp"), str(src)], check=True)
    # newer than its sources, so make runs it as it is
    os.utime(build / "holdoff_tb.vvp", (2**31 - 10, 2**31 - 10))
    result = make("logic-bench", f"LOGIC_BUILD={build}", use_top=False)
    assert result.returncode != 0
    assert "printed no 'failures'" in result.stderr, result.stdout + result.stderr


def test_static_timing_slack_non_negative():
    """OpenSTA (flow/sta.tcl, `make logic-sta`): 2 ns clock propagated through
    the clock gates, asynchronous inputs as false paths; setup (and recovery)
    and hold (and removal) slack at tt, ss_100C_1v60, ss_n40C_1v60 and
    ff_100C_1v95 must all be non-negative."""
    result = make("logic-sta")
    out = result.stdout + result.stderr
    corners = re.findall(r"^corner = (\S+)$", out, re.M)
    setup = [float(v) for v in re.findall(r"^setup_slack_ns = (\S+)$", out, re.M)]
    hold = [float(v) for v in re.findall(r"^hold_slack_ns = (\S+)$", out, re.M)]
    assert corners == ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_100C_1v95"], out
    assert len(setup) == len(hold) == 4, out
    for corner, s, h in zip(corners, setup, hold):
        assert s >= 0, f"{corner}: setup slack {s} ns\n{out}"
        assert h >= 0, f"{corner}: hold slack {h} ns\n{out}"
    assert result.returncode == 0, out


OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "GCLK", "HI", "LO"}
SEQUENTIAL = ("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__dl", "sky130_fd_sc_hd__sdf")


def gate_fan_in_flops(netlist):
    """The flops in the combinational fan-in of u_cg_main's GATE: (cell, CLK net)."""
    orders = kit_pin_orders()
    cells, driver = {}, {}
    for w in (l.split() for l in read_spice_lines(netlist) if not l.startswith(".")):
        pins = dict(zip(orders[w[-1]], w[1:-1]))
        cells[w[0]] = (w[-1], pins)
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                driver[net] = w[0]
    main = [name for name, (kind, pins) in cells.items() if kind.startswith("sky130_fd_sc_hd__dlclkp") and pins["CLK"] == "clk"]
    assert len(main) == 1, main
    flops, seen, todo = [], set(), [cells[main[0]][1]["GATE"]]
    while todo:
        net = todo.pop()
        if net in seen or net not in driver:
            continue                                   # a port (asynchronous input) or done
        seen.add(net)
        kind, pins = cells[driver[net]]
        if kind.startswith(SEQUENTIAL):
            flops.append((driver[net], pins.get("CLK")))
        else:
            todo += [n for p, n in pins.items() if p not in OUTPUT_PINS and p not in ("VGND", "VNB", "VPB", "VPWR")]
    return flops


def test_every_flop_feeding_the_main_gate_is_on_gclk_g(netlist):
    """Design review V1 (the force-off stage): every timed input of the main
    clock gate's GATE is launched from gclk_g (s2n, armed_q and the held-off
    mask hm, hmn), none from a gated clock below it. On the Yosys netlist,
    whose clock nets carry the RTL's names (the flow's tree renames them)."""
    flops = gate_fan_in_flops(netlist)
    assert len(flops) >= 4, flops
    assert all(clk == "gclk_g" for _, clk in flops), flops
