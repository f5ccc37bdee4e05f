#!/usr/bin/env python3
"""Sleeping macro current"""

import sys

from kaoret import nodes, readout, sleep_decks, spice, supplies
from kaoret.errors import KaoretError
from kaoret.stimulus import PORTS, Stimulus, held_sources, macro_lines, macro_tran, read_checks, saved, stored_pattern

DATA = (0, 1)

# Word written by the first write after the wake, and its row
WAKE_WORD, WAKE_ROW = 0x3C5A, 5
STATES = ("data0", "data1", "idle")
RAIL = "xdut.xarray.vgnd"
RAIL_LIMIT_MV = 5.0

# The rail's own 2.1 pF and the 0.95 pF kick capacitor, rounded up
RAIL_PF = 3.1
CREEP_LIMIT = 0.01

# Lines that the timing block holds, with the role of the state that sets each one
DRIVEN = {"footer_g": ("xdut.footer_g", "awake"), "kick_line": ("xdut.kick_line", "asleep")}

# Release the .ic holds and average from 1 to 10 us
# The operating point alone reads about 1% low, because each node held by .ic drops out of
# the current balance. A 5 ns average after the release read 11% high at tt, 25 C, from the
# integration's own noise on nanoampere supply currents. Over 9 us three runs with different
# steps and without device bypass agreed within 0.4%, at about 25 time points a run.
RELEASE = macro_tran(10, 10000, 1000, guided=True)
WINDOW_NS = (1000, 10000)

# Slave latch node of each kit flip-flop, and whether it holds Q (True) or its inverse
# Q is an inverter outside the loop, so a guide on Q alone would leave the latch to resolve
# by itself in the first gmin step. The .ic goes on the slave node, which gmin stepping holds.
SLAVES = {"sky130_fd_sc_hd__dfrtp_1": ("a_1283_21", False)}

# Controller registers by their nets in cells/kaoret_ctrl.sp, after a write of the data to word 0
# The sequencer's state is Gray-coded, ASLEEP being 01 and AWAKE 00.
ROLES = {"state0": "asleep", "state1": 0, "access": 0, "we_q": 1, **{f"addr_q{bit}": 0 for bit in range(4)},
         **{f"din_q{bit}": "data" for bit in range(16)}}
EXPRESSIONS = {"asleep": "asleep", "awake": "1-asleep", "data": "data"}


def role_bit(role, asleep, data):
    """The bit that a role takes in a state."""
    return int({"asleep": asleep, "awake": 1 - asleep, "data": data}.get(role, role))


def registers(asleep, data):
    """Intended Q of every controller register."""
    return {net: role_bit(role, asleep, data) for net, role in ROLES.items()}


def flip_flops():
    """(instance, kit cell, Q net) of every flip-flop of the controller."""
    _, body = nodes.subcircuits((nodes.ROOT / "cells" / "kaoret_ctrl.sp").read_text())["kaoret_ctrl"]
    found = []
    for line in body:
        words = line.split()
        cell = words[-1].lower()
        if "__df" in cell:
            if cell not in SLAVES:
                raise KaoretError(f"controller flip-flop {words[0]} is a {cell}, whose slave node this bench does not know")
            found.append((words[0].lower(), cell, words[-2].lower()))
    return found


def check_slaves(netlist):
    """Fail unless every kit flip-flop of the simulated netlist has the slave node that the .ic names."""
    for cell, (node, _) in SLAVES.items():
        if cell not in netlist.cells:
            raise KaoretError(f"the simulated netlist has no {cell}")
        if node not in " ".join(netlist.cells[cell][1]).lower().split():
            raise KaoretError(f"{cell} of the simulated netlist has no node {node}")


def controller_paths():
    """{net of cells/kaoret_ctrl.sp: its node in the deck}, through the ports of xctrl and of the macro."""
    ctrl_ports, _ = nodes.subcircuits((nodes.ROOT / "cells" / "kaoret_ctrl.sp").read_text())["kaoret_ctrl"]
    macro_ports, body = nodes.subcircuits((nodes.ROOT / "cells" / "kaoret.sp").read_text())["kaoret"]
    xctrl = next(line.split() for line in body if line.split()[0].lower() == "xctrl")
    outer = dict(zip((port.lower() for port in ctrl_ports), (net.lower() for net in xctrl[1:-1])))
    top = dict(zip((port.lower() for port in macro_ports), PORTS.split()))

    def path(net):
        if net not in outer:
            return f"xdut.xctrl.{net}"
        return top.get(outer[net], f"xdut.{outer[net]}")

    return {net: path(net) for _, _, net in flip_flops()}


