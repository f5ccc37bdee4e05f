"""Controller SPICE writer tests."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("ctrl_to_spice", ROOT / "scripts" / "ctrl_to_spice.py")
ctrl_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_to_spice)

KIT_TEXT = """\
* cells in the kit's form
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB
+ VPWR Y
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends

.subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 A SLEEP VGND VNB VPB VPWR X
.ends
"""

FLOP_PINS = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}


def tiny_module():
    """Two flops, a nor gate and a tie cell, with connections listed out of the kit's order."""
    return {
        "ports": {
            "clk": {"direction": "input", "bits": [2]},
            "rst_n": {"direction": "input", "bits": [3]},
            "d": {"direction": "input", "bits": [4, 5]},
            "q": {"direction": "output", "bits": [6, 7]},
        },
        "cells": {
            "_10_": {"type": "sky130_fd_sc_hd__dfrtp_1", "port_directions": FLOP_PINS,
                     "connections": {"Q": [6], "RESET_B": [3], "D": [8], "CLK": [2]}},
            "_9_": {"type": "sky130_fd_sc_hd__dfrtp_1", "port_directions": FLOP_PINS,
                    "connections": {"Q": [7], "D": [9], "CLK": [2], "RESET_B": [11]}},
            "_2_": {"type": "sky130_fd_sc_hd__nor2_1", "port_directions": {"A": "input", "B": "input", "Y": "output"},
                    "connections": {"Y": [8], "B": [5], "A": [4]}},
            "\\u_tie.cell": {"type": "sky130_fd_sc_hd__conb_1", "port_directions": {"HI": "output", "LO": "output"},
                             "connections": {"HI": [11]}},
        },
        "netnames": {
            "\\state[1]": {"hide_name": 0, "bits": [9]},
            "$abc$12$n8": {"hide_name": 1, "bits": [8]},
            "\\tie_hi": {"hide_name": 0, "bits": [11]},
            "clk": {"hide_name": 0, "bits": [2]},
        },
    }


def convert(module):
    orders = ctrl_to_spice.read_pin_orders(KIT_TEXT)
    text, ports = ctrl_to_spice.to_spice(module, orders, "tiny", ["* Tiny"])
    return text, ports


def instance(text, name):
    found = [line for line in text.splitlines() if line.startswith(name + " ")]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0].split()


