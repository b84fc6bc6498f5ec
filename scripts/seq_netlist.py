#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

PORT_ORDER = ["CLK", "PD", "UG", "READY", "CLAMP"]
SUPPLIES = ["VDD", "VSS"]
# storage nodes of each register cell that hold Q (true) or its complement, with D equal to Q in the run state
FLOP_NODES = {"net5": True, "net4": True, "net6": False, "net2": False, "net1": False, "Db": False}
LATCH_NODES = {"qint": True, "qint_b": False, "Db": False}
STORAGE_NODES = {
    "sg13g2_dfrbpq_1": FLOP_NODES,
    "sg13g2_dfrbp_1": FLOP_NODES,
    "sg13g2_dlhq_1": LATCH_NODES,
    "sg13g2_dllrq_1": LATCH_NODES,
}


def kit_ports(spice_text):
    """{cell: [ports in order]} from the kit's .subckt lines."""
    found = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text):
        found[match[1]] = match[2].split()
    return found


def outputs(lef_text):
    """{cell: {output pins}} from the kit's LEF."""
    found = {}
    for macro in re.finditer(r"(?ms)^MACRO\s+(\S+)(.*?)^END\s+\1\b", lef_text):
        pins = re.findall(r"(?ms)^\s*PIN\s+(\S+)\s(.*?)^\s*END\s+\1\b", macro[2])
        found[macro[1]] = {pin for pin, body in pins if re.search(r"DIRECTION\s+OUTPUT", body)}
    return found


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))


def section(text, name):
    match = re.search(rf"^{name}\s+\d+\s*;(.*?)^END {name}\b", text, re.S | re.M)
    if not match:
        raise SystemExit(f"seq_netlist: the DEF has no {name} section")
    return [statement.strip() for statement in match[1].split(";") if statement.strip()]


def read_def(text):
    """Components {instance: cell}, in the DEF's order, and nets {net: [(instance or PIN, pin)]}."""
    components = {}
    for statement in section(text, "COMPONENTS"):
        words = statement.split()
        if words[0] != "-" or len(words) < 3:
            raise SystemExit(f"seq_netlist: unreadable component '{statement[:60]}'")
        components[words[1]] = words[2]
    nets = {}
    for statement in section(text, "NETS"):
        head = statement.split("+", 1)[0].split()
        if head[0] != "-" or len(head) < 2:
            raise SystemExit(f"seq_netlist: unreadable net '{statement[:60]}'")
        pins = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", statement.split("+", 1)[0])
        nets[head[1]] = pins
    return components, nets


def netlist(components, nets, ports, driven):
    """The sequencer subcircuit with every instance of the routed block, fill and decap cells too. An
    output on no net (the clock tree's load inverters) gets a node of its own."""
    pin_net = {}
    for net, pins in nets.items():
        for instance, pin in pins:
            if instance != "PIN":
                pin_net[(instance, pin)] = spice_name(net)
    ports_seen = {pin for pins in nets.values() for instance, pin in pins if instance == "PIN"}
    if ports_seen != set(PORT_ORDER):
        raise SystemExit(f"seq_netlist: block pins {sorted(ports_seen)}, expected {PORT_ORDER}")

    lines = [".subckt seq " + " ".join(PORT_ORDER + SUPPLIES)]
    flops = {}
    names = set()
    for instance, kind in components.items():
        if kind not in ports:
            raise SystemExit(f"seq_netlist: cell {kind} is not in the kit's SPICE library")
        name = "x" + spice_name(instance)
        if name in names:
            raise SystemExit(f"seq_netlist: two instances are both written {name}")
        names.add(name)
        nodes = []
        for port in ports[kind]:
            if port in SUPPLIES:
                nodes.append(port)
            elif (instance, port) in pin_net:
                nodes.append(pin_net[(instance, port)])
            elif port in driven.get(kind, ()):
                nodes.append(f"{spice_name(instance)}_{port}_open")
            else:
                raise SystemExit(f"seq_netlist: pin {port} of {instance} ({kind}) is on no net")
        lines.append(" ".join([name, *nodes, kind]))
        if kind in STORAGE_NODES:
            flops[spice_name(instance.split("$")[0]).strip("_")] = (name, kind)
    lines.append(".ends seq")
    return "\n".join(lines) + "\n", flops


def run_state(cycles):
    """Register values once the wake-up has ended: released, clock gate open, count saturated, UG low (ug_n
    high), READY high."""
    width = max(1, (cycles).bit_length())
    state = {"release_sync_0": 1, "release_sync_1": 1, "gate_open": 1, "ug_n": 1, "READY": 1}
    state |= {f"count_{bit}": (cycles >> bit) & 1 for bit in range(width)}
    return state


def initial_conditions(flops, state, prefix, flat=False):
    """.ic lines of each register's storage nodes, under prefix in the hierarchy, or in a flat extraction of the
    level above, where x1/n is named x1_n."""
    if set(flops) != set(state):
        raise SystemExit(f"seq_netlist: registers {sorted(flops)} differ from the run state {sorted(state)}")
    joint = "_" if flat else "."
    lines = []
    for register, (instance, kind) in sorted(flops.items()):
        for node, true in STORAGE_NODES[kind].items():
            level = "vdd" if bool(state[register]) == true else "0"
            lines.append(f".ic v({prefix}{joint}{instance}{joint}{node})={{{level}}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("def_file", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("kit_lef", type=Path)
    parser.add_argument("--spice", type=Path, required=True)
    parser.add_argument("--ic", type=Path, required=True)
    parser.add_argument("--ic-flat", type=Path, required=True)
    parser.add_argument("--prefix", default="xdut.xseq")
    parser.add_argument("--cycles", type=int, default=12)
    args = parser.parse_args()

    components, nets = read_def(args.def_file.read_text())
    text, flops = netlist(components, nets, kit_ports(args.kit_spice.read_text()),
                          outputs(args.kit_lef.read_text()))
    args.spice.write_text(f"* generated by scripts/seq_netlist.py from the stock flow's {args.def_file.name}\n"
                          + text)
    args.ic.write_text("* generated by scripts/seq_netlist.py: the sequencer's run state\n"
                       + initial_conditions(flops, run_state(args.cycles), args.prefix))
    args.ic_flat.write_text("* generated by scripts/seq_netlist.py: the sequencer's run state in the extracted macro\n"
                            + initial_conditions(flops, run_state(args.cycles), args.prefix, flat=True))


if __name__ == "__main__":
    sys.exit(main())