def level(role, inverse=False):
    """Voltage text of a register's role, from the deck's parameters asleep and data."""
    if role in EXPRESSIONS:
        return f"{{vdd*(1-({EXPRESSIONS[role]}))}}" if inverse else f"{{vdd*({EXPRESSIONS[role]})}}"
    return "{vdd}" if role ^ inverse else "0"


def register_lines():
    """.ic on each flip-flop's slave node and .nodeset on its Q, for the state that the parameters give."""
    paths = controller_paths()
    if missing := sorted(set(paths) ^ set(ROLES)):
        raise KaoretError(f"controller registers and their roles differ: {', '.join(missing)}")
    lines = ["* Controller registers"]
    for instance, cell, net in flip_flops():
        node, holds_q = SLAVES[cell]
        lines += [f".ic v(xdut.xctrl.{instance}.{node})={level(ROLES[net], inverse=not holds_q)}",
                  f".nodeset v({paths[net]})={level(ROLES[net])}"]
    return lines


def figure_names():
    """Names that the deck prints for each state, without the state's suffix."""
    return (["macro_na", "array_na", *(f"{name}_na" for name in supplies.NAMES), "rail_mv", "creep_na", "supply_v", "lost"]
            + [f"{line}_v" for line in DRIVEN] + [f"level_{net}" for _, _, net in flip_flops()])


def state_lines(state, pairs):
    """Release, measures and prints of one state, each figure named with the state's suffix."""
    start, stop = WINDOW_NS
    window = f"from={start}n to={stop}n"
    flops = controller_paths()
    probes = [f"v({node})" for node in [RAIL, *(node for node, _ in DRIVEN.values()), *flops.values()] + [node for pair in pairs for node in pair]]
    lines = ["save v(vdd) i(vdd) i(vvssa) " + " ".join(f"i(v{name})" for name in supplies.NAMES) + " " + " ".join(dict.fromkeys(probes)), RELEASE]

    # Currents over the window
    lines += [f"meas tran supply_a avg i(vdd) {window}", f"let macro_na_{state} = -1e9 * supply_a",
              f"meas tran array_a avg i(vvssa) {window}", f"let array_na_{state} = 1e9 * array_a"]
    for name in supplies.NAMES:
        lines += [f"meas tran {name}_a avg i(v{name}) {window}", f"let {name}_na_{state} = 1e9 * {name}_a"]

    # Rail's own charging current over the window
    lines += [f"meas tran rail_start find v({RAIL}) at={start}n", f"meas tran rail_stop find v({RAIL}) at={stop}n",
              f"let creep_na_{state} = {1e-3 * RAIL_PF:g} * (rail_stop - rail_start) / {1e-9 * (stop - start):g}"]

    # Levels at the last point
    lines += ["let last = length(time) - 1", f"let supply_v_{state} = v(vdd)[$&last]", f"let rail_mv_{state} = 1000 * v({RAIL})[$&last]"]
    lines += [f"let {line}_v_{state} = v({node})[$&last]" for line, (node, _) in DRIVEN.items()]
    lines += [f"let level_{net}_{state} = v({path})[$&last]" for net, path in flops.items()]

    # Count the cells whose high node no longer clears the low one by half the cell's supply
    lines += sleep_decks.retention_count(f"lost_{state}", [(f"v({high})", f"v({low})") for high, low in pairs], RAIL)
    return lines + ["print " + " ".join(f"{name}_{state}" for name in figure_names())]


