import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import seq_netlist  # noqa: E402

RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "seq" / "base"

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
.ends
"""

LEF = """\
MACRO sg13g2_inv_1
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN A
    DIRECTION INPUT ;
  END A
END sg13g2_inv_1
MACRO sg13g2_dfrbpq_1
  PIN Q
    DIRECTION OUTPUT ;
  END Q
  PIN D
    DIRECTION INPUT ;
  END D
END sg13g2_dfrbpq_1
"""

DEF = """\
COMPONENTS 4 ;
    - FILLER_0_0 sg13g2_decap_4 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - _11_ sg13g2_inv_1 + PLACED ( 10 0 ) FS ;
    - count\\[0\\]$_DFF_PP0_ sg13g2_dfrbpq_1 + PLACED ( 20 0 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 30 0 ) N ;
END COMPONENTS
NETS 7 ;
    - CLK ( PIN CLK ) ( count\\[0\\]$_DFF_PP0_ CLK ) ( clkload0 A ) + USE CLOCK ;
    - PD ( PIN PD ) ( _11_ A ) + USE SIGNAL ;
    - UG ( PIN UG ) ( count\\[0\\]$_DFF_PP0_ Q ) + USE SIGNAL
      + ROUTED Metal2 ( 1 2 ) ( 3 * ) ;
    - READY ( PIN READY ) ( count\\[0\\]$_DFF_PP0_ D ) + USE SIGNAL ;
    - CLAMP ( PIN CLAMP ) + USE SIGNAL ;
    - _02_ ( _11_ Y ) ( count\\[0\\]$_DFF_PP0_ RESET_B ) + USE SIGNAL ;
END NETS
"""


def build(text=DEF, kit=KIT):
    components, nets = seq_netlist.read_def(text)
    return seq_netlist.netlist(components, nets, seq_netlist.kit_ports(kit), seq_netlist.outputs(LEF))


def test_every_component_becomes_an_instance_in_the_kit_port_order():
    text, flops = build()
    assert "xFILLER_0_0 VDD VSS sg13g2_decap_4" in text
    assert "x_11_ _02_ PD VDD VSS sg13g2_inv_1" in text
    assert "xcount_0___DFF_PP0_ UG CLK READY _02_ VDD VSS sg13g2_dfrbpq_1" in text
    assert flops == {"count_0": ("xcount_0___DFF_PP0_", "sg13g2_dfrbpq_1")}


def test_an_output_on_no_net_gets_its_own_node():
    text, _ = build()
    assert "xclkload0 clkload0_Y_open CLK VDD VSS sg13g2_inv_1" in text


def test_an_input_on_no_net_fails():
    with pytest.raises(SystemExit, match="pin A of _11_"):
        build(DEF.replace("( _11_ A ) ", ""))


def test_unknown_cell_fails():
    with pytest.raises(SystemExit, match="not in the kit"):
        build(DEF.replace("_11_ sg13g2_inv_1", "_11_ sg13g2_nokit_1"))


def test_missing_section_fails():
    with pytest.raises(SystemExit, match="no NETS section"):
        build(DEF[:DEF.index("NETS 7")])


def test_missing_block_pin_fails():
    with pytest.raises(SystemExit, match="block pins"):
        build(DEF.replace("( PIN CLAMP ) ", ""))


def test_run_state_counts_twelve():
    state = seq_netlist.run_state(12)
    assert [state[f"count_{bit}"] for bit in range(4)] == [0, 0, 1, 1]
    assert state["READY"] == 1 and state["ug_n"] == 1 and "UG" not in state
    assert state["gate_open"] == 1


def test_initial_conditions_hold_the_state_in_both_latches():
    flops = {"READY": ("xREADY__DFF_PP0_", "sg13g2_dfrbpq_1"), "count_0": ("xc", "sg13g2_dfrbpq_1")}
    lines = seq_netlist.initial_conditions(flops, {"READY": 1, "count_0": 0}, "xdut.xseq")
    assert ".ic v(xdut.xseq.xREADY__DFF_PP0_.net5)={vdd}" in lines
    assert ".ic v(xdut.xseq.xREADY__DFF_PP0_.net6)={0}" in lines
    assert ".ic v(xdut.xseq.xc.net5)={0}" in lines
    assert ".ic v(xdut.xseq.xc.net6)={vdd}" in lines


def test_initial_conditions_in_the_flat_macro_join_names():
    lines = seq_netlist.initial_conditions({"READY": ("xREADY__DFF_PP0_", "sg13g2_dfrbpq_1")}, {"READY": 1},
                                           "xdut.xseq", flat=True)
    assert ".ic v(xdut.xseq_xREADY__DFF_PP0__net5)={vdd}" in lines


def test_initial_conditions_refuse_a_register_without_state():
    with pytest.raises(SystemExit, match="registers"):
        seq_netlist.initial_conditions({"READY": ("x", "sg13g2_dfrbpq_1")}, {"count_0": 1}, "xdut.xseq")


def test_built_sequencer_holds_exactly_the_instances_of_the_final_def():
    def_text = (RESULTS / "6_final.def").read_text()
    components, _ = seq_netlist.read_def(def_text)
    spice = (ROOT / "build" / "seq" / "seq.spice").read_text()
    instances = re.findall(r"(?m)^(x\S+)\s", spice)
    assert len(instances) == len(set(instances))
    assert set(instances) == {"x" + seq_netlist.spice_name(name) for name in components}

    # every instance of the flow's final Verilog is among them, so only physical cells are added
    verilog = (RESULTS / "6_final.v").read_text()
    logical = re.findall(r"(?m)^\s*sg13g2_\w+\s+(\\\S+|\S+)\s*\(", verilog)
    assert logical
    assert {name.lstrip("\\") for name in logical} <= {name.replace("\\", "") for name in components}
    assert any(kind.startswith("sg13g2_decap") for kind in components.values())
