# ==============================================================================
# test_routed_counter.py        Routed counter, extracted cells and SPEF
# ==============================================================================
import dataclasses
from pathlib import Path

import pytest

from agoring import counter_power, routed_counter
from agoring.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
SPEF = (CASES / "routed_two_nets.spef").read_text()

KIT = {"sky130_fd_sc_hd__inv_1": (("A", "VGND", "VNB", "VPB", "VPWR", "Y"), 2),
       "sky130_fd_sc_hd__conb_1": (("VGND", "VNB", "VPB", "VPWR", "HI", "LO"), 0)}

MAGIC_INVERTER = """\
* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 VPWR Y A VGND
+ VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VPB 0.01774f
.ends
"""


# Extracted cells on the kit's pins
def test_magic_pin_order_becomes_the_kit_order():
    text = routed_counter.cell_library({"sky130_fd_sc_hd__inv_1": MAGIC_INVERTER}, KIT)
    lines = text.splitlines()
    assert ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" in lines
    assert any(line.startswith("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169")
               for line in lines)
    assert counter_power.read_subcircuits(text)["sky130_fd_sc_hd__inv_1"] == KIT[
        "sky130_fd_sc_hd__inv_1"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("+ VNB VPB", "+ VNB"),
    lambda text: text.replace("+ VNB VPB", "+ VNB VPB KAPWR"),
    lambda text: text.replace("+ VNB VPB", "+ VNB VNB VPB"),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text.replace("subckt sky130_fd_sc_hd__inv_1", "subckt sky130_fd_sc_hd__inv_2"),
    lambda text: text + ".subckt other A\n.ends\n",
])
def test_extracted_pins_unlike_the_kit_fail(edit):
    with pytest.raises(SimulationError):
        routed_counter.cell_library({"sky130_fd_sc_hd__inv_1": edit(MAGIC_INVERTER)}, KIT)


def test_extracted_cell_outside_the_kit_fails():
    with pytest.raises(SimulationError, match="no subcircuit"):
        routed_counter.cell_library({"sky130_fd_sc_hd__inv_9": MAGIC_INVERTER}, KIT)


def test_magic_extracts_the_inverter_with_junctions(tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    kit = counter_power.read_subcircuits(
        counter_power.kit_file("spice", "sky130_fd_sc_hd.spice").read_text(errors="replace"))
    text = routed_counter.cell_library(routed_counter.extract_cells(tmp_path, [cell]), kit)
    assert f".subckt {cell} {' '.join(kit[cell][0])}" in text.splitlines()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == kit[cell][1] == 2
    assert all(" ad=" in line and " ps=" in line for line in devices)


def test_cell_without_layout_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        routed_counter.extract_cells(tmp_path, ["sky130_fd_sc_hd__inv_1",
                                                "sky130_fd_sc_hd__nosuch_1"])


def test_one_magic_session_for_every_cell():
    script = routed_counter.extraction_script(["a_1", "b_2"]).splitlines()
    assert script.count("extract all") == 2 and script.count("ext2spice cthresh 0") == 2
    assert "ext2spice -o b_2.spice" in script and script[-1] == "quit -noprompt"


# SPEF
def test_spef_known_answer_in_picofarads():
    spef = routed_counter.read_spef(SPEF)
    assert spef.design == "agoring_counter"
    assert set(spef.farads) == {"_0001_", "state[3]"}
    assert spef.farads["_0001_"] == pytest.approx(1.6132e-15, rel=1e-9)
    assert spef.farads["state[3]"] == pytest.approx(2.5e-16, rel=1e-9)


def test_spef_known_answer_in_femtofarads():
    spef = routed_counter.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert spef.farads["_0001_"] == pytest.approx(1.6132e-18, rel=1e-9)
    assert spef.farads["state[3]"] == pytest.approx(2.5e-19, rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("*C_UNIT 1 PF\n", ""),
    lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 NF"),
    lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT PF"),
    lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 PF\n*C_UNIT 1 FF"),
    lambda text: text[:text.rindex("*END")],
    lambda text: text.replace("*D_NET *2 0.00025", "*D_NET *2 0.0002x5"),
    lambda text: text.replace("*D_NET *2 0.00025", "*D_NET *9 0.00025"),
    lambda text: text.replace("*D_NET *2 0.00025", "*D_NET *1 0.00025"),
    lambda text: text.replace("*D_NET *2 0.00025", "*D_NET *2 -0.00025"),
    lambda text: text.replace("*D_NET *2 0.00025", "*R_NET *2 0.00025"),
    lambda text: text.replace("*RES\n1 *4:Y busy 3.0", "*RES\nbusy 3.0"),
    lambda text: text.replace("*NAME_MAP\n", ""),
    lambda text: text[:text.index("*D_NET")],
])
def test_garbled_spef_fails(edit):
    with pytest.raises(SimulationError):
        routed_counter.read_spef(edit(SPEF))


