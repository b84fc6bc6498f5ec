import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import seq_netlist  # noqa: E402

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
"""


def module():
    return {
        "ports": {"CLK": {}, "PD": {}, "UG": {}, "READY": {}, "CLAMP": {}},
        "netnames": {
            "CLK": {"bits": [2]}, "PD": {"bits": [3]}, "UG": {"bits": [4]}, "READY": {"bits": [5]},
            "CLAMP": {"bits": [9]},
            "$abc$1": {"bits": [6], "hide_name": 1},
        },
        "cells": {
            "$a": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [6]}},
            "$b": {"type": "sg13g2_dfrbpq_1", "connections": {"Q": [4], "CLK": [2], "D": [5], "RESET_B": [6]}},
        },
    }


def test_pins_follow_the_kit_port_order():
    text, flops = seq_netlist.netlist(module(), seq_netlist.kit_ports(KIT))
    assert "x0 n6 PD VDD VSS sg13g2_inv_1" in text
    assert "xUG UG CLK READY n6 VDD VSS sg13g2_dfrbpq_1" in text
    assert flops == {"UG": ("xUG", "sg13g2_dfrbpq_1")}


def test_clock_gate_latch_is_a_register():
    gated = module()
    gated["netnames"] |= {"gate_open": {"bits": [7]}, "gclk": {"bits": [8]}}
    gated["cells"]["$c"] = {"type": "sg13g2_dlhq_1", "connections": {"Q": [7], "D": [5], "GATE": [6]}}
    gated["cells"]["$d"] = {"type": "sg13g2_and2_1", "connections": {"X": [8], "A": [2], "B": [7]}}
    gated["cells"]["$b"]["connections"]["CLK"] = [8]
    text, flops = seq_netlist.netlist(gated, seq_netlist.kit_ports(KIT))
    assert "xgate_open gate_open READY n6 VDD VSS sg13g2_dlhq_1" in text
    assert "x3 gclk CLK gate_open VDD VSS sg13g2_and2_1" in text
    assert "xUG UG gclk READY n6 VDD VSS sg13g2_dfrbpq_1" in text
    assert flops == {"UG": ("xUG", "sg13g2_dfrbpq_1"), "gate_open": ("xgate_open", "sg13g2_dlhq_1")}


def test_unknown_cell_fails():
    broken = module()
    broken["cells"]["$a"]["type"] = "sg13g2_nokit_1"
    with pytest.raises(SystemExit, match="not in the kit"):
        seq_netlist.netlist(broken, seq_netlist.kit_ports(KIT))


def test_unconnected_pin_fails():
    broken = module()
    del broken["cells"]["$b"]["connections"]["D"]
    with pytest.raises(SystemExit, match="pin D"):
        seq_netlist.netlist(broken, seq_netlist.kit_ports(KIT))


def test_run_state_counts_twelve():
    state = seq_netlist.run_state(12)
    assert [state[f"count_{bit}"] for bit in range(4)] == [0, 0, 1, 1]
    assert state["READY"] == 1 and state["ug_n"] == 1 and "UG" not in state
    assert state["gate_open"] == 1


def test_initial_conditions_hold_the_state_in_both_latches():
    flops = {"READY": ("xREADY", "sg13g2_dfrbpq_1"), "UG": ("xUG", "sg13g2_dfrbpq_1")}
    lines = seq_netlist.initial_conditions(flops, {"READY": 1, "UG": 0}, "xdut.xseq")
    assert ".ic v(xdut.xseq.xREADY.net5)={vdd}" in lines
    assert ".ic v(xdut.xseq.xREADY.net6)={0}" in lines
    assert ".ic v(xdut.xseq.xUG.net5)={0}" in lines
    assert ".ic v(xdut.xseq.xUG.net2)={vdd}" in lines


def test_state_of_other_registers_fails():
    with pytest.raises(SystemExit, match="differ"):
        seq_netlist.initial_conditions({"READY": ("xREADY", "sg13g2_dfrbpq_1")}, {"UG": 0}, "xdut.xseq")


def test_latch_holds_the_state_in_its_loop():
    lines = seq_netlist.initial_conditions({"gate_open": ("xgate_open", "sg13g2_dlhq_1")}, {"gate_open": 1}, "xdut.xseq")
    assert ".ic v(xdut.xseq.xgate_open.qint)={vdd}" in lines
    assert ".ic v(xdut.xseq.xgate_open.qint_b)={0}" in lines


def test_register_of_unknown_storage_fails():
    with pytest.raises(SystemExit, match="storage nodes"):
        seq_netlist.initial_conditions({"UG": ("xUG", "sg13g2_sdfbbp_1")}, {"UG": 0}, "xdut.xseq")
