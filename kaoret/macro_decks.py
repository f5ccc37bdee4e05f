"""Decks of the macro benches, a long regular sequence of clock cycles each."""

from kaoret import mismatch, nodes, supplies
from kaoret.stimulus import PERIOD_NS, Stimulus, macro_lines, macro_tran, read_checks, saved, stored_pattern, word

TITLES = {
    "active": "Kaoret alternating write and read at 50 MHz",
    "wake": "Kaoret wake-up",
    "read_access": "Kaoret read access from the far row",
}
FIGURES = {
    "active": ["bit_errors", "supply_current_ua", "pass_errors", "reread_errors", "write_energy_pj", "read_energy_pj", "write_flip_ns"]
    + [f"supply_{name}_ua" for name in supplies.NAMES],
    "wake": ["settle_ns", "asleep_mv"],
    "read_access": ["access_ns", "bit_errors", "wordline_peak_mv"],
}
SENSE_FIGURES = ["sense_ns", "bitline_split_mv", "latch_split_mv", "lowest_bitline_mv"]


def active():
    """Alternating writes and reads, then a second pass that reads every word again."""
    stimulus = Stimulus()
    stimulus.cycle()
    for address in range(16):
        data = word(address)
        stimulus.cycle(cs=1, we=1, address=address, data=data)
        stimulus.cycle(cs=1, address=address, expect=data)
    first_pass = len(stimulus.reads)
    start_ns, stop_ns = stimulus.edge_ns(2), stimulus.edge_ns(34)
    writes, reads = range(2, 34, 2), range(3, 34, 2)
    for address in reversed(range(16)):
        stimulus.cycle(cs=1, address=address, expect=word(address))

    deck = macro_lines() + [""] + stimulus.sources() + [""] + stored_pattern(lambda row: 0)
    block_currents = " ".join(f"i(v{name})" for name in supplies.NAMES)

    # Cells that each write flips from the stored 0: column 15 in odd rows, column 14 in even rows
    netlist = nodes.simulated()
    flipped = [(cycle, f"xdut.xarray.xcolumn{14 + (address & 1)}." + netlist.inner("column", f"xcell{address}.q"))
               for cycle, address in zip(writes, range(16))]
    deck += ["", ".control", saved(block_currents, *(f"v({node})" for _, node in flipped)),
             macro_tran(0.1, stimulus.end_ns(), 1), "let vdd_half = 0.5 * v(vdd)[0]"]
    deck += ["", "* Supply current over the 32 alternating cycles, in all and by block",
             f"meas tran supply_avg avg i(vdd) from={start_ns:g}n to={stop_ns:g}n",
             "let supply_current_ua = -1e6 * supply_avg"]
    for name in supplies.NAMES:
        deck += [f"meas tran {name}_avg avg i(v{name}) from={start_ns:g}n to={stop_ns:g}n", f"let supply_{name}_ua = 1e6 * {name}_avg"]
    deck += ["", "* Energy of each cycle, from its rising edge to the next"]
    for number in [*writes, *reads]:
        deck.append(f"meas tran charge{number} integ i(vdd) from={stimulus.edge_ns(number):g}n to={stimulus.edge_ns(number + 1):g}n")
    for kind, cycles in (("write", writes), ("read", reads)):
        deck.append(f"let {kind}_energy_pj = -1e12 * v(vdd)[0] * (" + " + ".join(f"charge{number}" for number in cycles) + f") / {len(cycles)}")
    # A cell that never flips counts a whole cycle, so a failed write is a figure and not a void run
    deck += ["", "* Slowest cell flip of a write, from its clock edge", f"let flips = vector({len(flipped)})"]
    for index, (cycle, node) in enumerate(flipped):
        edge = stimulus.edge_ns(cycle)
        deck += [f"meas tran peak{index} max v({node}) from={edge:g}n to={edge + PERIOD_NS:g}n",
                 f"let flips[{index}] = {PERIOD_NS * 1e-9:g}", f"if peak{index} gt vdd_half",
                 f"meas tran flip{index} when v({node})=vdd_half rise=1 td={edge:g}n",
                 f"let flips[{index}] = flip{index} - {edge * 1e-9:g}", "end"]
    deck += ["let write_flip_ns = 1e9 * vecmax(flips)"]
    deck += ["", "* Reads against the written words"]
    deck += read_checks(stimulus, name="pass_errors", last=first_pass)
    deck += read_checks(stimulus, name="reread_errors", first=first_pass)
    deck += ["let bit_errors = pass_errors + reread_errors",
             "print bit_errors supply_current_ua pass_errors reread_errors write_energy_pj read_energy_pj write_flip_ns "
             + " ".join(f"supply_{name}_ua" for name in supplies.NAMES), ".endc"]
    return deck