# Routed netlist
def module(cells=None):
    """clk -> inverter -> _0001_ -> inverter -> state[3] -> inverter -> busy,
    state[3] -> inverter -> count[0], count[1] tied low, and a tie cell
    whose HI reaches no other pin and whose LO is left open."""
    inverter = {"A": {"direction": "input", "bits": [2]},
                "Y": {"direction": "output", "bits": [3]}}
    tie = {"HI": {"direction": "output", "bits": [2]}, "LO": {"direction": "output", "bits": [3]}}

    def gate(kind, **pins):
        return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()}}

    top = {
        "ports": {"clk": {"direction": "input", "bits": [2]},
                  "count": {"direction": "output", "bits": [3, "0"]},
                  "busy": {"direction": "output", "bits": [6]}},
        "cells": cells if cells is not None else {
            "_0100_": gate("sky130_fd_sc_hd__inv_1", A=2, Y=4),
            "_0101_": gate("sky130_fd_sc_hd__inv_1", A=4, Y=5),
            "ring[0].stage": gate("sky130_fd_sc_hd__inv_1", A=5, Y=6),
            "tie$1": gate("sky130_fd_sc_hd__conb_1", HI=7),
            "_0102_": gate("sky130_fd_sc_hd__inv_1", A=5, Y=3)},
        "netnames": {"clk": {"bits": [2]}, "count": {"bits": [3, "0"]}, "busy": {"bits": [6]},
                     "_0001_": {"bits": [4]}, "state[3]": {"bits": [5]}, "net": {"bits": [7]},
                     "$auto$1": {"hide_name": 1, "bits": [4]}},
    }
    return {"agoring_counter": top, "sky130_fd_sc_hd__inv_1": {"ports": inverter},
            "sky130_fd_sc_hd__conb_1": {"ports": tie}}


# port nets of the netlist above, beside the two nets of the SPEF case
PORT_NETS = {"clk": 1e-15, "busy": 2e-15, "count[0]": 4e-15}


def spef_with(*dropped, **extra):
    spef = routed_counter.read_spef(SPEF)
    farads = dict(spef.farads, **PORT_NETS, **extra)
    for name in dropped:
        del farads[name]
    return dataclasses.replace(spef, farads=farads)


def test_routed_subcircuit_known_answer():
    spef = spef_with()
    text, ports, counts, _ = routed_counter.routed_subcircuit(module(), KIT, spef)
    lines = text.splitlines()
    assert ".subckt agoring_counter_cells clk count0 count1 busy vpwr vgnd" in lines
    assert "x_0100_ clk vgnd vgnd vpwr vpwr _0001_ sky130_fd_sc_hd__inv_1" in lines
    assert "xring_0__stage state_3_ vgnd vgnd vpwr vpwr busy sky130_fd_sc_hd__inv_1" in lines
    assert "xtie_1 vgnd vgnd vpwr vpwr net tie_1_LO_open sky130_fd_sc_hd__conb_1" in lines
    assert "cwire__0001_ _0001_ vgnd 1.6132e-15" in lines
    assert "cwire_state_3_ state_3_ vgnd 2.5e-16" in lines
    assert "cwire_clk clk vgnd 1e-15" in lines and "cwire_busy busy vgnd 2e-15" in lines
    assert "cwire_count0 count0 vgnd 4e-15" in lines
    # a constant bit is tied, and a net with one terminal carries no wire
    assert "vtie_count1 count1 vgnd dc 0" in lines
    assert not any(line.startswith("cwire_net ") for line in lines)
    assert [bit.node for bit in ports] == ["clk", "count0", "count1", "busy"]
    assert counts == {"instances": 5, "transistors": 8, "capacitors": 5,
                      "farads": pytest.approx(1.6132e-15 + 2.5e-16 + 7e-15), "nodes": 10}