def deck(settled_mv):
    """The macro with the clock stopped low, asleep with data 0, asleep with data 1, then awake and idle.

    Each state starts from its own guided operating point, which solves every node
    at DC, the rail and the kick capacitor included. The transient after it releases
    the .ic holds, and its average over 9 us carries no charging current. mc_source
    rebuilds the circuit from the parsed deck after alterparam sets the next state,
    which costs about half of a fresh load of the deck.
    """
    pairs = nodes.simulated().storage("xdut.xarray.", sleep_decks.checkerboard)

    # Go straight to gmin stepping for each operating point
    # Newton alone converged faster at tt, 25 C, but failed in two of the three states at
    # tt, 70 C and in one at ff, 70 C, and both runs took longer than with gmin stepping alone.
    body = [".option noopiter"] + macro_lines() + [""] + held_sources({"rst_n": 1, "sleep": "asleep"}) + [""]
    body += sleeping_state(settled_mv, data=0)

    body += ["", ".control"] + state_lines("data0", pairs)
    body += ["set sleep_data0 = \"$&macro_na_data0\"", "alterparam data=1", "mc_source"] + state_lines("data1", pairs)

    # Idle with the data of the larger sleep current
    body += ["set sleep_data1 = \"$&macro_na_data1\"", "set worst = 0", "if $sleep_data1 gt $sleep_data0", "set worst = 1", "end",
             "alterparam asleep=0", "alterparam data=$worst", "mc_source"] + state_lines("idle", pairs)
    body += ["let idle_data = $worst", "print idle_data", ".endc"]
    return spice.deck("Kaoret sleeping macro current", body)


def sleeping_state(settled_mv, data=1):
    """.ic and .nodeset lines that put the macro's operating point asleep in its settled state."""
    lines = [f".param asleep=1 data={data}"]

    # Hold each cell's and output latch's high node by .ic and leave its low node unguided
    # With the 272 low-node nodesets the first state took 327 iterations and 64 s of analysis
    # at tt, 25 C, against 245 and 45 s without them, for the same current within 0.02%.
    lines += [line for line in stored_pattern(sleep_decks.checkerboard, guided=True) if not line.startswith(".nodeset")]
    lines += register_lines()
    return lines + ["* Rail at the settled code 0 value asleep, at vssa awake", f".nodeset v({RAIL})={{asleep*{settled_mv / 1000:.6f}}}"]


def wake_deck(settled_mv):
    """From the settled sleeping state, the clock restarts, the wake edge, then a read, a write and its read back.

    The operating point holds the state that the sleep-current deck checks. The first
    read after ready takes a stored word of the checkerboard, the write then flips half
    a row, and the last read returns it.
    """
    stimulus = Stimulus(trim_code=0, asleep=True)
    stimulus.cycle(sleep=1, clock=False)
    stimulus.cycle(sleep=1)
    wake_edge = stimulus.cycle()
    for _ in range(2):
        stimulus.cycle()
    stimulus.cycle(cs=1, address=0, expect=sleep_decks.checkerboard(0))
    stimulus.cycle(cs=1, we=1, address=WAKE_ROW, data=WAKE_WORD)
    stimulus.cycle(cs=1, address=WAKE_ROW, expect=WAKE_WORD)

    body = [".option noopiter"] + macro_lines() + [""] + stimulus.sources() + [""] + sleeping_state(settled_mv)
    edge = stimulus.edge_ns(wake_edge)
    body += ["", ".control", saved(f"v({RAIL})", "v(ready)"), macro_tran(0.1, stimulus.end_ns(), 1, guided=True),
             "let vdd_half = 0.5 * v(vdd)[0]",
             f"meas tran rail_asleep find v({RAIL}) at={edge:g}n", "let rail_asleep_mv = 1000 * rail_asleep"]
    body += read_checks(stimulus, name="wake_errors")
    body += ["print wake_errors rail_asleep_mv", ".endc"]
    return spice.deck("Kaoret wake and first accesses from the settled sleep", body)


def wake_main():
    """Wake from the settled sleep and give the bits wrong in the first accesses after ready."""
    check_slaves(nodes.simulated())
    settled = sleep_decks.settled_mv(code=0)
    figures = spice.run("wake_settled", wake_deck(settled), ["wake_errors", "rail_asleep_mv"], minutes=20)

    # Give no figure unless the wake started from the settled rail
    if abs(figures["rail_asleep_mv"] - settled) > RAIL_LIMIT_MV:
        raise KaoretError(f"the rail at the wake edge is {figures['rail_asleep_mv']:.2f} mV, not the settled {settled:.2f} mV")
    print(f"macro_sleep: woke from {figures['rail_asleep_mv']:.2f} mV", file=sys.stderr)
    print(f"settled_mv = {settled:.2f}")
    print(f"wake_errors = {int(figures['wake_errors'])}")