def wake():
    """Sleep, then the wake edge, until the rail is back within 50 mV of vssa."""
    stimulus = Stimulus()
    stimulus.cycle()
    for _ in range(4):
        stimulus.cycle(sleep=1)
    wake_edge = stimulus.cycle()
    for _ in range(2):
        stimulus.cycle()
    deck = macro_lines() + [""] + stimulus.sources() + [""] + stored_pattern(lambda row: 0x5555 if row & 1 else 0xAAAA)
    deck += ["", ".control", "save v(xdut.xarray.vgnd) v(clk)", macro_tran(0.02, stimulus.end_ns(), 1),
             "", "* Last time the rail leaves the 50 mV band, from above or below",
             "let rail_size = abs(v(xdut.xarray.vgnd))",
             f"meas tran asleep find v(xdut.xarray.vgnd) at={stimulus.edge_ns(wake_edge):g}n",
             "meas tran band_exit when rail_size=0.05 cross=last",
             f"let settle_ns = 1e9 * band_exit - {stimulus.edge_ns(wake_edge):g}",
             "let asleep_mv = 1000 * asleep", "print settle_ns asleep_mv", ".endc"]
    return deck


WAVE_NAMES = ["wl15", "se", "bl15", "blb15", "sa15", "sab15", "pre_n", "iso", "kill_n", "dout15"]

# The latch split is read when se crosses 0.3 V, below the tail's threshold at every corner,
# so that it is the latch's input and not its regeneration. Breakpoints 20 ps apart over the
# far read's sense-enable window keep every step across that edge short.
SENSE_LEVEL_V = 0.3
SENSE_STEP_NS = 0.02
FAR_BIT = 15


def read_stimulus(split=True):
    """Cycles of the read access bench, and the edge of the far row's read.

    With split the far read alone gets the 20 ps breakpoints that the latch split needs,
    and without it every read gets the 0.4 ns breakpoints of the other macro benches.
    """
    far_word = 0x5555
    stimulus = Stimulus(sense_step_ns=SENSE_STEP_NS) if split else Stimulus()
    stimulus.cycle()
    stimulus.cycle(cs=1, address=14, expect=far_word ^ 0xFFFF)
    far_edge = stimulus.cycle(cs=1, address=15, expect=far_word)
    if split:
        stimulus.sensed_reads = {far_edge}
    return stimulus, far_edge, far_word