def test_routed_circuit_for_the_phased_run():
    *_, circuit = routed_counter.routed_subcircuit(module(), KIT, spef_with())
    by_name = {instance.name: instance for instance in circuit.instances}
    assert by_name["x_0100_"].nodes == ("clk", "vgnd", "vgnd", "vpwr", "vpwr", "_0001_")
    assert by_name["x_0100_"].outputs == frozenset({"_0001_"})
    assert by_name["xtie_1"].outputs == frozenset({"net", "tie_1_LO_open"})
    assert circuit.aliases == {"clk": "clk", "count[0]": "count0", "busy": "busy",
                               "_0001_": "_0001_", "state[3]": "state_3_", "net": "net"}
    assert circuit.wires["state_3_"] == 2.5e-16 and circuit.wires["count0"] == 4e-15
    assert circuit.ties == (("count1", "vgnd"),)


def test_spef_net_missing_from_the_netlist_fails():
    with pytest.raises(SimulationError, match="ghost"):
        routed_counter.routed_subcircuit(module(), KIT, spef_with(ghost=1e-15))


def test_spef_net_on_no_cell_fails():
    design = module()
    design["agoring_counter"]["netnames"]["lost"] = {"bits": [9]}
    with pytest.raises(SimulationError, match="lost"):
        routed_counter.routed_subcircuit(design, KIT, spef_with(lost=1e-15))


def test_routed_net_missing_from_the_spef_fails():
    with pytest.raises(SimulationError, match="busy"):
        routed_counter.routed_subcircuit(module(), KIT, spef_with("busy"))


def test_cell_missing_from_the_library_fails():
    cells = module()["agoring_counter"]["cells"]
    cells["_0100_"]["type"] = "sky130_fd_sc_hd__inv_2"
    with pytest.raises(SimulationError, match="inv_2"):
        routed_counter.routed_subcircuit(module(cells), KIT,
                                         spef_with())


def test_open_input_fails():
    cells = module()["agoring_counter"]["cells"]
    del cells["_0101_"]["connections"]["A"]
    with pytest.raises(SimulationError, match="not connected"):
        routed_counter.routed_subcircuit(module(cells), KIT,
                                         spef_with())


def test_colliding_names_fail():
    design = module()
    design["agoring_counter"]["netnames"]["state_3_"] = {"bits": [8]}
    design["agoring_counter"]["cells"]["_0103_"] = {
        "type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [8]}}
    with pytest.raises(SimulationError, match="collide"):
        routed_counter.routed_subcircuit(design, KIT, spef_with(state_3_=1e-15))


# Device sizes
def test_renamed_cell_for_the_size_check():
    text = routed_counter.cell_library({"sky130_fd_sc_hd__inv_1": MAGIC_INVERTER}, KIT)
    renamed = routed_counter.renamed_cell(text, "sky130_fd_sc_hd__inv_1", "inverter_extracted")
    lines = renamed.splitlines()
    assert lines[0] == ".subckt inverter_extracted A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends inverter_extracted" and len(lines) == 5
    with pytest.raises(SimulationError):
        routed_counter.renamed_cell(text, "sky130_fd_sc_hd__inv_2", "other")


# Flow
def test_flow_without_its_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SimulationError, match="FLOW_HOME"):
        routed_counter.route(tmp_path)


def test_flow_without_a_routed_netlist_fails(monkeypatch, tmp_path):
    module = routed_counter.flow_module()
    (tmp_path / "6_final.v").write_text("module agoring_counter; endmodule\n")
    result = module.FlowResult(verilog=tmp_path / "6_final.v", spef=tmp_path / "6_final.spef",
                               violations=0, setup_ns=1.0, hold_ns=0.1, power_w={}, wall_s=1.0,
                               cpu_s=1.0)
    monkeypatch.setattr(module, "run_flow", lambda work: result)
    with pytest.raises(SimulationError, match="6_final.spef"):
        routed_counter.route(tmp_path)