def check_state(figures, asleep, data, settled_mv):
    """Fail unless the released state is the intended one: every register, the footer gate, the kick line, every cell and the rail."""
    figures = readout.require(figures, figure_names())
    supply = figures["supply_v"]
    intended = registers(asleep, data)
    levels = {net: (figures[f"level_{net}"], bit) for net, bit in intended.items()}
    levels |= {line: (figures[f"{line}_v"], role_bit(role, asleep, data)) for line, (_, role) in DRIVEN.items()}
    wrong = [f"{name} {value:.3f} V" for name, (value, bit) in levels.items() if ((value < 0.9 * supply) if bit else (value > 0.1 * supply))]
    if figures["lost"] != 0:
        wrong.append(f"{figures['lost']:g} cells off the checkerboard")
    target = settled_mv if asleep else 0.0
    if abs(figures["rail_mv"] - target) > RAIL_LIMIT_MV:
        wrong.append(f"rail {figures['rail_mv']:.2f} mV against {target:.2f} mV")
    if wrong:
        state = f"asleep with data {data}" if asleep else f"idle with data {data}"
        raise KaoretError(f"{state}, the macro is not in the intended state: " + ", ".join(wrong))


def check_currents(figures, state):
    """Fail on a supply current of the wrong sign, a rail still charging, or blocks that miss the total."""
    figures = readout.require(figures, figure_names())
    if figures["macro_na"] <= 0:
        raise KaoretError(f"{state}: the macro's vdd current has the wrong sign, {figures['macro_na']:.4g} nA")
    if abs(figures["creep_na"]) > CREEP_LIMIT * figures["macro_na"]:
        raise KaoretError(f"{state}: the rail still carries {figures['creep_na']:.3g} nA, over {100 * CREEP_LIMIT:g}% of {figures['macro_na']:.4g} nA")
    supplies.check_sum(figures["macro_na"], {block: figures[f"{block}_na"] for block in supplies.NAMES}, "nA")


def main():
    if sys.argv[1:] == ["--wake"]:
        wake_main()
        return
    if sys.argv[1:]:
        sys.exit(f"macro_sleep: unknown arguments {' '.join(sys.argv[1:])}")
    check_slaves(nodes.simulated())

    # Settle the sleeping array at code 0 for the rail's guide and check
    settled = sleep_decks.settled_mv(code=0)
    print(f"macro_sleep: settled code 0 rail {settled:.2f} mV", file=sys.stderr)

    names = [f"{name}_{state}" for state in STATES for name in figure_names()]
    printed = spice.run("macro_sleep", deck(settled), names + ["idle_data"], minutes=20)
    figures = {state: {name: printed[f"{name}_{state}"] for name in figure_names()} for state in STATES}

    # Check every state before any figure is given
    worst = max(DATA, key=lambda data: figures[f"data{data}"]["macro_na"])
    if printed["idle_data"] != worst:
        raise KaoretError(f"the deck ran idle with data {printed['idle_data']:g}, but data {worst} draws more asleep")
    for state, asleep, data in (("data0", True, 0), ("data1", True, 1), ("idle", False, worst)):
        check_state(figures[state], asleep, data, settled)
        check_currents(figures[state], state)
        print(f"macro_sleep: {state} holds its state, {figures[state]['macro_na']:.4g} nA from vdd, rail {figures[state]['rail_mv']:.2f} mV, "
              f"rail charging {figures[state]['creep_na']:.2g} nA", file=sys.stderr)

    print(f"settled_mv = {settled:.2f}")
    for data in DATA:
        state = figures[f"data{data}"]
        print(f"sleep_na_data{data} = {state['macro_na']:.4g}")
        for block in supplies.NAMES:
            print(f"sleep_{block}_na_data{data} = {state[f'{block}_na']:.4g}")
        print(f"array_na_data{data} = {state['array_na']:.4g}")
        print(f"rail_mv_data{data} = {state['rail_mv']:.2f}")
    idle = figures["idle"]
    print(f"idle_data = {worst}")
    for block in supplies.NAMES:
        print(f"idle_{block}_na = {idle[f'{block}_na']:.4g}")
    print(f"idle_array_na = {idle['array_na']:.4g}")
    print(f"idle_na = {idle['macro_na']:.4g}")
    print(f"macro_sleep_na = {figures[f'data{worst}']['macro_na']:.4g}")
    print(f"ratio = {figures[f'data{worst}']['macro_na'] / idle['macro_na']:.4g}")


if __name__ == "__main__":
    spice.bench_main("macro_sleep", main)
