import re

import pytest

from benches import macro_sleep
from kaoret import nodes, supplies
from kaoret.errors import KaoretError
from kaoret.stimulus import held_sources

SETTLED_MV = 432.1


def deck_lines():
    return macro_sleep.deck(SETTLED_MV).splitlines()


def evaluate(text, asleep, data, vdd=1.8):
    """Value of a deck's level, a number or a braced expression of vdd, asleep and data."""
    return float(eval(text.strip("{}"), {}, {"vdd": vdd, "asleep": asleep, "data": data}))


def guides(lines, kind):
    """{node: level text} of every .ic or .nodeset line."""
    found = {}
    for line in lines:
        if match := re.match(rf"^\.{kind} v\((\S+)\)=(\S+)$", line):
            found[match.group(1)] = match.group(2)
    return found


def instance_of(q_net):
    """(instance, kit cell) of the controller flip-flop that drives q_net, read from cells/kaoret_ctrl.sp."""
    text = (nodes.ROOT / "cells" / "kaoret_ctrl.sp").read_text()
    match = re.search(rf"^(x\S+) .* {q_net} (sky130_fd_sc_hd__df\w+)$", text, re.M)
    return match.group(1), match.group(2)


@pytest.mark.parametrize("asleep, data", [(1, 0), (1, 1), (0, 0), (0, 1)])
def test_deck_guides_the_registers_of_each_state(bench_folder, asleep, data):
    print(f"macro sleep: asleep {asleep}, data {data}, every register's Q guided to its state and its slave node held to match")
    lines = deck_lines()
    ics, nodesets = guides(lines, "ic"), guides(lines, "nodeset")
    intended = macro_sleep.registers(asleep, data)
    checked = 0
    for net, path in macro_sleep.controller_paths().items():
        instance, cell = instance_of(net)
        q = evaluate(nodesets[path], asleep, data)
        slave = evaluate(ics[f"xdut.xctrl.{instance}.{macro_sleep.SLAVES[cell][0]}"], asleep, data)
        assert q == pytest.approx(1.8 * intended[net])
        assert slave == pytest.approx(1.8 - q)
        checked += 1
    assert checked == 24


def test_sleep_and_idle_states_are_the_intended_ones():
    print("macro sleep: asleep state 01 with the footer gate low and the kick line high; idle state 00 the reverse; din_q follows the data")
    sleep, idle = macro_sleep.registers(1, 1), macro_sleep.registers(0, 0)
    assert [sleep[net] for net in ("state0", "state1", "access", "we_q")] == [1, 0, 0, 1]
    assert [idle[net] for net in ("state0", "state1", "access", "we_q")] == [0, 0, 0, 1]
    assert [macro_sleep.role_bit(role, 1, 1) for _, role in macro_sleep.DRIVEN.values()] == [0, 1]
    assert [macro_sleep.role_bit(role, 0, 0) for _, role in macro_sleep.DRIVEN.values()] == [1, 0]
    assert all(sleep[f"din_q{bit}"] == 1 and idle[f"din_q{bit}"] == 0 for bit in range(16))


def test_deck_holds_the_rail_inputs_and_cells(bench_folder):
    print("macro sleep: the rail guided to the settled value asleep and to vssa awake, sleep input from the state, high nodes alone held by .ic")
    lines = deck_lines()
    assert ".param asleep=1 data=0" in lines and ".option noopiter" in lines
    rail = guides(lines, "nodeset")["xdut.xarray.vgnd"]
    assert evaluate(rail, 1, 0) == pytest.approx(0.4321) and evaluate(rail, 0, 1) == 0
    assert "vsleep_src sleep_src 0 {vdd*(asleep)}" in lines and "vrst_n_src rst_n_src 0 {vdd}" in lines
    assert "vclk_src clk_src 0 0" in lines and all(f"vtrim{bit}_src trim{bit}_src 0 0" in lines for bit in range(3))
    assert sum(line.startswith(".ic v(xdut.xarray.") for line in lines) == 256 + 16
    assert not any(line.startswith(".nodeset v(xdut.xarray.xcolumn") for line in lines)


