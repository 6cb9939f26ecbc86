#!/usr/bin/env python3
"""Turn Yosys's JSON netlist of a block mapped to sky130_fd_sc_hd into one
SPICE subcircuit of kit-cell instances.

Usage: yosys_json_to_spice.py [--ports "P1 P2 ..."] NETLIST.json KIT.spice TOP OUT.spice

- Ports keep the module's order, or the order given by --ports (flattened
  names; it must name every port once and nothing else: a netlist written by
  a place-and-route tool need not keep the RTL's order); bus bits are
  flattened to plain names (dly[3] -> dly3); VDD and VSS are appended.
- Each instance lists its pins in the order of the kit's own subcircuit (read
  from KIT.spice), with VGND and VNB on VSS and VPB and VPWR on VDD.
- Only sky130_fd_sc_hd__ cells are accepted; a constant on a pin, a net named
  twice as a port, or a pin the kit cell lacks is an error, so a wrong netlist
  never reaches a simulator (only an output pin may stay open, on a net of its
  own: a tie cell's unused side, a flop's unused Q_N, a clock-tree dummy
  load's output). The kit's subcircuits are not copied.
"""
import json
import os
import re
import sys

POWER = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
PREFIX = "sky130_fd_sc_hd__"
# Outputs a netlist may leave unconnected (the tie cell's unused side).
OPTIONAL_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}


def kit_pin_orders(path):
    """Pin order of every .subckt in the kit's SPICE file."""
    orders = {}
    with open(path) as f:
        text = f.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def flat(name):
    """dly[3] -> dly3; other odd characters -> _ (SPICE node names)."""
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def direction(design, cell, ctype, pin):
    """A cell pin's direction: from the instance, else from the kit cell's
    own (black-box) module that Yosys read from the Liberty."""
    if pin in cell.get("port_directions", {}):
        return cell["port_directions"][pin]
    port = design["modules"].get(ctype, {}).get("ports", {}).get(pin, {})
    return port.get("direction")


def main(argv):
    order = None
    if len(argv) >= 3 and argv[1] == "--ports":
        order = argv[2].split()
        argv = argv[:1] + argv[3:]
    if len(argv) != 5:
        sys.exit(__doc__)
    src, kit, top, out = argv[1:]
    design = json.load(open(src))
    module = design["modules"][top]
    orders = kit_pin_orders(kit)

    # Net names: ports first, then public wires, then n<id>.
    names = {}
    ports = []
    for pname, port in module["ports"].items():
        bits = port["bits"]
        for i, bit in enumerate(bits):
            label = flat(pname) if len(bits) == 1 else flat(f"{pname}[{i}]")
            if not isinstance(bit, int):
                sys.exit(f"{src}: port {label} is tied to a constant")
            if bit in names:
                sys.exit(f"{src}: ports {names[bit]} and {label} share a net")
            names[bit] = label
            ports.append(label)
    if order is not None:
        if sorted(order) != sorted(ports) or len(set(order)) != len(order):
            sys.exit(f"{src}: --ports names {sorted(order)}, the module has "
                     f"{sorted(ports)}")
        ports = order
    taken = set(names.values()) | {"VDD", "VSS"}
    for wname, wire in sorted(module["netnames"].items()):
        if wire.get("hide_name", 0):
            continue
        bits = wire["bits"]
        for i, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            label = flat(wname) if len(bits) == 1 else flat(f"{wname}[{i}]")
            if label in taken:
                continue
            names[bit] = label
            taken.add(label)

    def net(bit):
        if not isinstance(bit, int):
            raise ValueError(f"constant {bit!r} on a cell pin: map it to a tie cell")
        return names.setdefault(bit, f"n{bit}")

    lines = []
    counts = {}
    for idx, (iname, cell) in enumerate(sorted(module["cells"].items())):
        ctype = cell["type"]
        if not ctype.startswith(PREFIX) or ctype not in orders:
            sys.exit(f"{src}: cell {iname} is {ctype}, not a kit cell")
        conns = cell["connections"]
        unknown = set(conns) - set(orders[ctype])
        if unknown:
            sys.exit(f"{src}: {ctype} has no pin {sorted(unknown)}")
        pins = []
        for pin in orders[ctype]:
            if pin in POWER:
                pins.append(POWER[pin])
            elif conns.get(pin):
                (bit,) = conns[pin]
                pins.append(net(bit))
            elif (pin in OPTIONAL_OUTPUTS.get(ctype, ())
                  or direction(design, cell, ctype, pin) == "output"):
                pins.append(f"nc_{idx}_{pin}")
            else:
                sys.exit(f"{src}: {iname} ({ctype}) leaves pin {pin} open")
        label = flat(iname) if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", iname) else str(idx)
        lines.append(f"X{label} {' '.join(pins)} {ctype}")
        counts[ctype] = counts.get(ctype, 0) + 1

    version = design.get("creator", "Yosys")
    with open(out, "w") as f:
        f.write(f"* {top}: generated by flow/yosys_json_to_spice.py from {src} "
                f"({version}); do not edit\n")
        f.write("* kit cells: " + ", ".join(f"{k[len(PREFIX):]} {v}"
                                            for k, v in sorted(counts.items())) + "\n")
        # The kit's own cell netlists, so that the file runs as it is (a
        # simulator that supplies the kit cells itself keeps its first copy).
        f.write(f".include {os.path.abspath(kit)}\n")
        f.write(f".subckt {top} {' '.join(ports)} VDD VSS\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {top}\n")


if __name__ == "__main__":
    main(sys.argv)