def read_access(split=True):
    """Far row read after a row of the opposite data, so that every output bit moves.

    A read whose wordline never reaches half the supply, or that leaves an output bit
    unmoved, counts a whole cycle of access time, so that a broken read path is a figure.
    The split figures need the sense enable, and are printed only when it fires. Without
    split the deck times the read alone, which costs about a third less.
    """
    stimulus, far_edge, far_word = read_stimulus(split)
    netlist = nodes.simulated()
    deck = []
    # Worst pattern in every column: the far row against the complement in every other row
    deck += macro_lines() + [""] + stimulus.sources() + [""]
    deck += stored_pattern(lambda row: far_word if row == 15 else far_word ^ 0xFFFF)
    start = stimulus.edge_ns(stimulus.reads[0][0])
    far = stimulus.edge_ns(far_edge)
    end = stimulus.end_ns()
    column = f"xdut.xarray.xcolumn{FAR_BIT}."
    latch = [column + netlist.inner("column", f"xsense.{node}") for node in ("sa", "sab")]
    bitlines = [f"xdut.xarray.{name}{bit}" for bit in range(16) for name in ("bl", "blb")]
    # A stored 1 keeps bl high, so sa rises above sab
    toward, away = latch if far_word >> FAR_BIT & 1 else latch[::-1]

    # Far cell 4 sigma weak in its access devices
    deck += ["", ".control"]
    for device, width, length in netlist.access_devices(15):
        shift = 4 * mismatch.sigma_v("sky130_fd_pr__nfet_01v8", length, width)
        deck.append(f"alter @m.{column}{device}.msky130_fd_pr__nfet_01v8[delvto] = {shift:.4f}")
    wave = ["v(xdut.wl15)", "v(xdut.se)", f"v({bitlines[2 * FAR_BIT]})", f"v({bitlines[2 * FAR_BIT + 1]})", *(f"v({node})" for node in latch),
            "v(xdut.pre_n)", "v(xdut.iso)", "v(xdut.kill_n)", f"v(dout{FAR_BIT})"]
    # Save each vector once; saved() already holds every dout
    probes = [node for node in wave if not node.startswith("v(dout")] + [f"v({node})" for node in bitlines]
    deck += [saved(*dict.fromkeys(probes if split else ["v(xdut.wl15)"])), macro_tran(0.1, end, 0.5), "let vdd_half = 0.5 * v(vdd)[0]"]
    deck += read_checks(stimulus, name="bit_errors")

    # Wordline peak, and its rise when it gets past half the supply
    deck += ["", f"meas tran wordline_top max v(xdut.wl15) from={far:g}n to={end:g}n", "let wordline_peak_mv = 1000 * wordline_top",
             f"let access_ns = {PERIOD_NS:g}", "let outputs = vector(16)", "let moved = wordline_top gt vdd_half"]
    # Each output must start on the old data and end on the new one before its edge is timed
    for bit in range(16):
        before, after = ("lt", "gt") if far_word >> bit & 1 else ("gt", "lt")
        deck += [f"meas tran old{bit} find v(dout{bit}) at={far:g}n", f"meas tran new{bit} find v(dout{bit}) at={end:g}n",
                 f"let moved = moved * (old{bit} {before} vdd_half) * (new{bit} {after} vdd_half)"]
    deck += ["if moved", f"meas tran wordline when v(xdut.wl15)=vdd_half rise=1 td={far:g}n"]
    for bit in range(16):
        edge = "rise" if far_word >> bit & 1 else "fall"
        deck += [f"meas tran out{bit} when v(dout{bit})=vdd_half {edge}=1 td={far:g}n", f"let outputs[{bit}] = out{bit}"]
    deck += ["let access_ns = 1e9 * (vecmax(outputs) - wordline)", "end", "print access_ns bit_errors wordline_peak_mv"]
    if not split:
        return deck + [".endc"]

    # Widest bitline split, and the weak column's signed latch split, when se crosses 0.3 V
    deck += ["", f"meas tran se_top max v(xdut.se) from={far:g}n to={end:g}n", f"if se_top gt {SENSE_LEVEL_V:g}",
             f"meas tran sense when v(xdut.se)={SENSE_LEVEL_V:g} rise=1 td={far:g}n", "let splits = vector(16)"]
    for bit in range(16):
        deck += [f"meas tran at_bl{bit} find v(xdut.xarray.bl{bit}) at=$&sense", f"meas tran at_blb{bit} find v(xdut.xarray.blb{bit}) at=$&sense",
                 f"let splits[{bit}] = abs(at_bl{bit} - at_blb{bit})"]
    deck += [f"meas tran latch_toward find v({toward}) at=$&sense", f"meas tran latch_away find v({away}) at=$&sense",
             "let bitline_split_mv = 1000 * vecmax(splits)", "let latch_split_mv = 1000 * (latch_toward - latch_away)",
             f"let sense_ns = 1e9 * sense - {far:g}"]

    # Lowest bitline over both reads
    deck += [f"let lows = vector({len(bitlines)})"]
    for index, node in enumerate(bitlines):
        deck += [f"meas tran low{index} min v({node}) from={start:g}n to={end:g}n", f"let lows[{index}] = low{index}"]
    deck += ["let lowest_bitline_mv = 1000 * vecmin(lows)", "print sense_ns bitline_split_mv latch_split_mv lowest_bitline_mv", "end",
             f"wrdata read_wave.txt {' '.join(wave)}", ".endc"]
    return deck