def test_reads_pin_orders_with_continuation():
    print("pin orders: plain and continued .subckt lines")
    orders = ctrl_to_spice.read_pin_orders(KIT_TEXT)
    assert orders["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert orders["sky130_fd_sc_hd__nor2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_subckt_ports_follow_declared_order():
    print("ports: declared order, buses split lowest bit first, supplies last")
    text, ports = convert(tiny_module())
    assert ports == ["clk", "rst_n", "d0", "d1", "q0", "q1", "vdd", "vss"]
    assert ".subckt tiny clk rst_n d0 d1 q0 q1 vdd vss" in text.splitlines()
    assert text.rstrip().endswith(".ends tiny")


def test_instance_pins_follow_kit_order():
    print("instances: nets in the kit's pin order, supplies on vdd and vss")
    text, _ = convert(tiny_module())
    assert instance(text, "x_10_") == ["x_10_", "clk", "n8", "rst_n", "vss", "vss", "vdd", "vdd", "q0", "sky130_fd_sc_hd__dfrtp_1"]
    assert instance(text, "x_2_") == ["x_2_", "d0", "d1", "vss", "vss", "vdd", "vdd", "n8", "sky130_fd_sc_hd__nor2_1"]


def test_net_names_are_plain_words():
    print("names: no brackets, backslashes or dots")
    text, _ = convert(tiny_module())
    assert instance(text, "x_9_")[2] == "state1"
    assert instance(text, "x_9_")[3] == "tie_hi"
    tie = instance(text, "xu_tie_cell")
    assert tie[5:7] == ["tie_hi", "u_tie_cell_lo_open"]
    assert not re.search(r"[\[\]\\]", text)


def test_instances_sorted_by_number():
    print("order: _2_ before _9_ before _10_")
    text, _ = convert(tiny_module())
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert names == ["x_2_", "x_9_", "x_10_", "xu_tie_cell"]


def test_wire_load_follows_the_loads_of_each_net():
    print("ctrl_to_spice: 0.7 fF a net and 0.9 fF a load, clk on two flops, an output port on none")
    text, _ = convert(tiny_module())
    wires = {words[1]: words[3] for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("cwire_")}
    assert wires["clk"] == "2.50f"
    assert wires["rst_n"] == "1.60f" and wires["d0"] == "1.60f" and wires["tie_hi"] == "1.60f"
    assert wires["q0"] == "0.70f"
    assert all(line.split()[2] == "vss" for line in text.splitlines() if line.startswith("cwire_"))


def test_rejects_unmapped_cell():
    print("errors: an unmapped Yosys cell")
    module = tiny_module()
    module["cells"]["_9_"]["type"] = "$_DFF_PN0_"
    with pytest.raises(ctrl_to_spice.ConversionError, match="not a sky130_fd_sc_hd cell"):
        convert(module)


def test_rejects_dont_use_cell():
    print("errors: an lpflow cell")
    module = tiny_module()
    module["cells"]["_2_"] = {"type": "sky130_fd_sc_hd__lpflow_isobufsrc_1",
                              "port_directions": {"A": "input", "SLEEP": "input", "X": "output"},
                              "connections": {"A": [4], "SLEEP": [5], "X": [8]}}
    with pytest.raises(ctrl_to_spice.ConversionError, match="not to be used"):
        convert(module)


def test_rejects_constant_and_open_input():
    print("errors: a constant on a pin, and an input left open")
    module = tiny_module()
    module["cells"]["_2_"]["connections"]["B"] = ["0"]
    with pytest.raises(ctrl_to_spice.ConversionError, match="constant"):
        convert(module)
    module = tiny_module()
    del module["cells"]["_2_"]["connections"]["B"]
    with pytest.raises(ctrl_to_spice.ConversionError, match="input B"):
        convert(module)


def test_rejects_two_ports_on_one_net():
    print("errors: two ports that are one net")
    module = tiny_module()
    module["ports"]["q"]["bits"] = [6, 6]
    with pytest.raises(ctrl_to_spice.ConversionError, match="one net"):
        convert(module)


def test_rejects_kit_text_without_cells():
    print("errors: a kit SPICE with no .subckt")
    with pytest.raises(ctrl_to_spice.ConversionError, match="no .subckt"):
        ctrl_to_spice.read_pin_orders("* garbled\nX1 a b c\n")


def test_committed_copy_has_macro_ports():
    print("committed copy: header and the macro's port order")
    text = (ROOT / "cells" / "kaoret_ctrl.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert "Generated by scripts/ctrl_to_spice.py from rtl/kaoret_ctrl.sv" in lines[1]
    joined = re.sub(r"\n\+", " ", text)
    subckt = next(line for line in joined.splitlines() if line.startswith(".subckt"))
    assert subckt.split()[2:] == ctrl_to_spice.EXPECTED_PORTS


def test_committed_copy_gates_the_data_and_state_clocks():
    print("committed copy: din_q flops on the write gate's clock, the state on the sequencer gate's, the rest on clk")
    text = (ROOT / "cells" / "kaoret_ctrl.sp").read_text()
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    gates = {words[2]: words for words in instances if words[-1].startswith("sky130_fd_sc_hd__dlclkp_")}
    assert sorted(gates) == ["state_busy", "write_accept"]
    assert all(words[1] == "clk" for words in gates.values())
    flops = {words[-2]: words[1] for words in instances if words[-1].startswith("sky130_fd_sc_hd__df")}
    for bit in range(16):
        assert flops[f"din_q{bit}"] == gates["write_accept"][-2]
    assert flops["state0"] == flops["state1"] == gates["state_busy"][-2]
    assert flops["addr_q0"] == flops["we_q"] == flops["access"] == "clk"
    assert len(flops) == 24
