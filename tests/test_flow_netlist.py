"""flow/yosys_json_to_spice.py on a netlist written by the flow: ports put
in the benches' order (--ports), an unused output pin left open on a net of
its own, and the cases that must fail (a wrong port list, an open input).
Case: tests/cases/flow/netlist_small.json (hand-written)."""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow" / "netlist_small.json"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def convert(tmp_path, case=CASE, ports=None):
    out = tmp_path / "top.spice"
    cmd = [sys.executable, str(ROOT / "flow" / "yosys_json_to_spice.py")]
    if ports is not None:
        cmd += ["--ports", ports]
    cmd += [str(case), str(KIT), "top", str(out)]
    run = subprocess.run(cmd, capture_output=True, text=True)
    return run, (out.read_text() if out.exists() else "")


def subckt_line(text):
    return next(line for line in text.splitlines() if line.startswith(".subckt"))


def test_module_order_without_ports_option(tmp_path):
    run, text = convert(tmp_path)
    assert run.returncode == 0, run.stderr
    assert subckt_line(text).split() == [".subckt", "top", "q", "clk", "d0", "d1", "VDD", "VSS"]


def test_ports_option_sets_the_order_and_an_unused_output_stays_open(tmp_path):
    run, text = convert(tmp_path, ports="clk d0 d1 q")
    assert run.returncode == 0, run.stderr
    assert subckt_line(text).split() == [".subckt", "top", "clk", "d0", "d1", "q", "VDD", "VSS"]
    ff = next(line for line in text.splitlines() if line.startswith("Xff "))
    # kit order: CLK D RESET_B VGND VNB VPB VPWR Q Q_N
    assert ff.split() == ["Xff", "clk", "d0", "d1", "VSS", "VSS", "VDD", "VDD", "q",
                          "nc_0_Q_N", "sky130_fd_sc_hd__dfrbp_1"]


def test_a_wrong_port_list_fails(tmp_path):
    for ports in ("clk d0 q", "clk d0 d1 q q", "clk d0 d1 q rst"):
        run, _ = convert(tmp_path, ports=ports)
        assert run.returncode != 0 and "--ports" in run.stderr


def test_an_open_input_fails(tmp_path):
    design = json.loads(CASE.read_text())
    del design["modules"]["top"]["cells"]["ff"]["connections"]["RESET_B"]
    case = tmp_path / "open_input.json"
    case.write_text(json.dumps(design))
    run, _ = convert(tmp_path, case=case)
    assert run.returncode != 0 and "leaves pin RESET_B open" in run.stderr