def test_deck_runs_data0_data1_then_idle(bench_folder):
    print("macro sleep: three guided releases, alterparam and mc_source between them, idle with the worse data")
    lines = deck_lines()
    control = lines[lines.index(".control"):]
    trans = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert [control[index] for index in trans] == ["tran 10n 10000n 0 1000n"] * 3
    assert control[trans[0] + 1:trans[1]].count("mc_source") == 1
    assert "alterparam data=1" in control[trans[0]:trans[1]]
    between = control[trans[1]:trans[2]]
    assert between.index("alterparam asleep=0") < between.index("mc_source") and "alterparam data=$worst" in between
    assert "if $sleep_data1 gt $sleep_data0" in between


def test_deck_prints_every_figure_of_every_state(bench_folder):
    print("macro sleep: each state prints every figure with its suffix, after its own release")
    lines = deck_lines()
    prints = [line.split()[1:] for line in lines if line.startswith("print ")]
    assert prints[:3] == [[f"{name}_{state}" for name in macro_sleep.figure_names()] for state in macro_sleep.STATES]
    assert prints[3] == ["idle_data"]
    assert {f"{name}_na" for name in supplies.NAMES} <= set(macro_sleep.figure_names())


def state(asleep, data, rail_mv):
    """Printed figures of a state that reached its intended levels at 1.8 V, drawing 10 nA."""
    figures = {name: 0.0 for name in macro_sleep.figure_names()}
    figures |= {f"level_{net}": 1.8 * bit for net, bit in macro_sleep.registers(asleep, data).items()}
    figures |= {"supply_v": 1.8, "rail_mv": rail_mv, "footer_g_v": 0.0 if asleep else 1.8, "kick_line_v": 1.8 if asleep else 0.0}
    figures |= {"macro_na": 10.0, "columns_na": 6.0, "timing_na": 3.0, "controller_na": 1.0}
    return figures


def test_intended_state_passes(bench_folder):
    print("macro sleep: the intended sleep and idle states pass, with the rail 4 mV from its target")
    macro_sleep.check_state(state(1, 1, SETTLED_MV + 4), 1, 1, SETTLED_MV)
    macro_sleep.check_state(state(0, 0, 4.0), 0, 0, SETTLED_MV)
    macro_sleep.check_currents(state(1, 1, SETTLED_MV) | {"creep_na": 0.09}, "data1")


def test_wrong_state_fails(bench_folder):
    print("macro sleep: a flipped register, the footer gate on, a lost cell or the rail 6 mV off fails")
    with pytest.raises(KaoretError, match="din_q5 0.020 V"):
        macro_sleep.check_state(state(1, 1, SETTLED_MV) | {"level_din_q5": 0.02}, 1, 1, SETTLED_MV)
    with pytest.raises(KaoretError, match="footer_g 1.800 V"):
        macro_sleep.check_state(state(1, 0, SETTLED_MV) | {"footer_g_v": 1.8}, 1, 0, SETTLED_MV)
    with pytest.raises(KaoretError, match="1 cells off"):
        macro_sleep.check_state(state(1, 0, SETTLED_MV) | {"lost": 1.0}, 1, 0, SETTLED_MV)
    with pytest.raises(KaoretError, match="rail 438.10 mV"):
        macro_sleep.check_state(state(1, 0, SETTLED_MV + 6), 1, 0, SETTLED_MV)
    with pytest.raises(KaoretError, match="rail 426.10 mV"):
        macro_sleep.check_state(state(1, 0, SETTLED_MV - 6), 1, 0, SETTLED_MV)
    with pytest.raises(KaoretError, match="state0 1.800 V, footer_g 0.000 V, kick_line 1.800 V"):
        macro_sleep.check_state(state(1, 0, 0.0), 0, 0, SETTLED_MV)


def test_unsettled_or_unbalanced_currents_fail(bench_folder):
    print("macro sleep: a rail charging 0.11 nA of 10 nA, a negative supply current, or blocks 0.2 nA short fails")
    with pytest.raises(KaoretError, match="still carries 0.11 nA"):
        macro_sleep.check_currents(state(1, 0, SETTLED_MV) | {"creep_na": 0.11}, "data0")
    with pytest.raises(KaoretError, match="still carries -0.11 nA"):
        macro_sleep.check_currents(state(1, 0, SETTLED_MV) | {"creep_na": -0.11}, "data0")
    with pytest.raises(KaoretError, match="wrong sign"):
        macro_sleep.check_currents(state(1, 0, SETTLED_MV) | {"macro_na": -10.0}, "data0")
    with pytest.raises(KaoretError, match="more than 1%"):
        macro_sleep.check_currents(state(1, 0, SETTLED_MV) | {"controller_na": 0.8}, "data0")


def test_missing_figure_fails(bench_folder):
    print("macro sleep: a state that printed no kick line level gives no state and no current")
    figures = state(1, 0, SETTLED_MV)
    del figures["kick_line_v"]
    with pytest.raises(KaoretError, match="missing figures: kick_line_v"):
        macro_sleep.check_state(figures, 1, 0, SETTLED_MV)
    with pytest.raises(KaoretError, match="missing figures: kick_line_v"):
        macro_sleep.check_currents(figures, "data0")


def kit_cell(name, nodes_inside):
    return f".subckt {name} CLK D RESET_B VGND VNB VPB VPWR Q\nX0 {nodes_inside} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n.ends\n"


def test_slave_nodes_are_held_against_the_simulated_kit_cells():
    print("macro sleep: the slave nodes must exist in the simulated flip-flops, and a missing cell or node fails")
    good = kit_cell("sky130_fd_sc_hd__dfrtp_1", "a_1270_413 a_1283_21")
    macro_sleep.check_slaves(nodes.Netlist(good))
    with pytest.raises(KaoretError, match="dfrtp_1 of the simulated netlist has no node a_1283_21"):
        macro_sleep.check_slaves(nodes.Netlist(kit_cell("sky130_fd_sc_hd__dfrtp_1", "a_1270_413 a_1283_22")))
    with pytest.raises(KaoretError, match="the simulated netlist has no sky130_fd_sc_hd__dfrtp_1"):
        macro_sleep.check_slaves(nodes.Netlist(kit_cell("sky130_fd_sc_hd__dfstp_1", "a_562_413 a_1032_413")))


def test_held_sources_take_bits_and_expressions():
    print("stimulus: held levels as bits or a fraction of vdd, and a misspelt input fails")
    lines = held_sources({"sleep": "asleep", "rst_n": 1})
    assert "vsleep_src sleep_src 0 {vdd*(asleep)}" in lines and "vrst_n_src rst_n_src 0 {vdd}" in lines and "vcs_src cs_src 0 0" in lines
    with pytest.raises(KaoretError, match="no such macro input: slep"):
        held_sources({"slep": 1})


def test_wake_deck_starts_asleep_with_no_reset_pulse(bench_folder):
    print("macro sleep: the wake deck holds sleep high and rst_n high from 0 ns, guides the sleeping state and checks both reads")
    lines = macro_sleep.wake_deck(SETTLED_MV).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("v") and "pwl(" in line}
    assert sources["vrst_n_src"].endswith("pwl(0 {vdd} 1 {vdd})")
    assert "pwl(0 {vdd} " in sources["vsleep_src"]
    assert ".param asleep=1 data=1" in lines
    nodesets = guides(lines, "nodeset")
    assert evaluate(nodesets["xdut.xarray.vgnd"], 1, 1) == pytest.approx(SETTLED_MV / 1000)
    assert sum(line.startswith("let wake_errors = wake_errors +") for line in lines) == 2
